# Blocker step on transistors with mismatch

On the tester each die's trim codes are set from the DC step of each differential baseband output when a CW blocker 190 MHz below the channel is switched on. The IM2 of a single tone is a DC shift with no quadrature part, so a code can null it, which the two-tone product at 5 MHz does not allow. This record makes that measurement on transistors at the typical corner, with the core simulated from its extraction and the sign-off's mismatch at given seeds, and gives the codes that the tester's search would store on each seed.

## Runs

Each run is the two-tone deck of `make iip2` with tone 1 alone, -20 dBm available from 50 ohm and 190 MHz below the 2.14 GHz LO. The LO runs from time zero. The blocker is off until 900 ns and then rises linearly to full amplitude over 5.26 ns, one period of its 190 MHz beat at baseband. Each output (I and Q, differential) is averaged over four windows of 100 ns.

| window | time (ns) | blocker |
|---|---|---|
| drift | 700 to 800 | off |
| reference | 800 to 900 | off |
| settling | 1200 to 1300 | on |
| last | 1300 to 1400 | on |

The step of a path is its last window's average less its reference window's. The settling is the last window's average less the settling window's, and the drift is the reference window's average less the drift window's, both in uV. Every product of the LO and the blocker lies on a 10 MHz grid, so each window holds whole periods of all of them (214 LO periods and 19 periods of the beat, which reaches the outputs at about 33 mV). The run log gives each window's start and end, and a window that ngspice read over other times fails the run.

The times follow from the settling of the chain at tt, read from saved waveforms in 100 ns windows stepped by 10 to 50 ns (cells of revision 9e99678, seed 1 at codes 16 and 16 with mismatch, and codes 24 and 16 without it). After the LO starts, the outputs settle in two parts, one with a time constant near 30 ns and a slower one near 100 ns. Without the blocker at seed 1 and codes 16 (a 1600 ns run), the I output in the window from 350 to 450 ns was still about 4.2 uV from its value after 700 ns, and from the window from 600 to 700 ns on it stayed within 0.25 uV of that window's value up to 1600 ns. The record of revision 633e1d9 below, with the blocker at 450 ns, drifted by up to 14.1 uV between its two windows without the blocker, so the blocker now starts at 900 ns, where a drift that falls with the slower time constant has shrunk about 30 times more. After the blocker the outputs settle with the TIA pole (near 40 ns). Without mismatch (codes 24 and 16) the Q output moved by 21.7 uV between the windows that start 95 and 195 ns after the ramp and by 2.05 uV between those that start 195 and 295 ns after it, so the settling window now starts 295 ns after the ramp. A linear ramp that does not span whole periods of the beat starts the beat with a DC component that the TIA pole holds. With a 4 ns ramp the I output averaged 3.5 mV away from its settled value over the 100 ns after the ramp, and its last window still read 3.4 uV away from that of a run with a ramp of one beat period.

A run passes when its settling is at most 2 uV and its drift at most 0.5 uV on both paths. One code moves a path's step by about 30 uV. A settling that decays with the TIA pole falls by a factor of about 10 from one window to the next, so 2 uV leaves about 0.2 uV in the last window. A drift that went on linearly until the last window would move the step by five times its value, 2.5 uV (under 0.1 code) at the limit. The target fails when a limit is exceeded, and the figures are still recorded. A run takes 1400 ns of simulated time; the sections before revision d967c31 used the times given in their own first lines (the blocker at 450 ns in 850 ns runs).

## Seeds and operating point

A run at seed N must draw the sign-off's mismatch of sample N, so the runs are made by the command bench `blocker_step` of `benches/records/records.toml` through `signoff sim`, as the IIP2 record's are. A sample runs its three code pairs side by side, and up to three samples run at a time. Every run also reads the operating point with the LO static and compares it with the mismatch bench of `signoff/tarmix.toml` for the same seed, the DAC outputs at the run's codes and the TIA offsets at mid-scale only. A difference above 1 uV fails the record.

## Map, zeros and codes

The steps at codes (16, 16), (24, 16) and (16, 24) give each path's step as a linear map of both codes (`LinearIm2.from_points` in `tarmix/im2.py`, in volts per mW of blocker). The own and cross effects are given in uV per code at -20 dBm, and the zeros are the pair of codes at which both steps vanish. The stored codes come from the trim search logic (`rtl/trim_search.sv`, RISING 1) run around that map with the tester's default settings and the order of the trim procedure (I, Q, I, Q), as the trim bench runs it around the model. These are the codes at which `make iip2` is run on the same seeds.

