# Verilog-A model against the transistors, three corners

The model bench was run once at each corner with `make model` and then `signoff sim signoff/tolrailbuffer.toml model --corner CORNER --out build/signoff/model-CORNER`, from the working tree of commit d2979ad with the model, its bench and the extended block_classab bench added. inpairs, summing and classab were simulated as extracted from build/layout (the GDS built from layout/ unchanged since commit 36520bc), and bias as its schematic netlist in build/xschem. The transistor follower includes spice/rropamp.spice, so it also carries the joining wires' loads. The model follower includes the wrapper that the fit wrote at the same corner. A corner took 102 to 110 s of wall time, 95 to 102 s of it in the three block benches (tt and ss_cold ran side by side, ff_hot alone).

| File | Contents |
|---|---|
| model-CORNER.txt | the bench's own output: run times, the Miller path read from the netlist, the fit's report and the figures |
| model_params-CORNER.json | every fitted parameter and the fit's own prediction |
| block_classab-CORNER.txt | block_classab's curves against level (vcm, gm_out, c_gate, rout) |
| attempts.txt | the loop margins of the two earlier formulations at each corner |
| miller-half-schematic-tt.txt | the bench on the schematic at tt, without and with tests/faults/miller_half.patch |

## How the parameters are measured

| Parameter | Block bench | Measurement |
|---|---|---|
| gm_n, gm_p, tail currents | block_inpairs | a logistic with a tilted on state fitted to each pair's curve against common mode |
| first stage's gain over the pairs, mirror share, mirror pole, fold pole | block_classab | the summing side's Norton current into gp and gn per volt of input, from 1 Hz to 100 MHz at every level |
| R1 | block_summing | rout_gp and rout_gn in parallel |
| vos | block_summing, block_inpairs | the pairs' imbalance over their gm, less the model's own gain term at that level |
| gm2, C1, R2 | block_classab | the three-port admittance of classab at gp, gn and out, from two runs with out shorted and one with the input driven |
| output resistance at full drive | block_classab | out_low_mv and vdd_minus_out_high_mv with 20 kohm to VDD/2 |
| Cc, Rz | the netlist | the classab subcircuit's cap_cmim and rppd instances, measured one by one under the corner's models |

## Figures

Each figure is the model bench's, at 0.1 V, VDD/2 and VDD - 0.1 V. The transistor UGF is extracted, the model UGF comes from the model.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| p1 at VDD/2 (Hz) | 1139 | 1045 | 2051 |
| model UGF, 0.1 V (MHz) | 4.793 | 3.920 | 6.063 |
| transistor UGF, 0.1 V (MHz) | 4.693 | 3.855 | 5.871 |
| error, 0.1 V (%) | +2.12 | +1.69 | +3.27 |
| model UGF, VDD/2 (MHz) | 12.07 | 8.109 | 16.66 |
| transistor UGF, VDD/2 (MHz) | 11.94 | 8.242 | 15.99 |
| error, VDD/2 (%) | +1.10 | -1.61 | +4.15 |
| model UGF, VDD - 0.1 V (MHz) | 3.686 | 3.755 | 4.635 |
| transistor UGF, VDD - 0.1 V (MHz) | 3.676 | 3.697 | 4.626 |
| error, VDD - 0.1 V (%) | +0.28 | +1.57 | +0.19 |
| ugf_err_pct | 2.12 | 1.69 | 4.15 |

The row model_ugf (at most 15%) is met at every corner.

## Fitted parameters

