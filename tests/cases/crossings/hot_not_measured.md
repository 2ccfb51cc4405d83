| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay for a 10 mV overdrive | at most 100 |  | ns |  |  |  | not measured |
| supply current with CMP_EN low | at most 20 | 4.344 | nA | hot | 4.344 | 4.344 | met on the schematic |
