| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| After each chop edge, out within 73 uV of its value late in that half period (last exit), 1 Mohm source | at most 2.5 | 2.1332 | us | ss_cold | 0.82212 | 2.1332 | met on the schematic |
