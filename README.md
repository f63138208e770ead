# Tarmix

Tarmix is a SAW-less current-mode receive downconverter hard macro for the 2110 to 2170 MHz band of a 3G FDD handset, in IHP SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -30 to 85 C). A single-ended low-noise transconductor (LNTA) turns the antenna voltage into a current, which a balun and two 10 pF series capacitors deliver to an I and a Q double-balanced NMOS passive mixer. A 25%-duty four-phase LO steers that current into the virtual grounds of two fully differential transimpedance amplifiers (TIAs). The switches carry no DC current and sit at VDS = 0, between the high impedance of the LNTA and the low impedance of the TIA inputs, so out-of-band blockers arrive as currents and make little voltage across them. A 5-bit DAC per mixer offsets the gate bias of the two switches that feed bb_p against the two that feed bb_n, so that a search on the tester can cancel the second-order distortion from switch mismatch.

```
 rf_in -- pad, ESD -- Cdc -- Lg -- M1/M2 cascode -- balun (tuned) -- Cs --+-- rf_p/rf_n --+-- mixer I -- TIA I --> out_i_p, out_i_n
                                    Ls                                                  +-- mixer Q -- TIA Q --> out_q_p, out_q_n
 lo_0 lo_90 lo_180 lo_270 --> four LO drivers --Cc, one per switch--> eight switch gates, each biased through its own Rb
 trim_i[4:0] --> DAC I --> vg_ip, vg_in           trim_q[4:0] --> DAC Q --> vg_qp, vg_qn
 bias: constant gm with start-up, vcm = VDD/3, vgb = reference current x rppd + replica switch VGS, buffered
 freeze --> pull devices: mixer I phase-0 gates to vdd_lo, every other gate to vss
```

## Pins

| pin | direction | description |
|---|---|---|
| rf_in | input | single-ended RF, 50 ohm, AC-coupled inside |
| lo_0, lo_90, lo_180, lo_270 | input | 25%-duty CMOS pulses at the channel frequency, in phase order |
| out_i_p, out_i_n, out_q_p, out_q_n | output | differential baseband at common mode vcm, for 1 pF per pin and 10 kohm differential |
| trim_i_4 .. trim_i_0, trim_q_4 .. trim_q_0 | input | offset binary, 16 is zero offset, step 0.5 mV at 1.2 V |
| freeze | input | static test mode: with lo_* static, mixer I's phase-0 switches on and all others off |
| vdd_rf, vdd_lo, vdd_bb | supply | 1.2 V, for the LNTA, the LO drivers, and the TIAs with bias |
| vss | ground | |

## Results

