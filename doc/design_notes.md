# Design notes

Each entry is a failure met while designing or drawing the buffer, with its cause and the fix, in the order they were met. Figures are from schematic simulations at tt unless a corner or the extracted layout is named. Figures that describe a state before its fix come from sizing runs that were not recorded. Every other figure names its run in runs/: run 2026-12-25-first-cut for the first cut, run 2026-12-25-corners for the corners on the schematic. Operating-point details (node voltages, Vds against Vdsat, branch currents and their shares) of the first cut come from unrecorded sizing runs of the same netlists.

## Wide PMOS fingers carry almost no current

A 120 um PMOS output device drawn as one finger carried 0.12 uA where twelve 10 um fingers carried 110 uA at the same bias. The kit's PSP card leaves its valid range above about 15 um a finger, and a single 20 um PMOS already carries less than a 15 um one. Every device now has fingers of 10 um or less.

## NMOS mirrors miss their ratio across finger widths

A 1 um NMOS carried 2.7 uA/um and a 10 um one 4.6 uA/um at the same gate voltage, a strong narrow-width effect. Mirrors built from unequal fingers were off by tens of percent. Every mirror or replica now repeats its reference's finger width and L, with the ratio set by the finger count. The bias units are NMOS 4u/2u and PMOS 8u/2u fingers.

## Sinks and cascodes in triode at mid-supply

In the first sizing the NMOS sinks ran at gm/Id 5 and needed 0.27 V, while gn sits only one output Vgs (0.35 V) above ground. The sinks and the NMOS cascodes were both in triode and the open-loop gain was 73 dB. The sinks moved to moderate inversion (gm/Id 12, 32u/4u) and the cascodes to weak inversion (32u/2u), which fit the pair under gn and raised the gain to 78 dB.

## Low NMOS intrinsic gain

The kit's NMOS reaches a gm/gds of only 20 to 40 at L = 1 to 4 um and 0.15 to 0.3 V of Vds, against 100 to 300 for PMOS. The NMOS side of the summing stage sets the first stage's output resistance, so its cascodes are 2 um long and its sinks 4 um. The output NMOS is 0.8 um long for the same reason.

## Phase margin fell to 50 degrees with the larger sinks

The 128 um2 sinks put about 1.8 pF on the mirror gate lb, and the mirror pole near 30 MHz took the worst phase margin from 59 to 51 degrees. The nulling resistors were raised from 1.3 kohm to 6.2 kohm (rppd 1u x 24u), which moves the Miller zero into the left half-plane near 21 MHz. The worst phase margin over the input range rose to 66 degrees at tt.

## Translinear stack short of headroom at ss_cold

At ss, 1.14 V and 0 C the PMOS stack's second device had its bulk on vdd, so its threshold rose by about 70 mV and vabp fell to 86 mV. That put the stack's current sink in triode. The bulks of xmsp2, xmabp and xmrp now sit on their own sources in their own wells, which leaves the sink 0.15 V against 0.12 V of Vdsat. That is still under the plan's margin of 4 UT.

## Start-up pull-up drew 6.5% of the reference

The first start-up branch kept su high with an always-on PMOS of 0.15u x 40u, which drew 140 nA at tt. The pull-up is now a stack of two such devices whose lower gate is nb1, so it pinches off once the reference runs. The whole start-up branch draws under 0.55% of the reference at every corner.

## uic does not hold the forced zero-current state

With `.ic` and `uic`, the nodes of the kit's OSDI transistors jumped within 0.1 ns (pb from 1.2 V to 0.06 V), so the forced state was never simulated. The startup bench now uses `.ic` without `uic`. The nodes are then held through the operating point and released at t = 0.

## The reference starts without its start-up branch in simulation

With the start-up device's gate tied to vss, the reference still started from the held zero state within 10 us at tt, because the beta multiplier's loop gain at zero current is K = 8 in weak inversion and the model's leakage seeds it. A bench that only timed the output could therefore not show a start-up slip. The startup bench also requires the start-up branch to carry under 1% of the reference current and the reference resistor to sit within 2% of its value from a separate operating point. With the gate on nb1 the branch carries 26% of the reference and the bench reads 60 us at every corner.

## DC gain of 60 dB at ff_hot (fixed by the next entry)

At ff, 70 C the cascodes that drive gp and gn (xmpc2, xmnc2) leave saturation even at rest, by 60 and 90 mV. gn falls to 0.32 V, under the 0.39 V that the sink and cascode need, and vbnc rises to 0.55 V. The cascode gate voltages come from plain long-L diodes in bias, not from replicas of the devices they stack on, so they do not track the gate floors. Raising the output devices' Vgs by 0.2 V would cost the gm that the second pole needs. The fix is replica-based cascode bias and more gate floor, described in the next entry.

