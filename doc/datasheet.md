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

Every figure below comes from the `.ci/run` of revision 206091d in a fresh clone with an empty HOME on 2026-12-20 (`signoff run signoff/tarmix.toml` and `signoff/core.toml`), unless its row names a record. The source column says whether a figure comes from the model, from transistors with the drawn core extracted (the LNTA, TIAs, bias and DACs are schematics with estimated wire loads), or from schematics only. The noise figure is an estimate from `.noise` with the LO frozen, because ngspice has no periodic noise analysis.

### Conversion

| parameter | condition | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|---|
| conversion gain (dB) | tone at the LO, from EMF/2 | 35.05 | 33.04 | 32.99 | 35.60 | at least 25 | extracted core |
| model gain less transistor gain (dB) | same tone | 0.07 | 0.09 | 0.08 | 0.05 | at most 1 | model |
| baseband pole (MHz) | -3 dB from DC | 3.73 | 3.02 | 3.00 | 4.73 | 2.5 to 6 | model |
| DSB noise figure, estimate (dB) | LO frozen | 3.34 | 5.45 | 4.61 | 2.79 | at most 7 | extracted core |
| worst S11 (dB) | 2.11 to 2.17 GHz, LO frozen | -27.17 | -18.71 | -15.35 | -19.72 | at most -8 | extracted core |
| supply power (mW) | LO running | 19.72 | | | | at most 36 at tt | extracted core |

The gain falls by about 4.4 dB from the LO to 5 MHz away, as the baseband pole of R_F and C_F sets it. The plot below gives the model's gain against the tone's offset from an LO at 2.14 GHz. The gain was simulated with the LO at the band's centre only. Across 2.11 to 2.17 GHz the input match is held by the s11 bench, and the gain with the LO retuned to the band's edges was not simulated.

![Conversion gain against offset](gain_offset.png)

![Noise figure per corner](nf_corners.png)

### Out-of-band linearity

IIP3 is taken with two tones 100 and 195 MHz below the channel, whose product 2 f1 - f2 falls 5 MHz below it, and referred to the input through the in-band gain there.

| parameter | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| IIP3, worse path (dBm) | 0.53 | -4.59 | -2.23 | 2.30 | at least -10 | model, from -40 dBm per tone |
| slope of the product over -40 to -30 dBm (dB/dB) | 2.938 | 2.885 | 2.876 | 2.978 | 3 within 0.2 | model |
| IIP3 of the switches alone (dBm) | 1.25 | -4.45 | -2.08 | 4.06 | | model |
| IIP3 of the LNTA alone (dBm) | 10.15 | 7.00 | 9.93 | 11.47 | | model |
| IIP3 of the TIA input pairs alone (dBm) | 10.02 | 12.49 | 8.31 | 7.84 | | model |
| IIP3 of the TIA output stages alone (dBm) | 13.80 | 15.99 | 13.02 | 11.82 | | model |

The switches set the IIP3 at every corner, because the TIA inputs present 31 to 37 ohm at 100 MHz, not the few ohms that would leave the switches' channel voltage small. On transistors at tt the IIP3 is 1.62 dBm on the worse path (`make iip3` on revision 10f0e58, `doc/iip3_record.md`), against 0.53 dBm on the model. Level by level the model's referred product lies 1.3 to 1.6 dB above the transistors', and both grow by 2.9 dB per dB over -35 to -25 dBm.

| power per tone (dBm) | IM3 referred to the input, transistors (dBm) | model (dBm) |
|---|---|---|
| -35 | -107.74 | -106.17 |
| -30 | -93.21 | -91.67 |
| -25 | -78.80 | -77.49 |

![IM3 against tone power](im3_slope.png)

### IIP2 and trim

IIP2 is taken with two tones 190 and 195 MHz below the channel at -30 dBm each. Each seed of the mismatch run is trimmed as on the tester, by the RTL search around the model at tt in the order of the trim procedure (`doc/trim_procedure.md`), and its code is then held at the other corners.

| parameter | worst of 10 seeds | seed | limit | source |
|---|---|---|---|---|
| IIP2 after trim at tt (dBm) | 58.1 | 4 | at least +50 | model |
| IIP2 after trim at tt, stretch (dBm) | 58.1 | 4 | at least +60, stretch, missed by seed 4 alone | model |
| IIP2 untrimmed, codes 16 (dBm) | 46.1 | 4 | printed | model |
| IIP2 with the code held at the worst other corner (dBm) | 42.0 | 4 | at least +50, not met, pending | model |
| searched code from the best code in range (codes) | 0.93 | 1 | at most 1.5 | model and RTL |

