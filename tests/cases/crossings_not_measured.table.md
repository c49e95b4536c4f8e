| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output error after trim | at most 1 | 0.245 | % | slow_cold | 0.245 | 0.245 | met on the schematic |
| Output error after trim, mismatch samples | at most 1 |  | % |  |  |  | not measured |
