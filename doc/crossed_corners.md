# Crossed corners

The locked corners pair the slow process with the low supply and the fast process with the high supply. The short bench of each block (dcop, s11, tia_loop, buffer_loop, startup, tia_restart, core_block) was run once, outside CI, at the 8 corners below, which cross process, supply, temperature and passives inside the specified ranges, and gain at ss_cold_high and sf_cold_high_wcs, on revision 06fb724 on 2026-12-20. The runs took 33 minutes of wall time and 84 CPU minutes, with at most three ngspice runs at once. The verdicts are signoff's own, and the values at each corner are those of its runs. This page is written by `make crossed_record` (`tarmix/crossed.py`) from the spec/table.md and spec/values.csv of each run, with the corners' reasons and the readings of causes from `benches/records/crossed_notes.toml`.

## Corners

| corner | process | supply (V) | temperature (C) | passives | what it stresses |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -30 | wcs | slow NMOS threshold at -30 C raises vgb, and the LO swing at 1.32 V rides on it |
| ss_cold_low_bcs | ss | 1.08 | -30 | bcs | bcs resistors raise the constant-gm current, so the TIA tail has its least headroom at 1.08 V and -30 C |
| ff_hot_low | ff | 1.08 | 85 | bcs | least gate bias and switch drive, and the fastest devices on the smallest supply |
| ff_hot_high | ff | 1.32 | 85 | bcs | most bias current and LNTA gm with the least capacitance, so the input match moves furthest |
| ss_hot_low_bcs | ss | 1.08 | 85 | bcs | ss with bcs passives at 85 C and 1.08 V, where the LO drivers are slowest and the smaller Cc passes the least swing to the gates |
| ff_cold_high_wcs | ff | 1.32 | -30 | wcs | ff with wcs passives at -30 C and 1.32 V, where the LO edges are fastest and the larger Cc passes the most swing to the gates |
| sf_cold_high_wcs | sf | 1.32 | -30 | wcs | slow NMOS with fast PMOS drivers at -30 C and 1.32 V, for the highest vgb under a full swing |
| fs_cold_low_bcs | fs | 1.08 | -30 | bcs | slow PMOS at -30 C and 1.08 V with the most bias current, for the least TIA tail and input pair headroom |

## Verdicts

Each run was judged by `signoff sim`, which gives every row its worst value over the corners of the run, the corner where it lies, and the row's status. Its tables are copied below as it wrote them, with each row named by its description.

### dcop, s11, tia_loop, buffer_loop, startup and tia_restart

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst input reflection over 2.11 to 2.17 GHz, switches frozen in one LO phase | at most -8 | -15.959 | dB | ff_hot_high | -28.984 | -15.959 | met on the schematic |
| TIA differential-mode loop phase margin with its real source and load | at least 55 | 83.012 | deg | ss_cold_low_bcs | 83.012 | 88.719 | met on the schematic |
| TIA common-mode feedback loop phase margin with its real source and load | at least 55 | 86.219 | deg | fs_cold_low_bcs | 86.219 | 94.746 | met on the schematic |
| constant-gm bias from an all-zero state, time from the end of a 1 us supply ramp to within 2% of its final current | at most 10 | 0.15575 | us | ss_hot_low_bcs | 0 | 0.15575 | met on the schematic |
| least source-drain voltage of either TIA's tail device, so it stays a current source | at least 0.1 | 0.23294 | V | ss_cold_low_bcs | 0.23294 | 0.52903 | met on the schematic |
| peak gate-source voltage of any mixer switch with the LO running | at most 1.32 | 1.2479 | V | ss_cold_high | 0.9125 | 1.2479 | met on the schematic |
| peak voltage of any switch gate with the LO running | at most 1.6 | 1.6857 | V | ss_cold_high | 1.2691 | 1.6857 | missed on the schematic |
| gate-source voltage of mixer I's phase-0 switches under freeze | at least 0.6 | 0.64852 | V | ss_hot_low_bcs | 0.64852 | 0.86177 | met on the schematic |
| highest gate-source voltage of every other switch under freeze | at least -1.5, at most 0 | -0.33338 | V | ff_hot_low | -0.43205 | -0.33338 | met on the schematic |
| vg_p - vg_n at the mid-scale code 16 | at least -0.05, at most 0.05 | -0.0039299 | mV | fs_cold_low_bcs | -0.0039299 | -0.0019235 | met on the schematic |
| vg_p - vg_n at code 31, positive so a higher code raises S1 and S4 | at least 0 | 6.7133 | mV | ss_cold_low_bcs | 6.7133 | 8.3372 | met on the schematic |
| trim step, scaled to a 1.2 V supply since the unit current is supply-derived | at least 0.45, at most 0.55 | 0.50684 | mV | ff_hot_low | 0.4963 | 0.50684 | met on the schematic |
| reference current at the end of the power-up transient against the seeded operating point | at least -2, at most 2 | -0.00015114 | % | ss_cold_low_bcs | -0.00015114 | 0.00010272 | met on the schematic |
| worse TIA output common mode from vcm at the end of the power-up transient | at most 20 | 4.096 | mV | ss_cold_low_bcs | 1.212 | 4.096 | met on the schematic |
| worse TIA output common mode from vcm 3 us after inputs and outputs are released from the supply | at most 20 | 4.0959 | mV | ss_cold_low_bcs | 1.2981 | 4.0959 | met on the schematic |
| vcm buffer loop phase margin with its real load | at least 55 | 107.69 | deg | ss_hot_low_bcs | 107.69 | 121.27 | met on the schematic |
| vgb buffer loop phase margin with its real load | at least 55 | 72.201 | deg | ss_hot_low_bcs | 72.201 | 75.068 | met on the schematic |

