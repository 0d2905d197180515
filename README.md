# misbal

misbal is a noise-cancelling balun LNA hard macro for SKY130, built for the
radio of a wearable patient monitor (MedRadio at 403 MHz, ISM at 433 MHz and
868 to 915 MHz). It takes a single-ended 50 ohm antenna and drives a
differential passive mixer from 1.62 to 1.98 V and -40 to 85 C.

A common-gate device (M1) terminates the antenna with gm1 + gmb1 of 24 mS at
tt and 20 to 28 mS over the corners (operating point of the chain with the
core extracted).
A series inductor (half of the PDK's ind_05_125, 2.9 nH) joins the pin to
M1's source node S1, so that S1 looks less capacitive at the second-order
sum frequency. A complementary common-source pair (M2N and M2P, both
cascoded) senses S1 through its own coupling capacitors and inverts it. The two
devices share one current, so their signal currents add at B while
their square-law terms subtract. Because (gm2N + gm2P) k R2 equals
(gm1 + gmb1) R1, M1's noise and distortion reach A and B in phase and leave
the differential output, and A and B carry equal and opposite signal. R1
and R2 are one resistor unit, and R2 returns to a node M that a follower
holds at DC and 0.6 nF holds at RF. M2P runs from its own decoupled rail
VDDP. A 5-bit current DAC on the TRIM pins sets the pair's current at
production test and removes the residue of process, temperature and
mismatch. AC-coupled source followers drive the mixer.

## 1. Block diagram

```
          VDD (bond wire; 100 pF MOS decoupling behind 3 ohm on chip)
           |                  |__ 3 ohm __ VDDP (0.5 nF)
          R1                                |
           |                 M2P <- CcP 12 pF          misbal_buf
           |                 M2PC (VCP)                2 pF --> SF --> OUTP  300 fF
 RFIN -L- S1 -- M1 (CG) -- A B -- R2 -- M (0.6 nF, follower to VNM)
   |  2.9nH |   G1 bypassed |M2NC (VC)                 2 pF --> SF --> OUTN  300 fF
 pad        |          14 fF M2N <- CcN 6 pF
 200 fF     +-- CcN, CcP     |
            |               VSS
            sink (I1)  misbal_bias <-- IREF 20 uA: replicas D2 (M2N) and D2P (M2P),
                                       both fed with 8 x 8 uA + DAC (TRIM[4:0]) x 8 uA;
                                       VC and VCP from diode strings at the replica sum
```

The cells are hand-written SPICE, one a file under `netlist/`. Every cell
but the input inductor is also drawn, each by its own klayout.db script
under `layout/` (`make layout`). The datasheet, `doc/datasheet.rst`, gives
the full characteristics, the trim procedure, the error model and the
layout.

| Cell | Contents |
|---|---|
| misbal_core | M1 (18 fingers), M2N and M2NC (26 each), M2P and M2PC (104 each), R1 (4 units) and R2 (13 units) of res_high_po, 14 fF padding at A, trim DAC with pin inverters |
| misbal_ind | input inductor, half of ind_05_125 (the kit's subcircuit) |
| misbal_input | CG sink over 130 ohm with a filtered gate, G1 bypass, CcN and CcP, the two gate resistors |
| misbal_bias | IREF mirror, M1 replica for G1, M2N replica D2 and M2P replica D2P from one base-plus-DAC sum, VC and VCP from strings of cascode fingers at the replica sum, the references for M and the followers, the EN buffer and power-down switches, the start-up follower of VC |
| misbal_hold | follower and sink that hold M, M's capacitance, VDDP's feed and decoupling |
| misbal_buf | coupling capacitors, source followers and their sinks over 68 ohm |
| misbal | the six cells, supply decoupling, strap and wire-load estimates between cells |

## 2. Ports

The top cell `misbal` has these ports, in this order.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| RFIN | input | 50 ohm RF input, 0.54 V DC at tt (`tran` bench in `signoff run`, every drawn cell extracted), AC coupled on the board |
| OUTP, OUTN | output | buffered CG and CS outputs, each into 300 fF, 0.817 V DC at tt (`tran` bench in `signoff run`, every drawn cell extracted) |
| IREF | input | 20 uA sunk from the pin into an NMOS diode |
| TRIM0 .. TRIM4 | input | CMOS levels, TRIM4 the MSB, code 16 nominal |
| EN | input | CMOS level, high to amplify; low stops every branch current of the macro |

## 3. Results

The table below holds every row of the specification. All figures come from
one `signoff run signoff/misbal.toml` at commit 49332ab (SIGNOFF OPEN, the
two planted faults caught) with the five drawn cells extracted (Magic,
capacitance only, parallel fingers merged by `make reduced`) and the input
inductor from the kit's subcircuit, at the four locked corners tt, ss_hot,
ss_cold and ff_cold, with 20 mismatch samples a corner on the balance rows.
signoff words every row "on the schematic" because `misbal_ind` has no
layout. The top schematic carries lumped estimates of the straps between
cells (datasheet, section 9). The benches feed the 20 uA reference from a
supply of its own, so the power rows count the VDD pin alone. The column
"Before" gives the worst corner with only the core drawn (commit ea0e3de).

| Row | Limit | tt | Worst corner | Before | Source | Status |
|---|---|---|---|---|---|---|
| function_typical, tran gain at 915 MHz | >= 10 dB | 17.7 dB | (tt only) | 17.8 dB | extracted | met |
| function, tran gain at 915 MHz | >= 10 dB | 17.7 dB | 16.7 dB (ff_cold) | 16.8 dB | extracted | met |
| startup, gain after a 1 us supply ramp less gain from the operating point | <= 0.2 dB | 0.00003 dB | 0.0001 dB (ss_hot) | 0.00007 dB | extracted | met |
| gain, 0.3 to 1.0 GHz | >= 10 dB | 17.6 dB | 16.6 dB (ff_cold) | 16.7 dB | extracted | met |
| noise_figure, 0.3 to 1.0 GHz | <= 5 dB | 4.07 dB | 4.60 dB (ss_hot) | 4.52 dB | extracted | met |
| s11, 0.3 to 1.0 GHz | <= -10 dB | -18.6 dB | -17.2 dB (ss_cold) | -18.5 dB | extracted | met |
| amplitude_imbalance after trim | <= 0.5 dB | 0.07 dB | 0.24 dB (ss_cold) | 0.26 dB | extracted | met |
| phase_error after trim | <= 5 deg | 0.41 deg | 2.17 deg (ss_hot) | 1.09 deg | extracted | met |
| iip3, 900 and 1000 MHz | >= -12 dBm | +4.2 dBm | +0.1 dBm (ss_hot) | +0.6 dBm | extracted | met |
| iip2 after trim, 190 of 200 draws | >= +20 dBm | +24.9 dBm | +20.5 dBm (ff_cold) | +20.7 dBm | model | met on capacitance-only extraction |
| power at code 16 | <= 35 mW | 22.8 mW | (tt only) | 22.8 mW | extracted | met |
| model_gain_400 | <= 0.5 dB | 0.08 dB | 0.08 dB (ff_cold) | 0.07 dB | model | met |
| model_gain_915 | <= 0.5 dB | 0.06 dB | 0.08 dB (ff_cold) | 0.07 dB | model | met |
| noise_figure_915 (stretch) | <= 3.0 dB | 4.01 dB | (tt only) | 3.95 dB | extracted | missed, gates nothing |
| iip2_stretch (stretch) | >= +30 dBm | +24.9 dBm | +20.5 dBm (ff_cold) | +20.7 dBm | model | missed, gates nothing |

Each drawn cell passes `signoff run signoff/CELL.toml` (DRC in KLayout's
deck and Magic, LVS in netgen, the locked row on the chain with that cell
extracted) in the same `make test`. The datasheet, section 9, gives each
cell's area and wiring capacitance.

The configuration adds rows of its own for headroom, the CS stack, common
mode, power-down and second-order linearity, listed below from the same run.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| sink_headroom, CG sink Vds less Vdsat | >= 0.05 V | 0.124 V | 0.093 V (ss_hot) | met |
| g1_headroom, VDD less G1 | >= 0.2 V | 0.462 V | 0.205 V (ss_hot) | met |
| m2n_margin, code 0 and code 31 | >= 0.05 V | 0.214, 0.247 V | 0.162 V (ss_cold, code 0) | met |
| m2nc_margin, code 0 and code 31 | >= 0.05 V | 0.346, 0.162 V | 0.080 V (ss_hot, code 31) | met |
| m2p_margin, code 0 and code 31 | >= 0.05 V | 0.184, 0.241 V | 0.092 V (ss_cold, code 31) | met |
| m2pc_margin, code 0 and code 31 | >= 0.05 V | 0.562, 0.267 V | 0.179 V (ss_hot, code 31) | met |
| m_offset, M less VNM, code 0 and code 31 | <= 0.05 V | 0.020, 0.017 V | 0.039 V (ff_cold, code 0) | met |
| power_code31 | <= 35 mW | 28.6 mW | (tt only) | met |
| output_level, OUTP and OUTN DC | 0.5 to 0.9 V | 0.817 V | 0.761 to 0.838 V (ss_hot, ff_cold) | met |
| output_common_mode at 1 GHz, code 16 | <= -25 dB | -45.9 dB | -30.9 dB (ss_hot) | met |
| pd_current, VDD pin with EN low | <= 1 uA | 0.004 uA | 0.010 uA (ss_hot) | met |
| wake_time, EN's edge to within 0.5 dB of the settled amplitude | <= 2 us | 0.71 us | 0.93 us (ss_hot) | met |
| enable_gain_error, gain after wake less gain with EN high | <= 0.1 dB | 0.0001 dB | 0.0004 dB (ss_hot) | met |
| iip2_code16, transistor IIP2 at code 16 | >= +26 dBm | +27.2 dBm | +21.3 dBm (ff_cold) | missed, in `signoff/pending` |
| iip2_difference, model IIP2 at f2 - f1 after trim, 190 of 200 draws | >= +20 dBm | +29.7 dBm | +22.4 dBm (ss_hot) | met |
| model_iip2_code16, model less transistor IIP2 at code 16 | <= 1 dB | 0.17 dB | 0.42 dB (ss_cold) | met |

The IREF pin sits at 11 to 25 mV while EN is low (`iref_off_v`, printed by
the `enable` bench beside `pd_current_ua`). The datasheet gives the
power-down sequence and the figures at each corner.

The stack margins are the Vds of each device, read at its drain in the
extracted core, less the Vdsat of its replica in `misbal_bias`, which runs
at the device's current density, and the sink's margin is read the same way
from a copy of one sink unit. Extraction renumbers a drawn cell's devices,
so the bench holds copies of the replicas and of the sink unit at their
devices' nodes through ideal sources and reads the copies.

The trim searches the code at 1.8 V and 27 C on each corner's process and
mismatch draw, by successive approximation on the sign of the imbalance and
a look at the result's neighbours, and keeps the code of least imbalance
among all that it measured. It then holds that code at the corner's own
supply and temperature, as a trimmed part is used. The balance rows are
taken at the held code. In the same run the imbalance at code 16 before
trim spans -0.73 to +0.53 dB over the 80 samples, and the codes found span
12 to 21 (tt 14 to 17, ss_hot and ss_cold 12 to 15, ff_cold 18 to 21).

The `iip3` bench prints the transistor IIP2 at code 16 without trim or
mismatch for each product apart, and the lower of the two is held by the
project's row `iip2_code16`. In the same run they read as follows.

| Corner | f2 - f1 | f1 + f2 |
|---|---|---|
| tt | +34.7 dBm | +27.2 dBm |
| ss_hot | +22.8 dBm | +38.6 dBm |
| ss_cold | +41.2 dBm | +23.6 dBm |
| ff_cold | +26.6 dBm | +21.3 dBm |

The input inductor cancels M1's product at f1 + f2 at tt and ss_hot. At
the cold corners M1's conductance stands above the source admittance that
S1 sees at 1.9 GHz, so part of M1's product remains, and at ss_hot the
pair's own product at f2 - f1 is the lower (Design failures, sections 1.18
and 1.19). With every cell drawn and the padding at A cut to 14 fF for
the followers' load, the lower product reads 1.4, 0.2 and 0.2 dB below the
run with only the core drawn at tt, ss_hot and ff_cold (+28.6, +23.0 and
+21.5 dBm) and 0.7 dB above it at ss_cold (+22.9 dBm), mostly through the
followers' gate nodes and the input network's plate capacitance (Design
failures, section 3.16). With the core's
wiring resistance, which capacitance-only extraction leaves out, the
transistor IIP2 at code 16 falls below the specification's +20 dBm at
ss_hot (+13.2 dBm, `iip3` bench with the core extracted with resistance,
design review, finding L1, in `signoff/pending`), so the IIP2 row is met
on capacitance-only extraction alone.

A trim search runs each supply and temperature in one ngspice start, setting
the code through the pin sources, so every code of a sample sees one
mismatch draw. Two starts of one sample give the same balance at code 16
(`make repeat-check`, tt sample 1, figures in section 6).

The response at tt is shown in `doc/plots/response_tt.png`, made by
`make plots` from the schematic, and the drawn cells in
`doc/plots/drawn_cells.png`, made by `make layout-plot`.

## 4. Noise breakdown

The breakdown below was made on the schematic at tt and code 16, with each
group's share of excess noise set against its budget. The CG sink, M2N and
M2P, R2 and the bias network run over their shares, because M1's current
and the sink's lower degeneration were raised for second-order linearity
and the cascode biases now draw their own current. The input inductor's
loss adds about 0.065. The followers, whose sinks stand on 68 ohm of
degeneration, and M1's residue stay under, and the total (3.77 dB at
0.3 GHz) stays within the 4.0 dB budget at tt.

