| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| primary Q at 2.44 GHz, across its ends, centre tap grounded, secondary open | at least 9.5, at most 10.5 | 10 |  | tt | 10 | 10 | met on the schematic |
| secondary Q at 2.44 GHz, across its ends, centre tap grounded, primary open | at least 9.5, at most 10.5 | 10 |  | tt | 10 | 10 | met on the schematic |
