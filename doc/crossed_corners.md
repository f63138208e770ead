# Crossed corners

The locked corners pair the slow process with the low supply and the fast process with the high supply. The short bench of each block (dcop, s11, tia_loop, buffer_loop, startup, tia_restart, core_block) was run once, outside CI, at the 10 corners below, which cross process, supply, temperature and passives inside the specified ranges, and gain at ss_cold_high and sf_cold_high_wcs, on revision 3fe208c on 2026-12-20. The runs took 66 minutes of wall time and 165 CPU minutes, with at most three ngspice runs at once. The verdicts are signoff's own, and the values at each corner are those of its runs. This page is written by `make crossed_record` (`tarmix/crossed.py`) from the spec/table.md and spec/values.csv of each run, with the corners' reasons and the readings of causes from `benches/records/crossed_notes.toml`.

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
| ss_cold_high_bcs | ss | 1.32 | -30 | bcs | slow NMOS at -30 C and 1.32 V with bcs resistors, which raise the reference current through the gate bias resistor and so vgb |
| ss_hot_high_bcs | ss | 1.32 | 85 | bcs | slow NMOS at 85 C and 1.32 V with bcs resistors, where the gate bias resistor carries the most voltage |

## Verdicts

Each run was judged by `signoff sim`, which gives every row its worst value over the corners of the run, the corner where it lies, and the row's status. Its tables are copied below as it wrote them, with each row named by its description.

### dcop, s11, tia_loop, buffer_loop, startup and tia_restart

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst input reflection over 2.11 to 2.17 GHz, switches frozen in one LO phase | at most -8 | -15.959 | dB | ff_hot_high | -28.984 | -15.959 | met on the schematic |
| TIA differential-mode loop phase margin with its real source and load | at least 55 | 83.012 | deg | ss_cold_low_bcs | 83.012 | 88.719 | met on the schematic |
| TIA common-mode feedback loop phase margin with its real source and load | at least 55 | 86.219 | deg | fs_cold_low_bcs | 86.219 | 94.746 | met on the schematic |
| constant-gm bias from an all-zero state, time from the end of a 1 us supply ramp to within 2% of its final current | at most 10 | 0.16059 | us | ss_hot_low_bcs | 0 | 0.16059 | met on the schematic |
| least source-drain voltage of either TIA's tail device, so it stays a current source | at least 0.1 | 0.23294 | V | ss_cold_low_bcs | 0.23294 | 0.52904 | met on the schematic |
| peak gate-source voltage of any mixer switch with the LO running | at most 1.32 | 1.1583 | V | ss_hot_high_bcs | 0.93842 | 1.1583 | met on the schematic |
| peak voltage of any switch gate with the LO running | at most 1.6 | 1.5953 | V | ss_hot_high_bcs | 1.2978 | 1.5953 | met on the schematic |
| gate-source voltage of mixer I's phase-0 switches under freeze | at least 0.6 | 0.64852 | V | ss_hot_low_bcs | 0.64852 | 0.86177 | met on the schematic |
| highest gate-source voltage of every other switch under freeze | at least -1.5, at most 0 | -0.33338 | V | ff_hot_low | -0.43205 | -0.33338 | met on the schematic |
| vg_p - vg_n at the mid-scale code 16 | at least -0.05, at most 0.05 | -0.0051535 | mV | fs_cold_low_bcs | -0.0051535 | -0.0023161 | met on the schematic |
| vg_p - vg_n at code 31, positive so a higher code raises S1 and S4 | at least 0 | 6.7249 | mV | ss_cold_low_bcs | 6.7249 | 8.3369 | met on the schematic |
| trim step, scaled to a 1.2 V supply since the unit current is supply-derived | at least 0.45, at most 0.55 | 0.50659 | mV | ff_hot_low | 0.49713 | 0.50659 | met on the schematic |
| reference current at the end of the power-up transient against the seeded operating point | at least -2, at most 2 | -0.00018542 | % | ss_cold_low_bcs | -0.00018542 | 2.349e-05 | met on the schematic |
| worse TIA output common mode from vcm at the end of the power-up transient | at most 20 | 4.0943 | mV | ss_cold_low_bcs | 1.212 | 4.0943 | met on the schematic |
| worse TIA output common mode from vcm 3 us after inputs and outputs are released from the supply | at most 20 | 4.0958 | mV | ss_cold_low_bcs | 1.4522 | 4.0958 | met on the schematic |
| common mode of the nearer TIA's outputs from vcm at the start of the restart run, held at the supply, so the restart row cannot be met without a recovery | at least 0.5 | 0.64248 | V | fs_cold_low_bcs | 0.64248 | 0.80378 | met on the schematic |
| vcm buffer loop phase margin with its real load | at least 55 | 107.86 | deg | ss_hot_high_bcs | 107.86 | 121.56 | met on the schematic |
| vgb buffer loop phase margin with its real load | at least 55 | 71.733 | deg | ss_hot_low_bcs | 71.733 | 75.314 | met on the schematic |

