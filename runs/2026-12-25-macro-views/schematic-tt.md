| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 80.726 | dB | tt | 80.726 | 80.726 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 66.457 | deg | tt | 66.457 | 80.76 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.7401 | MHz | tt | 3.7401 | 10.753 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.20092 | mV | tt temp=0 vdd=1.32 | 0.14688 | 0.20092 | met on the schematic |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.3106 | mV | tt, sigma of 30 samples | 1.3106 | 1.3106 | met on the schematic |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.9787 | mV | tt, sigma of 30 samples | 1.9787 | 1.9787 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -70.571 | dB | tt vdd=1.14 | -70.571 | -70.571 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 181.68 | uA | tt | 181.68 | 181.68 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.61512 | mV | tt | 0.61512 | 0.61512 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.61512 | mV | tt | 0.61512 | 0.61512 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 2.5404 | % | tt | 8.1606e-07 | 2.5404 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 3.28 | us | tt | 0.24028 | 3.28 | met on the schematic |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 1.4167 | % | tt | 1.4167 | 1.4167 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 80.726 | dB | tt | 80.726 | 80.726 | met on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 5.556 | V/us | tt | 5.556 | 5.556 | met on the schematic (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 192.98 | nV/rtHz | tt | 192.98 | 192.98 | measured on the schematic (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 181.68 | uA | tt | 181.68 | 181.68 | met on the schematic (stretch) |
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.019537 | uA | tt | 0.018211 | 0.019537 | met on the schematic |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 7.9062 | nA | tt | 1.3258 | 7.9062 | met on the schematic |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 1.1444 | us | tt | 0.75014 | 1.1444 | met on the schematic |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 3.7479 | MHz | tt temp=70 | 3.7479 | 10.809 | met on the schematic |
