| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 3.55 GHz | at least 12 | 15.109 | dB | ss_hot | 15.109 | 16.401 | met on the schematic |
| Worst S11 from 3.3 to 3.8 GHz, stretch | at most -12 | -10.977 | dB | tt | -10.977 | -10.977 | missed on the schematic (stretch) |
