# Long records on the model, and the half-Miller fault on the model

`make model-records` ran on commit 7ddd4f8 and wrote model-records.txt and thd-beside.txt. Every model run fits the Verilog-A model at its own corner and condition from the block benches on the extracted inpairs, summing and classab with the bias schematic (model/view.py, records/tolrailbuffer-model.toml). The transistor runs in thd-beside.txt use the same extracted blocks. The figures are the model's unless a line says transistors.

## Follower error on a 0.1 mV grid (model)

records/model_linearity.sp sweeps the follower's input from 0.1 V to VDD - 0.1 V in 0.1 mV steps at each corner's own supply and temperature.

| Corner | Points | Error max (mV) | Error min (mV) | Offset shift (mV) | Largest change between neighbours (uV) |
|---|---|---|---|---|---|
| tt | 10001 | 0.174 | 0.024 | 0.150 | 0.18 |
| ss_cold | 9401 | 0.209 | 0.067 | 0.142 | 0.08 |
| ff_hot | 11201 | 0.184 | -0.042 | 0.226 | 0.22 |

The fine grid finds no step between the 2 mV points of the follower_dc bench: the largest change between neighbouring points is 0.22 uV for a 100 uV input step. On the model the follower_dc bench's 2 mV grid gives 0.15 to 0.20 mV over its four supply and temperature conditions at tt (run 2026-12-25-views), against the specification's 3 mV.

## 1 kHz spectrum over 64 periods (model)

records/model_thd_1k.sp drives 0.8 Vpp at 1 kHz on VDD/2 at 1.14 V, settles one period and takes 64 whole periods on a 500 ns grid. measure.thd reads harmonics 2 to 10.

| Corner | THD (dB) |
|---|---|
| tt | -77.1 |
| ss_cold | -75.2 |
| ff_hot | -74.7 |

With the dominant pole at 1 to 2 kHz, the loop gain at 1 kHz is 13 to 21 dB higher than at 10 kHz, so the dynamic part of the distortion falls and the 1 kHz figures sit 2 to 9 dB under the model's 10 kHz ones (run 2026-12-25-views).

## 10 kHz THD, model beside transistors

The thd bench (0.8 Vpp, 10 kHz, 1.14 V) on the model and on the extracted transistors:

| Corner | Model (dB) | Transistors, extracted (dB) |
|---|---|---|
| ss_cold | -66.26 | -66.35 |
| ff_hot | -72.46 | -73.55 |

The model's distortion comes from vos(vcm), the input stage's gm(vcm), its tanh limit and the output clamp, and it follows the transistors within 1.1 dB.

## Half-Miller fault on the model

tests/faults/miller_half.patch was applied to a copy of commit db4dbb6, and `make netlist layout model` built it (Magic DRC 0 on every cell; `signoff run signoff/core.toml --only lvs` passes against the halved schematic). miller-half-model.txt holds the model bench on that copy at the three corners, miller-half-rows.txt the loop and step benches. The unfaulted figures are those of run 2026-12-25-model.

| Corner | Cc (pF) | p1 (Hz) | Model UGF at VDD/2 (MHz) | ugf_err_pct | pm (deg) | Overshoot (%) |
|---|---|---|---|---|---|---|
| tt, as drawn | 3.052 | 1139 | 12.07 | 2.1 | 68.7 | 2.1 |
| tt, halved | 1.529 | 2239 | 16.19 | 2.5 | 33.3 | 33.0 |
| ss_cold, as drawn | 3.355 | 1045 | 8.11 | 1.7 | 72.8 | 0.003 |
| ss_cold, halved | 1.681 | 2055 | 11.72 | 2.5 | 41.1 | 26.4 |
| ff_hot, as drawn | 2.749 | 2051 | 16.66 | 4.2 | 62.1 | 5.8 |
| ff_hot, halved | 1.377 | 4025 | 20.78 | 3.3 | 26.1 | 41.4 |

The fault doubles the fitted dominant pole and raises the model's UGF by 25 to 45% at every corner, and the model still follows the transistors within 3.3%. On the transistors it fails pm and stability at every corner. The pm and overshoot of the as-drawn rows are the extracted figures of run 2026-12-25-views.
