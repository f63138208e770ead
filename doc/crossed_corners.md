# Crossed corners

The locked corners pair the slow process with the low supply and the fast process with the high supply. The short bench of each block (dcop, s11, tia_loop, buffer_loop, startup, tia_restart, core_block) was run once, outside CI, at the 8 corners below, which cross process, supply, temperature and passives inside the specified ranges, and gain at ss_cold_high and sf_cold_high_wcs, on revision 06fb724 on 2026-12-20. The runs took 33 minutes of wall time and 84 CPU minutes, with at most three ngspice runs at once. Each figure is set against the limit of its row in the specification, and a missed row gives the amount. This page is written by `make crossed` (`tarmix/crossed.py`) from the runs' values, with the corners' reasons and the readings of causes from `benches/records/crossed_notes.toml`.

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

## Figures

### dcop

Operating point, TIA tail headroom, LO drive of the switch gates, trim DAC step and freeze.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.1 V | 0.3994 met | 0.2329 met | 0.3729 met | 0.529 met | 0.276 met | 0.4922 met | 0.4668 met | 0.2571 met | ss_cold_low_bcs |
| switch_vgs_peak | at most 1.32 V | 1.248 met | 1.077 met | 0.9125 met | 1.052 met | 1.008 met | 1.139 met | 1.219 met | 0.9989 met | ss_cold_high |
| switch_gate_peak | at most 1.6 V | 1.686 missed by 0.0857 | 1.438 met | 1.269 met | 1.486 met | 1.368 met | 1.574 met | 1.657 missed by 0.0567 | 1.358 met | ss_cold_high |
| freeze_on | at least 0.6 V | 0.8508 met | 0.6663 met | 0.6753 met | 0.8378 met | 0.6485 met | 0.8618 met | 0.8574 met | 0.6724 met | ss_hot_low_bcs |
| freeze_off | -1.5 to 0 V | -0.4321 met | -0.3457 met | -0.3334 met | -0.4117 met | -0.3337 met | -0.4295 met | -0.4315 met | -0.3458 met | ff_hot_low |
| dac_mid | -0.05 to 0.05 mV | -0.002461 met | -0.003337 met | -0.002597 met | -0.002497 met | -0.003094 met | -0.002278 met | -0.001923 met | -0.00393 met | fs_cold_low_bcs |
| dac_sign | at least 0 mV | 8.189 met | 6.713 met | 6.842 met | 8.337 met | 6.796 met | 8.234 met | 8.21 met | 6.74 met | ss_cold_low_bcs |
| dac_lsb | 0.45 to 0.55 mV | 0.4963 met | 0.4973 met | 0.5068 met | 0.5053 met | 0.5034 met | 0.4991 met | 0.4976 met | 0.4993 met | ff_hot_low |

### s11

Input match of the LNTA with the switches frozen.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| s11 | at most -8 dB | -18.49 met | -28 met | -20.18 met | -15.96 met | -23.66 met | -19.83 met | -18.92 met | -28.98 met | ff_hot_high |

### tia_loop

Differential and common-mode loop phase margins of the TIAs.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| tia_pm_dm | at least 55 deg | 87.57 met | 83.01 met | 87.04 met | 88.5 met | 85.8 met | 88.72 met | 88.38 met | 83.42 met | ss_cold_low_bcs |
| tia_pm_cm | at least 55 deg | 94.31 met | 87.5 met | 87.96 met | 88.39 met | 88.38 met | 94.21 met | 94.75 met | 86.22 met | fs_cold_low_bcs |

### buffer_loop

Loop phase margins of the vcm and vgb buffers.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| vcm_buffer_pm | at least 55 deg | 120.2 met | 110.4 met | 112.2 met | 109.3 met | 107.7 met | 121.3 met | 120.9 met | 110.7 met | ss_hot_low_bcs |
| vgb_buffer_pm | at least 55 deg | 74.89 met | 73.01 met | 72.64 met | 72.63 met | 72.2 met | 75.07 met | 74.95 met | 73.12 met | ss_hot_low_bcs |

### startup

Power-up of the bias and the TIAs from an all-zero state.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| startup | at most 10 us | 0 met | 0.1145 met | 0 met | 0 met | 0.1558 met | 0 met | 0 met | 0.05 met | ss_hot_low_bcs |
| startup_final | -2 to 2 % | -0.0001153 met | -0.0001511 met | 0.0001027 met | -0.0001001 met | 6.794e-05 met | 6.925e-05 met | -1.032e-05 met | -2.932e-05 met | ss_cold_low_bcs |
| startup_tia_cm | at most 20 mV | 3.521 met | 4.096 met | 1.906 met | 1.212 met | 3.064 met | 2.918 met | 3.445 met | 3.625 met | ss_cold_low_bcs |

