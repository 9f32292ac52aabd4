| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 77.562 | dB | ss_cold | 77.562 | 77.562 | met |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 74.766 | deg | ss_cold | 74.766 | 85.287 | met |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.6451 | MHz | ss_cold | 3.6451 | 7.3534 | met |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.20022 | mV | ss_cold temp=70 vdd=1.32 | 0.14203 | 0.20022 | met |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -66.26 | dB | ss_cold vdd=1.14 | -66.26 | -66.26 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.65278 | mV | ss_cold | 0.65278 | 0.65278 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.65278 | mV | ss_cold | 0.65278 | 0.65278 | met |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 0.87945 | % | ss_cold | 0.027093 | 0.87945 | met |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 1.7379 | % | ss_cold | 1.7379 | 1.7379 | met |
| Open-loop DC gain, stretch | at least 80 | 77.562 | dB | ss_cold | 77.562 | 77.562 | missed (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 2.3115 | V/us | ss_cold | 2.3115 | 2.3115 | missed (stretch) |