<!-- noise-breakdown begin -->
The table was generated by `make noise-breakdown` (misbal/noise_report.py) from .noise on the schematic at tt, code 16. Each entry is the group's excess noise factor, its output noise power divided by that of the 50 ohm source at 290 K, and F is one plus the sum of a column.

| group                    | budget |         0.3 GHz |       0.915 GHz |
| ------------------------ | -----: | --------------: | --------------: |
| M2 channel               |   0.45 |          0.4939 |          0.5029 |
| M2 flicker               |   0.15 |          0.0008 |          0.0003 |
| M2 cascodes              |      - |          0.0034 |          0.0060 |
| R1                       |   0.20 |          0.2162 |          0.2161 |
| R2                       |   0.05 |          0.0610 |          0.0622 |
| CG sink and degeneration |   0.33 |          0.3768 |          0.4333 |
| input inductor           |      - |          0.0629 |          0.0685 |
| followers and sinks      |   0.28 |          0.1282 |          0.1430 |
| bias network             |   0.02 |          0.0321 |          0.0134 |
| hold and VDDP            |      - |          0.0002 |          0.0008 |
| M1 residue               |   0.07 |          0.0026 |          0.0011 |
| straps between cells     |      - |          0.0021 |          0.0020 |
| other on-chip            |      - |          0.0015 |          0.0019 |
| F (NF)                   |      - | 2.382 (3.77 dB) | 2.452 (3.89 dB) |
<!-- noise-breakdown end -->