| seed | codes I, Q | zeros I, Q | IIP2 at tt (dBm) | untrimmed (dBm) | ss_hot | ss_cold | ff_cold | held, worst (dBm) |
|---|---|---|---|---|---|---|---|---|
| 1 | 21, 12 | 21.9, 12.9 | 69.3 | 57.0 | 49.3 | 55.8 | 62.4 | 49.3 |
| 2 | 6, 25 | 6.6, 25.6 | 64.1 | 51.2 | 55.5 | 54.4 | 58.9 | 54.4 |
| 3 | 6, 13 | 6.4, 13.6 | 71.4 | 53.1 | 61.5 | 55.3 | 63.0 | 55.3 |
| 4 | 31, 15 | 35.9, 15.9 | 58.1 | 46.1 | 42.0 | 55.2 | 63.6 | 42.0 |
| 5 | 5, 18 | 5.2, 18.6 | 73.6 | 50.0 | 55.3 | 56.0 | 66.1 | 55.3 |
| 6 | 12, 21 | 12.9, 21.1 | 63.1 | 56.1 | 50.9 | 50.6 | 56.4 | 50.6 |
| 7 | 5, 23 | 5.2, 23.4 | 75.0 | 51.0 | 59.6 | 55.1 | 70.5 | 55.1 |
| 8 | 13, 29 | 13.1, 29.4 | 72.7 | 49.2 | 55.2 | 49.9 | 66.9 | 49.9 |
| 9 | 13, 19 | 13.5, 19.9 | 61.7 | 57.9 | 48.1 | 49.1 | 56.4 | 48.1 |
| 10 | 6, 14 | 6.0, 14.2 | 68.6 | 51.6 | 65.2 | 56.8 | 66.1 | 56.8 |

The held figure misses +50 dBm for 4 of the ten seeds. The IM2 that the code cancels at tt is partly the TIA input pairs' own, and the switches' and the pairs' IM2 move differently between corners, so a code searched once at tt leaves a residual elsewhere. Three attempts are recorded in `doc/attempts`, and the row stands pending.

On transistors at tt with each seed's own mismatch, the records of `make iip2` (`doc/iip2_record.md`) give:

| seed | codes I, Q | transistors, worse path (dBm) | model, worse path (dBm) | record |
|---|---|---|---|---|
| 1 | 16, 16 | 53.16 | 57.0 | revision 10f0e58 |
| 2 | 16, 16 | 53.14 | 51.2 | revision 10f0e58 |
| 2 | 6, 25 | 52.80 | 64.1 | revision 206091d |
| 4 | 16, 16 | 49.91 | 46.1 | revision 206091d |
| 4 | 31, 15 | 43.17 | 58.1 | revision 206091d |

The model's figures are those of the trim bench in the run named above. At the searched codes the transistors read 11 to 15 dB below the model, and seed 4's searched code makes path I worse than untrimmed. The model takes each switch's mismatch as one gate offset, which lumps the current factor's mismatch into the threshold. Split into the two, the model agrees with all four transistor runs within 6 dB and puts both seeds' zeros inside the range (`doc/design_notes.md`), but that split is not yet in the model whose figures fill the tables above, so the trimmed IIP2 figures of this datasheet are not yet confirmed by transistors.

![IIP2 against code](iip2_code.png)

### Stability, bias and operating point

| parameter | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| TIA differential phase margin, worse TIA (deg) | 87.3 | 87.7 | 84.9 | 86.6 | at least 55 | extracted core |
| TIA common-mode phase margin, worse TIA (deg) | 91.6 | 94.5 | 93.4 | 87.8 | at least 55 | extracted core |
| bias settling after a 1 us ramp (us) | 0.00 | 0.17 | 0.13 | 0.00 | at most 10 | schematic |
| peak switch gate voltage (V) | 1.474 | 1.383 | 1.457 | 1.554 | at most 1.6 | extracted core |
| trim step at 1.2 V (mV) | 0.500 | 0.500 | 0.494 | 0.502 | 0.45 to 0.55 | schematic |

At crossed corners outside the locked four, run once (`doc/crossed_corners.md`), every short bench's rows are met except the peak switch gate voltage at slow NMOS, -30 C and 1.32 V (1.686 V). At the cold slow corners the restart bench reaches its initial state only through ngspice's transient fallback, which drops the hold at the supply, so its figure there shows no recovery. Both stand pending.

## Trim search logic

The trim codes are found on the tester by `trim_search`, clocked by the baseband ADC's sample clock of 61.44 MHz. Its ports, reset and sequence are in the README, and the procedure in `doc/trim_procedure.md`. Through the kit's stock OpenROAD flow it has 1,457 standard cells (17,892 um2), routes with 0 violations, and has 6.107 ns of setup slack and 0.112 ns of hold slack over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. Its self-checking testbench around the model fails 0 checks, and its reset test leaves 0 outputs unknown.

## Layout

The core holds both mixers, the four LO drivers, their coupling capacitors and bias resistors in 23959 um2 (DRC clean, LVS matched to the schematic). The eight switches sit in one row, interleaved common-centroid.

![Drawn core](core_layout.png)

![Trim search logic, routed](trim_logic_layout.png)