## Cascode gates rose while the thresholds fell

At ff, 70 C the cascodes that drive gp and gn sat 57 and 92 mV under Vdsat at rest and the DC gain was 60 dB. Their gates came from a 0.5u/6u and a 1u/5u diode, which follow neither the 4u and 5u cascode fingers nor the sinks and sources below them, so vbnc rose from 0.52 V at tt to 0.55 V at ff_hot. Each cascode gate now comes from a stack in bias: a replica of the cascode (its own finger at its own current per finger, diode-connected) over a chain of the fingers it stacks on, four 4u/4u sink fingers or three 8u/2u source fingers in series, with their gates on the cascode gate. The chain runs in triode and sets the Vds of the sinks and the fold sources. The first try used one replica finger at three times the cascodes' current per finger, which lifted vbnc by 8 mV and pulled vbpc 20 mV low, so the replicas now have three fingers. The DC gain is 75.6 dB at ff, 1.14 V, 70 C and 77.2 dB at ff_hot (run 2026-12-25-corners, schematic). Here and below, figures of tries that were dropped come from sizing runs of the same netlist that are not recorded.

## The mirror gate holds two saturation voltages only just at ff 70 C

The mirror input lb is the sinks' own Vgs, and it must hold the sink's Vdsat and the cascode's. At ff, 70 C a 4 um long NMOS has only about 0.15 V between Vgs and Vdsat at 2 uA/um, the weak-inversion cascode above it needs 0.13 V, and gn, the output NMOS Vgs, is no higher than lb. The sinks and the NMOS cascodes therefore share under 1 UT at rest at ff 70 C, and a longer, shorter or denser sink does not change that, because the gap between Vgs and Vdsat grows only as fast as Vdsat itself. Raising gn further would take the class-AB pair out of saturation at ss, 1.14 V, 0 C. The sinks now run at Vgs 0.42 V, equal to gn at tt, so the left branch copies the right and lt - lb equals gp - gn; with the sinks 80 mV under gn, xmrn had sat 3 UT in triode. The headroom record (`make headroom`) lists every margin.

## The sinks' Vds moves with temperature more than the window does

The triode chain's drop follows its current over the mobility, so the sinks' Vds runs from 0.185 V at ss_cold to 0.30 V at ff_hot, while the point that best shares the window between sink and cascode stays near 0.26 V at every corner. The sinks keep 0 to 0.3 UT at ss_cold with the cascodes 6 UT clear, and at ff 70 C the cascodes lose 0.5 to 0.8 UT. A three-finger chain moves the loss onto the sinks and costs 1 dB of gain and 0.1 MHz of UGF, so the four-finger chain stays. A chain whose drop holds still over temperature is open.

## NMOS current sources follow their drain voltage

An NMOS bias unit (4u/2u, 1.2 uA) carries 38% more current at 0.5 V than at 0.1 V of Vds, and a 4u/4u unit still 28% more. The p stack's sink xmspi sees 0.15 V at ss, 1.14 V, 0 C and 0.46 V at ff, 1.32 V, 70 C, so the p stack's current spreads further than the reference current. The output rest current is 55, 86 and 137 uA at ss_cold, tt and ff_hot (0.64 to 1.60 of tt), against 0.78 to 1.36 for the reference current itself, and the supply current reaches 276 uA at ff_hot. The three attempts at closing it are recorded in run 2026-12-25-corners. Open.

## The low range end set the lowest UGF

With the input at 0.1 V the output NMOS, held in strong inversion for the gn floor, is in triode, the output stage gain near the unity-gain frequency falls to a few, and the Miller integrator loses 3 dB. At ss_cold the UGF at 0.1 V was 0.68 of that at 0.2 V. The PMOS pair alone drives that end, so its tail now has 8 bias units against 6 in the NMOS tail. The lowest UGF is 3.70 MHz at tt and 3.71 MHz at ss_cold, while the overlap UGF at ff_hot is 16.4 MHz (run 2026-12-25-corners, schematic).

## Miller capacitor larger than the generator draws

The phase margin at ff_hot needed about 1.5 pF a side, a 31 to 32 um square of cap_cmim, and the kit's Magic generator stops at 30 um. Each side now has two 22.5 um capacitors in parallel (1.55 pF). One 30 um capacitor a side gave 59 degrees at ff_hot in a sizing run.

## Range-end loop gain short of 66 dB (open)

