| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopped mean of out - in over whole chop periods minus the mean of the two held phases, at 0.2 V, VDD/2 and VDD - 0.2 V | at most 20 | 12.707 | uV | ss_cold | 3.8667 | 12.707 | met on the schematic |
| After each chop edge, out within 73 uV of its value late in that half period (last exit), 1 kohm source | at most 1 | 0.12153 | us | ss_cold | 0.063158 | 0.12153 | met on the schematic |
| Swing of nd1 and nd2 up and of pd1 and pd2 down around each chop edge, beyond their held levels | at most 100 | 18.512 | mV | ss_cold | 17.955 | 18.512 | met on the schematic |
| Mean current into in with chop running, at 0.2 V, VDD/2 and VDD - 0.2 V | at most 5 | 0.4996 | nA | ss_cold | 0.002819 | 0.4996 | met on the schematic |
