# Datasheet plots

These figures come from `make plots` on commit 36520bc, with one line added to benches/follower_dc.sp (`wrdata follower_dc.txt v(in) v(out)` after its DC sweep, which changes no printed figure). inpairs, summing and classab were simulated as extracted from their drawn layouts (build/layout, capacitance only), bias as its schematic, and spice/rropamp.spice added the joining wires' loads. signoff prints "met on the schematic" for every row because bias stays a schematic. The whole target took 6 min 20 s with two simulations at a time.

`make plots` ran these commands, each with `-j 2`:

| Command | Printed figures | Every figure |
|---|---|---|
| `signoff sim signoff/tolrailbuffer.toml follower_dc loop step --corner tt` | sim-tt.txt | values-tt.csv |
| `signoff sim signoff/tolrailbuffer.toml follower_dc loop step --corner ss_cold` | sim-ss_cold.txt | values-ss_cold.csv |
| `signoff sim signoff/tolrailbuffer.toml follower_dc loop step --corner ff_hot` | sim-ff_hot.txt | values-ff_hot.csv |
| `signoff sim signoff/tolrailbuffer.toml thd --corner tt --at vdd=1.14` | sim-thd-tt-1.14.txt | values-thd-tt-1.14.csv |

signoff keeps each row's own conditions under `--corner`, so follower_dc ran at 1.14 and 1.32 V and at 0 and 70 C with each corner's process and passives, and loop ran a second time at 70 C. levels.txt holds measure.loopgain's line for every input level and measure.step's line for every step, taken from the post logs. plots.txt is what doc/plots.py printed. No waveform is kept here. The data files stay in build/plots, where the target copies each corner's run folders before the next `signoff sim` empties them.

## Results

Worst figure at each corner (extracted blocks, bias schematic).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Least phase margin (deg) | 68.68 at 0.75 V | 72.84 at 0.65 V | 62.15 at 0.90 V |
| Lowest unity-gain frequency (MHz) | 3.676 | 3.697 | 4.626 |
| Lowest unity-gain frequency at 70 C (MHz) | 3.743 | 3.143 | 4.626 |
| Loop gain at 0.1 V and VDD - 0.1 V (dB) | 54.6, 64.5 | 56.9, 69.1 | 47.5, 53.5 |
| Offset shift, 1.14 to 1.32 V, 0 to 70 C (mV) | 0.201 at 1.32 V, 0 C | 0.204 at 1.32 V, 70 C | 0.217 at 1.32 V, 70 C |
| 10 mV step overshoot (%) | 2.13 | 0.0033 | 5.80 |
| THD at 1.14 V (dB) | -70.58 | | |

At tt and 1.14 V the second and third harmonics are -74.6 and -74.0 dBc. These figures equal those of run 2026-12-25-extracted to the digits printed there.

## Plots

doc/plots.py generates every PNG below from the copies in build/plots. You can rebuild them with `make plots`, which runs the benches first.

| Plot | Run folders | What it shows |
|---|---|---|
| doc/follower_error.png | follower_dc at the three corners | out - in against the input from 0.1 V to VDD - 0.1 V, at the supply and temperature of largest shift for each corner |
| doc/loop_gain.png | loop at tt | loop gain magnitude and phase at 0.1 V, 0.6 V and 1.1 V, with the unity crossings marked |
| doc/loop_gain_corners.png | loop at the three corners | the same at each corner's input level of least phase margin |
| doc/thd_spectrum.png | thd at tt, 1.14 V | output spectrum in dBc with harmonics 2 to 10 marked, by measure.thd |
| doc/step.png | step at tt | output deviation from its starting level for the 10 mV steps up and down at 0.2 V, 0.6 V and 1.0 V |

At every corner the follower error is largest near 1.1 V and least near 0.8 V. The worst shift is 0.217 mV at ff_hot, 1.32 V and 70 C, between -0.037 mV at 0.83 V and 0.179 mV at 1.15 V. The step at 1.0 V is the only one at tt that overshoots visibly (1.7 % up, 2.1 % down).
