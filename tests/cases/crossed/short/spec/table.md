| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak voltage of any switch gate \| with the LO running | at most 1.6 | 1.6857 | V | cold_high | 1.4 | 1.6857 | missed on the schematic |
| headroom | at least 0.1 | 0.05 | V | hot_low | 0.05 | 0.399 | missed |
| reference current at the end of the power-up transient | at least -2, at most 2 | 0.5 | % | hot_low | -0.0001 | 0.5 | met |
