| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 79.24 | dB | tt | 79.24 | 79.24 | met |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 73.724 | deg | tt | 73.724 | 81.966 | met |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.6198 | MHz | tt | 3.6198 | 10.541 | met |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.19961 | mV | tt temp=0 vdd=1.32 | 0.15098 | 0.19961 | met |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -69.734 | dB | tt vdd=1.14 | -69.734 | -69.734 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 1.0343 | mV | tt | 1.0343 | 1.0343 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 1.0343 | mV | tt | 1.0343 | 1.0343 | met |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 3.3332 | % | tt | 0.0085466 | 3.3332 | met |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 1.7949 | % | tt | 1.7949 | 1.7949 | met |
| Open-loop DC gain, stretch | at least 80 | 79.24 | dB | tt | 79.24 | 79.24 | missed (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 4.3482 | V/us | tt | 4.3482 | 4.3482 | missed (stretch) |
