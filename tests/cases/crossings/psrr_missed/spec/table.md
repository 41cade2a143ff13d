| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PSRR at 100 kHz and 1 mA load | at least 25 | 23.104 | dB | fast_hot_low | 23.104 | 23.104 | missed on the schematic |
| PSRR at 100 kHz and 1 mA load, stretch goal | at least 35 | 23.104 | dB | fast_hot_low | 23.104 | 23.104 | missed on the schematic (stretch) |