Values at the three levels are the fitted curves, evaluated as the model reads them.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_n amplitude, centre, width | 76.3 uS, 0.189 V, 36.6 mV | 65.3 uS, 0.243 V, 32.9 mV | 87.8 uS, 0.125 V, 43.4 mV |
| gm_p amplitude, centre, width | 119.9 uS, 0.830 V, 40.5 mV | 102.0 uS, 0.720 V, 35.0 mV | 154.1 uS, 0.998 V, 54.9 mV |
| NMOS tail amplitude, centre | 6.24 uA, 0.198 V | 4.52 uA, 0.248 V | 9.18 uA, 0.142 V |
| PMOS tail amplitude, centre | 12.29 uA, 0.814 V | 8.99 uA, 0.706 V | 17.70 uA, 0.989 V |
| Cc, Rz | 3.052 pF, 4660 ohm | 3.355 pF, 5101 ohm | 2.749 pF, 4229 ohm |
| output resistance at full drive, low and high | 224, 111 ohm | 219, 107 ohm | 477, 188 ohm |
| first-stage gm, low, mid, high (uS) | 126.2, 212.4, 108.3 | 103.6, 177.5, 93.1 | 170.2, 252.5, 127.2 |
| block_inpairs' gm sum, low, mid, high (uS) | 123.4, 204.2, 95.7 | 104.2, 174.8, 84.8 | 128.4, 238.2, 115.0 |
| mirror share, low, mid, high | 0.36, 0.54, 0.45 | 0.40, 0.46, 0.34 | 0.24, 0.58, 0.55 |
| mirror pole, low, mid, high (MHz) | 18.4, 15.6, 4.05 | 14.0, 8.81, 12.9 | 19.0, 20.2, 10.1 |
| fold pole, low, mid, high (MHz) | 67, 96, 64 | 71, 85, 42 | 58, 103, 86 |
| R1, low, mid, high (Mohm) | 1.24, 1.84, 2.85 | 1.39, 2.06, 3.37 | 0.70, 1.02, 1.13 |
| C1, low, mid, high (fF) | 1134, 1152, 1134 | 1084, 1099, 1084 | 1213, 1242, 1249 |
| gm2, low, mid, high (mS) | 1.415, 2.171, 2.111 | 1.155, 1.731, 1.826 | 1.599, 2.683, 2.379 |
| R2, low, mid, high (kohm) | 2.64, 23.5, 2.29 | 5.15, 29.5, 4.06 | 1.44, 19.2, 1.21 |

The largest residual of a polynomial against its block curve was 7.0% (R2) at tt, 13.9% (mirror pole, near 0.65 V) at ss_cold and 5.0% (R2) at ff_hot. At the three levels every curve is followed within 2%, except the mirror pole at VDD/2 at ss_cold, which the polynomial puts 6% low. VDD/2 is off the 50 mV grid at ss_cold (0.57 V) and ff_hot (0.66 V), so it is checked against the benches' printed mid figures there.

## Attempts

Three formulations were tried. The first two were run by setting parts of the final fit to neutral values in a copy of each corner's wrapper, which leaves every other parameter as fitted. They were not fits of their own.

| Formulation | tt | ss_cold | ff_hot |
|---|---|---|---|
| One first-stage gm from block_inpairs, no dynamics in the first stage, output stage at the level | 35.0% (VDD/2) | 34.3% (VDD/2) | 46.0% (VDD/2) |
| As above, with the mirror share and the mirror and fold poles of the first stage | 8.2% (VDD - 0.1 V) | 5.6% (VDD - 0.1 V) | 8.7% (0.1 V) |
| As above, with the first stage's gm scaled to its short-circuit value at the gates | 2.1% (0.1 V) | 1.7% (0.1 V) | 4.1% (VDD/2) |

The first formulation puts the follower's crossing at VDD/2 near the nulling zero (about 11 MHz at tt), where the fitted first stage has already lost about 24 degrees to the mirror and the fold nodes. The model was therefore 35% high mid-range, although it was within 10% at the range ends. The second formulation uses block_inpairs' gm, which is read at 1 Hz with gp and gn free to swing. The fold nodes then move and the pairs' own output conductance lowers the reading, by 12% at VDD - 0.1 V at tt and by 25% at 0.1 V at ff_hot against the short-circuit value at the gates. The third formulation is the model as committed.

## Miller capacitors at half their value

With tests/faults/miller_half.patch applied to a copy of the project, the bench was run with `--schematic` at tt, once without the patch and once with it. The netlist's Miller path fell from 3.052 to 1.529 pF. The fitted p1 rose from 1141 to 2246 Hz, and the model UGF at VDD/2 from 12.37 to 16.65 MHz. The model still followed the transistors within 1.8% and 1.7%, and its own phase margin at VDD/2 fell from 80 to 47 degrees.

## Not run

The model was compared with the transistors only at the three levels of the bench, and only in AC. It was not run on the full 50 mV grid, nor in any transient, DC sweep, THD, step, slew or start-up bench, so nothing here says how it follows the transistors there. Because the level-dependent values act only through slow copies of the nodes, a transient keeps the small-signal values of its starting level. No supply or temperature crossing, mismatch sample or process crossing of the passives was run, and the Miller fault was run at tt on the schematic only.