The loop gain at the range ends is 47.5 and 53.5 dB at ff_hot and 54.6 and 64.5 dB at tt, against the plan's 66 dB (run 2026-12-25-corners, schematic). At 0.1 V the output NMOS is in triode because the gn floor keeps it in strong inversion, and at VDD - 0.1 V the NMOS cascode xmnc2 sits 1.4 UT under Vdsat at ff 70 C, where the output NMOS is at its class-AB minimum and gn at its lowest. Wider output NMOS fingers lower gn and take the gain down to 40 dB, and 29% more output current adds 1 dB. The cost is small: the whole systematic offset shift is at most 0.22 mV at every corner, supply and temperature, against 3 mV. The attempts are recorded in run 2026-12-25-corners.

## Magic refuses contacts that partly overlap between cells

The NMOS tail of inpairs first shared its guard ring with the pair row above it, and Magic refused the overlapping ring contacts ("layer can't abut or partially overlap between subcells"). Each row now keeps a ring of its own, 1 um from the next. The same rule is why the kit's generator instances of a row overlap their rings exactly, ring on ring, and never by part of a contact.

## Risers too close to neighbouring vias

A tp riser at the centre of the PMOS tail came within 0.16 um of the pair's innermost source vias (M3.b), and in classab the gp riser's via pad landed on the last source stripe of mabn, which shorted gp to gn in LVS. The tail riser was dropped, since the others carry the current, and the classab risers now keep 0.6 um from every column they cross.

## Half-grid label positions

Magic reports a point label as a box one grid unit wide, so label centres taken from it were 5 nm off the grid and left 5 nm slivers of Metal1 that DRC flagged. Positions now come from the box's lower-left corner, and placements are rounded to 10 nm.

## Notches between stacked via pads

Stacked via2 pads at 0.6 um pitch left a 0.2 um Metal2 notch (M2.b), and gate vias from the rows above and below a shared Metal3 line landed 0.56 um apart (M3.b). The pads now sit at 0.7 um pitch, and the diode-connected replicas in classab join their gate bars to their drains on Metal1.

## EXTBlock missing on rppd

Magic writes the kit's rppd without its EXTBlock layer, which the kit's own resistor cell draws over the heads. layout/extblock.py adds EXTBlock over each rppd body and its poly heads, 0.18 um beyond them, to every GDS that `make layout` writes.

## Offset sigma read higher on the extraction at 30 samples

offset_mc read 1.58 and 2.13 mV on the extracted blocks against 1.09 and 1.53 mV on the schematic, 30 samples each (run 2026-12-25-extracted). This was first put down to each extracted finger drawing its own mismatch, which is wrong. The kit scales each draw by 1/sqrt(m W L) of the device as it is instantiated, so the fingers of a split device average back to the sigma of the whole device, and both views sample one distribution with different draws. A 30-sample sigma has a relative spread of about 13%. At 100 samples the views give 1.29 and 1.79 mV on the schematic and 1.45 and 1.89 mV extracted (run 2026-12-25-sigma), within the 10% spread of two such estimates. The summing stage's sinks (16u/4u, 64 um2 each) carry most of it at VDD - 0.2 V (1.84 mV of the schematic's 30-sample shares in run 2026-12-25-schematic-records), over the plan's 1.3 mV share, because they were kept small for the mirror pole. Both rows hold against 2.5 mV.

## Matching compromises in the drawn core

Every generator instance draws its own guard ring, so the end dummies of each pair row sit about 1.4 um from the pair's outer finger rather than at the 0.38 um finger gap. The same gap lies between every pair of neighbouring units, so each unit still sees the same surroundings. The port order of the joining nets (nd1, nd2, pd1, pd2 side by side) leaves nd2 between two Metal4 neighbours and nd1 beside one, so the drain nets differ by 1.7% in inpairs (13.0 and 13.2 fF) and by 3 to 4% in summing, where the nd straps sit 0.8 um apart in height. Across the whole fold nodes (about 65 and 47 fF) the difference is under 2 fF. The fold sources in summing are interdigitated over 18 drain columns, 9 for each device, so their centroids differ by a ninth of a column (about 0.5 um). A ring-free drawing with one ring painted around each row would close the dummy gap; it was left for a later layout pass.

## An oscillating follower read as unmeasured

The first build of the half-Miller fault left one Miller path open (see the bottom-plate entry below), and the follower oscillated at ff_hot. The mean of the step window's last fifth then fell on the wrong side of the step, so measure.step stopped with "the output moved against the input step" and the stability row read as not measured rather than failed. An output whose last fifth still spans more than half the step is now taken by its widest excursion from the input's new level, which read 60 to 1460% on that run. An output that settles on the wrong side still stops the measurement. With the fault drawn as intended the follower rings without oscillating (26 to 41% overshoot).

## The lumped model missed the first stage's own poles

