# Tarmix receive downconverter

Tarmix is a SAW-less current-mode receive downconverter hard macro for the 2110 to 2170 MHz band of a 3G FDD handset, in IHP SG13G2 sg13_lv devices at 1.2 V. A low-noise transconductor (LNTA) turns the antenna voltage into a current, which a balun and two series capacitors deliver to an I and a Q double-balanced passive mixer. A 25%-duty four-phase LO steers that current into the virtual grounds of two transimpedance amplifiers (TIAs). The switches carry no DC current and sit at VDS = 0 between the high impedance of the LNTA and the low impedance of the TIA inputs, so out-of-band blockers such as transmitter leakage arrive at baseband as currents and make little voltage across the switches. Its headline figure is out-of-band IIP3. Second-order distortion from switch mismatch is cancelled by a 5-bit trim DAC per mixer, set once on the production tester by the trim search logic and held in fuses.

## Block diagram

```
 rf_in -- pad, ESD -- Cdc -- Lg -- M1/M2 cascode -- balun (tuned) -- Cs --+-- rf_p/rf_n --+-- mixer I -- TIA I --> out_i_p, out_i_n
                                    Ls                                                  +-- mixer Q -- TIA Q --> out_q_p, out_q_n
 lo_0 lo_90 lo_180 lo_270 --> four LO drivers --Cc, one per switch--> eight switch gates, each biased through its own Rb
 trim_i[4:0] --> DAC I --> vg_ip, vg_in           trim_q[4:0] --> DAC Q --> vg_qp, vg_qn
 bias: constant gm with start-up, vcm = VDD/3, vgb = reference current x rppd + replica switch VGS, buffered
 freeze --> pull devices: mixer I phase-0 gates to vdd_lo, every other gate to vss
 trim_search (logic, 61.44 MHz) --> trim_i, trim_q during the production trim
```

The core (both mixers and the four LO drivers with their coupling capacitors, bias resistors and freeze pull devices) is drawn common-centroid and simulated from its extraction. The coils of the LNTA are lumped models with a stated Q outside the core.

## Pins

| pin | direction | description |
|---|---|---|
| rf_in | input | single-ended RF, 50 ohm, AC-coupled inside |
| lo_0, lo_90, lo_180, lo_270 | input | 25%-duty CMOS pulses at the channel frequency, in phase order |
| out_i_p, out_i_n, out_q_p, out_q_n | output | differential baseband at common mode VDD/3, for 1 pF per pin and 10 kohm differential |
| trim_i_4 .. trim_i_0, trim_q_4 .. trim_q_0 | input | offset binary, 16 is zero offset, 0.5 mV a code at 1.2 V |
| freeze | input | static test mode: with lo_* static, mixer I's phase-0 switches on and all others off |
| vdd_rf, vdd_lo, vdd_bb | supply | 1.2 V, for the LNTA, the LO drivers, and the TIAs with bias |
| vss | ground | |

The trim search logic is a separate synthesised block, clocked by the baseband ADC's sample clock. Its ports are listed in the README.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply, each of vdd_rf, vdd_lo, vdd_bb | 1.08 | 1.20 | 1.32 | V |
| junction temperature | -30 | 27 | 85 | C |
| RF input band | 2110 | | 2170 | MHz |
| LO, four phases, 25% duty, edges | | 25 | | ps |
| source impedance at rf_in | | 50 | | ohm |
| load per output pin | | 1 pF, 10 kohm differential | | |

## Results

Every figure below comes from the `.ci/run` of revision 15d6302 in a fresh clone with an empty HOME on 2026-12-22, the first on the repaired model, (`signoff run signoff/tarmix.toml` and `signoff/core.toml`), unless its row names a record. The source column says whether a figure comes from the model, from transistors with the drawn core extracted (the LNTA, TIAs, bias and DACs are schematics with estimated wire loads), or from schematics only. The noise figure is an estimate from `.noise` with the LO frozen, because ngspice has no periodic noise analysis. It is a spot figure at 1 MHz. It does not cover the low end of the channel, where the TIA's flicker noise rises with its running noise gain, and averaged over 10 kHz to 1.92 MHz with that noise gain the estimate fails 7 dB at ss_hot and ss_cold.

### Conversion

