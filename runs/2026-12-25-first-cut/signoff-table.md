<!-- Written by 'signoff run signoff/tolrailbuffer.toml' (its spec/table.md) on the schematic netlists of commit aab704e; copied here by hand, not edited. -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 60.244 | dB | ff_hot | 60.244 | 80.612 | missed on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 59.616 | deg | ff_hot | 59.616 | 80.403 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.6639 | MHz | ss_cold | 3.6639 | 12.884 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 1.5776 | mV | ff_hot temp=70 vdd=1.14 | 0.078164 | 1.5776 | met on the schematic |
| Offset sigma, common mode 0.2 V, typical, mismatch | at most 2.5 | 1.2203 | mV | tt, sigma of 30 samples | 1.2203 | 1.2203 | met on the schematic |
| Offset sigma, common mode VDD-0.2 V, typical, mismatch | at most 2.5 | 1.4934 | mV | tt, sigma of 30 samples | 1.4934 | 1.4934 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -66.206 | dB | ff_hot vdd=1.14 | -73.528 | -66.206 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 174.15 | uA | tt | 174.15 | 174.15 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.41726 | mV | tt | 0.41726 | 0.41726 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 1.423 | mV | ff_hot | 0.41726 | 1.423 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 7.6905 | % | ff_hot | 5.162e-07 | 7.6905 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 4.59 | us | ss_cold | 0.10598 | 4.59 | met on the schematic |
| Model's follower unity-gain frequency against the transistors', worst of input 0.1 V, VDD/2, VDD-0.1 V | at most 15 |  | % |  |  |  | not measured |
| Open-loop DC gain, stretch | at least 80 | 60.244 | dB | ff_hot | 60.244 | 80.612 | missed on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 3.8631 | V/us | ss_cold | 3.8631 | 10.04 | missed on the schematic (stretch) |
| Input-referred noise density at 1 kHz, from .noise (reported) | no limit | 210.31 | nV/rtHz | tt | 209.8 | 219.02 | measured on the schematic (stretch) |
