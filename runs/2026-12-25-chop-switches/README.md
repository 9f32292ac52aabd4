# Chopper switches on the schematic

This run sizes the two switch leaves of the chopped variant, chopin (the input chopper) and chopfold (the fold chopper), and checks them on their own at the corners. Both are xschem leaves in xschem/ with symbols and estimated wire loads. Every figure below comes from `signoff sim` on the schematic netlists of these leaves and of bias, inpairs, summing and classab (run 2026-12-25-chop-switches, schematic). Nothing here is extracted, and nothing comes from the model. The phases come from ideal sources with 1 ns edges, because the phase generator chopclk and the chopped levels above the leaves do not exist yet.

## Design

Every switch is a group of equal devices, so that the four paths of each chopper are alike. Each main switch has a half-size dummy on each of its two nets, with source and drain shorted, on the line complementary to its own gate. The dummy turns on as the switch turns off (and off as it turns on), at the same instant, and takes up the half of the channel charge that lands on its side.

| Cell | Device | W/L, fingers | Gate | Reason |
|---|---|---|---|---|
| chopin | NMOS switch (mna1, mna2, mnb1, mnb2) | 3.5u/0.25u, 2 | ia or ib | carries the path up to mid-supply; L 0.25u gives within 2% of the most conductance per gate current, and the width is held down by that gate current at 0.2 V, ff 70 C |
| chopin | PMOS switch (mpa1, mpa2, mpb1, mpb2) | 18u/0.18u, 4 | iab or ibb | fills in at and above mid-supply; L 0.18u gives the most conductance at 0.57 V per gate current at VDD - 0.2 V; body on vdd |
| chopin | dummies (suffix s on inp or inn, g on ga or gb) | NMOS 1.75u/0.25u, 1; PMOS 9u/0.18u, 2 | complementary line | cancel the switch's channel charge on each side |
| chopfold | PMOS switch (mpa1, mpa2, mpb1, mpb2) | 40u/0.13u, 8 | fab or fbb | drop at most 2.33 mV at the cascode current at every case run; minimum L for the least gate charge |
| chopfold | NMOS switch (mna1, mna2, mnb1, mnb2) | 20u/0.13u, 4 | fa or fb | as the PMOS, on the bottom fold nodes |
| chopfold | dummies (suffix f on the fold node, c on the cascode source) | PMOS 20u/0.13u, 4; NMOS 10u/0.13u, 2 | complementary line | cancel each edge's charge on the fold nodes as it happens |

The PMOS bodies stay on vdd. A body on the signal side would give the PMOS about four times the conductance at mid-supply (1u/0.13u at ss 0 C: 27 against 111 kohm, from a sizing sweep that was not kept), but the drain junction of an off switch would then conduct whenever out and in part by more than a diode drop, as on a large input step.

In a chopper every node has one switch turning off and one turning on at each edge, so the two switches' charges cancel over the edge. The dummies are still needed because the two halves of an edge are apart in time (the input dead time, the fold overlap), and because the charge splits unequally between a node driven through 1 kohm and one driven by the output.

Wire loads (cparasitic to vss, to be replaced by the extraction once the cells are drawn):

| Cell | Nets | Load |
|---|---|---|
| chopin | inp, inn | 4 fF each |
| chopin | ga, gb | 6 fF each |
| chopin | ia, iab, ib, ibb | 20 fF each |
| chopfold | nd1, nd2, nc1, nc2, pd1, pd2, pc1, pc2 | 5 fF each |
| chopfold | fa, fab, fb, fbb | 20 fF each |

## What was run

You netlist the leaves with `make build/xschem/chopin.spice build/xschem/chopfold.spice build/xschem/bias.spice build/xschem/inpairs.spice build/xschem/summing.spice build/xschem/classab.spice`. switches.toml is a configuration of kind analog with the project's three corners and two skewed ones (sf_cold and fs_cold: sf or fs, 1.14 V, 0 C, res and cap wcs). It lists the six leaves with their schematics and no layout, and stays outside signoff/. Each record file holds the lines `name = value` that the bench printed with a unit in the name, copied from its run.log.

