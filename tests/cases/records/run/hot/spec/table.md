| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain | at least 12, at most 15 | 16.1 | dB | hot | 16.1 | 16.1 | missed on the schematic |
| Supply power | at most 70 | 50.2 | mW | hot | 50.2 | 50.2 | met on the schematic |
| Largest Vce | at most 1.6 | 1.41 | V | hot vdd=1.57 | 1.41 | 1.41 | met on the schematic |
