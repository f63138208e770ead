# IIP2 with the code held across corners, attempt 3: less blocker voltage at the TIA inputs

In attempt 1 the IM2 that the trim cancels at tt is partly the TIA input pairs' own, which the switches' trim offsets. For seed 2 with its held codes, the model splits the output step of a -20 dBm blocker into 68 uV from the TIA pairs and -84 uV from the switches at tt, and 168 uV against -91 uV at ff_cold. The pairs' share follows the blocker voltage at the TIA inputs, so the TIA's input capacitor was doubled from 30 to 60 pF, which lowers the input impedance at 190 MHz.

The change was made in cells/tia.spice of a scratch copy of revision 2a95b9c (`xcin` 200 um square in place of 141.4 um), and the trim bench ran on transistor block runs for seeds 1 and 2 (`signoff sim signoff/tarmix.toml trim --samples 2`).

| seed | codes I, Q | IIP2 at tt (dBm) | ss_hot | ss_cold | ff_cold | held, worst (dBm) | as built |
|---|---|---|---|---|---|---|---|
| 1 | 22, 13 | 75.7 | 53.2 | 57.8 | 65.6 | 53.2 | 50.9 |
| 2 | 8, 23 | 67.6 | 61.4 | 54.4 | 63.2 | 54.4 | 54.4 |

Seed 1 gains 2.3 dB held and seed 2 nothing. Doubling the capacitor costs 30 pF of MIM per TIA and lowers the loop's feedback factor, and it does not reach the seeds that miss. The change was not kept.

The held figure is set by the IM2 balance moving between corners: the switches' IM2 per code at ss_hot is 2.2 times that at tt (seed 2), and the TIA pairs' IM2 moves by a factor of up to 2.5 between corners, while the code that cancels their sum is searched once at tt. Within this architecture a held code meets +50 dBm at every corner for six of the ten seeds (the run of revision 206091d, in which seed 1 held 49.3 dBm). Meeting it for all would need the trim searched per corner or a TIA whose input pairs make far less IM2 than the switches, which is a change of the architecture.
