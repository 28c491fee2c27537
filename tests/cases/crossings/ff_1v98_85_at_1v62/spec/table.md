| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Distance of the ones density from 0 or 1 | at least 0.02 | 0.047 |  | ff_1v98_85 | 0.047 | 0.047 | met on the schematic |
