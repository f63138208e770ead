| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain at the typical corner | at least 25 | 34.86 | dB | cold_high | 34.86 | 34.86 | met on the schematic |
| model gain less transistor gain | at most 1 |  | dB |  |  |  | not measured |
