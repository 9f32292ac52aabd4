| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| After each chop edge, out within 73 uV of its value late in that half period (last exit), 1 Mohm source | at most 2.5 | 2.4446 | us | ff_hot | 1.1516 | 2.4446 | met on the schematic |
