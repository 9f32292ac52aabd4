# Every row's bench in three views

`make views` ran on commit db4dbb6 (the model view at ff_hot on the same tree, see below). For each corner it ran the benches of every row of signoff/tolrailbuffer.toml, and the model bench, with `signoff sim`:

| View | Command | Netlists |
|---|---|---|
| schematic | `signoff sim signoff/tolrailbuffer.toml BENCHES --schematic --corner C` | all four cells from their schematics, joining loads from spice/rropamp.spice |
| extracted | `signoff sim signoff/tolrailbuffer.toml BENCHES --corner C` | inpairs, summing and classab extracted from build/layout, bias from its schematic |
| model | `signoff sim records/tolrailbuffer-model.toml openloop loop follower_dc thd function step slew model --corner C` | the Verilog-A model fitted at each corner and condition from the block benches on the extracted blocks |

VIEW-CORNER.txt holds what signoff printed and VIEW-CORNER.md its table. `signoff sim` judges every row at the corner it is given, so the iq row, whose limit holds at tt only, reads as missed at ff_hot (276 uA), and the make target reports that run as ending non-zero. signoff labels every figure "on the schematic" because bias stays a schematic in every view.

The first model run at ff_hot failed in every bench with "classab: no rppd between gp or gn and a cap_cmim to out": its extracted classab held no rppd. It ran after `make layout` had rewritten build/layout in the middle of the views (a check that a layout script change left the GDS unchanged, which KLayout LayoutDiff confirmed). The cause was not traced further. The model view at ff_hot was run again on its own once nothing else wrote build/layout, its extraction held both resistors, and model-ff_hot.txt and .md are from that run.

## Worst figure at each corner

| Row | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| DC gain (dB) | >= 70 | schematic / extracted / model | 80.71 / 80.71 / 79.25 | 79.89 / 79.89 / 77.57 | 77.17 / 77.18 / 76.58 |
| Phase margin (deg) | >= 55 | schematic / extracted / model | 70.23 / 68.68 / 77.94 | 74.21 / 72.84 / 80.37 | 63.55 / 62.15 / 71.28 |
| UGF (MHz) | >= 3 | schematic / extracted / model | 3.810 / 3.676 / 3.686 | 3.739 / 3.697 / 3.755 | 4.712 / 4.626 / 4.635 |
| Offset shift (mV) | <= 3 | schematic / extracted / model | 0.2008 / 0.2009 / 0.1995 | 0.2039 / 0.2040 / 0.2003 | 0.2163 / 0.2165 / 0.2264 |
| Offset sigma at 0.2 V (mV) | <= 2.5 | schematic / extracted | 1.092 / 1.578 | 1.378 / 1.978 | 0.920 / 1.335 |
| Offset sigma at VDD - 0.2 V (mV) | <= 2.5 | schematic / extracted | 1.533 / 2.131 | 1.586 / 2.194 | 1.372 / 1.918 |
| THD at 1.14 V (dB) | <= -56 | schematic / extracted / model | -70.57 / -70.58 / -69.74 | -66.41 / -66.35 / -66.26 | -73.55 / -73.55 / -72.46 |
| Supply current (uA) | <= 250 at tt | schematic / extracted | 182.0 / 182.0 | 125.4 / 125.4 | 275.9 / 275.9 |
| Ramp tracking error (mV) | <= 10 | schematic / extracted / model | 0.596 / 0.625 / 1.035 | 0.602 / 0.606 / 0.653 | 0.536 / 0.547 / 3.563 |
| Step overshoot (%) | <= 20 | schematic / extracted / model | 1.53 / 2.13 / 2.24 | 0.003 / 0.003 / 0.034 | 5.09 / 5.80 / 0.10 |
| Start-up time (us) | <= 20 | schematic / extracted | 3.31 / 3.31 | 4.22 / 4.22 | 2.11 / 2.11 |
| Model UGF error (%) | <= 15 | schematic / extracted | 1.79 / 2.12 | 2.21 / 1.69 | 3.60 / 4.15 |
| Slew, stretch (V/us) | >= 5 | schematic / extracted / model | 5.36 / 5.36 / 4.32 | 3.28 / 3.26 / 2.27 | 9.33 / 9.21 / 7.64 |
| UGF at 70 C (MHz) | >= 3 at ss_cold | schematic / extracted | 3.820 / 3.744 | 3.194 / 3.143 | 4.712 / 4.626 |
| Noise at 1 kHz (nV/rtHz) | reported | schematic / extracted | 193.0 / 193.0 | 193.3 / 193.3 | 197.9 / 197.9 |

The model bench's row in the model view is the same bench as in the extracted view (2.12, 1.69 and 4.15%).
