| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 79.241 | dB | tt | 79.241 | 79.241 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 77.858 | deg | tt | 77.858 | 86.08 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.6835 | MHz | tt | 3.6835 | 12.215 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.19959 | mV | tt temp=0 vdd=1.32 | 0.15096 | 0.19959 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -69.735 | dB | tt vdd=1.14 | -69.735 | -69.735 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 1.0344 | mV | tt | 1.0344 | 1.0344 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 1.0344 | mV | tt | 1.0344 | 1.0344 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 2.2629 | % | tt | 0.00011591 | 2.2629 | met on the schematic |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 2.0865 | % | tt | 2.0865 | 2.0865 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 79.241 | dB | tt | 79.241 | 79.241 | missed on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 4.3169 | V/us | tt | 4.3169 | 4.3169 | missed on the schematic (stretch) |