### core_block

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least peak-to-peak lo swing at any of the eight switch gates, as a share of the supply | at least 80 | 96.39 | % | ff_hot_high | 96.39 | 100.5 | met |
| spread of the lo swing across the eight switch gates, against the largest | at most 2 | 0.23824 | % | ss_cold_low_bcs | 0.11187 | 0.23824 | met |

### gain

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain from a 50-ohm source to differential baseband, RF tone at the LO frequency, settled I/Q magnitude less the no-tone output | at least 25 | 34.859 | dB | ss_cold_high | 34.859 | 35.001 | met on the schematic |
| conversion gain at every corner, on transistors with the extracted core | at least 25 | 34.859 | dB | ss_cold_high | 34.859 | 35.001 | met on the schematic |
| supply power with the LO running, from the transient of the gain bench | at most 36 | 17.824 | mW | sf_cold_high_wcs | 17.032 | 17.824 | met on the schematic |
| magnitude of model conversion gain less transistor conversion gain, at the same corner | at most 1 |  | dB |  |  |  | not measured |

## Values at each corner

The limit of each row is the specification's, given for reading only.

### dcop

Operating point, TIA tail headroom, LO drive of the switch gates, trim DAC step and freeze.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs |
|---|---|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.1 V | 0.3994 | 0.2329 | 0.3729 | 0.529 | 0.276 | 0.4922 | 0.4668 | 0.2571 |
| switch_vgs_peak | at most 1.32 V | 1.248 | 1.077 | 0.9125 | 1.052 | 1.008 | 1.139 | 1.219 | 0.9989 |
| switch_gate_peak | at most 1.6 V | 1.686 | 1.438 | 1.269 | 1.486 | 1.368 | 1.574 | 1.657 | 1.358 |
| freeze_on | at least 0.6 V | 0.8508 | 0.6663 | 0.6753 | 0.8378 | 0.6485 | 0.8618 | 0.8574 | 0.6724 |
| freeze_off | -1.5 to 0 V | -0.4321 | -0.3457 | -0.3334 | -0.4117 | -0.3337 | -0.4295 | -0.4315 | -0.3458 |
| dac_mid | -0.05 to 0.05 mV | -0.002461 | -0.003337 | -0.002597 | -0.002497 | -0.003094 | -0.002278 | -0.001923 | -0.00393 |
| dac_sign | at least 0 mV | 8.189 | 6.713 | 6.842 | 8.337 | 6.796 | 8.234 | 8.21 | 6.74 |
| dac_lsb | 0.45 to 0.55 mV | 0.4963 | 0.4973 | 0.5068 | 0.5053 | 0.5034 | 0.4991 | 0.4976 | 0.4993 |

### s11

Input match of the LNTA with the switches frozen.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs |
|---|---|---|---|---|---|---|---|---|---|
| s11 | at most -8 dB | -18.49 | -28 | -20.18 | -15.96 | -23.66 | -19.83 | -18.92 | -28.98 |

### tia_loop

Differential and common-mode loop phase margins of the TIAs.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs |
|---|---|---|---|---|---|---|---|---|---|
| tia_pm_dm | at least 55 deg | 87.57 | 83.01 | 87.04 | 88.5 | 85.8 | 88.72 | 88.38 | 83.42 |
| tia_pm_cm | at least 55 deg | 94.31 | 87.5 | 87.96 | 88.39 | 88.38 | 94.21 | 94.75 | 86.22 |

### buffer_loop

Loop phase margins of the vcm and vgb buffers.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs |
|---|---|---|---|---|---|---|---|---|---|
| vcm_buffer_pm | at least 55 deg | 120.2 | 110.4 | 112.2 | 109.3 | 107.7 | 121.3 | 120.9 | 110.7 |
| vgb_buffer_pm | at least 55 deg | 74.89 | 73.01 | 72.64 | 72.63 | 72.2 | 75.07 | 74.95 | 73.12 |

