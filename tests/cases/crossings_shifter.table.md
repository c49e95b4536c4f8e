| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Level shifter delay | at most 100 | 3.4721 | ns | slow_cold vdd=3.0 | 3.4721 | 3.4721 | met on the schematic |
| Output swing | at least 2.9 | 2.998 | V | slow_cold vdd=3.0 | 2.998 | 2.998 | met on the schematic |
