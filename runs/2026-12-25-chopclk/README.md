# chopclk: phase generator of the chopped variant

chopclk turns the chop clock into the four phase lines of the input chopper (ia, iab, ib, ibb, break-before-make) and the four of the fold chopper (fa, fab, fb, fbb, make-before-break). It is a transistor-level cell on sg13_lv devices, drawn as xschem/chopclk.sch with its symbol xschem/chopclk.sym. Every figure below comes from the schematic netlist (build/xschem/chopclk.spice, with its estimated wire loads), simulated in this run folder. Nothing here is extracted and nothing comes from the model.

## Ports

| Port | Direction | Function |
|---|---|---|
| chop | in | chop clock, low for phase A, high for phase B; driven through 1 kohm |
| enb | in | high while the buffer sleeps; holds every phase in phase A |
| ia, iab | out | input chopper, phase A: NMOS gates and PMOS gates |
| ib, ibb | out | input chopper, phase B: NMOS gates and PMOS gates |
| fa, fab | out | fold chopper, phase A: NMOS switches on pd, PMOS switches on nd |
| fb, fbb | out | fold chopper, phase B: NMOS switches on pd, PMOS switches on nd |
| vdd, vss | supply | |

The subcircuit's port order is chop enb ia iab ib ibb fa fab fb fbb vdd vss.

## Design

The input gate is a NAND of chop and en (en is enb inverted). While enb is high its output cb is held at vdd, so every node after it rests in phase A and a running chop only moves the gates of mpchop and mnchop. mnchop is the lower device of the NMOS stack, so its drain stays discharged while asleep. An inverter restores ck, a copy of chop.

Two copies of ck are made. The early copy e passes two inverters. The late copy l passes two slow inverters (long-channel devices loaded by MOS capacitors) and then two inverters that square its edge, the same pair as in the early copy. The delay between the copies is the dead time and the overlap (4.2 to 5.9 ns over corners and supply).

Two gates combine the copies: n = NOR(e, l) and d = NAND(e, l). In phase A both copies are low, so n and d are high. After a rising chop edge n falls when e rises and d falls when l rises. After a falling edge d rises when e falls and n rises when l falls. The logic of the eight lines is

| Line | Logic | Line | Logic |
|---|---|---|---|
| ia | n | fbb | n |
| iab | not n | fb | not n |
| ibb | d | fa | d |
| ib | not d | fab | not d |

So the input dead time (ia low to ib high) and the fold overlap (fb high to fa low) are the same interval between the edges of n and d, and their centres coincide by construction. With equal loads the centre offset prints 0 at every corner. It moves only with the difference in load between the two sets (see Loads).

Each of n and d feeds a splitter: an inverter for its true lines (pn, pd) and an always-on transmission gate for its complement lines (pnb, pdb). The transmission gate matches the delay of one inverter, so each true and complement pair leaves together. Eight inverters drive the lines, one per line, so that a line's load does not reach its twin.

While asleep each MOS capacitor rests at Vgs = 0: the PMOS capacitor sits on d1, which rests high, and the NMOS capacitor on d2, which rests low. That costs a small difference between the two chop edges, which the widths of mpd1 and mnd2 take out (5.12 and 5.04 ns at tt).

## Sizes

| Group | Devices (W/L) | Reason |
|---|---|---|
| enable inverter | P 0.6u/0.2u, N 0.3u/0.13u | static while running |
| NAND input gate | P 0.6u/0.2u x 2, N 0.6u/0.13u x 2 in series | 9.4 fC an edge into the chop pin at tt, wire included |
| ck buffer, squaring inverters | P 1u/0.2u, N 0.5u/0.13u | the same cell in the early and the late copy |
| slow stage 1 | P 0.75u/2u, N two 0.15u/0.5u in series, PMOS capacitor 2u/1.5u on d1 | the NMOS is off while asleep: the stack cuts its leakage |
| slow stage 2 | P 0.6u/2u, N 0.15u/0.3u, NMOS capacitor 2u/1.5u on d2 | the NMOS is on while asleep: small gate area |
| NOR | P 2.4u/0.2u x 2 in series, N 0.6u/0.13u x 2 | late input l next to the output |
| NAND | P 1.2u/0.2u x 2, N 1.2u/0.13u x 2 in series | late input l next to the output |
| splitter inverter | P 1.8u/0.2u, N 0.6u/0.13u | drives two line drivers |
| splitter transmission gate | P 2u/0.2u, N 0.6u/0.13u, always on | matches the inverter's delay |
| line drivers (8) | P 3u/0.2u in 2 fingers, N 1u/0.13u | 150 fF plus 20 fF of line in 0.44 to 0.79 ns |

Every PMOS outside the slow stages has L 0.2u, which leaks about a fifth of what 0.13u does at ff_hot for little loss of drive. NMOS stay at 0.13u where they switch, because this kit's longer NMOS leak more, not less.

