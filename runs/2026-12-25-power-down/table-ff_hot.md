| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.29361 | uA | ff_hot | 0.28974 | 0.29361 | met on the schematic |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 150.93 | nA | ff_hot | 32.156 | 150.93 | met on the schematic |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 1.0778 | us | ff_hot | 0.56693 | 1.0778 | met on the schematic |
