# IIP2 with the code held across corners, attempt 2: a wider trim step

The trim step was raised from 0.5 to 0.75 mV a code (-12 to +11.25 mV over the range), so that seed 4's zero falls inside the range. The change was made on the model: the block runs of seeds 4, 8 and 9 from attempt 1 (revision 0529470) were read again with each DAC's output moved 1.5 times as far from its value at code 16, at every corner, and the codes were taken where the model's IM2 map at tt crosses zero (the successive approximation's result). No circuit was simulated again.

| seed | codes I, Q | IIP2 at tt (dBm) | ss_hot | ss_cold | ff_cold | held, worst (dBm) | attempt 1 |
|---|---|---|---|---|---|---|---|
| 4 | 29, 15 | 67.5 | 46.1 | 49.6 | 58.1 | 46.1 | 42.0 |
| 8 | 14, 24 | 68.3 | 52.3 | 50.9 | 68.1 | 50.9 | 49.9 |
| 9 | 14, 18 | 61.7 | 48.1 | 49.1 | 56.4 | 48.1 | 48.1 |

Seed 4 now reaches its zero at tt and gains 4 dB held, but still misses +50 dBm at ss_hot and ss_cold, and seed 9 is unchanged. The range is not what limits the held figure.

The same block runs were read with the DAC's step at every corner set to its value at tt, as if the unit current did not follow the supply. The worst held figures were 43.3 (seed 4), 48.3 (seed 8) and 48.7 dBm (seed 9), so the DAC's supply tracking is not the cause either.
