| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay for a 10 mV overdrive | at most 100 | 64.481 | ns | cold | 64.481 | met on the schematic |
| supply current with CMP_EN low | at most 20 | 0.0131 | nA | cold | 0.0131 | 0.0131 | met on the schematic |