The model's zeros for the same seeds are given as SEED:ZERO_I:ZERO_Q and printed beside the transistors' with their difference in codes. The review of the second release asks them to agree within one code.

## Use

`make blocker_step BLOCKER_SEEDS="1 2 4"` runs seeds 1, 2 and 4 (seeds 1 to 10 are the sign-off's samples). The model's zeros go in MODEL_ZEROS as SEED:ZERO_I:ZERO_Q, for example `MODEL_ZEROS="1:15.2:23.4"`, and without them the model columns read "not given".

Each section below is generated by `make blocker_step` (`tarmix/blocker_step.py`), which appends to this file. It names the revision of the cells and the extracted core, the date, the seeds, the code pairs, the windows, the wall and CPU time of every run, the steps, the checks, the comparison of the draws, the map, the zeros and the searched codes. A failed run is recorded in place of its figures, and a seed with a failed run has no map.
### 633e1d9-extracted, seeds 1 2 4

Generated by `make blocker_step` (tarmix/blocker_step.py) from the cells of revision 633e1d9 with the core from its extraction, typical corner with the sign-off's mismatch at each seed, a CW blocker at -20 dBm 190 MHz below the LO switched on at 450 ns by a 5.26 ns ramp, code pairs (16, 16), (24, 16), (16, 24), windows without the blocker from 250 to 350 ns and 350 to 450 ns, and with it from 650 to 750 ns and 750 to 850 ns, on 2026-12-20.

| seed | code I | code Q | step at I (uV) | step at Q (uV) | settling I, Q (uV) | drift without blocker I, Q (uV) | wall | CPU |
|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 16 | +239.336 | -55.459 | +1.658, -1.965 | -4.336, +0.569 | 63 min 38 s | 33 min 20 s |
| 1 | 24 | 16 | +462.166 | -52.807 | +2.574, -2.045 | -3.698, -0.059 | 63 min 16 s | 32 min 52 s |
| 1 | 16 | 24 | +238.139 | +171.510 | +1.780, -1.119 | -3.713, +1.203 | 63 min 08 s | 33 min 13 s |
| 2 | 16 | 16 | +15.404 | -233.332 | +0.474, -2.099 | +4.169, -13.433 | 61 min 42 s | 31 min 57 s |
| 2 | 24 | 16 | +239.690 | -228.607 | +1.367, -2.183 | +4.817, -14.083 | 62 min 14 s | 32 min 14 s |
| 2 | 16 | 24 | +12.587 | -3.798 | +0.563, -1.246 | +4.814, -12.804 | 63 min 05 s | 32 min 51 s |
| 4 | 16 | 16 | +397.709 | +25.400 | +1.622, -1.726 | +13.490, -11.531 | 62 min 45 s | 32 min 33 s |
| 4 | 24 | 16 | +643.465 | +26.747 | +2.560, -1.890 | +14.031, -12.338 | 63 min 32 s | 33 min 27 s |
| 4 | 16 | 24 | +395.282 | +281.579 | +1.726, -0.652 | +14.089, -10.797 | 62 min 21 s | 32 min 26 s |

The settling reads 2.574 uV at seed 1 at codes 24, 16, path I, more than 2 uV. The drift without the blocker reads 14.089 uV at seed 4 at codes 16, 24, path I, more than 0.5 uV.

| seed | code I | code Q | figure | this run (mV) | mismatch bench (mV) | difference (uV) |
|---|---|---|---|---|---|---|
| 1 | 16 | 16 | dac_i_mv | -0.01597 | -0.01597 | -3.2e-07 |
| 1 | 16 | 16 | dac_q_mv | -0.03515 | -0.03515 | +2.9e-06 |
| 1 | 16 | 16 | tia_i_offset_mv | -0.63681 | -0.63681 | -7.1e-06 |
| 1 | 16 | 16 | tia_q_offset_mv | +0.44135 | +0.44135 | -1.9e-05 |
| 1 | 24 | 16 | dac_i_mv | +3.99846 | +3.99846 | +8.1e-06 |
| 1 | 24 | 16 | dac_q_mv | -0.03515 | -0.03515 | +5.3e-06 |
| 1 | 16 | 24 | dac_i_mv | -0.01597 | -0.01597 | +1.4e-06 |
| 1 | 16 | 24 | dac_q_mv | +3.95322 | +3.95322 | +4e-05 |
| 2 | 16 | 16 | dac_i_mv | +0.00428 | +0.00428 | -2.2e-06 |
| 2 | 16 | 16 | dac_q_mv | -0.05502 | -0.05502 | -5.1e-06 |
| 2 | 16 | 16 | tia_i_offset_mv | +1.01325 | +1.01325 | +6e-07 |
| 2 | 16 | 16 | tia_q_offset_mv | -0.81717 | -0.81717 | +1e-07 |
| 2 | 24 | 16 | dac_i_mv | +4.01147 | +4.01147 | +2.9e-05 |
| 2 | 24 | 16 | dac_q_mv | -0.05502 | -0.05502 | -1.4e-06 |
| 2 | 16 | 24 | dac_i_mv | +0.00428 | +0.00428 | +2.9e-06 |
| 2 | 16 | 24 | dac_q_mv | +3.94026 | +3.94026 | +0.00022 |
| 4 | 16 | 16 | dac_i_mv | -0.07272 | -0.07272 | -4.7e-07 |
| 4 | 16 | 16 | dac_q_mv | -0.03033 | -0.03033 | +4.9e-06 |
| 4 | 16 | 16 | tia_i_offset_mv | +0.78839 | +0.78839 | -7.4e-06 |
| 4 | 16 | 16 | tia_q_offset_mv | +0.28324 | +0.28324 | -2e-07 |
| 4 | 24 | 16 | dac_i_mv | +3.95290 | +3.95290 | -8e-05 |
| 4 | 24 | 16 | dac_q_mv | -0.03033 | -0.03033 | +3.2e-06 |
| 4 | 16 | 24 | dac_i_mv | -0.07272 | -0.07272 | +3.3e-06 |
| 4 | 16 | 24 | dac_q_mv | +3.97134 | +3.97134 | +0.00016 |

Every operating-point figure agrees with the mismatch bench's within 0.00022 uV, inside 1 uV, so each seed drew the sign-off's mismatch.

| seed | own effect I, Q (uV/code) | cross effect on I, on Q (uV/code) | zero I | zero Q | searched code I | searched code Q | model zero I | model zero Q | transistors less model I, Q (codes) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | +27.854, +28.371 | -0.150, +0.332 | 7.42 | 18.06 | 7 | 18 | 10.41 | 18.20 | -2.99, -0.14 |
| 2 | +28.036, +28.692 | -0.352, +0.591 | 15.55 | 24.14 | 15 | 24 | 16.47 | 22.87 | -0.92, +1.27 |
| 4 | +30.719, +32.022 | -0.303, +0.168 | 3.05 | 15.27 | 3 | 15 | 9.32 | 18.17 | -6.27, -2.90 |

### d967c31-extracted, seeds 1 2 4

Generated by `make blocker_step` (tarmix/blocker_step.py) from the cells of revision d967c31 with the core from its extraction, typical corner with the sign-off's mismatch at each seed, a CW blocker at -20 dBm 190 MHz below the LO switched on at 900 ns by a 5.26 ns ramp, code pairs (16, 16), (24, 16), (16, 24), windows without the blocker from 700 to 800 ns and 800 to 900 ns, and with it from 1200 to 1300 ns and 1300 to 1400 ns, on 2026-12-21.

| seed | code I | code Q | step at I (uV) | step at Q (uV) | settling I, Q (uV) | drift without blocker I, Q (uV) | wall | CPU |
|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 16 | +243.032 | -54.954 | -0.243, +0.209 | -0.003, -0.042 | 66 min 20 s | 53 min 42 s |
| 1 | 24 | 16 | +464.643 | -51.494 | -0.256, +0.172 | +0.007, -0.052 | 66 min 30 s | 53 min 23 s |
| 1 | 16 | 24 | +241.002 | +170.636 | -0.206, +0.073 | +0.008, -0.032 | 66 min 28 s | 53 min 28 s |
| 2 | 16 | 16 | +11.671 | -222.764 | +0.081, -0.258 | +0.025, -0.238 | 66 min 09 s | 52 min 24 s |
| 2 | 24 | 16 | +234.576 | -217.243 | +0.015, -0.284 | +0.038, -0.254 | 66 min 12 s | 52 min 56 s |
| 2 | 16 | 24 | +7.577 | +5.777 | +0.086, -0.296 | +0.251, -0.265 | 66 min 55 s | 52 min 34 s |
| 4 | 16 | 16 | +383.679 | +40.457 | -0.457, -0.503 | +0.162, -0.139 | 66 min 53 s | 53 min 23 s |
| 4 | 24 | 16 | +628.723 | +43.023 | -0.311, -0.436 | +0.176, -0.153 | 67 min 43 s | 54 min 09 s |
| 4 | 16 | 24 | +380.080 | +294.479 | +0.833, -0.031 | +0.173, -0.132 | 66 min 12 s | 53 min 11 s |

The largest settling is 0.833 uV (seed 4 at codes 16, 24, path I), inside 2 uV. The largest drift without the blocker is 0.265 uV (seed 2 at codes 16, 24, path Q), inside 0.5 uV.

| seed | code I | code Q | figure | this run (mV) | mismatch bench (mV) | difference (uV) |
|---|---|---|---|---|---|---|
| 1 | 16 | 16 | dac_i_mv | -0.01597 | -0.01597 | +2.1e-06 |
| 1 | 16 | 16 | dac_q_mv | -0.03515 | -0.03515 | +1.1e-05 |
| 1 | 16 | 16 | tia_i_offset_mv | -0.63681 | -0.63681 | -7.6e-06 |
| 1 | 16 | 16 | tia_q_offset_mv | +0.44135 | +0.44135 | +8.3e-07 |
| 1 | 24 | 16 | dac_i_mv | +3.99846 | +3.99846 | -2.7e-05 |
| 1 | 24 | 16 | dac_q_mv | -0.03515 | -0.03515 | +1.5e-06 |
| 1 | 16 | 24 | dac_i_mv | -0.01597 | -0.01597 | +2.7e-06 |
| 1 | 16 | 24 | dac_q_mv | +3.95322 | +3.95322 | +0.0002 |
| 2 | 16 | 16 | dac_i_mv | +0.00428 | +0.00428 | -4.6e-06 |
| 2 | 16 | 16 | dac_q_mv | -0.05502 | -0.05502 | -3.4e-06 |
| 2 | 16 | 16 | tia_i_offset_mv | +1.01325 | +1.01325 | +1.5e-06 |
| 2 | 16 | 16 | tia_q_offset_mv | -0.81717 | -0.81717 | -7.2e-06 |
| 2 | 24 | 16 | dac_i_mv | +4.01147 | +4.01147 | -2.9e-05 |
| 2 | 24 | 16 | dac_q_mv | -0.05502 | -0.05502 | +3.7e-06 |
| 2 | 16 | 24 | dac_i_mv | +0.00428 | +0.00428 | -5.8e-06 |
| 2 | 16 | 24 | dac_q_mv | +3.94026 | +3.94026 | +6.2e-05 |
| 4 | 16 | 16 | dac_i_mv | -0.07272 | -0.07272 | +9.4e-06 |
| 4 | 16 | 16 | dac_q_mv | -0.03033 | -0.03033 | +3.7e-06 |
| 4 | 16 | 16 | tia_i_offset_mv | +0.78839 | +0.78839 | +1.2e-07 |
| 4 | 16 | 16 | tia_q_offset_mv | +0.28324 | +0.28324 | -8e-08 |
| 4 | 24 | 16 | dac_i_mv | +3.95290 | +3.95290 | -7.6e-05 |
| 4 | 24 | 16 | dac_q_mv | -0.03033 | -0.03033 | +4.4e-07 |
| 4 | 16 | 24 | dac_i_mv | -0.07272 | -0.07272 | +7e-06 |
| 4 | 16 | 24 | dac_q_mv | +3.97134 | +3.97134 | +0.00032 |

Every operating-point figure agrees with the mismatch bench's within 0.00032 uV, inside 1 uV, so each seed drew the sign-off's mismatch.

| seed | own effect I, Q (uV/code) | cross effect on I, on Q (uV/code) | zero I | zero Q | searched code I | searched code Q | model zero I | model zero Q | transistors less model I, Q (codes) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | +27.701, +28.199 | -0.254, +0.433 | 7.25 | 18.08 | 7 | 18 | 10.41 | 18.20 | -3.16, -0.12 |
| 2 | +27.863, +28.568 | -0.512, +0.690 | 15.72 | 23.80 | 15 | 23 | 16.47 | 22.87 | -0.75, +0.93 |
| 4 | +30.631, +31.753 | -0.450, +0.321 | 3.46 | 14.85 | 3 | 14 | 9.32 | 18.17 | -5.86, -3.32 |

### e6bab4b-extracted, model zeros, seeds 4, tt_m30c_1v08

Generated by `make model_zeros` (tarmix/blocker_step.py) from revision e6bab4b: the model built at the corner tt_m30c_1v08 (typical process, -30 C, 1.08 V) with the sign-off's mismatch at each seed, its map at codes (16, 16), (24, 16) and (16, 24) and the tester's blocker at -20 dBm, on 2026-12-22.

| seed | model zero I | model zero Q | own effect I, Q (uV/code) |
|---|---|---|---|
| 4 | 3.47 | 17.97 | +36.947, +38.999 |

### e6bab4b-extracted, model zeros, seeds 1 2 3 4

Generated by `make model_zeros` (tarmix/blocker_step.py) from revision e6bab4b: the model built at the typical corner with the sign-off's mismatch at each seed, its map at codes (16, 16), (24, 16) and (16, 24) and the tester's blocker at -20 dBm, on 2026-12-22.

| seed | model zero I | model zero Q | own effect I, Q (uV/code) |
|---|---|---|---|
| 1 | 9.86 | 18.35 | +27.544, +28.029 |
| 2 | 16.16 | 23.34 | +27.994, +28.720 |
| 3 | 17.49 | 14.67 | +29.730, +30.162 |
| 4 | 8.74 | 18.09 | +30.465, +31.477 |

### 674f934-extracted, seeds 3

Generated by `make blocker_step` (tarmix/blocker_step.py) from the cells of revision 674f934 with the core from its extraction, typical corner with the sign-off's mismatch at each seed, a CW blocker at -20 dBm 190 MHz below the LO switched on at 900 ns by a 5.26 ns ramp, code pairs (16, 16), (24, 16), (16, 24), windows without the blocker from 700 to 800 ns and 800 to 900 ns, and with it from 1200 to 1300 ns and 1300 to 1400 ns, on 2026-12-22.

| seed | code I | code Q | step at I (uV) | step at Q (uV) | settling I, Q (uV) | drift without blocker I, Q (uV) | wall | CPU |
|---|---|---|---|---|---|---|---|---|
| 3 | 16 | 16 | -45.715 | -15.082 | -1.507, +0.452 | -0.008, -0.054 | 98 min 40 s | 58 min 35 s |
| 3 | 24 | 16 | +194.505 | -9.207 | -2.404, +0.865 | +0.002, -0.065 | 99 min 35 s | 58 min 25 s |
| 3 | 16 | 24 | -44.936 | +228.343 | -2.164, +0.167 | +0.004, -0.043 | 101 min 18 s | 59 min 19 s |

The settling reads 2.404 uV at seed 3 at codes 24, 16, path I, more than 2 uV. The largest drift without the blocker is 0.065 uV (seed 3 at codes 24, 16, path Q), inside 0.5 uV.

| seed | code I | code Q | figure | this run (mV) | mismatch bench (mV) | difference (uV) |
|---|---|---|---|---|---|---|
| 3 | 16 | 16 | dac_i_mv | +0.00174 | +0.00174 | -9.1e-07 |
| 3 | 16 | 16 | dac_q_mv | +0.02500 | +0.02500 | +5.8e-07 |
| 3 | 16 | 16 | tia_i_offset_mv | +0.31916 | +0.31916 | -3.7e-06 |
| 3 | 16 | 16 | tia_q_offset_mv | -0.51073 | -0.51073 | +7.1e-06 |
| 3 | 24 | 16 | dac_i_mv | +3.99712 | +3.99712 | -9.4e-05 |
| 3 | 24 | 16 | dac_q_mv | +0.02500 | +0.02500 | -2.5e-06 |
| 3 | 16 | 24 | dac_i_mv | +0.00174 | +0.00174 | +9.3e-06 |
| 3 | 16 | 24 | dac_q_mv | +4.01537 | +4.01537 | +8.3e-05 |

Every operating-point figure agrees with the mismatch bench's within 9.4e-05 uV, inside 1 uV, so each seed drew the sign-off's mismatch.

| seed | own effect I, Q (uV/code) | cross effect on I, on Q (uV/code) | zero I | zero Q | searched code I | searched code Q | model zero I | model zero Q | transistors less model I, Q (codes) |
|---|---|---|---|---|---|---|---|---|---|
| 3 | +30.028, +30.428 | +0.097, +0.734 | 17.52 | 16.46 | 17 | 16 | not given | not given |  |

### 674f934-extracted, seeds 4, tt_m30c_1v08

Generated by `make blocker_step` (tarmix/blocker_step.py) from the cells of revision 674f934 with the core from its extraction, corner tt_m30c_1v08 (typical process, -30 C, 1.08 V) with the sign-off's mismatch at each seed, a CW blocker at -20 dBm 190 MHz below the LO switched on at 900 ns by a 5.26 ns ramp, code pairs (16, 16), (24, 16), (16, 24), windows without the blocker from 700 to 800 ns and 800 to 900 ns, and with it from 1200 to 1300 ns and 1300 to 1400 ns, on 2026-12-22.

| seed | code I | code Q | step at I (uV) | step at Q (uV) | settling I, Q (uV) | drift without blocker I, Q (uV) | wall | CPU |
|---|---|---|---|---|---|---|---|---|
| 4 | 16 | 16 | +668.524 | +28.471 | +0.239, -0.260 | +0.190, -0.136 | 108 min 49 s | 60 min 03 s |
| 4 | 24 | 16 | +978.085 | +29.518 | +0.116, -0.353 | +0.201, -0.147 | 105 min 35 s | 59 min 31 s |
| 4 | 16 | 24 | +669.118 | +355.535 | +0.203, -0.244 | +0.208, -0.131 | 105 min 19 s | 59 min 18 s |

The largest settling is 0.353 uV (seed 4 at codes 24, 16, path Q), inside 2 uV. The largest drift without the blocker is 0.208 uV (seed 4 at codes 16, 24, path I), inside 0.5 uV.

| seed | code I | code Q | figure | this run (mV) | mismatch bench (mV) | difference (uV) |
|---|---|---|---|---|---|---|
| 4 | 16 | 16 | dac_i_mv | -0.06625 | -0.06625 | -3e-06 |
| 4 | 16 | 16 | dac_q_mv | -0.02727 | -0.02727 | -4.7e-06 |
| 4 | 16 | 16 | tia_i_offset_mv | +0.81954 | +0.81954 | -7.3e-06 |
| 4 | 16 | 16 | tia_q_offset_mv | +0.44493 | +0.44493 | +1.7e-05 |
| 4 | 24 | 16 | dac_i_mv | +3.54560 | +3.54560 | +9e-06 |
| 4 | 24 | 16 | dac_q_mv | -0.02727 | -0.02727 | -4.4e-06 |
| 4 | 16 | 24 | dac_i_mv | -0.06625 | -0.06625 | +3.7e-06 |
| 4 | 16 | 24 | dac_q_mv | +3.55880 | +3.55880 | +5.8e-05 |

Every operating-point figure agrees with the mismatch bench's within 5.8e-05 uV, inside 1 uV, so each seed drew the sign-off's mismatch.

| seed | own effect I, Q (uV/code) | cross effect on I, on Q (uV/code) | zero I | zero Q | searched code I | searched code Q | model zero I | model zero Q | transistors less model I, Q (codes) |
|---|---|---|---|---|---|---|---|---|---|
| 4 | +38.695, +40.883 | +0.074, +0.131 | -1.28 | 15.36 | 0 | 15 | not given | not given |  |

### 53835c1-extracted, model zeros, seeds 1 2 3 4

Generated by `make model_zeros` (tarmix/blocker_step.py) from revision 53835c1: the model built at the typical corner with the sign-off's mismatch at each seed, its map at codes (16, 16), (24, 16) and (16, 24) and the tester's blocker at -20 dBm, on 2026-12-22.

| seed | model zero I | model zero Q | own effect I, Q (uV/code) |
|---|---|---|---|
| 1 | 9.86 | 18.35 | +27.544, +28.029 |
| 2 | 16.16 | 23.34 | +27.994, +28.720 |
| 3 | 17.49 | 14.67 | +29.730, +30.162 |
| 4 | 8.73 | 18.09 | +30.465, +31.477 |

### 53835c1-extracted, model zeros, seeds 4, tt_m30c_1v08

Generated by `make model_zeros` (tarmix/blocker_step.py) from revision 53835c1: the model built at the corner tt_m30c_1v08 (typical process, -30 C, 1.08 V) with the sign-off's mismatch at each seed, its map at codes (16, 16), (24, 16) and (16, 24) and the tester's blocker at -20 dBm, on 2026-12-22.

| seed | model zero I | model zero Q | own effect I, Q (uV/code) |
|---|---|---|---|
| 4 | 3.47 | 17.97 | +36.948, +38.999 |

