| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 77.17 | dB | ff_hot | 77.17 | 77.17 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 63.551 | deg | ff_hot | 63.551 | 80.879 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 4.7115 | MHz | ff_hot | 4.7115 | 16.713 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.21631 | mV | ff_hot temp=70 vdd=1.32 | 0.11497 | 0.21631 | met on the schematic |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 0.9204 | mV | ff_hot, sigma of 30 samples | 0.9204 | 0.9204 | met on the schematic |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.3721 | mV | ff_hot, sigma of 30 samples | 1.3721 | 1.3721 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -73.554 | dB | ff_hot vdd=1.14 | -73.554 | -73.554 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 275.91 | uA | ff_hot | 275.91 | 275.91 | missed on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.53598 | mV | ff_hot | 0.53598 | 0.53598 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.53598 | mV | ff_hot | 0.53598 | 0.53598 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 5.0855 | % | ff_hot | 1.0846e-07 | 5.0855 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 2.11 | us | ff_hot | 0.099937 | 2.11 | met on the schematic |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 3.5973 | % | ff_hot | 3.5973 | 3.5973 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 77.17 | dB | ff_hot | 77.17 | 77.17 | missed on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 9.3339 | V/us | ff_hot | 9.3339 | 9.3339 | met on the schematic (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 197.89 | nV/rtHz | ff_hot | 197.89 | 197.89 | measured on the schematic (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 275.91 | uA | ff_hot | 275.91 | 275.91 | missed on the schematic (stretch) |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 4.7115 | MHz | ff_hot temp=70 | 4.7115 | 16.713 | met on the schematic |
