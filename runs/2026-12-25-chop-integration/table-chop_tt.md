| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopped mean of out - in over whole chop periods minus the mean of the two held phases, at 0.2 V, VDD/2 and VDD - 0.2 V | at most 20 | 11.031 | uV | tt | 1.3175 | 11.031 | met on the schematic |
| After each chop edge, out within 73 uV of its value late in that half period (last exit), 1 kohm source | at most 1 | 0.092408 | us | tt | 0.061273 | 0.092408 | met on the schematic |
| Swing of nd1 and nd2 up and of pd1 and pd2 down around each chop edge, beyond their held levels | at most 100 | 19.481 | mV | tt | 19.036 | 19.481 | met on the schematic |
| Mean current into in with chop running, at 0.2 V, VDD/2 and VDD - 0.2 V | at most 5 | 1.0136 | nA | tt | 0.072981 | 1.0136 | met on the schematic |
