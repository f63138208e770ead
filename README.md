# Tarmix

Tarmix is a SAW-less current-mode receive downconverter hard macro for the 2110 to 2170 MHz band of a 3G FDD handset, in IHP SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -30 to 85 C). A single-ended low-noise transconductor (LNTA) turns the antenna voltage into a current, which a balun and two 10 pF series capacitors deliver to an I and a Q double-balanced NMOS passive mixer. A 25%-duty four-phase LO steers that current into the virtual grounds of two fully differential transimpedance amplifiers (TIAs). The switches carry no DC current and sit at VDS = 0, between the high impedance of the LNTA and the low impedance of the TIA inputs, so out-of-band blockers arrive as currents and make little voltage across them. A 5-bit DAC per mixer offsets the gate bias of the two switches that feed bb_p against the two that feed bb_n, so that a search on the tester can cancel the second-order distortion from switch mismatch.

```
 rf_in -- pad, ESD -- Cdc -- Lg -- M1/M2 cascode -- balun (tuned) -- Cs --+-- rf_p/rf_n --+-- mixer I -- TIA I --> out_i_p, out_i_n
                                    Ls                                                  +-- mixer Q -- TIA Q --> out_q_p, out_q_n
 lo_0 lo_90 lo_180 lo_270 --> four LO drivers --Cc, one per switch--> eight switch gates, each biased through its own Rb
 trim_i[4:0] --> DAC I --> vg_ip, vg_in           trim_q[4:0] --> DAC Q --> vg_qp, vg_qn
 bias: constant gm with start-up for currents, vcm = VDD/3 and vgb = vcm + switch threshold - 0.2 V, buffered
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

The core (both mixers and the four LO drivers with their Cc, Rb and freeze pulls) is drawn, and every figure of the receiver simulates it from its layout extraction (wiring capacitance only, each transistor's fingers joined). The LNTA, the TIAs, the bias and the trim DACs are still schematics with estimated wire loads, which is why signoff reports the rows as met on the schematic. Each figure names its bench (a deck in `benches/`) and corner. The noise figure is an estimate from `.noise` with the LO frozen, because ngspice has no periodic noise analysis.

All figures below come from the `.ci/run` of revision 6c7217b in a fresh clone with an empty HOME on 2026-12-20, read from its `spec/values.csv`.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| conversion gain (dB, from EMF/2) | at least 25 | 35.05 | 33.04 | 32.99 | 35.60 | gain |
| power (mW) | at most 36 at tt | 19.72 | | | | gain |
| DSB noise figure, estimate (dB) | at most 7 (5 at tt, stretch) | 3.34 | 5.45 | 4.61 | 2.79 | noise |
| worst S11, 2.11 to 2.17 GHz (dB) | at most -8 | -27.17 | -18.71 | -15.35 | -19.72 | s11 |
| TIA differential phase margin, worse TIA (deg) | at least 55 | 87.3 | 87.7 | 84.9 | 86.6 | tia_loop |
| TIA common-mode phase margin, worse TIA (deg) | at least 55 | 91.6 | 94.5 | 93.4 | 87.8 | tia_loop |
| bias settling after a 1 us ramp (us) | at most 10 | 0 | 0.17 | 0.13 | 0 | startup |
| vcm buffer phase margin (deg) | at least 55 | 113.1 | 113.0 | 117.5 | 113.0 | buffer_loop |
| vgb buffer phase margin (deg) | at least 55 | 73.2 | 72.9 | 74.0 | 74.0 | buffer_loop |
| least TIA tail VSD (V) | at least 0.1 | 0.383 | 0.293 | 0.244 | 0.481 | dcop |
| peak switch VGS (V) | at most 1.32 | 1.077 | 1.024 | 1.097 | 1.118 | dcop |
| peak switch gate voltage (V) | at most 1.6 | 1.474 | 1.383 | 1.457 | 1.554 | dcop |
| trim step scaled to 1.2 V (mV) | 0.45 to 0.55 | 0.500 | 0.500 | 0.494 | 0.502 | dcop |
| TIA common mode from vcm after release from the supply (mV) | at most 20 | 3.14 | 3.67 | 4.07 | 2.93 | tia_restart |

The mismatch bench runs at tt with 10 fixed seeds (seed N is sample N). Its two standalone switch quads are the mixer's schematic.

| figure | limit | worst of 10 seeds | bench |
|---|---|---|---|
| least step of either trim DAC (mV) | above 0 | 0.460 (seed 9) | mismatch |
| worse TIA differential output offset, LO static (mV) | at most 10 | 1.60 (seed 6) | mismatch |
| switch-quad gate offset, S1 and S4 against S2 and S3 (mV, printed) | | 4.82 (seed 9, Q), rms 2.18 over 20 quads | mismatch |

The drawn core has its own sign-off, `signoff/core.toml`, on the core alone from the same extraction. The same run gave SIGNOFF PASS for it: the kit's DRC deck finds no error, LVS matches the schematic (core, mixer and LO driver), the planted layout slip (S3 of each mixer on rf_n) fails LVS, and the `core_block` bench, with the chain's loads on the RF and baseband pins, gives these figures.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| least LO swing at any switch gate, share of the supply (%) | at least 80 | 99.0 | 99.0 | 101.2 | 97.4 | core_block |
| spread of the LO swing over the eight gates (%) | at most 2 | 0.10 | 0.20 | 0.19 | 0.12 | core_block |

The trim DACs' cross effect on the other path's IM2 is 0.095 of their own effect at tt on the extracted core, against 0.24 on the schematic and 1.65 in the first release (`make trim_coupling`, recorded in `doc/trim_coupling.md`). The drawn core adds an IM2 of 3.6 uV per path at mid-scale, about 1.4 codes of trim.

On transistors at tt with the extracted core, the out-of-band IIP3 is 1.62 dBm on the worse path (`make iip3` on revision 10f0e58, recorded in `doc/iip3_record.md`). The product rose by 2.88 to 2.91 dB per dB over -35 to -25 dBm per tone. Products are referred to the input through the in-band gain 5 MHz below the LO, 30.6 dB per path, which is 4.4 dB below the gain bench's 35.05 dB with the tone at the LO. Untrimmed (codes 16, 16), the IIP2 is 53.16 dBm at seed 1 and 53.14 dBm at seed 2 on the worse path (`make iip2`, recorded in `doc/iip2_record.md`), and each run drew exactly the sign-off's mismatch of its seed. The rows iip3 and iip2 are judged on the model, which is not built yet.

The noise estimate refers the baseband noise through the conversion gain of the frozen circuit, which reads 0.6 dB below the gain bench at tt and 1.7 dB below at ss_cold, so it errs high at the slow corners (see `doc/design_notes.md`). Rows of the specification for the model, the trim search and its logic are not built yet.

Rows not met or not built yet are listed in `signoff/pending`, which CI prints.

## Use

`signoff` is a tool this project needs. It is the project's sign-off, and only its last line, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make` | runs the receiver's benches at the typical corner and prints their figures |
| `make lnta_block` | the LNTA's own transconductance, headroom and noise with bench stand-ins for its bias and load, a design bench that no row uses |
| `make layout` | draws the core into `build/layout/core.gds` (`make gds` alone), extracts it with Magic through `signoff extract`, and joins each transistor's fingers into `build/layout/core.pex.spice`, the netlist that the benches simulate |
| `make layout_plot` | writes `doc/core_layout.png` from the drawn core |
| `make test` | runs what CI runs: the Python tests, the layout, then `signoff run` on every configuration in `signoff/`, side by side |
| `make trim_coupling` | two-tone IM2 at both outputs on transistors at tt with the extracted core and each DAC moved 8 codes either way, appended to `doc/trim_coupling.md` with its revision (five ngspice runs, three at a time) |
| `make iip3` | out-of-band IIP3 on transistors at tt with the extracted core, from the in-band gain run and three two-tone levels (`IIP3_LEVELS`, default -35 -30 -25 dBm), appended to `doc/iip3_record.md` (four ngspice runs, three at a time) |
| `make iip2 IIP2_RUNS="1:16:16 2:16:16"` | IIP2 on transistors at tt with the sign-off's mismatch of each seed at the given trim codes (SEED:CODE_I:CODE_Q), run through `signoff sim benches/records/records.toml` and appended to `doc/iip2_record.md` |

ngspice 45 with the PDK under `$PDK_ROOT`, Magic, Netgen, Python 3 with pytest, and a Python named by `$PYTHON_EXE` that has the klayout module are needed. `.ci/run` installs pytest.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels above (`core`, `tarmix`) |
| `layout/` | the drawing scripts of the core (`core.py`) and its LO driver (`lo_driver.py`), the configuration that gives Magic's own extraction, and the script of the layout plot |
| `benches/` | ngspice decks, one per figure group, and in `benches/records/` the two-tone deck of the recorded make targets with the configuration that runs it under mismatch (`records.toml`) |
| `tarmix/` | Python code: the noise combination, the trim sensitivity record, the two-tone runs and their intercepts, and the joining of the extracted core's fingers |
| `tests/` | pytest tests, and the planted fault patches in `tests/faults/` |
| `signoff/` | the sign-off configurations of the receiver (`tarmix.toml`) and of the drawn core (`core.toml`), the copy of the locked limits, and the pending list |
| `doc/` | design review table, design notes, the trim coupling, IIP3 and IIP2 records and the plot of the core's layout (`core_layout.png`, written by `make layout_plot`) |
