| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| margin by which the bands cover 3049.6 to 3200 MHz inside the lock window | at least 0 | 20.25 | MHz | slow | 20.25 | 120.5 | met |