The first model fed the pairs' current straight into one node with R1 and C1. Its follower UGF was 35 to 46% high at VDD/2 at every corner, although it was within 10% at the range ends. Where both pairs conduct the crossing lies near the nulling zero (about 11 MHz at tt), and there the transistors' first stage has already lost about 24 degrees to the mirror pole at lb and the fold nodes. The model now passes a share of the pairs' current through a mirror pole and all of it through a fold-node pole, each fitted against common mode from the summing side's short-circuit current into gp and gn (block_classab, 1 Hz to 100 MHz). Run 2026-12-25-model.

## block_inpairs reads the pairs' gm low

block_inpairs takes gm at 1 Hz with gp and gn free to swing, so the fold nodes move and the pairs' own output conductance takes part of the signal current. Against the first stage's short-circuit transconductance at the gates the reading is 12% low at VDD - 0.1 V at tt and 25% low at 0.1 V at ff_hot, which left the model 5.6 to 8.7% off. The fit keeps block_inpairs' logistics for the shape of each pair's turn-off and scales their sum to the short-circuit value at each level. Run 2026-12-25-model.

## Slew at ss_cold rests on the NMOS tail alone (open, stretch)

The slower full-range edge rises at about 4 V/us while both pairs conduct and at 2 V/us above 0.7 V, where the follower's own output turns the PMOS pair's tail off and the 7.0 uA NMOS tail alone charges 3.1 pF. With one pair driving, the slew over the unity-gain frequency is fixed by the pair's Id/gm, so a larger tail returns the slew only at the cost of phase margin, and a larger Cc gives it back. A larger NMOS tail (9 units) reached 4.24 V/us on the schematic but left 55.7 degrees at ff_hot. The three attempts are in run 2026-12-25-slew, and the row stays a stretch miss at 3.26 V/us.

## Bottom-plate tab left behind by smaller capacitors

The first build of the half-Miller fault drew the capacitors at 15.91 um but left the cz1 tab at its old height, under the lower row of plates. The extraction then showed rz1 on one net and both cc1 plates on another, so the fault opened one Miller path rather than halving it. layout/classab.tcl now stretches each tab vertically until it lands at least 1 um inside its row's bottom plate. At the drawn size the tabs already do, and the GDS is unchanged (KLayout LayoutDiff). With the fault the core passes LVS against the halved schematic.

## The pb clamp fed the reference's wide device

With pb clamped to vdd and nb1 to vss, M2 (64u/2u) was the only off device between vdd and the reference resistor, and it leaked 0.30 uA at ff_hot and 22 nA at tt. That alone is the bias cell's whole power-down share at ff_hot. M2's drain now reaches pb through MH1, a 16u/0.5u PMOS gated by enb with its bulk on pb, so the path ends at an off PMOS and leaks 2.0 nA at ff_hot. With en high MH1 drops 1.9 to 2.3 mV, which lowers iref by at most 0.08%. Its bulk sits on pb, because at ss_cold pb is only 0.69 V and body effect would raise the drop from 2.3 to 3.4 mV with the bulk on vdd. Run 2026-12-25-power-down, schematic.

## The start-up pull-up ran into its own clamp

The su clamp holds MS1 off in power-down, but with nb1 clamped low MS2 conducts, and the pull-up then fed 9.9 nA at tt and 24 nA at ff_hot from vdd into the clamp. MH2, a 0.5u/1u PMOS on enb, now heads the pull-up and leaves 0.06 nA at ff_hot. With en high it adds nothing measurable, and the pull-up still carries 0.44% of the reference at ff_hot. Run 2026-12-25-power-down, schematic.

## Clamp gates leak through the oxide

With the first clamps (NMOS 0.5u/2u) and the first inverters, MI1P carried 24 nA at ff_hot with en low, of which the off MI1N passed only 4 nA. The rest was gate current. At ff, 70 C with 1.32 V on the gate, the kit's PSP card gives about 5 nA for each um2 of an on NMOS gate, and the NMOS clamps and MI2N sit on enb, which is high in power-down. The NMOS clamps are now 0.3u/1u, and the gate current falls to 9.8 nA at ff_hot. Classab's NMOS clamps on enb draw the same current for each um2 through MI1P. Run 2026-12-25-power-down, schematic.

## Enable threshold under VDD/2

The first inverters (PMOS 1u/0.5u over NMOS 0.5u/0.5u) switched at 0.52 V at tt and 0.51 V at ss_cold, 80 and 60 mV under VDD/2, so a slow en edge released the clamps early in its ramp. A PMOS of 3u/1u over an NMOS of 0.5u/1u puts the threshold at 0.59, 0.55 and 0.66 V at tt, ss_cold and ff_hot (VDD/2 is 0.60, 0.57 and 0.66 V). The phases still settle within 16 ns with 0.4 pF of classab's clamp gates on each. Run 2026-12-25-power-down, schematic.

## The p-stack sink leaked through the vabp clamp

