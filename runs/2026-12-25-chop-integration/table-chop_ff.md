| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopped mean of out - in over whole chop periods minus the mean of the two held phases, at 0.2 V, VDD/2 and VDD - 0.2 V | at most 20 | 11.574 | uV | ff_hot | 0.6683 | 11.574 | met on the schematic |
| After each chop edge, out within 73 uV of its value late in that half period (last exit), 1 kohm source | at most 1 | 0.085571 | us | ff_hot | 0.051423 | 0.085571 | met on the schematic |
| Swing of nd1 and nd2 up and of pd1 and pd2 down around each chop edge, beyond their held levels | at most 100 | 23.788 | mV | ff_hot | 23.511 | 23.788 | met on the schematic |
| Mean current into in with chop running, at 0.2 V, VDD/2 and VDD - 0.2 V | at most 5 | 3.3803 | nA | ff_hot | 0.10873 | 3.3803 | met on the schematic |
