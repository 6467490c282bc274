| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached | at most 3.0496 | 3 | GHz | fast | 2.8 | 3 | met on the schematic |
| highest frequency reached | at least 3.2 | 3.3 | GHz | slow | 3.3 | 3.5 | met on the schematic |
| least overlap of adjacent bands | at least 0.25 | 0.43 |  | fast | 0.43 | 0.45 | met on the schematic |
| untrimmed I-Q phase error | at most 5 | 5.2 | deg | slow sample 1 | 1 | 5.2 | missed on the schematic |
| detailed-route violations | at most 0 |  |  |  |  |  | not measured |
| highest frequency inside the lock window | at least 3.2 | 3.28 | GHz | slow | 3.28 | 3.48 | met on the schematic |
| lowest frequency inside the lock window | at most 3.0496 | 3.02 | GHz | fast | 2.82 | 3.02 | met on the schematic |
| least overlap inside the lock window | at least 0.15 | 0.16 |  | fast | 0.16 | 0.22 | met on the schematic |
