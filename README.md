# misbal

misbal is a noise-cancelling balun LNA hard macro for SKY130, built for the
radio of a wearable patient monitor (MedRadio at 403 MHz, ISM at 433 MHz and
868 to 915 MHz). It takes a single-ended 50 ohm antenna and drives a
differential passive mixer from 1.62 to 1.98 V and -40 to 85 C.

A common-gate device (M1) terminates the antenna with gm1 + gmb1 near 20 mS.
A cascoded common-source device (M2) senses the same node through a 12 pF
coupling capacitor and inverts it. Because gm2 k R2 equals (gm1 + gmb1) R1,
M1's noise and distortion reach the two drains in phase and leave the
differential output, and the two drains carry equal and opposite signal.
M1 and M2 share one finger at one current density and R1 and R2 one
resistor unit, so the ratio holds over process. A 5-bit current DAC on the
TRIM pins sets M2's bias at production test and removes the rest.
AC-coupled source followers drive the mixer.

## 1. Block diagram

```
            VDD (bond wire; 100 pF MOS decoupling behind 3 ohm on chip)
             |             |                        |
            R1            R2                   misbal_buf
 RFIN --+-- M1 (CG) -- A   |                  2 pF --> SF --> OUTP  300 fF
   |    |   G1 bypassed    B -- M2c (VC)      2 pF --> SF --> OUTN  300 fF
 pad    |                  |                   (gates biased from VGF)
 200 fF +-- Cc 12 pF -- G2 -- M2
        |                  |
        sink (I1)          Rb <-- D2: M2 replica over cascode replica
                                  ^ 17 x 4 uA + DAC (TRIM[4:0]) x 4 uA
                      misbal_bias <-- IREF 20 uA
```

The cells are hand-written SPICE, one a file under `netlist/`.

| Cell | Contents |
|---|---|
| misbal_core | M1, M2 and its cascode, R1 (4 units) and R2 (23 units) of res_high_po, padding at B, trim DAC with pin inverters |
| misbal_input | CG sink over 173 ohm with a filtered gate, G1 bypass, Cc, Rb |
| misbal_bias | IREF mirror, M1 replica for G1, M2 replica for D2, cascode and follower bias |
| misbal_buf | coupling capacitors, source followers and their sinks |
| misbal | the four cells, supply decoupling and wire-load estimates |

## 2. Ports

The top cell `misbal` has these ports, in this order.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| RFIN | input | 50 ohm RF input, 0.54 V DC at tt (`tran` bench, schematic), AC coupled on the board |
| OUTP, OUTN | output | buffered CG and CS outputs, each into 300 fF, 0.78 V DC at tt (`tran` bench, schematic) |
| IREF | input | 20 uA sunk from the pin into an NMOS diode |
| TRIM0 .. TRIM4 | input | CMOS levels, TRIM4 the MSB, code 16 nominal |

## 3. Results

The table below holds every row of the specification. All figures come from
one `signoff run signoff/misbal.toml` on the schematic netlists (no layout
is drawn yet), at the four locked corners tt, ss_hot, ss_cold and ff_cold,
with 20 mismatch samples a corner on the balance rows.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_typical, tran gain at 915 MHz | >= 10 dB | 17.1 dB | (tt only) | schematic | met |
| function, tran gain at 915 MHz | >= 10 dB | 17.1 dB | 16.3 dB (ff_cold) | schematic | met |
| gain, 0.3 to 1.0 GHz | >= 10 dB | 17.0 dB | 16.2 dB (ff_cold) | schematic | met, extraction pending |
| noise_figure, 0.3 to 1.0 GHz | <= 5 dB | 3.85 dB | 4.56 dB (ss_hot) | schematic | met, extraction pending |
| s11, 0.3 to 1.0 GHz | <= -10 dB | -12.3 dB | -11.0 dB (ss_hot) | schematic | met, extraction pending |
| amplitude_imbalance after trim | <= 0.5 dB | 0.07 dB | 0.33 dB (ff_cold) | schematic | met |
| phase_error after trim | <= 5 deg | 0.65 deg | 1.20 deg (ss_hot) | schematic | met |
| iip3, 900 and 1000 MHz | >= -12 dBm | +6.0 dBm | +1.6 dBm (ss_cold) | schematic | met |
| iip2 after trim, 190 of 200 draws | >= +20 dBm | | | model | pending, model not built |
| power at code 16 | <= 35 mW | 21.9 mW | (tt only) | schematic | met |
| model_gain_400 | <= 0.5 dB | | | model | pending, model not built |
| model_gain_915 | <= 0.5 dB | | | model | pending, model not built |
| noise_figure_915 (stretch) | <= 3.0 dB | 3.80 dB | (tt only) | schematic | missed, gates nothing |
| iip2_stretch (stretch) | >= +30 dBm | | | model | not measured |

