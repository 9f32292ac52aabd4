| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 80.73 | dB | tt | 80.73 | 80.73 | met |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 64.871 | deg | tt | 64.871 | 79.989 | met |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.6118 | MHz | tt | 3.6118 | 10.494 | met |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.20093 | mV | tt temp=0 vdd=1.32 | 0.1469 | 0.20093 | met |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.1711 | mV | tt, sigma of 30 samples | 1.1711 | 1.1711 | met |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.5803 | mV | tt, sigma of 30 samples | 1.5803 | 1.5803 | met |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -70.579 | dB | tt vdd=1.14 | -70.579 | -70.579 | met |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 181.68 | uA | tt | 181.68 | 181.68 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.64312 | mV | tt | 0.64312 | 0.64312 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.64312 | mV | tt | 0.64312 | 0.64312 | met |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 3.2515 | % | tt | 0.033045 | 3.2515 | met |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 3.23 | us | tt | 0.19937 | 3.23 | met |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 1.7949 | % | tt | 1.7949 | 1.7949 | met |
| Open-loop DC gain, stretch | at least 80 | 80.73 | dB | tt | 80.73 | 80.73 | met (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 5.556 | V/us | tt | 5.556 | 5.556 | met (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 192.98 | nV/rtHz | tt | 192.98 | 192.98 | measured (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 181.68 | uA | tt | 181.68 | 181.68 | met (stretch) |
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.020944 | uA | tt | 0.018196 | 0.020944 | met |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 7.7967 | nA | tt | 1.3714 | 7.7967 | met |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 1.6756 | us | tt | 0.89858 | 1.6756 | met |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 3.6747 | MHz | tt temp=70 | 3.6747 | 10.571 | met |
