| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak at 2 kV | at most 5 | 3.1 | V | fs_cold | 3.1 | 3.1 | met on the schematic |
| Ramp current | at most 20 | 24 | uA | fs_cold vdd=3.6 | 24 | 24 | missed on the schematic |
