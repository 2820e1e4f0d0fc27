| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak at 2 kV | at most 5 | 5.25 | V | ss_hot_wcs | 5.25 | 5.25 | missed on the schematic |
| Ramp current | at most 20 | 1.5 | uA | ss_hot_wcs vdd=3.6 | 1.5 | 1.5 | met on the schematic |