### tia_restart

Recovery of the TIAs after their inputs and outputs are released from the supply.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| restart_tia_cm | at most 20 mV | 3.52 met | 4.096 met | 2.029 met | 1.298 met | 3.335 met | 2.936 met | 3.444 met | 3.653 met | ss_cold_low_bcs |

### core_block

LO swing at the eight switch gates of the drawn core, with the chain's loads.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| gate_swing | at least 80 % | 100.5 met | 99.18 met | 96.98 met | 96.39 met | 97.05 met | 99.21 met | 99.82 met | 99.01 met | ff_hot_high |
| gate_balance | at most 2 % | 0.1245 met | 0.2382 met | 0.1339 met | 0.1156 met | 0.1966 met | 0.1119 met | 0.1619 met | 0.1785 met | ss_cold_low_bcs |

### gain

Conversion gain, run at the corners where a short bench missed a row. The rows gain_tt and power are limited at tt only.

| row | limit | ss_cold_high | sf_cold_high_wcs | worst |
|---|---|---|---|---|
| gain_tt | at least 25 dB at tt | 34.86 (limited at tt only) | 35 (limited at tt only) |  |
| gain | at least 25 dB | 34.86 met | 35 met | ss_cold_high |
| power | at most 36 mW at tt | 17.03 (limited at tt only) | 17.82 (limited at tt only) |  |

## Failures and misses

- switch_gate_peak (dcop.peak_gate_v, at most 1.6 V): 1.686 V at ss_cold_high, missed by 0.0857 V; 1.657 V at sf_cold_high_wcs, missed by 0.0567 V. Block: LO drivers and switch gate bias (vgb). Cause: Each gate rides on vgb, which follows the NMOS threshold by design, and its coupled swing follows vdd_lo. At 1.32 V the peak stands 0.97 to 0.98 V above vgb at all three high-supply cold corners, and vgb is 0.707 V at ss_cold_high and 0.681 V at sf_cold_high_wcs against 0.601 V at ff_cold_high_wcs, so only the slow NMOS crosses 1.6 V. The locked corners run the slow process at 1.08 V only, where ss_cold reads 1.457 V. The switch VGS stays within its row (1.248 V of 1.32 V), and the gain at both corners is 34.86 and 35.00 dB, so the mixer works and only the gate voltage limit is missed.
- tia_restart did not start from the held state at ss_cold_high, ss_cold_low_bcs and sf_cold_high_wcs. Block: testbench of the TIA restart. At these corners ngspice reached the initial solution only through its transient fallback, which drops the .ic values, so the outputs started 3.5 to 4.1 mV from vcm (start_mv) and the row was met without any recovery. At the other five corners they started 0.72 to 0.89 V from vcm and were back within 10 mV of it after 23 to 32 ns. The locked ss_cold run behaves the same way (start_mv 4.07 mV), so its restart figure tests no recovery either.

## Trials in a scratch copy

A copy of the bias cell held the replica's source at vdd/12 in place of vdd/6 (the ladder's lowest segment split in two), which lowers vgb by 0.122 V at ss_cold_high and 0.112 V at ss_hot. The gate peak then read 1.567 V at ss_cold_high and 1.542 V at sf_cold_high_wcs, both met. At ss_hot the peak switch VGS fell from 1.024 to 0.917 V and the gain from 33.04 to 31.51 dB, still 6.5 dB above its row. The noise estimate was not rerun. A replica ten times wider with a quarter of the current lowered vgb by only 0.073 V at ss_cold_high, which would leave the peak near 1.61 V.

A copy of the restart deck held the eight baseband nodes at the supply through 1 ohm that fades out between 1 and 2 ns, in place of .ic, so the hold is part of the circuit in every initial solution. The outputs then started 0.66 to 0.79 V from vcm at ss_cold_high, ss_cold_low_bcs, sf_cold_high_wcs and ss_cold, recovered within 10 mV in 21 to 29 ns, and ended at the same 3.4 to 4.1 mV as before. An ideal switch that opened at 1 ns stopped the run at sf_cold_high_wcs with a time step too small.
