# Records of the chopped variant

`make -j 3 chop-records` (the 20 kHz copy again with `make chop-floor` after its first run stopped, see doc/design_notes.md) on commit 01776fd and its parents, with bias, inpairs, summing and classab extracted from the drawn macro and chopin, chopfold and chopclk from their schematics with estimated wire loads. No mismatch. The headroom record runs every cell from its schematic (`--schematic`), because it probes devices by name.

## Measurement floor (floor-tt.txt, floor-levels.txt)

At tt, by level (0.2 V, VDD/2, VDD - 0.2 V). The chop bench runs at reltol 1e-5 with a 50 ns maximum step.

| Case | Chopped mean (uV) | Residual against the held phases (uV) |
|---|---|---|
| the bench itself (chop-tt.txt of run 2026-12-25-ci-chop) | 41.9, 30.0, 188.9 | 2.0, 1.3, 10.5 |
| reltol 1e-4 (chop_reltol4) | 41.6, 29.8, 188.1 | 1.6, 1.2, 9.7 |
| reltol 1e-6 and a 10 ns step (chop_fine) | 42.1, 30.1, 189.5 | 2.1, 1.4, 11.1 |
| a 1 mV source between chopin's ga and the pairs (chop_planted) | 42.0, 30.0, 189.3 | 1.9, 1.4, 10.8 |

The residual moves by 0.6 uV between reltol 1e-5 and the finer run, and by 0.8 uV to reltol 1e-4, so its floor is about 1 uV against the 20 uV limit. The planted 1 mV shows in full in the held phases (phase A 1028.6 to 1178.4 uV, phase B -971.3 to -821.4 uV, against 28.7 to 178.4 uV unplanted), while the chopped mean moves by 0.06 to 0.4 uV: the planted offset falls by a factor of at least 2,500, over the 20 that the floor must show. chop_held runs each held phase as a 20 us transient beside the operating point: both give 28.65 to 178.41 uV, so the bench takes the held phases from operating points.

Without mismatch every period of a seven-period run gives the same chopped mean to 0.003 uV (periods-tt.txt, written by periods.py from a run with the deck at `tran 10n 71u`), so the benches measure from the first edge.

## Chop frequency (floor-tt.txt)

| Chop | Residual, worst level (uV) | Settling after an edge (us) | Input current, worst level (nA) |
|---|---|---|---|
| 20 kHz (chop_20k) | 2.1 | 0.095 | 0.52 |
| 100 kHz (the bench) | 10.5 | 0.095 | 1.01 |
| 200 kHz (chop_200k) | 21.6 | 0.092 | 1.63 |

The residual grows in proportion to the chop frequency, so it is an error per edge (about 0.5 uV us a period at VDD - 0.2 V), and at 200 kHz it passes the 20 uV that chop_residual holds at 100 kHz. The input current grows with the switched charge, with the on NMOS's gate current underneath.

## Clock started and stopped (floor-tt.txt, chop_startstop)

A 0.2 Vpp, 2 kHz sine on VDD/2 through 1 kohm; chop held low, then three periods from 10.3 us, then low again. The largest |out - in| is 9.4 uV before the start, 12.6 mV in the 2 us after the first edge, 9.0 mV at the edges of steady chopping, 10.4 uV in the 2 us after the last edge and 12.7 uV later. The first edge's glitch is about 40% larger than a steady one, and the follower is back on its input within the first half period each time. The clock can start and stop at any time, and no sample after the settling time of each edge sees a difference.

## Crossings of section 8 (crossings.txt)

chop and chop_loop at ss 1.14 V 70 C, ss 1.32 V 0 C, ff 1.14 V 70 C, ff 1.14 V 0 C (signoff/tolrailbuffer.toml with --at) and at ff_wcs, ss_bcs, sf_cold and fs_cold (records/tolrailbuffer-crossings.toml). Every chopped row holds at every crossing but one: at ss_bcs (ss devices with bcs passives, 1.14 V, 0 C) the chopped loop's phase margin is 52.6 deg against 55 deg. The continuous buffer has 56.6 deg there (loop-ss_bcs-continuous.txt), the least margin of all its cases, and chopin's on-resistance takes about 4 deg of it, as hazard 1 of the architecture foresaw. It stands in signoff/pending as chop_pm_ss_bcs. The worst other figures over the crossings: residual 14.3 uV (ss 70 C), UGF 3.07 MHz (ss 70 C), phase margin 56.9 deg (ff 1.14 V 0 C), input current 1.85 nA, fold-net swing 24.6 mV.

## Headroom (headroom.txt, headroom-*.txt, chop_headroom-*.txt)

The headroom bench on the continuous buffer and chop_headroom on the chopped variant with chop held in each phase, both `--schematic`, at the four headroom cases; measure.headroom takes each device's Vds - Vdsat in the chopped variant from the continuous one, by device name, and gives the worst loss in thermal voltages at the case's temperature. In phase B a sink or fold source sits in the other branch, so its loss there also holds the difference between the branches.

| Case | Worst loss, phase A (UT) | Worst loss, phase B (UT) | Largest fold switch drop (mV) |
|---|---|---|---|
| ss_cold | 0.066 | 0.090 | 1.58 |
| ff_hot | 0.061 | 0.094 | 1.83 |
| ff_hot, 1.14 V | 0.070 | 0.093 | 2.09 |
| ss_cold, 1.32 V | 0.058 | 0.091 | 1.38 |

No device loses more than 0.094 UT against the 0.15 UT allowed, and the fold switches drop at most 2.09 mV against 3 mV. The devices that lose most are the fold sources and the sinks, on which the switches stand.