The configuration adds rows of its own for headroom and common mode, listed
below from the same run.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| sink_headroom, CG sink Vds less Vdsat | >= 0.05 V | 0.18 V | 0.17 V (ss_hot) | schematic | met |
| g1_headroom, VDD less G1 | >= 0.2 V | 0.50 V | 0.24 V (ss_hot) | schematic | met |
| cascode_headroom_code31, M2 cascode Vds at code 31 | >= 0.2 V | 0.87 V | 0.58 V (ss_hot) | schematic | met |
| output_level, OUTP and OUTN DC | 0.5 to 0.9 V | 0.78 V | 0.76 to 0.81 V (ss_hot, ff_cold) | schematic | met |
| output_common_mode at 1 GHz | <= -25 dB | -43.1 dB | -37.0 dB (ss_hot) | schematic | met |

The trim searches the code at 1.8 V and 27 C on each corner's process and
mismatch draw, then holds it at the corner's own supply and temperature, as a
trimmed part is used. The balance rows are taken at the held code. About
0.3 dB of the worst case at ff_cold is drift of the held code from 27 C to
-40 C. That share was found with .ac runs of the schematic without mismatch
at the ff corner, made outside the project's commands and not kept. The imbalance at code 16 before
trim spans -0.70 to +0.52 dB over the 80 samples, and the codes found span
13 to 19.

The `iip3` bench also prints `iip2_code16_dbm`, the transistor IIP2 at
code 16 without trim or mismatch. It reads +5.3 to +7.4 dBm over the
corners, well short of the +20 dBm that the model's row asks, because M2's
own second-order term is not cancelled. The IIP2 row stays pending until the
model and a design answer to it exist.

Two ngspice starts of one code in one mismatch sample give the same
balance to 5e-9 dB and 3e-8 degrees (`make repeat-check`, tt sample 1),
so every code of a search sees one mismatch draw.

The response at tt is shown in `doc/plots/response_tt.png`, made by
`make plots` from the schematic.

## 4. Noise breakdown

The breakdown below was made on the schematic at tt and code 16, with each
group's share of excess noise set against its budget. R1, the followers at
915 MHz and M1's residue (the imbalance of the two paths at high frequency)
run over their shares, while M2 runs under its own, so the total stays
within budget.

<!-- noise-breakdown begin -->
The table was generated by `make noise-breakdown` (misbal/noise_report.py) from .noise on the schematic at tt, code 16. Each entry is the group's excess noise factor, its output noise power divided by that of the 50 ohm source at 290 K, and F is one plus the sum of a column.

| group                    | budget |         0.3 GHz |       0.915 GHz |
| ------------------------ | -----: | --------------: | --------------: |
| M2 channel               |   0.45 |          0.3651 |          0.3779 |
| M2 flicker               |   0.15 |          0.0001 |          0.0000 |
| M2 cascode               |      - |          0.0010 |          0.0031 |
| R1                       |   0.20 |          0.2583 |          0.2625 |
| R2                       |   0.05 |          0.0467 |          0.0489 |
| CG sink and degeneration |   0.33 |          0.2824 |          0.3095 |
| followers and sinks      |   0.28 |          0.2586 |          0.2912 |
| bias network             |   0.02 |          0.0149 |          0.0064 |
| M1 residue               |   0.07 |          0.0533 |          0.0979 |
| other on-chip            |      - |          0.0005 |          0.0005 |
| F (NF)                   |      - | 2.281 (3.58 dB) | 2.398 (3.80 dB) |
<!-- noise-breakdown end -->

## 5. Use

The tools below must be on PATH. `.ci/run` installs the Python packages (in
`build/venv`) and Debian's `make` where it is missing.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges each row |
| ngspice 45 | every simulation, with the PDK's combined models under `$PDK_ROOT/sky130A` |
| python3, make | benches' figures, trim search, tests |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which `make test` prints at its end.

| Command | Does |
|---|---|
| `make run` | set-up, then the whole chain at tt: gain and power (tran), gain and S11 (ac), NF (noise) |
| `make test` | set-up, pytest, then `signoff run` on every configuration in `signoff/` |
| `make noise-breakdown` | the device table of section 4 |
| `make plots` | `doc/plots/response_tt.png` |

## 6. Open items

`signoff/pending` lists every row and part not yet met or built, each with
its reason. The error model (and with it the IIP2 and model-agreement rows),
the drawn core, the layout and model faults and the datasheet are not built
yet.