## 5. Use

The tools below must be on PATH. `.ci/run` installs the Python packages (in
`build/venv`) and Debian's `make` where it is missing.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges each row, and checks the drawn cells |
| ngspice 45 | every simulation, with the PDK's combined models under `$PDK_ROOT/sky130A` |
| Magic, netgen, KLayout | DRC, extraction and LVS of the drawn cells, through signoff |
| `$PYTHON_EXE` with the klayout module | the layout scripts |
| python3, make | benches' figures, trim search, tests |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which `make test` prints at its end.

| Command | Does |
|---|---|
| `make run` | set-up, then the whole chain at tt: gain and power (tran), gain and S11 (ac), NF (noise) |
| `make test` | set-up, pytest, then `signoff run` on every configuration in `signoff/` (1174 s on 8 cores in `.ci/run` on a fresh clone at commit b226116) |
| `make layout` | `build/gds/CELL.gds` of every drawn cell |
| `make reduced` | each drawn cell's extraction with its parallel fingers merged (`build/reduced/`), which the chain's benches simulate and `make test` builds first |
| `make layout-plot` | `doc/plots/drawn_cells.png` |
| `make noise-breakdown` | the device table of section 4 |
| `make plots` | `doc/plots/response_tt.png` |
| `make crossed`, `make mismatch`, `make repeat-check` | the recorded runs of section 6 |
| `make enable-load`, `make startup-ramp` | the power-down devices' load with EN high, and the start-up bench at a 100 us supply ramp (section 6) |
| `make model-report`, `make iip2-check`, `make sweeps` | the model's agreement and IIP2, the transistor IIP2 at the trimmed code, the longer sweeps (section 6) |

