| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 77.143 | dB | ff_hot | 77.143 | 77.143 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 62.351 | deg | ff_hot | 62.351 | 80.019 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 4.6278 | MHz | ff_hot | 4.6278 | 16.113 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.21486 | mV | ff_hot temp=70 vdd=1.32 | 0.11586 | 0.21486 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -73.605 | dB | ff_hot vdd=1.14 | -73.605 | -73.605 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 275.12 | uA | ff_hot | 275.12 | 275.12 | missed on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.54283 | mV | ff_hot | 0.54283 | 0.54283 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.54283 | mV | ff_hot | 0.54283 | 0.54283 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 5.7045 | % | ff_hot | 9.7951e-07 | 5.7045 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 2.08 | us | ff_hot | 0.12489 | 2.08 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 77.143 | dB | ff_hot | 77.143 | 77.143 | missed on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 9.2061 | V/us | ff_hot | 9.2061 | 9.2061 | met on the schematic (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 275.12 | uA | ff_hot | 275.12 | 275.12 | missed on the schematic (stretch) |
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.29361 | uA | ff_hot | 0.28974 | 0.29361 | met on the schematic |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 150.93 | nA | ff_hot | 32.156 | 150.93 | met on the schematic |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 1.0778 | us | ff_hot | 0.56693 | 1.0778 | met on the schematic |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 4.6278 | MHz | ff_hot temp=70 | 4.6278 | 16.113 | met on the schematic |
