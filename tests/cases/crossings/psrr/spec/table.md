| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PSRR at 100 kHz and 1 mA load | at least 25 | 25.922 | dB | slow_hot | 25.922 | 25.922 | met on the schematic |
| PSRR at 100 kHz and 1 mA load, stretch goal | at least 35 | 25.922 | dB | slow_hot | 25.922 | 25.922 | missed on the schematic (stretch) |
