| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 3.55 GHz | at least 12 | 15.109 | dB | ss_hot | met on the schematic |
