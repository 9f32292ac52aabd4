| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 76.496 | dB | ff_hot | 76.496 | 76.496 | met |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 69.588 | deg | ff_hot | 69.588 | 80.874 | met |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 4.5478 | MHz | ff_hot | 4.5478 | 14.272 | met |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.22453 | mV | ff_hot temp=70 vdd=1.32 | 0.11522 | 0.22453 | met |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -72.493 | dB | ff_hot vdd=1.14 | -72.493 | -72.493 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 3.5783 | mV | ff_hot | 3.5783 | 3.5783 | met |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 3.5783 | mV | ff_hot | 3.5783 | 3.5783 | met |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 0.61932 | % | ff_hot | 0.0012443 | 0.61932 | met |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 2.6016 | % | ff_hot | 2.6016 | 2.6016 | met |
| Open-loop DC gain, stretch | at least 80 | 76.496 | dB | ff_hot | 76.496 | 76.496 | missed (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 7.7246 | V/us | ff_hot | 7.7246 | 7.7246 | met (stretch) |
