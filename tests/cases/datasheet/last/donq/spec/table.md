| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached | at most 3.0496 | 2.95 | GHz | fast | 2.75 | 2.95 | met |
| highest frequency reached | at least 3.2 | 3.25 | GHz | slow | 3.25 | 3.45 | met |
| least overlap of adjacent bands | at least 0.25 | 0.42 |  | fast | 0.42 | 0.46 | met |
| untrimmed I-Q phase error | at most 5 | 4.6 | deg | slow sample 2 | 0.5 | 4.6 | met |
| detailed-route violations | at most 0 |  |  |  |  |  | not measured |
| highest frequency inside the lock window | at least 3.2 | 3.23 | GHz | slow | 3.23 | 3.43 | met |
| lowest frequency inside the lock window | at most 3.0496 | 2.97 | GHz | fast | 2.77 | 2.97 | met |
| least overlap inside the lock window | at least 0.15 | 0.17 |  | fast | 0.17 | 0.23 | met |