Wire loads (cparasitic) are estimates for a compact drawn cell: 1 to 3 fF on each inner net, 5 fF on chop and enb, 20 fF on each phase line for its run to chopin or chopfold.

## What was run

The scratch configuration is chopclk.toml (kind analog, the corners of signoff/macro.toml, chopclk alone in the library). The benches load each phase line with 150 fF to vss and drive chop from a 0 to VDD pulse with 1 ns edges and 50 % duty through 1 kohm.

| Bench | Holds | Measures |
|---|---|---|
| phases.sp | enb low, chop at 100 kHz | crossings at VDD/2 of every line after the second rising and falling chop edge, timed from the chop pin's own crossing; 10 to 90 % edges; chop pin current and charge |
| clock_supply.sp | enb low, chop at 100 and 200 kHz | supply current over two whole periods |
| held.sp | enb high, chop at 100 kHz; then chop stopped, asleep and awake | supply current over four whole periods, deviation of every line from its phase A level, static leakage |
| leakage.sp | enb high, chop low | channel and gate current of each device at the operating point, for the breakdown only |

The chop pin's charge is integrated on a 1 pF capacitor in the bench, because ngspice's integral of a sampled current drifted by a factor of 2 at the default time step (notes.md). Idle currents come from transients (held.sp); the operating point in leakage.sp agrees with them to 2 %.

Commands, from the worktree's root (after `make build/xschem/chopclk.spice`):

    signoff sim runs/2026-12-25-chopclk/chopclk.toml phases clock_supply held leakage --corner tt,ss_cold,ff_hot --schematic -j 2 --samples 0 --out build/signoff/chopclk-nominal
    signoff sim runs/2026-12-25-chopclk/chopclk.toml phases clock_supply held --corner tt,ss_cold,ff_hot --schematic -j 2 --samples 0 --at vdd=1.14,1.32 --out build/signoff/chopclk-supply
    signoff sim runs/2026-12-25-chopclk/chopclk.toml phases --corner tt,ss_cold,ff_hot --schematic -j 2 --samples 0 --at cload=50f,300f --out build/signoff/chopclk-load
    signoff sim runs/2026-12-25-chopclk/chopclk.toml phases --corner tt,ss_cold,ff_hot --schematic -j 2 --samples 0 --at split=1,-1 --out build/signoff/chopclk-split
    signoff sim runs/2026-12-25-chopclk/chopclk.toml phases --corner tt --schematic -j 2 --samples 30 --out build/signoff/chopclk-mismatch

The three rows in chopclk.toml exist only to run the 30 mismatch samples. Their bounds are this run's aims, not rows of the project.

## Timing at 150 fF

A dead time or overlap is measured between VDD/2 crossings: input dead time from ia falling to ib rising (NMOS gates) and from iab rising to ibb falling (PMOS gates), fold overlap from fb rising to fa falling and from fbb falling to fab rising. The edge named is the chop edge. The centre delay is from the chop pin's crossing to the centre of the dead time. Skew is the largest time between the crossings of a true line and its complement, over the four pairs and both edges.

| Figure (ns unless named) | tt | ss_cold | ff_hot | tt 1.14 V | tt 1.32 V | ss 0 C 1.32 V | ff 70 C 1.14 V |
|---|---|---|---|---|---|---|---|
| dead time, rising, NMOS / PMOS gates | 5.05 / 5.08 | 5.71 / 5.78 | 4.84 / 4.85 | 5.39 / 5.41 | 4.53 / 4.55 | 4.57 / 4.65 | 5.55 / 5.56 |
| dead time, falling, NMOS / PMOS gates | 5.02 / 5.04 | 5.79 / 5.85 | 4.19 / 4.21 | 5.40 / 5.43 | 4.40 / 4.43 | 4.61 / 4.67 | 5.01 / 5.03 |
| overlap, rising, NMOS / PMOS gates | 5.08 / 5.05 | 5.78 / 5.71 | 4.85 / 4.84 | 5.41 / 5.39 | 4.55 / 4.53 | 4.65 / 4.57 | 5.56 / 5.55 |
| overlap, falling, NMOS / PMOS gates | 5.04 / 5.02 | 5.85 / 5.79 | 4.21 / 4.19 | 5.43 / 5.40 | 4.43 / 4.40 | 4.67 / 4.61 | 5.03 / 5.01 |
| centre offset, overlap minus dead time (ps) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| chop to centre, rising / falling | 3.75 / 3.84 | 4.49 / 4.62 | 3.29 / 3.11 | 4.04 / 4.16 | 3.28 / 3.35 | 3.49 / 3.61 | 3.89 / 3.74 |
| skew within a pair, worst (ps) | 17.4 | 37.9 | 9.2 | 18.7 | 15.4 | 37.8 | 13.2 |
| rise time, 10 to 90 %, slowest line | 0.65 | 0.79 | 0.52 | 0.71 | 0.57 | 0.61 | 0.63 |
| fall time, 10 to 90 %, slowest line | 0.61 | 0.79 | 0.49 | 0.67 | 0.52 | 0.60 | 0.59 |

