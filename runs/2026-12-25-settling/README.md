# Small-step settling: the slow path and the nulling resistors

A 10 mV step at VDD/2 reached 98.5% at 30 ns, fell back to 94% at 50 ns and settled to 0.01% only after 195 ns at tt, in the extracted view. This run finds the path behind it, shortens the nulling resistors from 36 um to 28 um (9.4 to 7.3 kohm) in xschem/classab.sch and layout/classab.tcl, and reruns every row that the change can move. The slow path is the Miller zero against the closed-loop pole that settles beside it. The mirror doublet and the fold nodes are not. A second, smaller tail at 0.2 V comes from the bias lines and is left open.

Every run uses inpairs, summing and classab extracted from their layouts and bias from its schematic. The runs before the change are on commit 112fae9 (nulling resistors 36 um), the runs after it on commit 646cf2b.

## What was run

| File | Command | Circuit |
|---|---|---|
| nodes-before-LEVEL.txt | `signoff sim settling.toml step_nodes --corner tt --at level=LEVEL`, then `python3 nodes.py nodes.txt` | 36 um |
| nodes-after-LEVEL.txt | the same | 28 um |
| step-variants-LEVEL.txt | `python3 variants.py RUN SPICE WORK NAMES`: copies of the step_nodes run folders at tt with one element changed each, run by ngspice with the folder's own start-up file | 36 um, changed as named |
| closed-loop-variants-LEVEL.txt | the same on the closed_loop run folders, each response fitted by doublet.py at order 5 | 36 um, changed as named |
| loop-variants-CORNER.txt | the same on the loop bench's run folders, margins by measure.loopgain | 36 um, changed as named |
| closed-loop-fit-before.txt, closed-loop-fit-after.txt | `signoff sim settling.toml closed_loop --corner tt --at level=0.2,0.6,1.0`, then `python3 doublet.py` at orders 4 to 6 | 36 um, 28 um |
| before-CORNER.md, before-CORNER.txt | `signoff sim -j 2 signoff/tolrailbuffer.toml openloop loop follower_dc thd slew supply function step startup sleep wake --corner CORNER` | 36 um |
| after-CORNER.md, after-CORNER.txt | the same with the model bench added | 28 um |
| loop-before-CONDITION.txt, loop-after-CONDITION.txt | the loop bench's post log of those runs: margins at every input level | 36 um, 28 um |
| settle-before-CORNER.txt | benches/settle.sp at each corner on a copy of commit 112fae9 | 36 um |
| around-before-0.6.txt, around-after-0.6.txt | `python3 around.py LOOP CLOSED`: the loop bench's T and the closed-loop response at VDD/2 from 2 to 30 MHz, from the runs above | 36 um, 28 um |
| layout.txt | `signoff extract signoff/core.toml core inpairs summing classab`, `python3 -m measure.wiring` on its netlists and `signoff run signoff/core.toml --only drc,lvs` | 28 um |
| fault-miller-half-ss_cold.txt | `signoff sim -j 2 signoff/tolrailbuffer.toml loop step --corner ss_cold` on a copy with tests/faults/miller_half.patch applied | 28 um, Miller capacitors halved |

The decks step_nodes.sp and closed_loop.sp and the configuration settling.toml are in this folder, with variants.py, doublet.py and nodes.py. step_nodes.sp takes one 10 mV step at the level given and keeps the first stage's nodes, with reltol 1e-6, vntol 10 nV and a 0.5 ns step ceiling. At 0.2 V and VDD/2 the same step with reltol 1e-7 or a 0.2 ns ceiling (rows reltol_1e-7 and step_0.2n) moves no time by more than 0.2 ns.

## The slow path