The first set of power-down clamps held vabp at vdd, and xmspi, whose gate had gone to vss with the bias, was then the only off device between that clamp and vss. It leaked 125 nA at ff_hot, half of the 260 nA that inpairs, summing and classab drew together. A PMOS header cannot end this path, because the node sits at 0.15 to 0.47 V in normal operation, where a PMOS with its gate at 0 V does not conduct. xmcut_spi, an NMOS driven by enp, now sits in series between vabp and xmspi. Two off NMOS in series leak 18 nA at ff_hot, and the three blocks draw 153 nA in all. At 3u/0.8u the switch drops 4 mV at ss_cold, so xmspi keeps 41.7 mV over Vdsat against 45.4 mV before (run 2026-12-25-classab-clamps). A 2u/0.5u switch leaked less, but the via on its gate bar would have sat 0.19 um from the metal2 of its two rising columns, against the 0.21 um that the rules ask for.

## One NMOS on gn leaks into the first stage

An off 1u/1u NMOS from gn to vss passes 4.5 nA at ff_hot with en high, and 1 nA into gn moves the input by about 10 uV. The gn clamp is now two such NMOS in series, and xmlift_gn holds their middle node at vdd while en is high. The upper device then has its gate 0.42 V below its source, and 9 pA reaches gn. The gp clamp is a single 1u/2u PMOS, which passes 52 pA (run 2026-12-25-classab-clamps).

## The class-AB NMOS between the gp and gn clamps has no header

With gp at vdd and gn at vss, xmabn leaks 93 nA at ff_hot, its gate and source both at vss. A header would have to sit in series with its drain, inside the class-AB loop, where gp is near 0.65 V at ss_cold. A PMOS gated at 0 V would there need a W/L near 100 to pass 13 uA with 10 mV of drop, and its gate would add about 0.5 pF to gp (a hand estimate, not simulated). The path is left as it is, since the three blocks stay at 153 nA against their 0.4 uA budget at ff_hot.

## A leakage operating point that was not one

With abstol at 1e-15 the operating point of the power-down deck failed with out at VDD - 0.1 V, and ngspice fell back to its transient operating point. The state it returned was not a DC solution: lt sat at 262 mV against 3.7 mV, and 24 nA into vabp had no path out. With the default abstol of 1 pA the operating point converges at every corner, and each recorded run states that no fallback occurred.

## Out leakage at ff_hot over its aim (open)

With en low and out held at VDD - 0.1 V at ff_hot, 126 nA flows into out, against an aim of 0.1 uA and a limit of 1 uA. The output NMOS leaks 105 nA of it, and the NMOS input device on inn draws 33 nA of gate tunnelling current, less 12 nA from the output PMOS. The output NMOS keeps its 0.8 um length for the gain and the gn floor, and the gate current flows with en high as well (run 2026-12-25-classab-clamps).

## A start-up branch held off still wakes at tt and ff_hot

The first wake fault held the su clamp MC3 on while the buffer was enabled, so the start-up branch could never fire after en rose. The wake bench still passed at tt (3.2 us) and ff_hot (1.0 us), and failed only at ss_cold, where the reference stayed off along the 10 us en ramp. When enb falls it couples through MH1's gate into pb, and leakage then restarts the beta multiplier, whose loop gain at zero current is about K = 8. The bench's criteria are right (the reference within 2% and su low), but this slip is only visible where leakage is weak. The planted wake fault is now the nb1 clamp on enp, the wrong phase, which holds the reference down while en is high and fails at every corner. Run 2026-12-25-power-down (held-off-startup.txt), schematic.

## An unclamped vabp stays under the sleep limit

A power-down fault that left the vabp clamp unconnected was meant to show hazard 2, the class-AB PMOS conducting from the gp clamp to the gn clamp. vabp then settles two diode drops under vdd on the p stack's leakage, and the supply current with en low reads 0.31 uA at tt, 0.78 uA at ff_hot and 7 nA at ss_cold, all under the 1 uA limit, so the fault would not be caught. The clamp still takes 0.49 uA off the ff_hot figure. The planted power-down fault is the start-up branch left out of power-down instead, which draws 18 to 32 uA. Run 2026-12-25-power-down (vabp-unclamped.txt), extracted classab.

## Wake bench limited to 10 ns steps

The first wake deck ran `tran 10n` over windows up to 131 us, and ngspice takes the output step as its largest time step, so each corner took 3 minutes on the extracted core, most of it during the 100 us sleep. A 50 ns ceiling (`tran 10n 131u 0 50n`) cut it to about 1 minute and moved the fastest and the slowest case at tt by 5 and 14 ns.

## Netlisting stopped on the enable pins' direction

