# IIP2 with the code held across corners, attempt 1: the design as built

Revision 0529470, `.ci/run` in a fresh clone with an empty HOME on 2026-12-20, trim bench (`python3 -m tarmix.trim_bench`), ten seeds at tt. Each seed's codes were searched by the RTL around the model with the typical corner's block runs, in the order I, Q, I, Q, then held while IIP2 (tones 190 and 195 MHz below the channel at -30 dBm each, worse path) was computed on the model from block runs at every corner with the same seed. Seed 1 did not finish within the bench's 40 minutes in that run, which shared the machine with other simulations; a run of the same seed made just before that revision, whose model took eight LO sidebands in place of ten, gave codes 22 and 12, 71.5 dBm at tt and 50.9 dBm held at ss_hot.

| seed | codes I, Q | IIP2 at tt (dBm) | ss_hot | ss_cold | ff_cold | held, worst (dBm) |
|---|---|---|---|---|---|---|
| 2 | 6, 25 | 64.1 | 55.5 | 54.4 | 58.9 | 54.4 |
| 3 | 6, 13 | 71.5 | 61.5 | 55.3 | 63.0 | 55.3 |
| 4 | 31, 15 | 58.1 | 42.0 | 55.2 | 63.6 | 42.0 |
| 5 | 5, 18 | 73.6 | | | | 55.3 |
| 6 | 12, 21 | 63.1 | | | | 50.6 |
| 7 | 5, 23 | 75.0 | | | | 55.1 |
| 8 | 13, 29 | 72.7 | | | | 49.9 |
| 9 | 13, 19 | 61.7 | | | | 48.1 |
| 10 | 6, 14 | 68.6 | | | | 56.8 |

Every seed meets +50 dBm at tt. Held at the other corners, seeds 4, 8 and 9 miss it, the worst by 8 dB. Seed 4's zero on path I lies at code 35.9, outside the trim range, because its switch quad has an equivalent gate offset of 8.6 mV between S1 with S4 and S2 with S3.
