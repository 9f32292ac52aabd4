| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.2898 | mV | tt, sigma of 100 samples | 1.2898 | 1.2898 | met on the schematic |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.7921 | mV | tt, sigma of 100 samples | 1.7921 | 1.7921 | met on the schematic |
