# Review table

The design review of the plan raised ten findings, R1 to R10 (the record is doc/design_review.rst). This table names the test or run that covers each one and says whether it is done. Runs are at the three corners unless named.

| # | Finding | Covered by | Done |
|---|---|---|---|
| R1 | Fold sources smaller than both tails | summing sizes (fold sources 21 units against two 8-unit tails); the slew bench prints ab_min_pct and the fold nodes' excursions, run 2026-12-25-first-cut | yes |
| R2 | Class-AB voltage window between ss_cold and ff_hot | the headroom sweep of Vds - Vdsat of every stacked device at the four headroom cases, and openloop and follower_dc at ff_hot | no, with the corners: the DC gain at ff_hot is 60 dB (docs/design-notes.md) |
| R3 | Offset sigma ignores the fold's current gain | offset_mc, 30 samples, at 0.2 V and VDD - 0.2 V (1.22 and 1.49 mV, run 2026-12-25-first-cut); offset_mc with mismatch in one block at a time, recorded in runs/ | partly: the split by block comes with the corners |
| R4 | Phase margin at ff_hot at the overlap centre | loop bench on a 50 mV input grid at every corner (worst 59.6 deg at ff_hot, run 2026-12-25-first-cut); nulling resistors remove the RHP zero | yes |
| R5 | Stability row used a large-signal step | step bench, 10 mV steps of both polarities at three levels; slew in its own bench | yes; the half-Cc fault that must fail stability comes with the model |
| R6 | Start-up bench passes a dead buffer | startup bench with three cases, input at 0.3 V, reference against a separate operating point, start-up branch current; faults startup_gate_on_nb1 and open_reference_resistor | yes |
| R7 | Model with one gm, fitted from the bench it is judged by | the model bench and a fit test on a synthetic response whose gm doubles | no, with the model |
| R8 | THD budget omitted the dynamic part | thd at every corner (worst -66.2 dB at ff_hot, run 2026-12-25-first-cut); the model's THD recorded beside it | partly: the model's THD comes with the model |
| R9 | Range-end current and gain term understated | follower_dc prints out - in at both ends and at VDD/2; loop prints the low-frequency loop gain at both ends | yes for the benches; the 66 dB range-end budget is not met yet (57 dB at 0.1 V, tt) |
| R10 | Long-L pairs hide a transit pole | pair lengths 2 um (NMOS) and 1.4 um (PMOS); the loop bench once with psp103_nqs.osdi on the pairs, recorded | no, with the corners |