The centre offset prints below 1e-12 ps in every case, which is 0 to the precision of the crossings. Over 30 mismatch samples at tt the shortest dead time was 4.88 ns, the shortest overlap 4.87 ns and the worst skew 55.6 ps.

## Loads

With every line at 50 fF or at 300 fF the dead time and the overlap stay within 0.02 ns of their 150 fF values, because they are set before the drivers. The drivers move the centre delay and the edges:

| Figure | tt 50 fF | tt 300 fF | ss_cold 50 fF | ss_cold 300 fF | ff_hot 50 fF | ff_hot 300 fF |
|---|---|---|---|---|---|---|
| shortest dead time (ns) | 5.02 | 5.03 | 5.71 | 5.69 | 4.19 | 4.20 |
| chop to centre, rising (ns) | 3.57 | 3.99 | 4.27 | 4.81 | 3.16 | 3.48 |
| slowest rise / fall (ns) | 0.32 / 0.32 | 1.17 / 1.06 | 0.39 / 0.41 | 1.42 / 1.38 | 0.25 / 0.26 | 0.93 / 0.84 |
| skew within a pair, worst (ps) | 28.3 | 7.9 | 35.6 | 53.2 | 23.6 | 11.6 |

Unequal loads shift the two sets against each other. With 50 fF on the input lines and 300 fF on the fold lines the overlap's centre lies 425 ps after the dead time's centre at tt (551 ps at ss_cold, 325 ps at ff_hot), and the reverse split gives the same figures with the sign turned. The dead time and the overlap themselves do not change. Once chopin and chopfold are sized, each set's drivers should be scaled with its own load to bring the offset back near 0.

## Supply current and sleep

| Figure | tt | ss_cold | ff_hot | tt 1.14 V | tt 1.32 V | ss 0 C 1.32 V | ff 70 C 1.14 V |
|---|---|---|---|---|---|---|---|
| supply current, chop at 100 kHz (uA) | 0.209 | 0.196 | 0.264 | 0.198 | 0.233 | 0.229 | 0.221 |
| supply current, chop at 200 kHz (uA) | 0.416 | 0.392 | 0.497 | 0.394 | 0.462 | 0.458 | 0.420 |
| asleep, chop running at 100 kHz (nA) | 1.34 | 0.20 | 24.2 | 1.15 | 1.86 | 0.38 | 20.3 |
| asleep, chop stopped low / high (nA) | 1.33 / 1.33 | 0.20 / 0.20 | 24.0 / 24.4 | 1.13 / 1.13 | 1.85 / 1.84 | 0.38 / 0.37 | 20.1 / 20.4 |
| awake, chop stopped low (phase A) / high (phase B) (nA) | 1.33 / 3.01 | 0.20 / 0.47 | 24.3 / 39.0 | 1.14 / 2.38 | 1.85 / 4.80 | 0.38 / 1.04 | 20.3 / 26.9 |
| largest deviation of a line from phase A, asleep (uV) | 0.04 | 0.003 | 1.1 | 0.04 | 0.04 | 0.005 | 1.2 |

At 100 kHz the cell takes 2.1 pC a period at tt, of which the eight 150 fF lines take 1.4 pC. Asleep, a running chop adds 0.2 nA or less to the static leakage. At ff_hot, 5.9 nA of the 24 nA is gate current (leakage.sp), 2.5 nA of it in the on devices of the line drivers. The rest is the off devices' channel current, 10.3 nA of it in the line drivers.

## Chop pin

| Figure | tt | ss_cold | ff_hot | tt 1.14 V | tt 1.32 V | ss 0 C 1.32 V | ff 70 C 1.14 V |
|---|---|---|---|---|---|---|---|
| peak current, rising edge (uA) | 11.3 | 10.8 | 13.0 | 10.5 | 13.2 | 13.2 | 10.6 |
| charge of the rising edge (fC) | 9.37 | 9.28 | 9.88 | 8.88 | 10.4 | 10.8 | 8.47 |
| mean current over a period (pA) | 1.9 | -0.1 | 38.6 | 0.8 | 6.6 | 1.0 | 8.1 |

## Not met and open

- Every aim of this cut is met on the schematic at the three corners and at both supply ends: dead time and overlap 4.19 to 5.85 ns, never below 4 ns; 0.21 uA at 100 kHz at tt against 5 uA; 24.4 nA asleep at ff_hot.
- The centre offset is 0 only while the input and fold lines carry equal loads. With the switch cells' real loads it will move by about 1.7 ps per fF of difference at tt (2.2 ps at ss_cold) until the drivers are scaled per set.
- No temperature crossing other than the corners' own was run, and chop was run at 100 and 200 kHz only (20 kHz changes nothing in a static cell).
- The cell is not drawn, so nothing is extracted. Its wire loads are estimates.
- The enb edges themselves (entering and leaving sleep mid-phase) were not simulated. Both pass the same chain, so the break-before-make and make-before-break order holds by construction, but no run shows it.
