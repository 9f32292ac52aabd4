| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.4473 | mV | tt, sigma of 100 samples | 1.4473 | 1.4473 | met on the schematic |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.8889 | mV | tt, sigma of 100 samples | 1.8889 | 1.8889 | met on the schematic |
