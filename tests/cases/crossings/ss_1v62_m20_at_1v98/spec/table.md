| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Error of the integrator current's slope | at most 3 | 0.38 | % | ss_1v62_m20 | 0.37 | 0.38 | met on the schematic |
| Largest departure of the integrator current | at most 1 | 1.4 | % | ss_1v62_m20 | 0.04 | 1.4 | missed on the schematic |
