| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.0017643 | uA | ss_cold | 0.0016346 | 0.0017643 | met on the schematic |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 0.36733 | nA | ss_cold | 0.077178 | 0.36733 | met on the schematic |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 2.593 | us | ss_cold | 1.4666 | 2.593 | met on the schematic |