### startup

Power-up of the bias and the TIAs from an all-zero state.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs |
|---|---|---|---|---|---|---|---|---|---|
| startup | at most 10 us | 0 | 0.1145 | 0 | 0 | 0.1558 | 0 | 0 | 0.05 |
| startup_final | -2 to 2 % | -0.0001153 | -0.0001511 | 0.0001027 | -0.0001001 | 6.794e-05 | 6.925e-05 | -1.032e-05 | -2.932e-05 |
| startup_tia_cm | at most 20 mV | 3.521 | 4.096 | 1.906 | 1.212 | 3.064 | 2.918 | 3.445 | 3.625 |

### tia_restart

Recovery of the TIAs after their inputs and outputs are released from the supply.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs |
|---|---|---|---|---|---|---|---|---|---|
| restart_tia_cm | at most 20 mV | 3.52 | 4.096 | 2.029 | 1.298 | 3.335 | 2.936 | 3.444 | 3.653 |

### core_block

LO swing at the eight switch gates of the drawn core, with the chain's loads.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs |
|---|---|---|---|---|---|---|---|---|---|
| gate_swing | at least 80 % | 100.5 | 99.18 | 96.98 | 96.39 | 97.05 | 99.21 | 99.82 | 99.01 |
| gate_balance | at most 2 % | 0.1245 | 0.2382 | 0.1339 | 0.1156 | 0.1966 | 0.1119 | 0.1619 | 0.1785 |

### gain

Conversion gain, run at the corners where a short bench missed a row. The rows gain_tt and power are limited at tt only.

| row | limit | ss_cold_high | sf_cold_high_wcs |
|---|---|---|---|
| gain_tt | at least 25 dB at tt | 34.86 | 35 |
| gain | at least 25 dB | 34.86 | 35 |
| power | at most 36 mW at tt | 17.03 | 17.82 |

## Failures and misses

- switch_gate_peak (dcop.peak_gate_v, at most 1.6 V): missed on the schematic in signoff's table, worst 1.6857 V at ss_cold_high. Block: LO drivers and switch gate bias (vgb). Cause: Each gate rides on vgb, which follows the NMOS threshold by design, and its coupled swing follows vdd_lo. At 1.32 V the peak stands 0.97 to 0.98 V above vgb at all three high-supply cold corners, and vgb is 0.707 V at ss_cold_high and 0.681 V at sf_cold_high_wcs against 0.601 V at ff_cold_high_wcs, so only the slow NMOS crosses 1.6 V. The locked corners run the slow process at 1.08 V only, where ss_cold reads 1.457 V. The switch VGS stays within its row (1.248 V of 1.32 V), and the gain at both corners is 34.86 and 35.00 dB, so the mixer works and only the gate voltage limit is missed.
- model_gain (gain.model_error_db, at most 1 dB): not measured in signoff's table. Pending: the Python model is not built yet, so gain.model_error_db has no model gain to compare with the transistors.
- tia_restart did not start from the held state at ss_cold_high, ss_cold_low_bcs and sf_cold_high_wcs. Block: testbench of the TIA restart. At these corners ngspice reached the initial solution only through its transient fallback, which drops the .ic values, so the outputs started 3.5 to 4.1 mV from vcm (start_mv) and the row was met without any recovery. At the other five corners they started 0.72 to 0.89 V from vcm and were back within 10 mV of it after 23 to 32 ns. The locked ss_cold run behaves the same way (start_mv 4.07 mV), so its restart figure tests no recovery either.

## Trials in a scratch copy

A copy of the bias cell held the replica's source at vdd/12 in place of vdd/6 (the ladder's lowest segment split in two), which lowers vgb by 0.122 V at ss_cold_high and 0.112 V at ss_hot. The gate peak then read 1.567 V at ss_cold_high and 1.542 V at sf_cold_high_wcs, both met. At ss_hot the peak switch VGS fell from 1.024 to 0.917 V and the gain from 33.04 to 31.51 dB, still 6.5 dB above its row. The noise estimate was not rerun. A replica ten times wider with a quarter of the current lowered vgb by only 0.073 V at ss_cold_high, which would leave the peak near 1.61 V.

A copy of the restart deck held the eight baseband nodes at the supply through 1 ohm that fades out between 1 and 2 ns, in place of .ic, so the hold is part of the circuit in every initial solution. The outputs then started 0.66 to 0.79 V from vcm at ss_cold_high, ss_cold_low_bcs, sf_cold_high_wcs and ss_cold, recovered within 10 mV in 21 to 29 ns, and ended at the same 3.4 to 4.1 mV as before. An ideal switch that opened at 1 ns stopped the run at sf_cold_high_wcs with a time step too small.
