| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 77.143 | dB | ff_hot | 77.143 | 77.143 | met |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 60.393 | deg | ff_hot | 60.393 | 76.818 | met |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 4.5405 | MHz | ff_hot | 4.5405 | 13.956 | met |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.21487 | mV | ff_hot temp=70 vdd=1.32 | 0.11577 | 0.21487 | met |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.0189 | mV | ff_hot, sigma of 30 samples | 1.0189 | 1.0189 | met |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.4329 | mV | ff_hot, sigma of 30 samples | 1.4329 | 1.4329 | met |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -73.602 | dB | ff_hot vdd=1.14 | -73.602 | -73.602 | met |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 274.99 | uA | ff_hot | 274.99 | 274.99 | missed |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.55428 | mV | ff_hot | 0.55428 | 0.55428 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.55428 | mV | ff_hot | 0.55428 | 0.55428 | met |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 5.9333 | % | ff_hot | 0.12934 | 5.9333 | met |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 2.04 | us | ff_hot | 0.1509 | 2.04 | met |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 2.6016 | % | ff_hot | 2.6016 | 2.6016 | met |
| Open-loop DC gain, stretch | at least 80 | 77.143 | dB | ff_hot | 77.143 | 77.143 | missed (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 9.3338 | V/us | ff_hot | 9.3338 | 9.3338 | met (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 197.9 | nV/rtHz | ff_hot | 197.9 | 197.9 | measured (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 274.99 | uA | ff_hot | 274.99 | 274.99 | missed (stretch) |
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.29329 | uA | ff_hot | 0.28942 | 0.29329 | met |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 150.93 | nA | ff_hot | 32.156 | 150.93 | met |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 1.1157 | us | ff_hot | 0.60626 | 1.1157 | met |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 4.5405 | MHz | ff_hot temp=70 | 4.5405 | 13.956 | met |
