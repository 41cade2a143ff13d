| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Share of the seeds on which the model's code equals the transistors' code | at least 0.7 | 0.5 |  | slow_hot, mean of 2 samples | 0 | 1 | missed on the schematic |