### core_block

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least peak-to-peak lo swing at any of the eight switch gates, as a share of the supply | at least 80 | 96.39 | % | ff_hot_high | 96.39 | 100.5 | met |
| spread of the lo swing across the eight switch gates, against the largest | at most 2 | 0.23824 | % | ss_cold_low_bcs | 0.11187 | 0.23824 | met |

### gain

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain from a 50-ohm source to differential baseband, RF tone at the LO frequency, settled I/Q magnitude less the no-tone output | at least 25 | 34.301 | dB | ss_cold_high | 34.301 | 34.518 | met on the schematic |
| conversion gain at every corner, on transistors with the extracted core | at least 25 | 34.301 | dB | ss_cold_high | 34.301 | 34.518 | met on the schematic |
| supply power with the LO running, from the transient of the gain bench | at most 36 | 17.788 | mW | sf_cold_high_wcs | 16.995 | 17.788 | met on the schematic |
| magnitude of model conversion gain less transistor conversion gain, at the same corner | at most 1 | 0.1066 | dB | sf_cold_high_wcs | 0.0957 | 0.1066 | met on the schematic |

## Values at each corner

The limit of each row is the specification's, given for reading only.

### dcop

Operating point, TIA tail headroom, LO drive of the switch gates, trim DAC step and freeze.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | ss_cold_high_bcs | ss_hot_high_bcs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.1 V | 0.3994 | 0.2329 | 0.3729 | 0.529 | 0.276 | 0.4922 | 0.4668 | 0.2571 | 0.3883 | 0.4307 |
| switch_vgs_peak | at most 1.32 V | 1.147 | 1.016 | 0.944 | 1.056 | 1.033 | 1.043 | 1.126 | 0.9384 | 1.134 | 1.158 |
| switch_gate_peak | at most 1.6 V | 1.585 | 1.378 | 1.301 | 1.489 | 1.393 | 1.478 | 1.563 | 1.298 | 1.573 | 1.595 |
| freeze_on | at least 0.6 V | 0.8508 | 0.6664 | 0.6753 | 0.8378 | 0.6485 | 0.8618 | 0.8574 | 0.6724 | 0.8326 | 0.8141 |
| freeze_off | -1.5 to 0 V | -0.4321 | -0.3456 | -0.3334 | -0.4117 | -0.3337 | -0.4295 | -0.4315 | -0.3458 | -0.4266 | -0.4146 |
| dac_mid | -0.05 to 0.05 mV | -0.003888 | -0.004183 | -0.002316 | -0.002464 | -0.002905 | -0.003703 | -0.00289 | -0.005154 | -0.004112 | -0.0028 |
| dac_sign | at least 0 mV | 8.202 | 6.725 | 6.839 | 8.337 | 6.793 | 8.245 | 8.224 | 6.747 | 8.249 | 8.296 |
| dac_lsb | 0.45 to 0.55 mV | 0.4971 | 0.4982 | 0.5066 | 0.5053 | 0.5032 | 0.4997 | 0.4984 | 0.4998 | 0.5 | 0.5028 |

### s11

