| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, output at mid-supply | at least 70 | 79.907 | dB | ss_cold | 79.907 | 79.907 | met on the schematic |
| Follower phase margin, worst over input 0.1 V to VDD-0.1 V | at least 55 | 72.861 | deg | ss_cold | 72.861 | 89.726 | met on the schematic |
| Follower unity-gain frequency, lowest over input 0.1 V to VDD-0.1 V | at least 3 | 3.6958 | MHz | ss_cold | 3.6958 | 8.2051 | met on the schematic |
| Systematic follower offset change, input 0.1 V to VDD-0.1 V, 1.14-1.32 V, 0-70 C | at most 3 | 0.20402 | mV | ss_cold temp=70 vdd=1.32 | 0.13334 | 0.20402 | met on the schematic |
| Follower THD, 0.8 Vpp 10 kHz centred on VDD/2, at 1.14 V | at most -56 | -66.349 | dB | ss_cold vdd=1.14 | -66.349 | -66.349 | met on the schematic |
| Quiescent supply current at 1.2 V, 27 C, typical | at most 250 | 125.19 | uA | ss_cold | 125.19 | 125.19 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, typical corner | at most 10 | 0.60616 | mV | ss_cold | 0.60616 | 0.60616 | met on the schematic |
| Whole buffer tracks a 0.1 V to VDD-0.1 V triangle, every corner | at most 10 | 0.60616 | mV | ss_cold | 0.60616 | 0.60616 | met on the schematic |
| Follower 10 mV step overshoot, both polarities, at 0.2 V, VDD/2 and VDD-0.2 V | at most 20 | 0.0032951 | % | ss_cold | 2.4966e-06 | 0.0032951 | met on the schematic |
| Reference and buffer start: 1 us and 100 us supply ramps, and a forced zero-current state | at most 20 | 4.21 | us | ss_cold | 0.6915 | 4.21 | met on the schematic |
| Open-loop DC gain, stretch | at least 80 | 79.907 | dB | ss_cold | 79.907 | 79.907 | missed on the schematic (stretch) |
| Follower slew rate, full-range step, slower edge | at least 5 | 3.2601 | V/us | ss_cold | 3.2601 | 3.2601 | missed on the schematic (stretch) |
| Quiescent supply current at every corner (stretch) | at most 250 | 125.19 | uA | ss_cold | 125.19 | 125.19 | met on the schematic (stretch) |
| Supply current with en low, in and out each held at 0.1 V or VDD - 0.1 V | at most 1 | 0.0017643 | uA | ss_cold | 0.0016346 | 0.0017643 | met on the schematic |
| Current into or out of the released out pin with en low, out held at 0.1 V or VDD - 0.1 V | at most 1000 | 0.36733 | nA | ss_cold | 0.077178 | 0.36733 | met on the schematic |
| Wake from en crossing VDD/2 to out within 1 mV, the reference within 2% and the start-up branch off: after 100 us and 200 ns sleeps, a 10 us en ramp and a supply ramp with en low | at most 10 | 2.593 | us | ss_cold | 1.4666 | 2.593 | met on the schematic |
| Follower unity-gain frequency at ss, 1.14 V, 70 C, lowest over the input range | at least 3 | 3.1412 | MHz | ss_cold temp=70 | 3.1412 | 9.073 | met on the schematic |