The first bias symbol gave en the direction in and enb and enp the direction out, while the schematic's port pins are inout like every other. xschem then wrote a complete netlist but exited with status 10, so `make netlist` deleted it and stopped without a message. The three pins are now inout in the symbol, as the other ports are.

## A start-up device on the wrong gate net passed a bench that read su alone

Once bias was drawn, the startup bench could no longer probe the start-up device's current, and the first net-only version judged the branch off when su was under 50 mV. With the planted slip (MS1's gate on nb1) su stays low while MS1 steals 222 nA from pb at tt, yet the reference resistor's voltage matched its running value to 0.01%, because that value comes from an operating point of the same faulty circuit. The bench now also holds kit copies of M2 and M3 at their nets' voltages (nb1, nr, m2d and pb) and reads what pb carries beyond M2's current, which is the start-up branch's. The fault reads 83, 222 and 533 nA at ss_cold, tt and ff_hot against a 1% limit of 18 to 34 nA, and the healthy buffer 0.23 nA at tt. Runs 2026-12-25-macro and 2026-12-25-bias-layout, extracted bias.

## The kit's MOS generator at w 0.15 um breaks Metal1 spacing

MS2 and MS4 (0.15u x 40u) came out of the generator with their gate bars 0.12 um from the column pads, under the 0.18 um Metal1 space (M1.b), because the generator adds only 0.01 um to the gate-to-poly-contact distance below w 0.16 um. `gate_to_polycont 0.34` moves the bars out to 0.23 um. The column pads of these two devices and of the 0.3 um clamps were also under the 0.09 um2 Metal1 area (M1.d), so bias.tcl paints a larger pad over each. Run 2026-12-25-bias-layout.

## The header MH1 cannot take Metal2 gate bars

With the generator's Metal2 gate bars, as classab uses on its 0.35 um output devices, MH1 (l 0.5 um) had its bar 0.15 um from the column stripes (M2.b). MH1 keeps Metal1 bars and takes one via1 on the top bar between its first two columns, with a 0.2 um Metal2 pad. Run 2026-12-25-bias-layout.

## Four rppd segments in one instance broke the EXTBlock space

R1 was first one rppd instance of four segments 0.48 um apart. Magic's DRC was clean, but the kit's deck failed EXTB.b, because layout/extblock.py covers each segment 0.18 um beyond its body and heads and leaves 0.12 um between neighbours. The segments are now four instances 2.12 um apart with their guard rings overlapped into one, which leaves 0.76 um of EXTBlock space. The schematic carries the same four segments (R1a to R1d, 34.8 um each), whose value is within 0.01% of the single 140 um resistor. Run 2026-12-25-bias-layout.

## Ring contacts of devices of unequal width overlapped

Where two devices of a bias row share a ring side and differ in width, their ring sides differ in length, and Magic cannot resolve contacts of two cells that overlap in part. The shorter ring's shared side is drawn without contacts, so that only the taller ring's contacts lie there. Run 2026-12-25-bias-layout.

## A Tcl error in the layout script left make running

Magic exits with status 0 after a Tcl error in its script, so a mistake in a drawing proc left a partial GDS and a passing make. layout/build.tcl catches an error in each cell's drawing proc and exits 1. Run 2026-12-25-bias-layout (layout-fail-control.txt).

## Wire loads refused by LVS

The first LVS of rropamp and tolrailbuffer against spice/rropamp.spice failed, because signoff counts the joining wires' cparasitic loads as ideal elements that cannot be drawn. The loads belong in simulation only, so `make netlist` copies the levels above the leaves into build/spice without their cparasitic lines, and the macro configuration compares those. Run 2026-12-25-macro.

## Nulling zero inside the loop bandwidth slowed small steps

With 9.4 kohm nulling resistors each Miller path had its zero at 1/(2 pi Cc (Rz - 1/gm_out)), about 12 MHz, while the follower crossed over at 11.9 MHz at VDD/2. The closed loop then had a real pole at 7.9 MHz carrying about half of a small step with a 20 ns time constant, under a pair near 24 MHz with a damping of 0.5 whose overshoot landed on the slow rise, so a 10 mV step reached 98.5% at 30 ns, fell back to 94% at 50 ns and took 195 ns to settle to 0.01%. Shorter resistors (28 um, 7.3 kohm) move the zero to about 16 MHz and cut that time to 166 ns at tt for 2 deg of phase margin at ff_hot. Runs 2026-12-25-settling and 2026-12-25-adc-driver, extracted.

## Bias lines carry the last microvolts at 0.2 V (open)

