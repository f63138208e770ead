# Drift of a trimmed die

Production trims each die on the tester at its own process, at 27 C and 1.2 V, and holds the codes over temperature and supply (`doc/trim_procedure.md`). This record holds each process's codes at the four extremes of temperature and supply for the ten seeds of the sign-off's mismatch, on the model. The trim bench's row `iip2_drift` holds them at the specification's corners only.

## Method

`make drift` runs the command bench `drift` of `benches/records/records.toml` through `signoff sim`, so that sample N draws the sign-off's mismatch of seed N (`python3 -m tarmix.drift`). For each seed and each process of the specification's corners (tt; ss with wcs res, cap and hbt; ff with bcs), the model is built at the process's trim condition, 27 C and 1.2 V, and the codes are found as the trim bench finds them: the RTL search around the model's linear IM2 map in the order of the trim procedure (three rounds of I then Q), then the tester's walk on the model until each path's zero lies between its stored code and the next. The pass rule is checked at the stored codes. The model is then built at the same process, res, cap and hbt at -30 C and 85 C with 1.08 V and 1.32 V, and the IIP2 of the worse path is computed at the stored codes with two tones 190 and 195 MHz below the channel at -30 dBm each. Every build has its own block runs at its own conditions; no build is shared with the trim bench. Three of the extremes are corners of the specification (ss at 85 C and 1.08 V is ss_hot, ss at -30 C and 1.08 V is ss_cold, ff at -30 C and 1.32 V is ff_cold), so there the figures are those of the row `iip2_drift` for the same seed.

A seed whose sample gave no figures is listed as failed and the target exits non-zero. Each section names the revision and date of its run and the CPU time of the whole `signoff sim` run.

## Records

### 8665999-extracted

Revision 8665999, 2026-12-21, seeds 1 2 3 4 5 6 7 8 9 10, `make drift`, 522 CPU minutes. Each process's code is searched on the RTL around the model at its trim condition (27 C, 1.2 V) and held at the four extremes, IIP2 of the worse path in dBm, tones 190 and 195 MHz below the channel at -30 dBm.

| seed | process | codes | pass rule | at trim | -30 C, 1.08 V | -30 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V | worst |
|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | (10, 18) | pass | 72.83 | 57.85 | 68.49 | 67.24 | 63.02 | 57.85 |
| 1 | ss | (12, 18) | pass | 68.72 | 53.00 | 65.01 | 56.47 | 61.73 | 53.00 |
| 1 | ff | (10, 18) | pass | 72.70 | 57.85 | 70.68 | 65.99 | 62.31 | 57.85 |
| 2 | tt | (16, 22) | pass | 63.56 | 56.15 | 58.15 | 61.02 | 68.02 | 56.15 |
| 2 | ss | (16, 21) | pass | 61.17 | 52.58 | 55.10 | 56.58 | 64.36 | 52.58 |
| 2 | ff | (16, 24) | pass | 66.49 | 59.10 | 59.96 | 64.23 | 65.72 | 59.10 |
| 3 | tt | (17, 14) | pass | 70.16 | 55.09 | 63.89 | 65.41 | 67.26 | 55.09 |
| 3 | ss | (17, 13) | pass | 67.30 | 51.91 | 59.80 | 60.08 | 64.35 | 51.91 |
| 3 | ff | (17, 14) | pass | 72.83 | 57.28 | 64.44 | 70.52 | 65.21 | 57.28 |
| 4 | tt | (9, 18) | pass | 70.57 | 50.78 | 62.80 | 60.80 | 57.33 | 50.78 |
| 4 | ss | (11, 19) | pass | 67.57 | 48.77 | 58.92 | 52.77 | 54.38 | 48.77 |
| 4 | ff | (11, 19) | pass | 70.42 | 52.42 | 59.85 | 63.78 | 59.21 | 52.42 |
| 5 | failed: /work/main/build/records/drift/8665999-extracted/signoff/spec/drift/tt_sample_5/command.log: rail_codes is missing or repeated in the log | | | | | | | | |
| 6 | tt | (24, 18) | pass | 64.23 | 55.56 | 58.86 | 63.83 | 63.46 | 55.56 |
| 6 | ss | (23, 17) | pass | 61.61 | 53.74 | 55.89 | 61.72 | 61.11 | 53.74 |
| 6 | ff | (24, 18) | pass | 65.69 | 56.98 | 60.92 | 63.21 | 63.80 | 56.98 |
| 7 | failed: /work/main/build/records/drift/8665999-extracted/signoff/spec/drift/tt_sample_7/command.log: rail_codes is missing or repeated in the log | | | | | | | | |
| 8 | tt | (17, 7) | pass | 69.24 | 54.18 | 62.59 | 69.67 | 57.52 | 54.18 |
| 8 | ss | (16, 8) | pass | 67.22 | 50.34 | 59.63 | 60.34 | 54.41 | 50.34 |
| 8 | ff | (17, 9) | pass | 73.13 | 53.15 | 70.50 | 70.23 | 60.86 | 53.15 |
| 9 | tt | (19, 5) | pass | 62.07 | 55.01 | 58.29 | 62.12 | 60.60 | 55.01 |
| 9 | ss | (20, 6) | pass | 59.81 | 52.23 | 56.13 | 62.30 | 56.67 | 52.23 |
| 9 | ff | (19, 7) | pass | 64.50 | 55.56 | 59.14 | 66.29 | 60.26 | 55.56 |
| 10 | tt | (17, 13) | pass | 67.15 | 58.08 | 63.65 | 63.24 | 69.32 | 58.08 |
| 10 | ss | (17, 13) | pass | 64.39 | 54.89 | 61.52 | 58.60 | 68.04 | 54.89 |
| 10 | ff | (16, 14) | pass | 68.87 | 60.12 | 66.73 | 66.04 | 72.82 | 60.12 |

