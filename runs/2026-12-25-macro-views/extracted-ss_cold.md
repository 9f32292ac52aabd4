| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 79.908 | dB | ss_cold | 79.908 | 79.908 | met |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 67.57 | deg | ss_cold | 67.57 | 85.322 | met |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.5932 | MHz | ss_cold | 3.5932 | 7.4636 | met |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.20389 | mV | ss_cold temp=70 vdd=1.32 | 0.13333 | 0.20389 | met |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.4321 | mV | ss_cold, sigma of 30 samples | 1.4321 | 1.4321 | met |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.623 | mV | ss_cold, sigma of 30 samples | 1.623 | 1.623 | met |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -66.351 | dB | ss_cold vdd=1.14 | -66.351 | -66.351 | met |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 125.22 | uA | ss_cold | 125.22 | 125.22 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.61497 | mV | ss_cold | 0.61497 | 0.61497 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.61497 | mV | ss_cold | 0.61497 | 0.61497 | met |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 1.5739 | % | ss_cold | 0.0046586 | 1.5739 | met |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 4.18 | us | ss_cold | 0.57665 | 4.18 | met |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 1.7379 | % | ss_cold | 1.7379 | 1.7379 | met |
| Open-loop DC gain, stretch | at least 80 | 79.908 | dB | ss_cold | 79.908 | 79.908 | missed (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 3.3571 | V/us | ss_cold | 3.3571 | 3.3571 | missed (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 193.3 | nV/rtHz | ss_cold | 193.3 | 193.3 | measured (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 125.22 | uA | ss_cold | 125.22 | 125.22 | met (stretch) |
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.0017627 | uA | ss_cold | 0.0016324 | 0.0017627 | met |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 0.36751 | nA | ss_cold | 0.077167 | 0.36751 | met |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 3.2511 | us | ss_cold | 1.6229 | 3.2511 | met |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 3.0812 | MHz | ss_cold temp=70 | 3.0812 | 8.0568 | met |
