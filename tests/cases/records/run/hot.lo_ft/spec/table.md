| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LO feedthrough | at most -40 | -52.3 | dBm | hot sample 2 | -53.0 | -52.3 | met on the schematic |