Input match of the LNTA with the switches frozen.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | ss_cold_high_bcs | ss_hot_high_bcs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| s11 | at most -8 dB | -18.49 | -28 | -20.18 | -15.96 | -23.66 | -19.83 | -18.92 | -28.98 | -21.79 | -17.84 |

### tia_loop

Differential and common-mode loop phase margins of the TIAs.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | ss_cold_high_bcs | ss_hot_high_bcs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tia_pm_dm | at least 55 deg | 87.57 | 83.01 | 87.04 | 88.5 | 85.8 | 88.72 | 88.38 | 83.42 | 85.34 | 87.5 |
| tia_pm_cm | at least 55 deg | 94.31 | 87.5 | 87.96 | 88.39 | 88.38 | 94.21 | 94.75 | 86.22 | 87.8 | 88.62 |

### buffer_loop

Loop phase margins of the vcm and vgb buffers.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | ss_cold_high_bcs | ss_hot_high_bcs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_buffer_pm | at least 55 deg | 120.3 | 110.5 | 116.8 | 109.5 | 110.3 | 121.6 | 121 | 111 | 112.3 | 107.9 |
| vgb_buffer_pm | at least 55 deg | 75.11 | 73.36 | 72.04 | 72.51 | 71.73 | 75.31 | 75.18 | 73.49 | 74.02 | 72.15 |

### startup

Power-up of the bias and the TIAs from an all-zero state.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | ss_cold_high_bcs | ss_hot_high_bcs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| startup | at most 10 us | 0 | 0.1188 | 0 | 0 | 0.1606 | 0 | 0 | 0.05474 | 0 | 0.02473 |
| startup_final | -2 to 2 % | -0.0001478 | -0.0001854 | -0.0001199 | -4.144e-05 | 2.349e-05 | -1.861e-05 | -8.499e-05 | -7.635e-05 | -0.0001362 | 1.798e-05 |
| startup_tia_cm | at most 20 mV | 3.521 | 4.094 | 1.906 | 1.212 | 3.063 | 2.915 | 3.444 | 3.623 | 3.509 | 2.247 |

### tia_restart

Recovery of the TIAs after their inputs and outputs are released from the supply.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | ss_cold_high_bcs | ss_hot_high_bcs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| restart_tia_cm | at most 20 mV | 3.522 | 4.096 | 2.055 | 1.452 | 3.243 | 2.917 | 3.446 | 3.626 | 3.51 | 2.314 |
| restart_start | at least 0.5 V | 0.7893 | 0.6621 | 0.6534 | 0.7783 | 0.6709 | 0.7485 | 0.7796 | 0.6425 | 0.7882 | 0.8038 |

### core_block

LO swing at the eight switch gates of the drawn core, with the chain's loads.

| row | limit | ss_cold_high | ss_cold_low_bcs | ff_hot_low | ff_hot_high | ss_hot_low_bcs | ff_cold_high_wcs | sf_cold_high_wcs | fs_cold_low_bcs | ss_cold_high_bcs | ss_hot_high_bcs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gate_swing | at least 80 % | 100.5 | 99.18 | 96.98 | 96.39 | 97.05 | 99.21 | 99.82 | 99.01 | 98.65 | 97.29 |
| gate_balance | at most 2 % | 0.1245 | 0.2382 | 0.1339 | 0.1156 | 0.1966 | 0.1119 | 0.1619 | 0.1785 | 0.1501 | 0.1561 |

### gain

Conversion gain at the slow, cold, high-supply corners, where the gate peak was missed before the gate bias followed the reference current. The rows gain_tt and power are limited at tt only.

| row | limit | ss_cold_high | sf_cold_high_wcs |
|---|---|---|---|
| gain_tt | at least 25 dB at tt | 34.3 | 34.52 |
| gain | at least 25 dB | 34.3 | 34.52 |
| power | at most 36 mW at tt | 17 | 17.79 |
| model_gain | at most 1 dB | 0.0957 | 0.1066 |

## Failures and misses

Every row was met in signoff's tables, and every value is present.