| parameter | condition | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|---|
| conversion gain (dB) | tone at the LO, from EMF/2 | 34.85 | 33.12 | 32.21 | 35.36 | at least 25 | extracted core |
| model gain less transistor gain (dB) | same tone | 0.07 | 0.09 | 0.10 | 0.06 | at most 1 | model |
| baseband pole (MHz) | -3 dB from DC | 3.74 | 3.01 | 3.05 | 4.75 | 2.5 to 6 | model |
| DSB noise figure, estimate (dB) | LO frozen, spot at 1 MHz | 3.34 | 5.45 | 4.61 | 2.79 | at most 7 | extracted core |
| worst S11 (dB) | 2.11 to 2.17 GHz, LO frozen | -27.17 | -18.71 | -15.35 | -19.72 | at most -8 | extracted core |
| supply power (mW) | LO running | 19.71 | | | | at most 36 at tt | extracted core |

The gain falls by about 4.4 dB from the LO to 5 MHz away, as the baseband pole of R_F and C_F sets it. The plot below gives the model's gain against the tone's offset from an LO at 2.14 GHz. The gain was simulated with the LO at the band's centre only. Across 2.11 to 2.17 GHz the input match is held by the s11 bench, and the gain with the LO retuned to the band's edges was not simulated.

![Conversion gain against offset](gain_offset.png)

![Noise figure per corner](nf_corners.png)

### Out-of-band linearity

IIP3 is taken with two tones 100 and 195 MHz below the channel, whose product 2 f1 - f2 falls 5 MHz below it, and referred to the input through the in-band gain there.

| parameter | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| IIP3, worse path (dBm) | -0.44 | -4.32 | -4.36 | 0.75 | at least -10 | model, from -40 dBm per tone |
| slope of the product over -40 to -30 dBm (dB/dB) | 2.914 | 2.882 | 2.853 | 2.939 | 3 within 0.2 | model |
| IIP3 of the switches alone (dBm) | 0.06 | -4.15 | -4.35 | 1.58 | | model |
| IIP3 of the LNTA alone (dBm) | 9.92 | 7.05 | 9.52 | 11.21 | | model |
| IIP3 of the TIA input pairs alone (dBm) | 10.32 | 12.42 | 8.97 | 8.36 | | model |
| IIP3 of the TIA output stages alone (dBm) | 14.06 | 15.93 | 13.58 | 12.30 | | model |

The switches set the IIP3 at every corner, because the TIA inputs present 31 to 37 ohm at 100 MHz, not the few ohms that would leave the switches' channel voltage small. The gate bias that follows the reference current gives the switches less overdrive at tt and ss_cold than before, so the model's IIP3 there is 1.0 and 2.2 dB below the earlier circuit's, and the worst corner (ss_cold, -4.44 dBm) stays above the -4.59 dBm that ss_hot read before. The transistor two-tone record below was made on the earlier gate bias (`make iip3` on revision 10f0e58, `doc/iip3_record.md`), where it gave 1.62 dBm on the worse path against 0.53 dBm on that revision's model, the model's referred product lying 1.3 to 1.6 dB above the transistors' at each level. It has not been repeated on this circuit.

| power per tone (dBm) | IM3 referred to the input, transistors, revision 10f0e58 (dBm) | model, revision 10f0e58 (dBm) |
|---|---|---|
| -35 | -107.74 | -106.17 |
| -30 | -93.21 | -91.67 |
| -25 | -78.80 | -77.49 |

The plots of this datasheet were made by `make plots` from the sign-off run of the fresh-clone `.ci/run` of revision 856635d (each PNG names its run in its metadata). The IIP2 plot is the model's at seed 4, made on the model before the repair; on transistors the blocker step puts that seed's path I zero at code 3.46, not near the model's 9.32 then or 8.73 now (below). The plots were not made again on the repaired model, whose IIP3 moved by under 0.1 dB.

![IM3 against tone power](im3_slope.png)

### IIP2 and trim

IIP2 is taken with two tones 190 and 195 MHz below the channel at -30 dBm each. Each seed of the mismatch run is trimmed as on the tester at each process of the corners, at that process's res, cap and hbt at 27 C and 1.2 V: the RTL search runs around the model in the order of the trim procedure (`doc/trim_procedure.md`, three rounds of I then Q), the tester's walk moves a path whose zero does not lie between its stored code and the next, and the pass rule is checked at the stored codes. Each process's codes are then held at the corners of that process, the drift of a trimmed die over temperature and supply. The typical die's codes are also held at the slow and fast corners, a process change that no trimmed die has. The model carries each switch's mismatch as a threshold and a current factor, fitted against one switch's conductance over gates of 1.0 to 1.7 V, and from revision 53835c1 on each switch's channel charge, scaled and shifted by a charge factor and threshold fitted against that switch's intrinsic gate capacitance, and each gate's signal from the AC runs.

