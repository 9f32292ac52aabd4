| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 79.893 | dB | ss_cold | 79.893 | 79.893 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 74.212 | deg | ss_cold | 74.212 | 90.72 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.7392 | MHz | ss_cold | 3.7392 | 8.5236 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.20394 | mV | ss_cold temp=70 vdd=1.32 | 0.13327 | 0.20394 | met on the schematic |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.3782 | mV | ss_cold, sigma of 30 samples | 1.3782 | 1.3782 | met on the schematic |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.5864 | mV | ss_cold, sigma of 30 samples | 1.5864 | 1.5864 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -66.409 | dB | ss_cold vdd=1.14 | -66.409 | -66.409 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 125.37 | uA | ss_cold | 125.37 | 125.37 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.60176 | mV | ss_cold | 0.60176 | 0.60176 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.60176 | mV | ss_cold | 0.60176 | 0.60176 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 0.0025148 | % | ss_cold | 7.3459e-07 | 0.0025148 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 4.22 | us | ss_cold | 0.8129 | 4.22 | met on the schematic |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 2.2116 | % | ss_cold | 2.2116 | 2.2116 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 79.893 | dB | ss_cold | 79.893 | 79.893 | missed on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 3.279 | V/us | ss_cold | 3.279 | 3.279 | missed on the schematic (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 193.3 | nV/rtHz | ss_cold | 193.3 | 193.3 | measured on the schematic (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 125.37 | uA | ss_cold | 125.37 | 125.37 | met on the schematic (stretch) |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 3.1938 | MHz | ss_cold temp=70 | 3.1938 | 9.3507 | met on the schematic |