| Records | Command | Bench |
|---|---|---|
| chopin_ron-CASE.txt | `signoff sim runs/2026-12-25-chop-switches/switches.toml chopin_ron --corner CORNER` at tt, ss_cold, ff_hot, sf_cold, fs_cold, and ss_cold `--at temp=70` (ss_hot) | one chopin held in each phase, 1 mV across each of the four paths, DC sweep of the common level from 0.1 V to VDD - 0.1 V in 5 mV steps |
| chopin_charge-CORNER.txt | `... chopin_charge --corner CORNER` at tt, ss_cold, ff_hot | chopin with ideal phases (100 kHz, 1 ns edges, 10 ns dead time centred on each chop edge), in through 1 kohm from the level, inn through 100 ohm with 10 pF (the output's load) from the same level, ga and gb on inpairs with its bias lines from bias and its drains held at VDD - 0.17 V and 0.2 V; two more copies held in phase A and phase B give the static current. Levels 0.2 V, VDD/2 and VDD - 0.2 V, five periods each, means over the three whole periods from 12.5 to 42.5 us |
| chopfold_drop-CASE.txt | `... chopfold_drop --schematic --corner CORNER` at tt, ss_cold, ff_hot, and ss_cold `--at temp=70` (ss_hot), ff_hot `--at vdd=1.14` (ff_hot_1.14), fs_cold and sf_cold `--at temp=70` (fs_hot, sf_hot) | the continuous tolrailbuffer as a follower (1 kohm source, the specification's load) gives, from an operating point at 0.1 V, 0.2 V, VDD/2, VDD - 0.2 V and VDD - 0.1 V, each cascode's current and the fold nodes' levels; two chopfold copies held in phase A and phase B carry those currents between sources at those levels, and each switch's drop is read |
| phase_load-CORNER.txt | `... phase_load --corner CORNER` at tt, ss_cold, ff_hot | both leaves with every signal node on an ideal source (chopin's at 0.2 V, VDD/2 and VDD - 0.2 V, chopfold's at VDD - 0.17 V and 0.2 V), ideal phases with a 10 ns dead time and a 10 ns overlap; the charge from each line's driver over each edge, and each line's static current held in phase A with chopin's nodes at 0.1 V and chopfold's at vss |
| fold_edge-CORNER.txt | `... fold_edge --corner CORNER` at tt, ss_cold, ff_hot | chopfold between the fold devices as sized in summing (fold sources 144u/2u on vbp, PMOS cascodes 120u/1u on vbpc, NMOS cascodes 100u/1u on vbnc, sinks 16u/4u on a diode at 28 uA), inpairs at VDD/2 and bias; the cascodes' drains at VDD/2; rise and fall of nd1, nd2, pd1 and pd2 around each edge against the value 100 ns before it, for overlaps of 10, 5 and 2 ns and for a 10 ns dead time |

Not run: the phase generator and the chopped levels (core_chop, rropamp_chop, tolrailbuffer_chop), so none of the chopped rows (chop_residual, chop_iin, chop_fold_dip, chop_pm and the rest) has been judged; chop at 20 and 200 kHz; a 1 Mohm source; mismatch samples; ss 1.32 V 0 C and the passives-against-transistors crossings; any layout or extraction.

## Input chopper

### On-resistance

All four paths agree to within the printed digits, so one figure stands for each. The limit is 2 kohm at mid-supply at ss_cold.

| Case | At VDD/2 (kohm) | Largest from 0.1 V to VDD - 0.1 V (kohm, at V) | At 0.1 V (kohm) | At VDD - 0.1 V (kohm) |
|---|---|---|---|---|
| tt | 0.702 | 0.755 at 0.535 | 0.311 | 0.183 |
| ss_cold | 1.785 | 1.803 at 0.56 | 0.331 | 0.215 |
| ff_hot | 0.365 | 0.456 at 0.46 | 0.313 | 0.146 |
| ss 1.14 V 70 C | 1.275 | 1.342 at 0.53 | 0.417 | 0.236 |
| sf 1.14 V 0 C | 0.891 | 0.987 at 0.51 | | |
| fs 1.14 V 0 C | 0.962 | 0.967 at 0.555 | | |

### Input current and charge

Currents and charges are positive into the in pin. The charge per period is the running mean less the mean of the two held phases, times the 10 us period. The charge of an edge is the integral of the in pin's current from 100 ns before the edge to 400 ns after it, less the held currents over the same time. The gate split is the integral of v(ga) - v(gb) over the same window. The limit on the mean current with chop running is 5 nA at each level.

| Figure | Level | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| held (nA) | 0.2 V | -0.345 | -0.055 | -3.391 |
| held (nA) | VDD/2 | 0.009 | -0.002 | -0.060 |
| held (nA) | VDD - 0.2 V | 0.400 | 0.083 | 2.391 |
| running at 100 kHz (nA) | 0.2 V | -0.497 | -0.145 | -3.597 |
| running at 100 kHz (nA) | VDD/2 | 0.024 | -0.014 | 0.084 |
| running at 100 kHz (nA) | VDD - 0.2 V | 1.105 | 0.532 | 3.390 |
| charge per period (fC) | 0.2 V | -1.51 | -0.91 | -2.06 |
| charge per period (fC) | VDD/2 | 0.15 | -0.13 | 1.45 |
| charge per period (fC) | VDD - 0.2 V | 7.04 | 4.48 | 9.99 |
| charge of an A to B edge (fC) | VDD - 0.2 V | 3.51 | 2.23 | 4.98 |
| gate split of an A to B edge (mV ns) | VDD - 0.2 V | 105.9 | 76.3 | 125.4 |

The largest current is 3.60 nA out of the pin at 0.2 V at ff_hot. Most of it is the gate current of the on NMOS switch and of the two half-size NMOS dummies that are on with it (one on the in side, one on the gate side). At VDD - 0.2 V the PMOS gate current and the clocked charge add in the same direction. At 0.2 V and VDD - 0.2 V the B to A edges give the same charge and the opposite gate split, to within 1%. Both edges of a period carry the same charge in the same direction, so at 200 kHz the clocked part doubles: about 4.4 nA at ff_hot at VDD - 0.2 V by scaling (not run).

The gate split comes from the unequal source impedances. At the off edge the switch on the 1 kohm side leaves more of its charge on its gate net than the one on the output side. A waveform of the ff_hot run at VDD - 0.2 V (not kept) shows about 11 mV held through the whole 10 ns dead time, gone within 3 ns of the on edge. The part inside the dead time cancels after demodulation only if the fold chopper changes phase at the centre of the dead time, as the phase plan has it. In that waveform 8 mV ns more of the split falls after the centre than before it, which is worth about 2 uV of chopped mean by estimate. chop_residual will give the real figure.

## Fold chopper

### Drop at the cascode current

The switch current is the larger of the two cascodes' currents at each level, read from the continuous buffer. The drop limit is 3 mV. The fold source and the sink each lose exactly the drop from their Vds, so the last column gives their margin loss, against the plan's 0.15 UT.

| Case | Switch current (uA), 0.1 V to VDD - 0.1 V | PMOS drop, worst (mV) | NMOS drop, worst (mV) | PMOS / NMOS at VDD/2 (ohm) | Worst drop (UT) |
|---|---|---|---|---|---|
| tt | 27.2 to 22.8 | 1.75 | 1.29 | 65 / 48 | 0.068 |
| ss_cold | 20.0 to 16.6 | 1.59 | 1.05 | 80 / 53 | 0.068 |
| ff_hot | 38.2 to 32.9 | 1.84 | 1.68 | 49 / 44 | 0.062 |
| ss 1.14 V 70 C | 25.8 to 21.6 | 2.33 | 1.80 | 92 / 71 | 0.079 |
| ff 1.14 V 70 C | 34.7 to 29.9 | 2.10 | 2.09 | 61 / 61 | 0.071 |
| fs 1.14 V 70 C | 26.8 to 22.9 | 2.21 | 1.58 | 84 / 60 | 0.075 |
| sf 1.14 V 70 C | 27.5 to 23.2 | 1.82 | 1.84 | 67 / 68 | 0.062 |

Each worst drop falls at the 0.1 V input, where the cascodes carry the most current.

### Fold nodes around each edge

Largest rise and fall against the held value, in mV, over both edges of a period. nd1 and nd2 agree, and so do pd1 and pd2, to the printed digits.

| Case | Phases | nd rise | nd fall | pd rise | pd fall |
|---|---|---|---|---|---|
| tt | 10 ns overlap | 21.0 | 7.6 | 14.3 | 17.3 |
| ss_cold | 10 ns overlap | 18.5 | 6.5 | 12.4 | 14.1 |
| ff_hot | 10 ns overlap | 22.0 | 8.9 | 16.6 | 22.0 |
| ff_hot | 2 ns overlap | 22.0 | 10.5 | 17.2 | 22.0 |
| tt | 10 ns dead time | 161.9 | 0.0 | 1.0 | 229.1 |
| ss_cold | 10 ns dead time | 139.4 | 0.0 | 0.7 | 177.9 |
| ff_hot | 10 ns dead time | 196.7 | 0.0 | 1.6 | 309.1 |

The 5 ns overlap gives figures between those of 10 and 2 ns, or equal to them, at every corner. With make-before-break phases the fold nodes stay within 22 mV, well under chop_fold_dip's 100 mV. With a dead time (chopfold on break-before-make phases, the planted fault that row is aimed at) nd rises by 139 to 197 mV and pd falls by 178 to 309 mV, so this stand-in fold stage shows the fault at every corner. The chopped buffer has not been run, so chop_fold_dip itself has not been judged.

## Phase-line loads

The capacitance is the larger charge from the line's driver over its two edges, divided by VDD, and the largest of the three input levels. It includes the line's 20 fF wire load. The static current is what the line's driver supplies with the phases held in phase A (as in sleep), chopin's nodes at 0.1 V and chopfold's at vss, which is the worst case for the on NMOS gates. Negative means the line sinks it.

| Line | Gates on it | tt (fF) | ss_cold (fF) | ff_hot (fF) | Held in A, ff_hot (nA) |
|---|---|---|---|---|---|
| ia, ib | two NMOS switches 3.5u/0.25u, four PMOS dummies 9u/0.18u | 86 | 83 | 90 | 4.90 (ia high) |
| iab, ibb | two PMOS switches 18u/0.18u, four NMOS dummies 1.75u/0.25u | 86 | 83 | 90 | 4.87 (ibb high) |
| fa, fb | two NMOS switches 20u/0.13u, four PMOS dummies 20u/0.13u | 166 | 158 | 175 | 14.17 (fa high) |
| fab, fbb | two PMOS switches 40u/0.13u, four NMOS dummies 10u/0.13u | 168 | 160 | 177 | 14.15 (fbb high) |

Each line's load is the same in both phases and at both edges to within 1%. The dummies cancel an edge only while a line and its complement switch together, so the phase generator must keep the skew within each pair (ia and iab, ib and ibb, fa and fab, fb and fbb) small against the edge time. No bench here was run with such a skew. The lines held low (iab, ib, fab, fb) draw at most 0.02 nA. At ff_hot the four high lines draw 38 nA in the held state from their driver's supply, through the gates of the on NMOS switches and dummies, and the phase generator's own leakage comes on top of that. The charge all eight lines take from vdd at their rising edges is 1.0 to 1.4 pC a period, about 0.12 uA at 100 kHz at tt and 0.14 uA at ff_hot, against chopclk's 5 uA.

## What is not met

Every figure of this run meets its limit: on-resistance 1.80 kohm worst at ss_cold against 2 kohm, input current 3.60 nA worst against 5 nA, fold drop 2.33 mV worst against 3 mV. The margins are 10%, 28% and 22%. These are leaf benches with ideal phases and stand-ins for the follower's output and for the fold stage. The rows that judge the switches in place (chop_pm, chop_iin, chop_residual, chop_fold_dip and the chopped headroom record) wait for chopclk and the chopped levels.
