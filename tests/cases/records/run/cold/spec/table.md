| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain | at least 12, at most 15 | 13.2 | dB | cold | 13.2 | 13.2 | met on the schematic |
| Largest Vce | at most 1.6 |  | V |  |  |  | not measured |
