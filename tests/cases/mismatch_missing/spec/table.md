| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| magnitude of 20 log(\|vp\|/\|vn\|) at 1 GHz after the code search, every corner and mismatch sample | at most 0.5 | 0.2 | dB | ss_hot sample 20 | 0.01 | 0.2 | met on the schematic |
| magnitude of the departure from 180 degrees at 1 GHz after the code search, every corner and mismatch sample | at most 5 | 4 | deg | ss_hot sample 20 | 0.2 | 4 | met on the schematic |