The core (both mixers and the four LO drivers with their Cc, Rb and freeze pulls) is drawn, and every figure of the receiver simulates it from its layout extraction (wiring capacitance only, each transistor's fingers joined). The LNTA, the TIAs, the bias and the trim DACs are still schematics with estimated wire loads, which is why signoff reports the rows as met on the schematic. Each figure names its bench (a deck in `benches/`) and corner. The noise figure is an estimate from `.noise` with the LO frozen, because ngspice has no periodic noise analysis. It is a spot figure at 1 MHz. It does not cover the low end of the channel, where the TIA's flicker noise rises with its running noise gain, and averaged over 10 kHz to 1.92 MHz with that noise gain the estimate fails 7 dB at ss_hot and ss_cold.

All figures below come from the `.ci/run` of revision 15d6302 in a fresh clone with an empty HOME on 2026-12-22, the first with the repaired model (the switches' charge, revisions e6bab4b and 53835c1), read from its `spec/values.csv` and from the logs of its command benches, unless a row names another run.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| conversion gain (dB, from EMF/2) | at least 25 | 34.85 | 33.12 | 32.21 | 35.36 | gain |
| power (mW) | at most 36 at tt | 19.71 | | | | gain |
| DSB noise figure, estimate at 1 MHz (dB) | at most 7 (5 at tt, stretch) | 3.34 | 5.45 | 4.61 | 2.79 | noise |
| worst S11, 2.11 to 2.17 GHz (dB) | at most -8 | -27.17 | -18.71 | -15.35 | -19.72 | s11 |
| TIA differential phase margin, worse TIA (deg) | at least 55 | 87.3 | 87.7 | 84.9 | 86.6 | tia_loop |
| TIA common-mode phase margin, worse TIA (deg) | at least 55 | 91.6 | 94.5 | 93.4 | 87.8 | tia_loop |
| bias settling after a 1 us ramp (us) | at most 10 | 0.00 | 0.18 | 0.13 | 0.00 | startup |
| vcm buffer phase margin (deg) | at least 55 | 113.4 | 113.4 | 117.7 | 113.2 | buffer_loop |
| vgb buffer phase margin (deg) | at least 55 | 73.5 | 72.7 | 74.4 | 74.3 | buffer_loop |
| least TIA tail VSD (V) | at least 0.1 | 0.383 | 0.293 | 0.244 | 0.481 | dcop |
| peak switch VGS (V) | at most 1.32 | 1.034 | 1.031 | 1.028 | 1.027 | dcop |
| peak switch gate voltage (V) | at most 1.6 | 1.432 | 1.390 | 1.388 | 1.463 | dcop |
| trim step scaled to 1.2 V (mV) | 0.45 to 0.55 | 0.500 | 0.500 | 0.495 | 0.503 | dcop |
| TIA common mode from vcm after release from the supply (mV) | at most 20 | 3.08 | 3.98 | 4.07 | 2.92 | tia_restart |
| nearer TIA's common mode from vcm at the start of the restart (V) | at least 0.5, project row | 0.717 | 0.671 | 0.663 | 0.749 | tia_restart |
| model gain less transistor gain (dB) | at most 1 | 0.07 | 0.09 | 0.10 | 0.06 | gain |
| out-of-band IIP3, model, worse path (dBm) | at least -10 | -0.44 | -4.32 | -4.36 | 0.75 | model |
| slope of the model's IM3 over -40 to -30 dBm (dB/dB) | 3 within 0.2 | 2.914 | 2.882 | 2.853 | 2.939 | model |
| baseband pole, model (MHz) | 2.5 to 6 | 3.74 | 3.01 | 3.05 | 4.75 | model |

The model (`tarmix/model.py`) is built at each bench's own corner from block runs of the receiver (`benches/model/`; the gain bench builds only the linear network, and each build runs the DAC only at the codes it uses), and the switches set its IIP3 at every corner (0.06 dBm alone at tt, against 9.92 dBm for the LNTA, 10.32 dBm for the TIA input pairs and 14.06 dBm for the TIA output stages). Each switch carries its channel charge and its gate's signal as well as its channel current (`doc/design_notes.md`), which moved the model's IIP3 by under 0.1 dB.

The trim bench trims each of the 10 seeds as on the tester at each process of the corners, at that process's res, cap and hbt at 27 C and 1.2 V: the RTL searches around the model in the order of `doc/trim_procedure.md` (three rounds of I then Q), the tester's walk moves a path whose zero does not lie between its stored code and the next, and the pass rule is checked at the stored codes. Each process's codes are then held at the corners of that process, the drift of a trimmed die over temperature and supply (`iip2_drift`), and the typical die's codes are also held at the slow and fast corners, a process change that no trimmed die has (`iip2_held`). One build of the model serves every search and hold at the same conditions. The model carries each switch's mismatch as a threshold and a current factor, and its charge as a charge factor and threshold.

| figure | limit | worst of 10 seeds | bench |
|---|---|---|---|
| IIP2 after trim at tt, model, worse path (dBm) | at least 50 (60, stretch) | 62.2 (seed 9) | trim |
| IIP2 untrimmed, codes 16 (dBm) | printed | 50.1 (seed 9) | trim |
| IIP2 of a trimmed die over temperature and supply, each process's codes at its own corners, worst corner (dBm) | at least 50 | 48.4 (seed 4, ss_cold; 48.9 at seed 8), not met | trim |
| IIP2 with the typical die's codes held on another process, worst corner (dBm) | at least 50 | 51.5 (seed 4, ss_hot) | trim |
| searches in range that fail the pass rule | at most 0 | 0 | trim |
| searches that end at code 0 or 31, rejected dies | 0 (stretch) | 0 | trim |
| searched code from the best code in range, worst process (codes) | at most 1.5 | 1.24 (seed 6, fast trim condition) | trim |

These are the figures of the fresh-clone `.ci/run` of revision 15d6302, on the repaired model. The drift row misses at seeds 4 and 8, where a slow die's code searched at 27 C and 1.2 V is held at ss_cold (-30 C, 1.08 V); it stands in `signoff/pending` with the repair as the first of its three recorded attempts. On the model before the repair (CI of revision 856635d) it read 48.8 dBm at seed 4 and 50.4 dBm at seed 8. `make drift` on the repaired model (revision 53835c1, seeds 1 to 4, `doc/drift_record.md`) holds each process's codes at all four extremes of temperature and supply; the worst is 48.41 dBm (seed 4, ss), and every process's worst at every seed lies at -30 C and 1.08 V, as in the record of the model before the repair at ten seeds (revision 8665999). The tester's walk moved a code at six seeds, and no search ends at a rail.

The trim search logic fails 0 checks of its testbench, leaves 0 outputs unknown after reset, and routes through the OpenROAD flow with 0 violations, 6.107 ns of setup slack and 0.112 ns of hold slack (bench `flow`, 1457 cells). The datasheet (`doc/datasheet.md`) gives every figure per corner with its plots.

The mismatch bench runs at tt with 10 fixed seeds (seed N is sample N). Its two standalone switch quads are the mixer's schematic.

| figure | limit | worst of 10 seeds | bench |
|---|---|---|---|
| least step of either trim DAC (mV) | above 0 | 0.452 (seed 5) | mismatch |
| worse TIA differential output offset, LO static (mV) | at most 10 | 1.60 (seed 6) | mismatch |
| switch-quad gate offset, S1 and S4 against S2 and S3 (mV, printed) | | 4.82 (seed 9, Q), rms 2.18 over 20 quads, from the run of revision 206091d before the gate bias change | mismatch |

The drawn core has its own sign-off, `signoff/core.toml`, on the core alone from the same extraction. The same run gave SIGNOFF PASS for it: the kit's DRC deck finds no error, LVS matches the schematic (core, mixer and LO driver), the planted layout slip (S3 of each mixer on rf_n) fails LVS, and the `core_block` bench, with the chain's loads on the RF and baseband pins, gives these figures.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| least LO swing at any switch gate, share of the supply (%) | at least 80 | 99.0 | 99.0 | 101.2 | 97.4 | core_block |
| spread of the LO swing over the eight gates (%) | at most 2 | 0.10 | 0.20 | 0.19 | 0.12 | core_block |

The trim DACs' cross effect on the other path's IM2 is 0.095 of their own effect at tt on the extracted core, against 0.24 on the schematic and 1.65 in the first release (`make trim_coupling`, recorded in `doc/trim_coupling.md`). The drawn core adds an IM2 of 3.6 uV per path at mid-scale, about 1.4 codes of trim.

On transistors at tt with the extracted core, the tester's own measurement, the DC step of each output when a -20 dBm blocker 190 MHz below is switched on, was made at seeds 1, 2 and 4 (`make blocker_step` on revision d967c31) and at seed 3 and at seed 4 at -30 C and 1.08 V (revision 674f934), with three code pairs each and the blocker at 900 ns, recorded in `doc/blocker_step_record.md`. Each code moves its own path's step by 27.7 to 31.8 uV at 27 C and the other path's by under 0.7 uV, as on the model (27.5 to 31.5 uV). The zeros of the two differ by up to 5.27 codes at 27 C (seed 4, path I: 3.46 on transistors, 8.73 on the repaired model of revision 53835c1, `make model_zeros`), so the model's searched codes are not confirmed on transistors; eight attempts at the cause are recorded in `doc/design_notes.md` and the item stands in `signoff/pending`. The seventh froze the sign-off's die of seed 4 into a netlist (`make frozen`, `doc/frozen_record.md`) and traced 4.87 of the 5.63 codes of path I and 2.36 of the 3.46 of path Q to the switches' length draws (runs of revision 4098109, `doc/decomposition_record.md`). The eighth put the switches' channel charge and each gate's signal into the model (revisions e6bab4b and 53835c1); it moved seed 4's zeros by 0.59 and 0.08 codes, so the charge that the kit model gives is not what the model misses. From 27 C to -30 C and 1.08 V, seed 4's zero of path I moves by -4.74 codes on transistors and -5.26 on the model. At the codes that the tester's search stores on the transistors' own map, the IIP2 on transistors is 75.56, 63.73 and 71.43 dBm on the worse path at seeds 1, 2 and 4 (`make iip2` at (7, 18) on revision 633e1d9 and at (15, 23) and (3, 14) on revision d967c31, `doc/iip2_record.md`), and seed 4 at (3, 14) keeps 52.18 dBm at -30 C and 1.08 V (revision 674f934), against 54.00 dBm on the repaired model there.

The two-tone records on transistors were made before the gate bias followed the reference current, so they describe the earlier circuit. The out-of-band IIP3 was 1.62 dBm on the worse path (`make iip3` on revision 10f0e58, recorded in `doc/iip3_record.md`), with the product rising by 2.88 to 2.91 dB per dB over -35 to -25 dBm per tone, against 0.53 dBm on the model of that revision. Untrimmed, the IIP2 was 53.16 dBm at seed 1 and 53.14 dBm at seed 2 on the worse path (`make iip2`, recorded in `doc/iip2_record.md`), and each run drew exactly the sign-off's mismatch of its seed.

The noise estimate refers the baseband noise through the conversion gain of the frozen circuit, which reads 0.6 dB below the gain bench at tt and 1.7 dB below at ss_cold, which by itself raises the estimate at the slow corners (see `doc/design_notes.md`).

The short benches were also run once outside CI at ten corners that cross process, supply, temperature and passives inside the specified ranges (`make crossed` on revision 3fe208c, recorded in `doc/crossed_corners.md`). Signoff gives every row there as met. The peak switch gate voltage is highest at ss with bcs passives, 85 C and 1.32 V, where it reads 1.595 V against its limit of 1.6 V, and 1.585 V at ss_cold_high, where it read 1.686 V before the gate bias followed the reference current (`doc/design_notes.md`). The restart bench holds the baseband nodes at the supply through a fading 1 ohm, and at every crossed corner the nearer TIA's outputs started at least 0.64 V from vcm.

Rows not met or not built yet are listed in `signoff/pending`, which CI prints.

## Known issues

The kit's KLayout deck, which signoff's drc runs, reports a Metal1 line wider than 0.3 um that stands under 0.22 um from a narrower one over a run of more than 1.0 um (M1.e), but not two such wide lines, so SIGNOFF PASS for the core does not cover that case. `tarmix/layout_rules.py` measures M1.e as the rule is written, and the Python tests run it on the drawn core, where it finds no fault, and on a copy with the planted patch `tests/faults/core_strip_width.patch`, where it finds all 160 gaps between the switches' strips.

## Trim search logic

The trim codes are found on the tester by `trim_search` (`rtl/trim_search.sv`), a successive-approximation search clocked by the baseband ADC's sample clock of 61.44 MHz. The tester applies a CW blocker 190 MHz below the channel, switched on and off by a square envelope, and the IM2 of each path then moves its baseband output in step with the envelope. For each bit from the MSB down, the logic sets the trial bit, skips `settle_count` samples while the output settles, and adds `sample_count` samples, each taken positive while the blocker is on and negative while it is off. With RISING at 1, a positive sum means that the code is too high, and the trial bit is cleared. Otherwise it is kept. The search ends within one code of the zero of the IM2 when the noise of the sum is small against the IM2 of one code. Both paths share the sequencer and have a sum register each, so a start can search I, Q or both.

| port | direction | bits | description |
|---|---|---|---|
| clk | input | 1 | baseband ADC sample clock, 61.44 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | one-clock pulse that starts a search of the paths selected by paths |
| paths | input | 2 | bit 0 selects path I and bit 1 path Q, read with start |
| sample_count | input | 21 | samples added in each step, 1 to 2^20 |
| settle_count | input | 13 | samples skipped after each trial code, 0 to 2^12 |
| sample_valid | input | 1 | sample_i and sample_q hold a new sample in this clock |
| sample_i, sample_q | input | 12 | ADC samples, two's complement, full scale 0.4 V differential |
| envelope | input | 1 | high while the blocker is on |
| load | input | 1 | one-clock pulse that puts load_i and load_q on the trim pins |
| load_i, load_q | input | 5 | codes to load, such as codes kept in fuses and restored at power-up |
| trim_i, trim_q | output | 5 | trim codes to the DACs, offset binary |
| busy | output | 1 | a search is running |
| done | output | 1 | the last search has ended, until the next start or load |

The parameter RISING is 1 when the sum rises with the code, and 0 when it falls. sample_count and settle_count must be held while busy is high, and sample_count should be a whole number of envelope periods so that the output offset cancels from the sum.

| event | trim_i, trim_q | busy | done |
|---|---|---|---|
| rst_n low, at once | 16, 16 | 0 | 0 |
| start with paths not 0 | each selected path 16, its first trial | 1 | 0 |
| search ends | the searched codes | 0 | 1 |
| load | load_i, load_q | 0 | 0 |
| start with paths 0 | codes from before any running search | 0 | 0 |

A start while busy abandons the running search and begins a new one. A path that the new start does not select gets back the code it had before the abandoned search. A load while busy also abandons the search, and a load takes priority over a start in the same clock. With sample_valid high in every clock, a search takes 5 x (settle_count + sample_count + 3) clocks from the edge that samples start to the edge that raises done, 328,975 clocks (5.35 ms) with the tester's defaults.

The tester's defaults are kept in `tarmix/tester.py`: blocker at -20 dBm at the pin, envelope period 1024 samples, 65,536 samples and a settling of 256 samples per step, and 100 uV rms of output noise. The error of a decision is 2 x noise / (IM2 of one code x sqrt(sample_count)) codes rms, 0.03 codes with these figures and the 28 to 32 uV of IM2 a code that both the model and the transistors give at tt (`doc/blocker_step_record.md`).

When both paths are searched at once, each path's early decisions are made while the other path's trial code is still far from its zero, so the cross effect moves the zero that they see. With a cross effect of 0.25 of the own effect and zeros at 16.5 (I) and 3.5 (Q), I ended 1.5 codes from its zero. Searches of one path at a time in the order I, Q, I, Q reached both zeros within one code on the same map. The trim procedure now makes three such rounds, because on the model the DACs couple the paths by up to 0.61 at a fast die's trim condition (`doc/trim_procedure.md`).

`signoff sim signoff/tarmix.toml logic` runs the bench `logic` (`python3 -m tarmix.logic`). It runs the self-checking cocotb testbench `tests/logic/trim_bench.py` around linear IM2 maps through the tester model, once for each value of RISING, with its cases in `tests/cases/logic/`. It also runs the reset test `tests/logic/reset_tb.sv`, which resets the logic with every input unknown and counts the output bits that are X or Z afterwards. Both rows are met: logic.failures is 0 of 16 cases, and logic.unknown_outputs is 0. The planted fault `tests/faults/logic_correlation_sign.patch` inverts the sign of the envelope and fails 15 of the 16 cases, all but the one without a search (`stop`). `tarmix/search.py` gives the same search as a Python call, `run_search(im2_map, settings, workdir, paths)`, for the trim bench.

## Use

`signoff` is a tool this project needs. It is the project's sign-off, and only its last line, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make` | runs the receiver's benches at the typical corner and prints their figures |
| `make lnta_block` | the LNTA's own transconductance, headroom and noise with bench stand-ins for its bias and load, a design bench that no row uses |
| `make layout` | draws the core into `build/layout/core.gds` (`make gds` alone), extracts it with Magic through `signoff extract`, and joins each transistor's fingers into `build/layout/core.pex.spice`, the netlist that the benches simulate |
| `make layout_plot` | writes `doc/core_layout.png` from the drawn core |
| `make plots` | writes the datasheet's plots (`doc/gain_offset.png`, `nf_corners.png`, `im3_slope.png`, `iip2_code.png`) from the block runs and figures that the last `signoff run signoff/tarmix.toml` left in `build/`, with no new simulation |
| `make test` | runs what CI runs: the Python tests, the layout, then `signoff run` on every configuration in `signoff/`, side by side |
| `make flow` | takes the trim search logic (`rtl/trim_search.sv`) through the kit's OpenROAD flow into `build/flow/` on two cores, from a clean start |
| `make flow_plot` | writes `doc/trim_logic_layout.png` from the routed trim search logic of the last `make flow` |
| `make trim_coupling` | two-tone IM2 at both outputs on transistors at tt with the extracted core and each DAC moved 8 codes either way, appended to `doc/trim_coupling.md` with its revision (five ngspice runs, three at a time) |
| `make iip3` | out-of-band IIP3 on transistors at tt with the extracted core, from the in-band gain run and three two-tone levels (`IIP3_LEVELS`, default -35 -30 -25 dBm), appended to `doc/iip3_record.md` (four ngspice runs, three at a time) |
| `make iip2 IIP2_RUNS="1:16:16 2:16:16"` | IIP2 on transistors at tt with the sign-off's mismatch of each seed at the given trim codes (SEED:CODE_I:CODE_Q), run through `signoff sim benches/records/records.toml` and appended to `doc/iip2_record.md`; `RECORD_CORNER=tt_m30c_1v08` runs it, with its gain run and mismatch bench, at the typical process at -30 C and 1.08 V, a corner of that configuration |
| `make blocker_step BLOCKER_SEEDS="1 2 4"` | the tester's own trim measurement on transistors at tt with the sign-off's mismatch of each seed: the DC step of each output when a -20 dBm CW blocker 190 MHz below the LO is switched on, at codes (16, 16), (24, 16) and (16, 24), the zeros of that map, and the codes that the RTL search stores on it, beside the model's zeros given as `MODEL_ZEROS="SEED:ZERO_I:ZERO_Q ..."`, appended to `doc/blocker_step_record.md` (three runs per seed side by side, three seeds at a time); `RECORD_CORNER` as for `make iip2` |
| `make model_zeros ZERO_SEEDS="1 2 3 4"` | the model built at each seed (and at `RECORD_CORNER`) through `signoff sim benches/records/records.toml`, and the zeros and own effects of its map at the tester's blocker, appended to `doc/blocker_step_record.md` beside the transistors' sections |
| `make drift DRIFT_SEEDS="1 2 3 4 5 6 7 8 9 10"` | each process's trim code, searched on the RTL around the model at 27 C and 1.2 V and walked as on the tester, held at -30 and 85 C with 1.08 and 1.32 V at that process, for the sign-off's mismatch of each seed, run through `signoff sim benches/records/records.toml` (five seeds at a time, two builds of each side by side) and appended to `doc/drift_record.md` |
| `make frozen FROZEN_SEEDS="1 2 4"` | the sign-off's die of each seed frozen into a netlist (every device's draws read after one op and written explicit) and compared with the sampled die on the model's op, DAC, gate and AC runs, appended to `doc/frozen_record.md` |
| `make decompose DECOMPOSE_SEED=4` | the tester's blocker step at codes (16, 16) of one frozen die with each group of draws at nominal, all of them, none, and the groups of `DECOMPOSE_ALONE` kept alone, on transistors (`DECOMPOSE_JOBS` runs at a time, about 53 CPU minutes each) and on the model built from the same netlists, appended to `doc/decomposition_record.md` |
| `make crossed` | the short benches once at the crossed corners of `benches/records/crossed_corners.toml`, and the gain bench at the corners named by `CROSSED_GAIN`, into `build/crossed/`, then `make crossed_record` (about 30 minutes, three ngspice runs at a time) |
| `make crossed_record` | rewrites `doc/crossed_corners.md` from the runs already in `build/crossed/`: signoff's own tables of each run, the values at each corner beside the rows' limits, and the rows that signoff gives as missed or not measured |

ngspice 45 with the PDK under `$PDK_ROOT`, Magic, Netgen, Icarus Verilog, Python 3 with pytest, numpy, scipy and cocotb 2, and a Python named by `$PYTHON_EXE` that has the klayout module are needed. The trim search logic also needs OpenROAD, Yosys with read_slang, KLayout and OpenROAD-flow-scripts under `$FLOW_HOME`. `.ci/run` installs pytest, scipy (with numpy) and cocotb. `make plots`, which CI does not run, also needs matplotlib.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels above (`core`, `tarmix`) |
| `rtl/` | the trim search logic in SystemVerilog |
| `layout/` | the drawing scripts of the core (`core.py`) and its LO driver (`lo_driver.py`), the configuration that gives Magic's own extraction, and the script of the layout plots |
| `flow/` | the OpenROAD flow of the trim search logic: its configuration, constraints, clock tree step, track and routing settings, and the scripts that time the routed design at one Liberty corner and check its routing |
| `benches/` | ngspice decks, one per figure group, the model's block runs in `benches/model/`, and in `benches/records/` the two-tone deck and the configurations of recorded make targets |
| `tarmix/` | Python code: the model with its gain, model and trim benches, the noise combination, the trim sensitivity, two-tone, blocker-step, drift and crossed-corner records, the joining of the extracted core's fingers, the frozen die and its decomposition, the IM2 map, the production tester's model, the measurement of Metal1's space beside wide lines (M1.e) on the drawn core, and the runners of the trim search, the logic bench and the flow bench |
| `tests/` | pytest tests with their inputs in `tests/cases/`, the logic testbench and reset test in `tests/logic/`, and the planted fault patches in `tests/faults/` |
| `signoff/` | the sign-off configurations of the receiver (`tarmix.toml`) and of the drawn core (`core.toml`), the copy of the locked limits, and the pending list |
| `doc/` | the datasheet, the trim procedure, the design review table, design notes, the trim coupling, IIP3, IIP2, blocker-step, frozen-die, decomposition, drift and crossed-corner records, the attempts on the held-code IIP2, and the plots |