The node waveforms (nodes-before-0.6.txt) show the step's first 30 ns carried through the nulling resistors. At 20 ns cz1 has risen 2.9 mV while gp has fallen 2.4 mV, so 0.56 uA flows through rz1 and drives the output device ahead of the Miller capacitor. By 40 ns that current has fallen to a sixth, gp and gn have swung back past their final levels, and out falls from 9.77 to 9.51 mV. The bias lines move little meanwhile (vbn and vbp under 0.1 mV, the cascode gates under 0.5 mV).

Changing one element at a time at VDD/2 (step-variants-0.6.txt) leaves only the nulling resistors with a hold on the dip:

| Change at VDD/2, tt | at 30 ns | at 50 ns | 0.1 % | 0.01 % |
|---|---|---|---|---|
| none (36 um) | 97.70 % | 94.43 % | 128.1 ns | 195.5 ns |
| 0.5 pF more on the mirror gate lb | 97.00 % | 95.92 % | 122.3 ns | 194.3 ns |
| 0.2 pF more on each fold node | 99.54 % | 94.18 % | 126.3 ns | 196.5 ns |
| 200 pF on vabp and vabn | 93.44 % | 95.41 % | 117.5 ns | 216.9 ns |
| 200 pF on vbpc and vbnc | 97.81 % | 94.32 % | 128.7 ns | 195.5 ns |
| 200 pF on vbp and vbn | 97.72 % | 94.89 % | 124.9 ns | 174.9 ns |
| nulling resistors 46 um | 98.23 % | 90.37 % | 154.1 ns | 229.3 ns |
| nulling resistors 30 um | 97.02 % | 97.86 % | 111.5 ns | 175.1 ns |
| nulling resistors 28 um | 96.71 % | 99.19 % | 100.5 ns | 167.9 ns |
| nulling resistors 26 um | 96.34 % | 100.61 % | 99.3 ns | 164.5 ns |
| nulling resistors 22 um | 95.43 % | 103.77 % | 105.3 ns | 175.1 ns |

A slower mirror or slower fold nodes move the 0.01% time by 1 ns. The dip deepens with longer nulling resistors and turns into a small overshoot with shorter ones.

The closed-loop response at VDD/2 (closed-loop-fit-before.txt, order 5, largest error 4e-4) has a zero at 11.9 MHz, a real pole at 7.9 MHz that carries 48% of the step with a 20 ns time constant, and a complex pair at 12.0 +- 20.6j MHz (24 MHz, damping 0.50). The hand estimate of each Miller path's zero, 1/(2 pi Cc (Rz - 1/gm_out)) with 1.55 pF, 9.4 kohm and 0.77 kohm, is the same 12 MHz, right at the loop's 11.9 MHz unity-gain frequency. The fast pair rises with about 16% overshoot on its half of the step while the slow pole brings in the rest, and the two sum to 98% at 30 ns. The pair then swings back before the slow pole has caught up, which is the dip at 50 ns, and what remains settles with the slow pole's 20 ns. With 28 um resistors the slow pole moves to 9.0 MHz and carries 37% of the step, and the pair's damping rises to 0.64 (12.6 +- 15.3j MHz), so its overshoot no longer lands on the slow rise (closed-loop-fit-after.txt).

The frequency response around the doublet shows the same at VDD/2 (around-before-0.6.txt, around-after-0.6.txt):

| f (MHz) | 5 | 8 | 10 | 12 | 15 | 20 |
|---|---|---|---|---|---|---|
| phase of T, 36 um (deg) | -94.6 | -99.7 | -104.2 | -109.2 | -117.5 | -131.7 |
| phase of T, 28 um (deg) | -99.5 | -106.3 | -111.2 | -116.3 | -123.9 | -136.2 |
| closed-loop gain, 36 um | 0.934 | 0.888 | 0.870 | 0.859 | 0.847 | 0.789 |
| closed-loop gain, 28 um | 0.963 | 0.928 | 0.902 | 0.870 | 0.804 | 0.642 |

With 36 um resistors the zero holds the loop's phase within 15 deg of -90 up to 10 MHz, the closed-loop gain sags to 0.93 at 5 MHz and then lies on a shelf near 0.86 from 10 to 15 MHz, and the sag is the slow pole's share of the step. With 28 um the gain falls smoothly from 0.96 at 5 MHz, without the shelf.

