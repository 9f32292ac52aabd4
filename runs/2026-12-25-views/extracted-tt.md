| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 80.712 | dB | tt | 80.712 | 80.712 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 68.676 | deg | tt | 68.676 | 84.14 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.6761 | MHz | tt | 3.6761 | 12.001 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.20085 | mV | tt temp=0 vdd=1.32 | 0.14678 | 0.20085 | met on the schematic |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.5776 | mV | tt, sigma of 30 samples | 1.5776 | 1.5776 | met on the schematic |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 2.1313 | mV | tt, sigma of 30 samples | 2.1313 | 2.1313 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -70.577 | dB | tt vdd=1.14 | -70.577 | -70.577 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 182.01 | uA | tt | 182.01 | 182.01 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.6246 | mV | tt | 0.6246 | 0.6246 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.6246 | mV | tt | 0.6246 | 0.6246 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 2.1256 | % | tt | 2.5009e-06 | 2.1256 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 3.31 | us | tt | 0.30645 | 3.31 | met on the schematic |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 | 2.1186 | % | tt | 2.1186 | 2.1186 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 80.712 | dB | tt | 80.712 | 80.712 | met on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 5.3576 | V/us | tt | 5.3576 | 5.3576 | met on the schematic (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 192.98 | nV/rtHz | tt | 192.98 | 192.98 | measured on the schematic (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 182.01 | uA | tt | 182.01 | 182.01 | met on the schematic (stretch) |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 3.7435 | MHz | tt temp=70 | 3.7435 | 12.152 | met on the schematic |
