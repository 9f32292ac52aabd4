| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 77.131 | dB | ff_hot | 77.131 | 77.131 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 62.005 | deg | ff_hot | 62.005 | 77.591 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 4.6231 | MHz | ff_hot | 4.6231 | 14.308 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.21464 | mV | ff_hot temp=70 vdd=1.32 | 0.11557 | 0.21464 | met on the schematic |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.1348 | mV | ff_hot, sigma of 30 samples | 1.1348 | 1.1348 | met on the schematic |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.7892 | mV | ff_hot, sigma of 30 samples | 1.7892 | 1.7892 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -73.603 | dB | ff_hot vdd=1.14 | -73.603 | -73.603 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 275 | uA | ff_hot | 275 | 275 | missed on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.54234 | mV | ff_hot | 0.54234 | 0.54234 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.54234 | mV | ff_hot | 0.54234 | 0.54234 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 4.9328 | % | ff_hot | 0.01745 | 4.9328 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 2.08 | us | ff_hot | 0.14833 | 2.08 | met on the schematic |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 2.1601 | % | ff_hot | 2.1601 | 2.1601 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 77.131 | dB | ff_hot | 77.131 | 77.131 | missed on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 9.4654 | V/us | ff_hot | 9.4654 | 9.4654 | met on the schematic (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 197.9 | nV/rtHz | ff_hot | 197.9 | 197.9 | measured on the schematic (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 275 | uA | ff_hot | 275 | 275 | missed on the schematic (stretch) |
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.29587 | uA | ff_hot | 0.29107 | 0.29587 | met on the schematic |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 150.92 | nA | ff_hot | 32.033 | 150.92 | met on the schematic |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 1.0306 | us | ff_hot | 0.58925 | 1.0306 | met on the schematic |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 4.6231 | MHz | ff_hot temp=70 | 4.6231 | 14.308 | met on the schematic |
