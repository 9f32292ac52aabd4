| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 79.905 | dB | ss_cold | 79.905 | 79.905 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 74.256 | deg | ss_cold | 74.256 | 90.711 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.738 | MHz | ss_cold | 3.738 | 8.4795 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.204 | mV | ss_cold temp=70 vdd=1.32 | 0.13333 | 0.204 | met on the schematic |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.6819 | mV | ss_cold, sigma of 30 samples | 1.6819 | 1.6819 | met on the schematic |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.9646 | mV | ss_cold, sigma of 30 samples | 1.9646 | 1.9646 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -66.407 | dB | ss_cold vdd=1.14 | -66.407 | -66.407 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 125.19 | uA | ss_cold | 125.19 | 125.19 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.60167 | mV | ss_cold | 0.60167 | 0.60167 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.60167 | mV | ss_cold | 0.60167 | 0.60167 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 0.002516 | % | ss_cold | 1.1458e-06 | 0.002516 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 4.22 | us | ss_cold | 0.6231 | 4.22 | met on the schematic |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 1.8171 | % | ss_cold | 1.8171 | 1.8171 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 79.905 | dB | ss_cold | 79.905 | 79.905 | missed on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 3.279 | V/us | ss_cold | 3.279 | 3.279 | missed on the schematic (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 193.3 | nV/rtHz | ss_cold | 193.3 | 193.3 | measured on the schematic (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 125.19 | uA | ss_cold | 125.19 | 125.19 | met on the schematic (stretch) |
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.0018102 | uA | ss_cold | 0.0016231 | 0.0018102 | met on the schematic |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 0.43626 | nA | ss_cold | 0.064375 | 0.43626 | met on the schematic |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 2.4633 | us | ss_cold | 1.4071 | 2.4633 | met on the schematic |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 3.1923 | MHz | ss_cold temp=70 | 3.1923 | 9.3093 | met on the schematic |