## 6. Recorded runs outside CI

These runs are make targets whose results are kept here and in `doc/`.
Unless the row says otherwise, each ran on the netlists of commit 49332ab,
with every drawn cell extracted where the target simulates extracted
netlists.

| Command | Result |
|---|---|
| `make crossed` | each bench at seven crossed corners, on the schematic, written to the report "misbal at crossed corners" (`doc/crossed.rst`) |
| `make mismatch` | the trim on 100 mismatch samples at ss_cold, the worst corner of the 20-sample run for imbalance: imbalance after trim 0.261 dB worst and 0.235 dB at the 95th percentile, phase error 0.61 and 0.51 degrees, imbalance at code 16 before trim -0.61 to +0.26 dB, codes found 11 to 16, 287 s with four runs at once |
| `make repeat-check` | two ngspice starts of tt sample 1 give the same balance at code 16, 0 dB and 0 degrees apart |
| `make model-report` | the model bench at the four corners, written to `doc/model.rst` and `doc/plots/model_agreement.png`: gain error 0.08 dB and NF error 0.22 dB at worst, IIP2 after trim +20.5 to +24.9 dBm (190 of 200 draws), at f2 - f1 alone +22.4 to +33.1 dBm, the same figures as the sign-off run |
| `make iip2-check` | the transistor two-tone at the trimmed code on five mismatch samples at ff_cold, the worst corner of the model's IIP2 row, written to `doc/iip2_check.rst`: +20.9 to +21.6 dBm, the product at f1 + f2 the lower in every sample, beside the model's +20.5 dBm for 190 of 200 draws (+19.8 dBm least). The same target at ss_hot (`IIP2_CORNER=ss_hot`) reads +24.4 to +26.9 dBm against the model's +22.4 dBm (+20.8 dBm least), every sample above the model's figure |
| `make sweeps` | gain, NF and S11 against frequency, imbalance and phase against code, IIP3 against input power, written to `doc/sweeps.rst`: slopes 1.00, 3.01 and 3.00, 1.83 and 1.98, no point outside a limit |
| `make enable-load` | the bias levels and the RF nodes' admittance at 915 MHz with EN high, on the schematics with and without the power-down and start-up devices at the four locked corners, written to the report "misbal power-down devices at the bias and RF nodes" (`doc/enable_load.rst`): no node moves by more than 0.011 mV and no RF node gains more than 0.015 fF, against 1 mV and 5 fF |
| `make startup-ramp` | the startup bench with a 100 us supply ramp at the four locked corners: the gain after the ramp agrees with the gain from the operating point within 0.00003 dB at every corner (17.68, 18.23, 18.80 and 16.70 dB at tt, ss_hot, ss_cold and ff_cold), 191 s with four runs at once |

