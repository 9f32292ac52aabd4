| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 76.496 | dB | ff_hot | 76.496 | 76.496 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 69.593 | deg | ff_hot | 69.593 | 80.871 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 4.5477 | MHz | ff_hot | 4.5477 | 14.272 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.22453 | mV | ff_hot temp=70 vdd=1.32 | 0.11523 | 0.22453 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -72.493 | dB | ff_hot vdd=1.14 | -72.493 | -72.493 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 3.5784 | mV | ff_hot | 3.5784 | 3.5784 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 3.5784 | mV | ff_hot | 3.5784 | 3.5784 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 0.62096 | % | ff_hot | 0.001272 | 0.62096 | met on the schematic |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 2.5959 | % | ff_hot | 2.5959 | 2.5959 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 76.496 | dB | ff_hot | 76.496 | 76.496 | missed on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 7.7246 | V/us | ff_hot | 7.7246 | 7.7246 | met on the schematic (stretch) |
