| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay for a 10 mV overdrive | at most 100 | 64.481 | ns | cold | 64.481 | 64.481 | met on the schematic |
