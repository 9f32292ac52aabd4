# Datasheet plots on the drawn macro

These figures come from `make plots PLOTS_RUN=runs/2026-12-25-macro-plots` on commit 34d9ed3. Every cell (bias, inpairs, summing and classab) was simulated as extracted from the drawn macro (build/layout, capacitance only), and spice/rropamp.spice and spice/tolrailbuffer.spice added the joining wires' loads of run 2026-12-25-macro. The nulling resistors are 28 um long (run 2026-12-25-settling).

`make plots` ran these commands, each with `-j 2`:

| Command | Printed figures | Every figure |
|---|---|---|
| `signoff sim signoff/tolrailbuffer.toml follower_dc loop step --corner tt` | sim-tt.txt | values-tt.csv |
| `signoff sim signoff/tolrailbuffer.toml follower_dc loop step --corner ss_cold` | sim-ss_cold.txt | values-ss_cold.csv |
| `signoff sim signoff/tolrailbuffer.toml follower_dc loop step --corner ff_hot` | sim-ff_hot.txt | values-ff_hot.csv |
| `signoff sim signoff/tolrailbuffer.toml thd --corner tt --at vdd=1.14` | sim-thd-tt-1.14.txt | values-thd-tt-1.14.csv |

levels.txt holds measure.loopgain's line for every input level and measure.step's line for every step, taken from the post logs. plots.txt is what doc/plots.py printed. No waveform is kept here.

## Results

Worst figure at each corner (extracted macro).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Least phase margin (deg) | 64.87 at 0.80 V | 67.57 at 0.65 V | 60.39 at 0.95 V |
| Lowest unity-gain frequency (MHz) | 3.612 | 3.593 | 4.541 |
| Lowest unity-gain frequency at 70 C (MHz) | 3.675 | 3.081 | 4.541 |
| Loop gain at 0.1 V and VDD - 0.1 V (dB) | 54.6, 64.5 | 56.9, 69.1 | 47.5, 53.5 |
| Offset shift, 1.14 to 1.32 V, 0 to 70 C (mV) | 0.201 at 1.32 V, 0 C | 0.204 at 1.32 V, 70 C | 0.215 at 1.32 V, 70 C |
| 10 mV step overshoot (%) | 3.25 | 1.57 | 5.93 |
| THD at 1.14 V (dB) | -70.58 | | |

## Plots

doc/plots.py generates doc/follower_error.png, loop_gain.png, loop_gain_corners.png, thd_spectrum.png and step.png from the copies in build/plots, as described in run 2026-12-25-datasheet-plots. The steps at 0.2 V and 0.6 V no longer dip after their first rise, as they did with the 36 um nulling resistors.