The crossed corners cross process, supply and temperature, and the
resistors and capacitors against the transistors, in ways that the locked
corners do not. Every bench, the enable and startup benches included, ran
at every crossed corner on the schematic. Every power-down row holds at all
seven. At ss and ff, 85 C, 1.62 V with resistors low, NF reads 4.97 and
4.94 dB on the schematic, against the 4.8 dB that the plan budgets there,
and the sink keeps 0.054 and 0.069 V of margin. With every drawn cell
extracted the noise bench at code 16 reads 5.15 and 5.09 dB there, over
the specification's 5 dB. It stays over 5 dB at every supply up to
1.98 V, where it reads 5.01 dB at ss and at ff (`signoff sim` of the noise
bench at ss_rc_low and ff_hot_low with `--at vdd=1.62,1.80,1.98`, commit
ca5af00, Design failures, sections 1.21 and 1.24). The hot fast crossing
holds the largest idle current with EN low, 0.37 uA at 1.62 V. At ff and
85 C the idle current rises with supply, to 0.76 uA at 1.98 V (`signoff
sim` of the enable bench at ff_hot_low with `--at vdd=1.62,1.80,1.98`,
schematic). Every crossing wakes within 0.77 us. `iip2_code16` misses at
three of the seven crossed corners (+21.3 to +25.8 dBm), as at the locked
ones.

## 7. Open items

`signoff/pending` lists every row not met and every part not built, each
with its reason and best figure: the project's row `iip2_code16` (+21.3 dBm
at ff_cold against +26 dBm), the crossing at ss and ff, 85 C with resistors
low, where the noise figure at code 16 fails the specification's 5 dB at
every supply from 1.62 to 1.98 V (5.15 dB at worst with the cells
extracted), the core's wiring resistance, which the capacitance-only
sign-off does not see and with which the transistor IIP2 at code 16 falls
to +13.2 dBm at ss_hot, below the specification's +20 dBm, and the macro's
assembly with the inductor as a black box, the straps drawn, its LEF and
its area. The attempts made on each row are in the design failures
document (`doc/failures.rst`).
