# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from schematic simulations at tt unless a corner is named. Those that describe the state before a fix come from sizing runs of the first-cut netlist that were not recorded. Gains, margins and start-up times of the circuit as it is now come from run 2026-12-25-first-cut in runs/. Operating-point details (node voltages, Vds against Vdsat, branch currents and their shares) come from unrecorded sizing runs of the same netlists.

## Wide PMOS fingers carry almost no current

A 120 um PMOS output device drawn as one finger carried 0.12 uA where twelve 10 um fingers carried 110 uA at the same bias. The kit's PSP card leaves its valid range above about 15 um a finger, and a single 20 um PMOS already carries less than a 15 um one. Every device now has fingers of 10 um or less.

## NMOS mirrors miss their ratio across finger widths

A 1 um NMOS carried 2.7 uA/um and a 10 um one 4.6 uA/um at the same gate voltage, a strong narrow-width effect. Mirrors built from unequal fingers were off by tens of percent. Every mirror or replica now repeats its reference's finger width and L, with the ratio set by the finger count. The bias units are NMOS 2u/2u and PMOS 4u/2u fingers.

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

## DC gain of 60 dB at ff_hot (open)

At ff, 70 C the cascodes that drive gp and gn (xmpc2, xmnc2) leave saturation even at rest, by 60 and 90 mV. gn falls to 0.32 V, under the 0.39 V that the sink and cascode need, and vbnc rises to 0.55 V. The cascode gate voltages come from plain long-L diodes in bias, not from replicas of the devices they stack on, so they do not track the gate floors. Raising the output devices' Vgs by 0.2 V would cost the gm that the second pole needs. The fix is replica-based cascode bias and more gate floor, which belongs to closing the corners. The row stands in signoff/pending.