At 0.2 V the same doublet causes the stall near 93% from 30 to 50 ns, and 28 um resistors lift 50 ns to 97.7%. The 0.01% time there stays at 313 ns with any resistor length, because the last microvolts follow vbp (nodes-before-0.2.txt). At 0.2 V the NMOS tail has 26 mV across it and runs in triode, so the tail node's 5 mV step couples through its gate-drain capacitance into vbn, and bias carries that into vbp through M7. vbp recovers through its diode with a time constant of about 115 ns, and out follows it with 0.13 to 0.19 of its move, of the opposite sign, a 2 uV tail at 200 ns. Holding inpairs' vbn pin or summing's vbp pin still through 1 Mohm and 1 nF cuts the time to 253 and 243 ns (step-variants-0.2.txt). That path lies in bias and inpairs and is not changed here.

At VDD - 0.2 V only the NMOS pair conducts and the unity-gain frequency is 4.4 MHz. The closed loop has a pair of poles near 4.3 MHz (damping 0.88) with a zero at 4.2 MHz, and no candidate moves its 0.1% time by more than 11%. Settling there is set by the range end's bandwidth, not by a doublet.

## The change

The nulling resistors rz1 and rz2 are 28 um long (7.3 kohm) in the schematic and the layout. Shorter ones settle a little faster at VDD/2 (26 um: 164.5 ns) but cost more margin (loop-variants-*.txt):

| Nulling resistors | least phase margin, ff_hot | lowest UGF, ss 1.14 V 70 C | 0.01 % at VDD/2, tt |
|---|---|---|---|
| 36 um | 62.35 deg | 3.141 MHz | 195.5 ns |
| 30 um | 61.38 deg | 3.093 MHz | 175.1 ns |
| 28 um | 60.40 deg | 3.080 MHz | 167.9 ns |
| 26 um | 59.25 deg | 3.067 MHz | 164.5 ns |
| 22 um | 56.51 deg | | 175.1 ns |

28 um keeps 2.7% over the 3 MHz floor of the unity-gain frequency at ss, 1.14 V, 70 C and 5.4 deg over the phase-margin limit, and takes most of the gain. The resistor shrinks along its length inside its own outline, so the classab outline, its port positions and the core's joining wires are unchanged. `signoff extract signoff/core.toml core inpairs summing classab` matches uniquely for all four cells, `signoff run signoff/core.toml --only drc,lvs` passes (4 of 4 items each), and `python3 -m measure.wiring` on the new extraction gives every joining load in spice/rropamp.spice unchanged, so they were not updated. tests/faults/miller_half.patch was refreshed to the new context lines. With it applied the phase margin at ss_cold, the corner with the most margin, falls to 38.0 deg and the overshoot rises to 29.7%, so the fault still fails both rows.

## Rows before and after

Worst figure at each corner, from before-CORNER.md and after-CORNER.md. The model row's before figures come from run 2026-12-25-power-down-views, whose circuit is the one of commit 112fae9.

