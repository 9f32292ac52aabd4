| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 80.73 | dB | tt | 80.73 | 80.73 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 68.812 | deg | tt | 68.812 | 84.065 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.6722 | MHz | tt | 3.6722 | 11.942 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.20092 | mV | tt temp=0 vdd=1.32 | 0.14688 | 0.20092 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -70.58 | dB | tt vdd=1.14 | -70.58 | -70.58 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 181.7 | uA | tt | 181.7 | 181.7 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.62464 | mV | tt | 0.62464 | 0.62464 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.62464 | mV | tt | 0.62464 | 0.62464 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 2.1565 | % | tt | 5.4486e-06 | 2.1565 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 3.27 | us | tt | 0.25715 | 3.27 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 80.73 | dB | tt | 80.73 | 80.73 | met on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 5.3576 | V/us | tt | 5.3576 | 5.3576 | met on the schematic (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 181.7 | uA | tt | 181.7 | 181.7 | met on the schematic (stretch) |
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.020986 | uA | tt | 0.018235 | 0.020986 | met on the schematic |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 7.7965 | nA | tt | 1.3715 | 7.7965 | met on the schematic |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 1.2951 | us | tt | 0.84779 | 1.2951 | met on the schematic |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 3.7428 | MHz | tt temp=70 | 3.7428 | 12.097 | met on the schematic |
