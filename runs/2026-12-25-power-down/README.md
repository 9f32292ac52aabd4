# Power-down

With en low the buffer turns every branch off and releases out. bias clamps its reference, its start-up branch and its four bias lines (vbn and vbnc to vss, vbp and vbpc to vdd), which turns off the tails, fold sources, sinks and cascodes of inpairs and summing. classab clamps gp to vdd and gn to vss, which turns both output devices off, and vabp and vabn, which turns off the class-AB pair, the replica floating source and both translinear stacks. Every clamp takes its gate from enb or enp, the two phases that bias's inverters make from en, so all of them let go at one threshold. bias.md and classab.md give each cell's devices, sizes and leakage paths; this page gives the whole buffer.

## The whole buffer

`make power-down` ran the sleep and wake benches at the three corners on commit 5e8c88a's circuits with the wake deck of commit 104771c, inpairs, summing and classab extracted from their layouts and bias from its schematic. sim-CORNER.txt holds what `signoff sim` printed, table-CORNER.md its table and cases-CORNER.txt each case.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Supply current with en low, worst of in and out at 0.1 V and VDD - 0.1 V | 1 uA | 0.021 uA | 0.0018 uA | 0.294 uA |
| Current into the released out pin, worst case | 1 uA | 7.8 nA | 0.37 nA | 151 nA |
| Wake, worst of eight cases | 10 us | 1.30 us | 2.59 us | 1.08 us |

The out pin leaks most with out held at VDD - 0.1 V and in at 0.1 V. The output NMOS then leaks into vss, and the NMOS input device on inn, whose gate is out, draws gate current as it does with en high. The wake cases are en rising after a 100 us sleep, after a 200 ns sleep, along a 10 us ramp, and after a 1 us supply ramp with en held low, each with in at 0.3 V and at VDD - 0.3 V. The slowest is the long sleep at ss_cold.

## Leakage by path at ff_hot

Each cell's paths were read at their off devices on the schematic (bias.md, classab.md and run 2026-12-25-classab-clamps). The largest, in nA, with out held at VDD - 0.1 V:

| Path, vdd to vss | Off device | Kind | tt | ff_hot |
|---|---|---|---|---|
| gp clamp, class-AB pair, gn clamp | xmabn | NMOS only | 4.9 | 92.7 |
| vbp clamp, vbp replica's sink | M7 | NMOS only | 2.9 | 50.2 |
| vbpc clamp, vbpc stack's sink | M9 | NMOS only | 2.9 | 50.2 |
| vabp clamp, cut switch, p-stack sink | xmcut_spi with xmspi | two NMOS in series | 0.86 | 18.4 |
| output PMOS into out | xmop | PMOS | 0.29 | 11.8 |
| fold sources, NMOS pair, NMOS tail | xmps1, xmps2 | PMOS | 0.29 | 11.0 |
| gp clamp, PMOS cascode, NMOS pair, NMOS tail | xmpc2 | PMOS | 0.23 | 8.0 |
| pb clamp, start-up device | MS1 | NMOS only | 0.13 | 4.2 |
| first enable inverter | MI1N | NMOS only | 0.13 | 4.2 |
| pb clamp, M2's header, M2, reference resistor | MH1 | PMOS | 0.05 | 2.0 |
| every other path (under 3 nA each at ff_hot) | | | 0.16 | 5.8 |
| gate and junction currents | | | 1.7 | 13.9 |
| Sum of the rows | | | 14.5 | 272 |
| Supply current of bias and of the three blocks, simulated apart | | | 14.9 | 275 |
| Supply current of the whole buffer, sleep bench | | | 21 | 294 |

The whole buffer reads more than the sum, because classab's NMOS clamps draw their gate current from enb through bias's first inverter and classab is extracted here. Two headers end paths whose only off device had been an NMOS: MH1 under pb took the reference's 64u/2u NMOS from 0.30 uA to 2 nA, and MH2 takes the start-up pull-up off its clamp. Under vabp a PMOS header cannot conduct in normal operation (the node sits at 0.15 to 0.47 V), so a second NMOS in series takes that path from 125 to 18 nA. xmabn, M7 and M9 keep their NMOS-only paths, 193 nA together at ff_hot, because headers there would sit inside the class-AB loop or in series with the bias replicas, and the buffer stays at 0.29 uA against its 1 uA.

## Cases kept as records

held-off-startup.txt: with the su clamp MC3 on enp (the start-up branch held off while the buffer is enabled), the wake bench still passes at tt (3.2 us) and ff_hot (1.0 us), where leakage and enb's edge on MH1 restart the reference, and fails only at ss_cold. The planted wake fault is therefore the nb1 clamp on the wrong phase, which fails at every corner.

vabp-unclamped.txt: with the vabp clamp's drain left unconnected, vabp settles two diode drops under vdd, and the class-AB PMOS conducts between the gp and gn clamps. The supply current with en low rises to 0.31 uA at tt and 0.78 uA at ff_hot (7 nA at ss_cold), under the 1 uA limit, so it is not used as a planted fault.
