| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin from 0.1 to 10 mA load | at least 45 | 65.421 | deg | slow_hot iload=0.0001 temp=105 | 65.421 | 126.31 | met on the schematic |