At 0.2 V the NMOS tail has 26 mV across it and runs in triode, so its gate-drain capacitance couples the tail node's 5 mV step into vbn, and bias turns that into a vbp disturbance through M7. vbp recovers through its diode M8 with a time constant of about 115 ns, and out follows it with 0.13 to 0.19 of its move, which holds the 0.01% time of a 10 mV step at 318 ns at tt with either nulling resistor. Holding inpairs' vbn pin or summing's vbp pin still in a copy of the netlist cut it to 253 and 243 ns. It is left as it is, because the step at VDD - 0.2 V, set by the single pair's bandwidth, takes 315 ns at tt. Run 2026-12-25-settling.

## ngspice's pole-zero analysis gives nothing usable on the follower

`pz` on the extracted follower returned 1885 poles, among them dozens of copies of one pair and several in the right half-plane of a circuit that settles, so it could not locate the doublet. The closed-loop poles and zeros come from a rational fit of the AC response instead (runs/2026-12-25-settling/doublet.py), raised in order until the fitted poles under 60 MHz stop moving. Run 2026-12-25-settling.

## The settling window took in the next ramp

The first settle runs stopped at tt with "not settled to 0.1 %" on a 10 mV step that had settled to 0.1 uV. measure.settle ended each step's window where the input had left its level by 1.25 mV, which the ramp to the next level covers in 3 ns, so the stretch that gives the final value held up to 1.2 mV of the ramp. The window now ends where the input has moved by a thousandth of the smallest step, and tests/test_settle.py keeps a step followed by a ramp as a case. Run 2026-12-25-adc-driver.

## The second sample never opened its switch

The first track deck held the sampling switch closed to the end of the run, so measure.track found no opening edge for the sample at VDD - 0.1 V and stopped. The switch clock now falls at 18 us and the run goes on for another 100 ns. Run 2026-12-25-adc-driver.

## The sampling switch is weakest at mid-supply at ss_cold

The bench's transmission gate (NMOS 20u/0.13u, PMOS 40u/0.13u) has 37 to 57 ohm at the range ends at tt but 901 ohm at VDD/2 at ss_cold, where both devices see only 0.57 V of gate drive at 0 C. With 2.2 pF that is a 2 ns time constant, well inside the buffer's own recovery, so the size was kept. A converter with a tighter track budget at low supply would need a bootstrapped switch. Run 2026-12-25-adc-driver.

## Every antenna rule value logged as missing

The first hand run of the kit's antenna deck passed sg13g2_tech_default.json as both rule-value files, and the deck then logged each rule value as missing, because it treats the technology file as empty when the two paths are equal. measure/antenna.py passes sg13g2_tech_mod.json as the technology file, as the kit's run_drc.py does. The deck merges the two files so that the default file's values win, although its log calls that file a fallback; both hold the same antenna limits today, and the tests read their limits from the default file. Run 2026-12-25-antenna.

## The model's fit took a second operating point of block_summing

In the model view at ss, 70 C and 1.32 V, the follower missed by 146 mV at VDD - 0.1 V. At the 1.15 V level of block_summing the operating point had settled in a second state of the bench's DC loop, with gp at 87 mV, gn at 72 mV and out 167 mV from inp, and the fit took its 4.5 kohm output resistance without complaint (worst curve residual 1595%). The three block benches now give the operating point a hint near the running levels (`.nodeset` on gp and gn), which leaves every figure at ff_hot unchanged to the printed digit, and stop with an error wherever out ends more than 10 mV from inp, so a wrong state never reaches the fit. records/tolrailbuffer-model.toml also runs bias extracted now, as the sign-off does. Run 2026-12-25-macro-views.

## Chopped variant

### Minimum-length input switches are the weakest at mid-supply

At ss, 1.14 V and 0 C a 1u/0.13u NMOS with its source at 0.57 V measured 58 kohm, against 12.6 kohm at L 0.25u and 10.7 kohm at L 0.35u, because the short device's threshold, raised further by the body effect, leaves it almost off at mid-supply. chopin's NMOS is therefore 0.25u long, which gives the most conductance per unit of gate current, and its PMOS 0.18u for the same reason at VDD - 0.2 V. The sizing sweep of single devices was not kept. Run 2026-12-25-chop-switches.

### Dummies double the input switch's gate current

With half-size dummies on both sides, a 4u/0.25u NMOS switch and a 24u/0.13u PMOS drew 4.2 nA out of the in pin at 0.2 V at ff_hot against the 5 nA of chop_iin, 3.15 nA of it in the on NMOS and the two NMOS dummies that are on with it. The NMOS went to 3.5u and the PMOS to 18u/0.18u, which keeps the conductance with less gate current (3.60 nA, 1.80 kohm at ss_cold). Dummies on one side only would have given 3.2 nA but about 60% more charge a period. Run 2026-12-25-chop-switches.

### Fold switch drop over 3 mV when slow and hot