| Row | Limit | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain (dB) | >= 70 | 80.73 | 80.73 | 79.91 | 79.91 | 77.14 | 77.14 |
| Phase margin, least over the input range (deg) | >= 55 | 68.81 | 64.88 | 72.86 | 67.58 | 62.35 | 60.40 |
| UGF, lowest over the input range (MHz) | >= 3 | 3.672 | 3.612 | 3.696 | 3.593 | 4.628 | 4.542 |
| UGF at ss, 1.14 V, 70 C (MHz) | >= 3 | | | 3.141 | 3.080 | | |
| Offset shift (mV) | <= 3 | 0.201 | 0.201 | 0.204 | 0.204 | 0.215 | 0.215 |
| THD at 1.14 V (dB) | <= -56 | -70.58 | -70.58 | -66.35 | -66.35 | -73.61 | -73.60 |
| Supply current (uA) | <= 250 at tt | 181.7 | 181.7 | 125.2 | 125.2 | 275.1 | 275.1 |
| Tracking error (mV) | <= 10 | 0.625 | 0.643 | 0.606 | 0.615 | 0.543 | 0.554 |
| 10 mV step overshoot (%) | <= 20 | 2.16 | 3.25 | 0.003 | 1.53 | 5.70 | 5.86 |
| Start-up time (us) | <= 20 | 3.27 | 3.27 | 4.21 | 4.21 | 2.08 | 2.08 |
| Model UGF error (%) | <= 15 | 2.1 | 1.79 | 1.7 | 1.73 | 4.5 | 2.60 |
| Slew rate, slower edge (V/us, stretch) | >= 5 | 5.36 | 5.56 | 3.26 | 3.36 | 9.21 | 9.33 |
| Supply current with en low (uA) | <= 1 | 0.021 | 0.021 | 0.0018 | 0.0018 | 0.294 | 0.294 |
| Out pin current with en low (nA) | <= 1000 | 7.80 | 7.80 | 0.37 | 0.37 | 150.9 | 150.9 |
| Wake time (us) | <= 10 | 1.295 | 1.294 | 2.593 | 2.631 | 1.078 | 1.070 |

Every row holds. The supply current at ff_hot (275 uA) is over 250 uA as before, where the specification sets no limit and the project's stretch row stays missed.

Settling of the settle bench (benches/settle.sp) before and after, worse polarity (ns). The before figures are settle-before-CORNER.txt, and the after figures come from run 2026-12-25-adc-driver on the same circuit as the after rows.

| Step | Band | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| 10 mV at 0.2 V | 0.1 % | 139.2 | 111.8 | 211.6 | 174.5 | 107.2 | 83.3 |
| | 0.01 % | 318.1 | 317.9 | 273.9 | 218.6 | 269.9 | 269.5 |
| 10 mV at VDD/2 | 0.1 % | 127.4 | 99.5 | 140.6 | 112.5 | 96.1 | 72.1 |
| | 0.01 % | 194.8 | 167.2 | 239.6 | 146.1 | 155.3 | 127.3 |
| 10 mV at VDD - 0.2 V | 0.1 % | 289.0 | 272.5 | 273.0 | 237.8 | 127.7 | 105.4 |
| | 0.01 % | 350.8 | 313.8 | 342.0 | 286.2 | 247.0 | 250.6 |
| 0.1 V to VDD - 0.1 V | 0.1 % | 293.7 | 276.2 | 456.5 | 432.3 | 245.2 | 225.2 |
| | 0.01 % | 426.6 | 539.1 | 579.7 | 545.5 | 436.3 | 438.3 |
| VDD - 0.1 V to 0.1 V | 0.1 % | 286.5 | 265.1 | 389.1 | 361.7 | 211.6 | 199.7 |
| | 0.01 % | 363.5 | 329.3 | 480.1 | 436.0 | 278.0 | 256.6 |

Every 0.1% time is shorter, and the 0.01% time of 10 mV steps at VDD/2 falls by 28 ns at tt, 93 ns at ss_cold and 28 ns at ff_hot. Three 0.01% figures are longer. The full-range rising step at tt ends in a slow tail with a time constant of about 150 ns that was there before the change: its peak grew from 79 to 110 uV against a 100 uV band, so its 0.01% time moved from 427 to 539 ns. At ff_hot the step at VDD - 0.2 V and the full-range rise moved by 4 and 2 ns.

## Not run

The row benches were not run on the schematic view, with mismatch (offset_mc), at the crossings of records/, or as a whole `signoff run`. The headroom record, which is DC, was not rerun. The fault was checked at ss_cold only, on the loop and step benches. The bias-line tail at 0.2 V was diagnosed but not changed, since it runs through bias and inpairs.
