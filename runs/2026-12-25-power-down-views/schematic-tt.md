| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 80.726 | dB | tt | 80.726 | 80.726 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 70.392 | deg | tt | 70.392 | 84.916 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.8066 | MHz | tt | 3.8066 | 12.318 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.20091 | mV | tt temp=0 vdd=1.32 | 0.14686 | 0.20091 | met on the schematic |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.3488 | mV | tt, sigma of 30 samples | 1.3488 | 1.3488 | met on the schematic |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.9002 | mV | tt, sigma of 30 samples | 1.9002 | 1.9002 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -70.572 | dB | tt vdd=1.14 | -70.572 | -70.572 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 181.7 | uA | tt | 181.7 | 181.7 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.59627 | mV | tt | 0.59627 | 0.59627 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.59627 | mV | tt | 0.59627 | 0.59627 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 1.5507 | % | tt | 1.29e-06 | 1.5507 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 3.27 | us | tt | 0.23105 | 3.27 | met on the schematic |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 1.7606 | % | tt | 1.7606 | 1.7606 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 80.726 | dB | tt | 80.726 | 80.726 | met on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 5.3576 | V/us | tt | 5.3576 | 5.3576 | met on the schematic (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 192.98 | nV/rtHz | tt | 192.98 | 192.98 | measured on the schematic (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 181.7 | uA | tt | 181.7 | 181.7 | met on the schematic (stretch) |
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.019547 | uA | tt | 0.018214 | 0.019547 | met on the schematic |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 7.9062 | nA | tt | 1.3258 | 7.9062 | met on the schematic |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 1.2499 | us | tt | 0.80984 | 1.2499 | met on the schematic |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 3.8194 | MHz | tt temp=70 | 3.8194 | 12.447 | met on the schematic |