A 30u/0.13u PMOS fold switch dropped 3.11 mV at ss, 1.14 V and 70 C, where the mobility falls while the cascode current rises to 25.8 uA. The PMOS fold switches are 40u and the NMOS 20u, which leaves at most 2.33 mV in any case run. Run 2026-12-25-chop-switches.

### Fold nodes dipped 99 mV at each edge

Without dummies in chopfold, nd1 fell by 99 mV at tt when a PMOS switch turned on, because its gate edge couples straight onto the fold node and the opposite edge of the switch turning off comes an overlap later. Shorter overlaps changed nothing. Half-size dummies on the complementary lines, on both sides of every fold switch, cancel each edge as it happens, and the swing fell to about 20 mV. Run 2026-12-25-chop-switches.

### Held switch copies disturbed through a shared output node

The first charge bench of chopin fed the held copies' inn from the same stand-in output as the clocked copy, whose edges then reached the held copies' in pins through the pairs' gate capacitance as 0.45 nA of false current. Each copy now has its own stand-in. Run 2026-12-25-chop-switches.

### Phase generator symbol pins stopped the netlister

The first chopclk.sym gave its pins dir=in and dir=out while the schematic uses iopin for every port, and xschem wrote the netlist but exited with status 10, so the Makefile's rule deleted it. Every pin is dir=inout, as in the other leaves. Run 2026-12-25-chopclk.

### Dead time too short, then unequal at the two edges

Two plain inverters gave 0.75 ns between the early and late copies of chop. L 2u and a 2u/1.5u MOS capacitor on each slow node gave 5.3 ns, but the falling edge then saw the capacitors in inversion over its whole swing and took 7.5 ns. The capacitors stay as they are, because they rest at Vgs = 0 in sleep and draw no gate current, and the slow stages' drive was made unequal instead (5.12 and 5.04 ns at tt). Run 2026-12-25-chopclk.

### Phase generator leakage at ff_hot

The first chopclk drew 50 nA asleep at ff_hot. PMOS at L 0.13u leaked 2.2 nA per um, and the on slow-stage NMOS drew 4.5 nA of gate current. L 0.2u on the PMOS and a 0.15u/0.3u slow NMOS give 24 nA. The longer PMOS then moved the true and complement lines 53 to 63 ps apart, which the splitter's transmission gate, widened to 2u, brought back to 9 to 38 ps. Run 2026-12-25-chopclk.

### Crossing times and pin charge read from coarse data

Crossings near 11 us printed as 1.100147e-05 came out in 10 ps steps, so the phase generator's bench measures each crossing as an interval from the chop pin's own crossing. ngspice's integral of the sampled chop pin current gave 17 fC an edge with a 20 ns maximum step and 9.3 fC with 0.5 ns, so the bench integrates the current on a capacitor through a current-controlled source instead. Run 2026-12-25-chopclk.

### The chopped transient took six minutes a corner

The chop bench's first form ran seven chop periods with a 10 ns print step, which ngspice also takes as the maximum step, so each level needed at least 7,100 points of 437 PSP devices and took 108 s. Every period gave the same chopped mean to 0.003 uV, because the run starts from the operating point in phase A, which is the state that the first edge finds in steady chopping. The bench measures the first two periods with a 50 ns step, 21 us a level, and the mismatch bench the first period. Runs 2026-12-25-chop-integration and 2026-12-25-chop-records.

### Noise of elements that cannot make any

The noise estimate first stopped on a MIM capacitor of classab, whose model carries a noisy series resistance, and then on a PMOS dummy of the extracted inpairs with all four terminals on its tail node, whose total read exactly zero at some frequencies. measure/chopnoise.py judges the kit's MIM capacitors by their terminals like its resistors, and leaves out MOS devices whose drain and source are one net and elements that are zero at every frequency, with a note. Run 2026-12-25-chop-integration.

### Unchopped mismatch outside the choppers (open)

The chopped mean's sigma is 61 and 70 uV at 0.2 V and VDD - 0.2 V (30 samples, extracted) against 30 uV. What lies between the choppers gives only 4 to 5 uV. The rest is the mismatch of the summing cascodes and the class-AB floating stacks, which the choppers do not swap. A cascode's threshold error moves the drain of the sink or fold source it stands on, and with 5 and 22 mV of Vds - Vdsat those devices turn it into a current error at baseband. On the schematic, four times the area on the cascodes and on the stacks brings all three mismatch rows within their limits, but those cells are shared with the continuous buffer and drawn, and the larger cascodes alone would take the macro well past its area budget. Run 2026-12-25-chop-mismatch.

### The 20 kHz record read before the run began

The first chop run at 20 kHz stopped in measure.chop, because the first edge at 0.5 us left no room for the held level before it (a tenth of the 25 us half period). The 20 kHz copy starts its clock at 5 us. Run 2026-12-25-chop-records.
