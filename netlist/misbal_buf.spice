* ----------------------------------------------------------------------------
* misbal_buf.spice : AC-coupled source followers into the mixer
* ----------------------------------------------------------------------------

.subckt misbal_buf VDD VSS A B VGF VNF OUTP OUTN

* ----------------------------------------------------------------------------
* Coupling and gate bias
* ----------------------------------------------------------------------------
* The followers are AC coupled so that their level does not follow A and B.
* B drops by 0.2 V from code 16 to 31 at ss_cold, which would take a
* DC-coupled follower's sink into triode and turn the trim backwards.
* 2 pF, 15 x the follower's input capacitance; bottom plate on the gate
xcp A GP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcn B GN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* 20 kohm from VGF (4 MHz high-pass)
xrgp VGF GP VSS sky130_fd_pr__res_high_po w=0.69 l=42
xrgn VGF GN VSS sky130_fd_pr__res_high_po w=0.69 l=42

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* low threshold for headroom, L = 0.15 um for speed, gm 36 mS at tt
xfp VDD GP OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=50 mult=50
+ ad=0.725 as=0.754 pd=5.29 ps=5.5
xfn VDD GN OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=50 mult=50
+ ad=0.725 as=0.754 pd=5.29 ps=5.5
* sinks, 50 x the replica in misbal_bias (2.2 mA)
* Each sink stands on 68 ohm, which cuts its noise at the output to about a
* third. The core gain is lowest at 85 C and 1.62 V with resistors low,
* where undegenerated sinks cost 0.16 to 0.20 dB of NF.
xsp OUTP VNF NSP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=50 mult=50
+ ad=0.87 as=0.905 pd=6.29 ps=6.54
xsn OUTN VNF NSN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=50 mult=50
+ ad=0.87 as=0.905 pd=6.29 ps=6.54
* degeneration, 5 units of 340 ohm in parallel each (68 ohm)
xrsp1 NSP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrsp2 NSP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrsp3 NSP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrsp4 NSP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrsp5 NSP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrsn1 NSN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrsn2 NSN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrsn3 NSN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrsn4 NSN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrsn5 NSN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.7

.ends misbal_buf
