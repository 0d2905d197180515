* reduce test case: MOS capacitors and a follower in fingers, a resistor, wiring
.subckt cell VDD VDDP VSS M OUT
X0 VSS M VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=4
X1 VDD M OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.8 ps=5.6 w=5 l=0.15
X2 VSS M VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=4
X3 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=2
X4 VSS M VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58
+ as=1.45 ps=10.58 w=10 l=4
X5 VSS M VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=4
X6 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=2
X7 VDD VDDP VSS sky130_fd_pr__res_generic_po w=16 l=1
X8 OUT M VDD VSS sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.6 as=0.75 ps=5.3 w=5 l=0.15
X9 OUT M VDD VSS sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.8 ps=5.6 w=5 l=0.15
Cw0 M VSS 1.5e-15
.ends cell
