| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak at 2 kV | at most 5 | 3.5 | V | tt | 3.5 | 3.5 | met on the schematic |
| Peak under mismatch | at most 5 | 3.6 | V | tt sample 3 | 3.2 | 3.6 | met on the schematic |
| Ratio under mismatch | at least 0.7, at most 0.8 | 0.69 | | tt sample 1 | 0.69 | 0.75 | missed |