| parameter | worst of 10 seeds | seed | limit | source |
|---|---|---|---|---|
| IIP2 after trim at tt (dBm) | 62.2 | 9 | at least +50 (+60, stretch) | model |
| IIP2 untrimmed, codes 16 (dBm) | 50.1 | 9 | printed | model |
| IIP2 of a trimmed die, each process's codes at its own corners (dBm) | 48.4 | 4, ss_cold (48.9 at 8) | at least +50, not met | model |
| IIP2 with the typical die's codes held at the worst other corner (dBm) | 51.5 | 4, ss_hot | at least +50 | model |
| searches in range that fail the pass rule | 0 | | at most 0 | model and RTL |
| searches that end at code 0 or 31 | 0 | | 0 (stretch) | model and RTL |
| searched code from the best code in range, worst process (codes) | 1.24 | 6, fast trim condition | at most 1.5 | model and RTL |

The figures and tables of this section are those of the trim bench in the fresh-clone CI of revision 15d6302, on the repaired model. The first table gives the typical die, trimmed at tt, and its codes held at the other corners; the codes are those stored after the walk.

| seed | codes I, Q | zeros I, Q | IIP2 at tt (dBm) | untrimmed (dBm) | ss_hot | ss_cold | ff_cold | held, worst (dBm) | quadrature part alone, I, Q (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 9, 18 | 9.9, 18.3 | 70.8 | 54.0 | 53.8 | 55.2 | 71.5 | 53.8 | 73.5, 98.0 |
| 2 | 16, 23 | 16.2, 23.3 | 63.9 | 52.1 | 54.9 | 55.0 | 58.9 | 54.9 | 64.0, 65.7 |
| 3 | 17, 14 | 17.5, 14.7 | 71.2 | 65.6 | 57.7 | 54.1 | 63.9 | 54.1 | 76.0, 75.9 |
| 4 | 8, 18 | 8.7, 18.1 | 70.3 | 51.3 | 51.5 | 54.8 | 67.3 | 51.5 | 70.8, 76.9 |
| 5 | 14, 18 | 14.4, 18.1 | 77.1 | 62.5 | 64.1 | 63.8 | 70.9 | 63.8 | 88.1, 86.9 |
| 6 | 24, 18 | 24.1, 18.5 | 64.3 | 50.8 | 57.4 | 58.0 | 60.7 | 57.4 | 65.0, 64.7 |
| 7 | 9, 9 | 9.9, 9.5 | 67.6 | 52.1 | 58.2 | 58.1 | 63.1 | 58.1 | 72.3, 75.8 |
| 8 | 17, 8 | 17.2, 8.1 | 68.7 | 50.9 | 54.7 | 52.4 | 67.2 | 52.4 | 69.1, 74.3 |
| 9 | 19, 6 | 19.7, 6.0 | 62.2 | 50.1 | 59.7 | 52.3 | 59.7 | 52.3 | 65.8, 62.2 |
| 10 | 17, 13 | 17.0, 13.9 | 67.8 | 63.6 | 61.3 | 56.6 | 62.7 | 56.6 | 67.8, 75.0 |

The trimmed IIP2 is limited by the quadrature part of the 5 MHz product, which no code cancels. The trim bench splits each path's product at the searched code into the part along the code's own effect and the part across it, and the last column gives the IIP2 that the part across it alone would leave. It sets the trimmed figure within 1 dB for six of the ten seeds. At seeds 1, 3, 5 and 7 the in-phase part that the search leaves, because it ends on the code below the zero, adds to it (1.4 to 3.5 uV at the output on the worse path). The code is held at every corner with the corner's own block runs, so this row adds a process change, which a trimmed die never has, to its drift over temperature and supply.

The drift of a trimmed die: each process's codes are searched at its trim condition, walked, and held at the corners of that process. The columns give the stored codes with the walk's moves, the pass rule at each process, the step per code at the slow trim condition, and the IIP2 of the worse path at each corner.

| seed | tt codes (moves) | ss codes (moves) | ff codes (moves) | pass rule tt, ss, ff | own step at ss, I, Q (uV/code) | tt | ss_hot | ss_cold | ff_cold | drift, worst (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 9, 18 (0) | 12, 19 (0) | 10, 19 (1) | pass, pass, pass | 36.0, 36.6 | 70.8 | 59.0 | 55.2 | 69.0 | 55.2 |
| 2 | 16, 23 (0) | 16, 22 (0) | 16, 24 (1) | pass, pass, pass | 36.8, 37.8 | 63.9 | 58.2 | 54.3 | 59.6 | 54.3 |
| 3 | 17, 14 (0) | 17, 13 (0) | 16, 15 (0) | pass, pass, pass | 39.0, 39.6 | 71.2 | 63.8 | 53.1 | 65.5 | 53.1 |
| 4 | 8, 18 (0) | 11, 19 (0) | 10, 19 (1) | pass, pass, pass | 40.2, 41.3 | 70.3 | 52.1 | 48.4 | 60.9 | 48.4 |
| 5 | 14, 18 (0) | 13, 17 (0) | 14, 18 (0) | pass, pass, pass | 42.3, 42.4 | 77.1 | 73.6 | 55.6 | 70.9 | 55.6 |
| 6 | 24, 18 (1) | 22, 17 (0) | 24, 18 (1) | pass, pass, pass | 39.9, 39.8 | 64.3 | 62.9 | 52.0 | 60.7 | 52.0 |
| 7 | 9, 9 (0) | 9, 10 (2) | 9, 10 (0) | pass, pass, pass | 40.2, 41.7 | 67.6 | 57.1 | 53.7 | 67.2 | 53.7 |
| 8 | 17, 8 (0) | 15, 9 (1) | 17, 8 (0) | pass, pass, pass | 37.5, 38.3 | 68.7 | 57.3 | 48.9 | 67.2 | 48.9 |
| 9 | 19, 6 (0) | 19, 6 (0) | 18, 7 (0) | pass, pass, pass | 37.6, 37.3 | 62.2 | 59.7 | 52.3 | 59.3 | 52.3 |
| 10 | 17, 13 (0) | 17, 13 (0) | 16, 14 (0) | pass, pass, pass | 36.5, 37.6 | 67.8 | 61.3 | 56.6 | 66.2 | 56.6 |

The drift row misses at seeds 4 and 8 at ss_cold, by 1.6 and 1.1 dB. Seed 4's zero of path I lies at code 11.11 at the slow trim condition on the repaired model, and the model moves that seed's typical zero by -5.26 codes from 27 C and 1.2 V to -30 C and 1.08 V, as the transistors move it by -4.74 codes (`make model_zeros` on revision 53835c1 and `make blocker_step` on revision 674f934); the DAC's step follows the supply, 0.449 mV at 1.08 V against 0.500 mV at 1.2 V, which accounts for about half a code, and the rest is the IM2's own move with supply and temperature. `make drift` on the repaired model holds each process's codes at all four extremes (revision 53835c1, seeds 1 to 4, `doc/drift_record.md`): every process's worst lies at -30 C and 1.08 V, and the worst of all is 48.41 dBm (seed 4, ss). On the model before the repair the row read 48.8 dBm at seed 4 and 50.4 dBm at seed 8 (CI of revision 856635d). The row stands in `signoff/pending`; the repair of the model is the first of its three recorded attempts.

On transistors, the tester's own measurement was made at seeds 1, 2 and 4 (`make blocker_step` on revision d967c31) and at seed 3 and at seed 4 at -30 C and 1.08 V (revision 674f934), in `doc/blocker_step_record.md`: the DC step of each output when a -20 dBm blocker 190 MHz below the channel is switched on at 900 ns, at three code pairs, read after the start-up and the blocker's settling. Every run meets the record's drift check (0.265 uV at most); every run but two of seed 3 meets its settling check, which those two miss by 0.16 and 0.40 uV (2.164 and 2.404 uV against 2 uV, under 0.1 code). Each DAC code moves its own path's step by 27.7 to 31.8 uV at 27 C, against 27.5 to 31.5 uV on the model, and the other path's by under 0.8 uV. The zeros differ, as the table shows, and the model's searched codes are therefore not confirmed on transistors. The seventh recorded attempt (`doc/design_notes.md`) froze the die of seed 4 and traced 4.87 of the 5.63 codes of path I and 2.36 of the 3.46 of path Q to the switches' length draws (runs of revision 4098109, `doc/decomposition_record.md`); the eighth put the switches' channel charge and each gate's signal into the model, which moved those zeros by 0.59 and 0.08 codes. The mechanism is not found, and the item stands in `signoff/pending`.

| seed, corner | zeros on transistors I, Q | zeros on the repaired model I, Q | transistors less model (codes) |
|---|---|---|---|
| 1, tt | 7.25, 18.08 | 9.86, 18.35 | -2.61, -0.27 |
| 2, tt | 15.72, 23.80 | 16.16, 23.34 | -0.44, +0.46 |
| 3, tt | 17.52, 16.46 | 17.49, 14.67 | +0.03, +1.79 |
| 4, tt | 3.46, 14.85 | 8.73, 18.09 | -5.27, -3.24 |
| 4, tt at -30 C, 1.08 V | -1.28, 15.36 | 3.47, 17.97 | -4.75, -2.61 |

The model's zeros are those of `make model_zeros` on revision 53835c1. From 27 C to -30 C and 1.08 V seed 4's zero of path I moves by -4.74 codes on transistors and -5.26 on the model, so the model follows the zero's drift and misses its place. At the codes that the tester's search stores on the transistors' map, `make iip2` on transistors gives every seed above +50 dBm, beside the model's figure at its own searched codes:

| seed | codes on the transistors' map I, Q | IIP2 on transistors, worse path (dBm) | run | model's codes I, Q | model's IIP2 (dBm) |
|---|---|---|---|---|---|
| 1 | 7, 18 | 75.56 | `make iip2`, revision 633e1d9 | 9, 18 | 70.75 |
| 2 | 15, 23 | 63.73 | `make iip2`, revision d967c31 | 16, 23 | 63.92 |
| 4 | 3, 14 | 71.43 | `make iip2`, revision d967c31 | 8, 18 | 70.33 |
| 4 at -30 C, 1.08 V | 3, 14 | 52.18 | `make iip2`, revision 674f934, `RECORD_CORNER=tt_m30c_1v08` | 8, 18 | 51.78 (`make drift`, revision 53835c1) |

The codes of seed 1 are the same on both records of the blocker step; those of seeds 2 and 4 moved by one code on path Q with the settled record. At these codes the 5 MHz product is 1.7 to 6.8 uV at the outputs. The start-up that an 800 ns run leaves in its last window was at most 2.4 uV in the 1600 ns runs of the IIP2 record (both codes at 16), which would lower a figure by up to about 7.5 dB, so each stays above +50 dBm. The model's figures at 27 C are those of the trim bench in the fresh-clone CI of revision 15d6302. At the transistors' codes the repaired model reads 54.00 dBm at the cold corner, on path Q, where the transistors' worse path is I (design notes).

![IIP2 against code](iip2_code.png)

### Stability, bias and operating point

| parameter | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| TIA differential phase margin, worse TIA (deg) | 87.3 | 87.7 | 84.9 | 86.6 | at least 55 | extracted core |
| TIA common-mode phase margin, worse TIA (deg) | 91.6 | 94.5 | 93.4 | 87.8 | at least 55 | extracted core |
| bias settling after a 1 us ramp (us) | 0.00 | 0.18 | 0.13 | 0.00 | at most 10 | schematic |
| peak switch gate voltage (V) | 1.432 | 1.390 | 1.388 | 1.463 | at most 1.6 | extracted core |
| trim step at 1.2 V (mV) | 0.500 | 0.500 | 0.495 | 0.503 | 0.45 to 0.55 | schematic |

The gate bias vgb is one reference unit through an rppd resistor plus a replica switch's VGS, which holds the gate peak below 1.6 V at every crossing of process, supply, temperature and passives. At ten crossed corners outside the locked four, run once (`make crossed` on revision 3fe208c, `doc/crossed_corners.md`), every short bench's rows are met, with the gate peak at most 1.595 V (ss, bcs, 85 C, 1.32 V) and the restart bench's outputs starting at least 0.64 V from vcm.

## Trim search logic

The trim codes are found on the tester by `trim_search`, clocked by the baseband ADC's sample clock of 61.44 MHz. Its ports, reset and sequence are in the README, and the procedure in `doc/trim_procedure.md`. Through the kit's stock OpenROAD flow it has 1,457 standard cells (17,892 um2), routes with 0 violations, and has 6.107 ns of setup slack and 0.112 ns of hold slack over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. Its self-checking testbench around the model fails 0 checks, and its reset test leaves 0 outputs unknown.

## Layout

The core holds both mixers, the four LO drivers, their coupling capacitors and bias resistors in 23959 um2 (no error in the kit's DRC deck or in the Metal1 space beside wide lines, M1.e, which that deck does not report between two wide lines and the Python tests measure; LVS matched to the schematic). The eight switches sit in one row, interleaved common-centroid.

![Drawn core](core_layout.png)

![Trim search logic, routed](trim_logic_layout.png)