Worst over seeds, processes and extremes: 48.77 dBm, against the specification's +50 dBm. Searches ending at code 0 or 31 (dies the procedure rejects): 0. Searches in range that fail the pass rule: 0.
Seeds without figures: 5 7; see the run folders under build/records/drift.

Seeds 5 and 7 gave no figures: at one extreme build of each (ff at -30 C and 1.08 V at seed 5, tt at -30 C and 1.32 V at seed 7) the model's switch mismatch fit did not settle, because one switch's threshold lay within microvolts of the reference switch's and an end point of the fit went in and out at each step. The fit of revision 856635d chooses its points once (`doc/design_notes.md`), and the two seeds were run again on it in the next section. On the builds of seeds 1 to 4 above and on the trim builds of the fresh-clone CI of revision 6f0cd99, the new fit moves a switch's threshold by at most 30 uV (under 0.06 of a code); the eight seeds above were not run again.

### 856635d-extracted

Revision 856635d, 2026-12-21, seeds 5 7, `make drift`, 106 CPU minutes. Each process's code is searched on the RTL around the model at its trim condition (27 C, 1.2 V) and held at the four extremes, IIP2 of the worse path in dBm, tones 190 and 195 MHz below the channel at -30 dBm.

| seed | process | codes | pass rule | at trim | -30 C, 1.08 V | -30 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V | worst |
|---|---|---|---|---|---|---|---|---|---|
| 5 | tt | (14, 17) | pass | 70.33 | 58.24 | 69.78 | 71.09 | 73.36 | 58.24 |
| 5 | ss | (14, 17) | pass | 73.63 | 58.25 | 70.44 | 74.96 | 68.19 | 58.25 |
| 5 | ff | (14, 18) | pass | 75.60 | 61.19 | 69.06 | 75.20 | 74.88 | 61.19 |
| 7 | tt | (10, 9) | pass | 73.17 | 57.11 | 65.08 | 65.08 | 63.68 | 57.11 |
| 7 | ss | (9, 9) | pass | 68.77 | 55.90 | 60.01 | 59.95 | 59.01 | 55.90 |
| 7 | ff | (10, 9) | pass | 72.94 | 60.82 | 64.59 | 67.18 | 65.05 | 60.82 |

Worst over seeds, processes and extremes: 55.90 dBm, against the specification's +50 dBm. Searches ending at code 0 or 31 (dies the procedure rejects): 0. Searches in range that fail the pass rule: 0.


At ss_cold, ss_hot and ff_cold these figures are those of the row `iip2_drift` in the trim bench of the fresh-clone CI of revision 856635d at the same seeds (seed 5 at ss_cold 58.25 dBm, seed 7 at ss_cold 55.90 dBm), since both make the same builds and searches. Over the ten seeds of the two sections, every process's worst lies at -30 C and 1.08 V, and the worst of all is 48.77 dBm (seed 4, ss).
### 53835c1-extracted

Revision 53835c1, 2026-12-22, seeds 1 2 3 4, `make drift`, 190 CPU minutes. Each process's code is searched on the RTL around the model at its trim condition (27 C, 1.2 V) and held at the four extremes, IIP2 of the worse path in dBm, tones 190 and 195 MHz below the channel at -30 dBm.

| seed | process | codes | pass rule | at trim | -30 C, 1.08 V | -30 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V | worst |
|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | (9, 18) | pass | 70.75 | 59.59 | 69.28 | 65.88 | 62.11 | 59.59 |
| 1 | ss | (12, 19) | pass | 68.32 | 55.20 | 62.98 | 58.95 | 63.29 | 55.20 |
| 1 | ff | (10, 19) | pass | 74.95 | 57.78 | 69.02 | 72.93 | 63.36 | 57.78 |
| 2 | tt | (16, 23) | pass | 63.92 | 56.94 | 57.94 | 62.57 | 67.25 | 56.94 |
| 2 | ss | (16, 22) | pass | 61.85 | 54.26 | 55.34 | 58.24 | 62.38 | 54.26 |
| 2 | ff | (16, 24) | pass | 66.55 | 58.66 | 59.58 | 65.58 | 67.18 | 58.66 |
| 3 | tt | (17, 14) | pass | 71.17 | 56.14 | 63.02 | 69.37 | 66.25 | 56.14 |
| 3 | ss | (17, 13) | pass | 67.44 | 53.15 | 59.00 | 63.79 | 63.01 | 53.15 |
| 3 | ff | (16, 15) | pass | 72.23 | 57.79 | 65.50 | 70.07 | 68.12 | 57.79 |
| 4 | tt | (8, 18) | pass | 70.33 | 51.78 | 63.24 | 60.95 | 57.02 | 51.78 |
| 4 | ss | (11, 19) | pass | 66.63 | 48.41 | 59.86 | 52.06 | 55.25 | 48.41 |
| 4 | ff | (10, 19) | pass | 73.88 | 52.85 | 60.85 | 63.22 | 59.73 | 52.85 |

Worst over seeds, processes and extremes: 48.41 dBm, against the specification's +50 dBm. Searches ending at code 0 or 31 (dies the procedure rejects): 0. Searches in range that fail the pass rule: 0.

