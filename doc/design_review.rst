Design review
=============

The plan was reviewed by reading before any design work (R rows), again while
the first cut was built (S rows), and once more on the landed first cut and on
the plan for layout and model (T and L rows). The built buffer and the plan for
power-down and for the whole buffer drawn were reviewed next (U and P rows),
and the plan for the chopped variant last (C rows).
Each row is a failing case that held against the design: its severity, the fix
or the reason for none, the test or run that covers it, and where it stands
now. Runs are folders in runs/; a figure says whether it comes from the
schematic, the extracted layout or the model.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A step at VDD/2 steers both tails into one side; with fold sources no
       larger than both tails the right branch and the idle output device
       starve.
     - high
     - Each fold source carries at least 1.3 times both tails at every corner.
     - fold sources 1.36 to 1.41 times both tails (run 2026-12-25-corners);
       slew bench prints the fold node excursions; class_ab bench prints the
       least class-AB current (--schematic, outside CI)
     - met; the class-AB minimum while slewing is 18 to 31% of rest against
       the plan's 30% (class_ab bench, --schematic, run 2026-12-25-extracted)
   * - R2
     - At ss, 1.14 V, 0 C the output devices and the class-AB drop exceed VDD;
       at ff, 70 C the gate floors are too low for two saturated devices.
     - high
     - Four headroom inequalities, each at its binding corner; class-AB
       minimum at least 30% of rest.
     - headroom record at the four cases (``make headroom``, run
       2026-12-25-corners); openloop and follower_dc at every corner
     - inequalities 1 to 3 hold; 4 holds on the PMOS side, while the NMOS
       cascodes sit 0.5 to 1.4 UT under Vdsat at ff 70 C (see T1)
   * - R3
     - The sinks carry about four times a pair device's current, so their
       mismatch reaches the input multiplied; sizing them for it lowers the
       mirror pole.
     - high
     - Offset sigma split by block; sources and sinks in strong or moderate
       inversion with long L; mirror pole at least 3.5 times the UGF.
     - offset_mc, 30 samples; offset_mc with one block's mismatch at a time
       (``make mismatch``, run 2026-12-25-schematic-records)
     - rows met (1.58 and 2.13 mV extracted, run 2026-12-25-extracted;
       1.09 and 1.53 mV on the schematic; 30 samples each; 1.45 and
       1.89 mV extracted at 100 samples, run 2026-12-25-sigma); summing
       carries 1.39 and 1.84 mV of it (30 samples), over the plan's 1.3 mV
       share for the sinks
   * - R4
     - With p2 at 2.5 times the both-pairs UGF and a right-half-plane zero,
       the phase margin at ff_hot at the overlap centre is about 54 degrees.
     - high
     - p2 at least 4 times the UGF; nulling resistors; margin measured on a
       50 mV input grid.
     - loop bench at every corner
     - met (worst 62.5 deg at ff_hot on the schematic, 62.1 deg extracted)
   * - R5
     - A 100 mV step slews the pairs, which hides ringing.
     - medium
     - 10 mV steps of both polarities at three levels; slew apart.
     - step and slew benches; faults miller_half_pm and miller_half_stability
     - met; with both Miller capacitors halved the phase margin falls to
       26 to 41 deg and the overshoot rises to 26 to 41%, so the fault fails
       both pm and stability at every corner (extracted, run
       2026-12-25-model-records)
   * - R6
     - With the input at VDD/2 a dead buffer reads as started, and uic turns
       every PMOS on.
     - high
     - Input at 0.3 V; ramps without uic and a forced zero state; last exit
       from a 5 mV band; reference voltage check; start-up current printed.
     - startup bench and its planted faults
     - met
   * - R7
     - One gm in the model misses the doubling where both pairs conduct, and
       a model fitted from the loop bench cannot fail against it.
     - medium
     - gm and slew current follow the common mode; fitted from block benches
       only; compared at three levels.
     - block benches (block_bias, block_inpairs, block_summing,
       block_classab); model bench; tests/test_fit.py
     - closed: the model's UGF is within 2.1, 1.7 and 4.2% of the
       extracted transistors' at tt, ss_cold and ff_hot, worst of the three
       levels (run 2026-12-25-model); the fit reads no row bench
   * - R8
     - The THD budget left out the step in tracking error where the second
       pair turns on.
     - medium
     - Static and dynamic parts budgeted together.
     - thd bench at every corner; the model's THD beside it
     - closed: worst -66.4 dB on the extracted transistors; the model reads
       -66.3 dB beside -66.4 dB at ss_cold and -72.5 dB beside -73.6 dB at
       ff_hot (``make model-records``, run 2026-12-25-model-records)
   * - R9
     - At the range ends the output device carries the load at a Vds of a few
       UT, and the gain term alone can exceed 1 mV.
     - medium
     - Output devices sized for it; at least 66 dB at the range ends.
     - follower_dc (out - in at both ends); loop bench (gain at both ends)
     - offset met (shift at most 0.22 mV); the 66 dB range-end gain is not
       (see T3)
   * - R10
     - Pairs several microns long put a transit pole near the UGF that the
       kit's quasi-static model does not show.
     - medium
     - NMOS pair at most 2.3 um, PMOS pair at most 1.4 um.
     - loop bench with the NQS PSP on the pairs (``make nqs``, run
       2026-12-25-schematic-records)
     - met: PM moves by under 0.2 deg

First cut, while built
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - A dead reference with the input at 0.3 V: only the load moves out,
       from 0 V towards VDD/2. It crosses the 5 mV band and never comes back,
       so the last exit from the band is early and the time passes. The
       reference voltage equals its own final value, so that check passes
       too.
     - high
     - The start-up time is the last moment at which the circuit was not
       running; a run that ends not running fails. The reference voltage is
       held to a separate operating point, and the start-up branch must fall
       under 1% of the reference current.
     - measure.startup tests (the dead-reference case); faults
       open_reference_resistor and startup_gate_on_nb1
     - fixed
   * - S2
     - The layout checks named only Magic DRC and LVS. A 50 um block with
       ties only in its ring, or a wide Metal2 supply with a neighbour at
       0.21 um, passes both and every electrical row.
     - high
     - A script of the project's own measures substrate-tie distance (LU.b)
       and wide-metal spacing on the finished core, fails on any violation,
       and is tested with one planted violation of each rule.
     - measure/layout_rules.py and tests/test_layout_rules.py; ``make test``
       runs it on the core
     - fixed: every rule holds on the core (LU.b worst 2.94 um, run
       2026-12-25-extracted)
   * - S3
     - The planned model blends gm between the two pairs' values, so it can
       never show the 2.2 times higher UGF where both conduct; a signed error
       row lets -55% pass.
     - medium
     - gm and slew current are sums of two pair contributions, each with its
       own turn-off logistic in the common mode; the bench prints the
       absolute UGF error, worst of three levels.
     - model bench; tests/test_fit.py (a synthetic gm that doubles
       mid-range, one pair's gm doubled, the pairs swapped)
     - closed: the bench prints the absolute error at each level and
       ugf_err_pct, the worst of the three (run 2026-12-25-model)
   * - S4
     - The openloop bench without its load would read the gain of an
       unloaded output stage.
     - medium
     - The bench loads out with 20 kohm to VDD/2 and 10 pF, as every
       follower bench does.
     - benches/openloop.sp
     - fixed in the first cut

First cut, landed
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - ff 70 C: the cascodes that drive gp and gn sit 57 and 92 mV under
       Vdsat at rest; dc_gain 60.2 dB (59.4 dB at 1.14 V).
     - high
     - Cascode gates from replica stacks; gate floors set by the headroom
       inequalities.
     - headroom record; dc_gain at every corner
     - dc_gain met (77.2 dB at ff_hot, 75.6 dB at ff 1.14 V 70 C,
       schematic); the NMOS cascodes still sit 0.5 to 0.8 UT under Vdsat at
       rest there, recorded with three attempts in run 2026-12-25-corners
   * - T2
     - vbnc rises from 0.520 V (tt) to 0.547 V (ff_hot) from a 0.5u/6u diode
       against 4u/2u cascodes.
     - high
     - Cascode gates from stacked replicas with the cascodes' own finger
       and L.
     - headroom record; block_bias at the crossings (run
       2026-12-25-schematic-records)
     - fixed: vbnc 0.49 V (tt) and 0.50 V (ff 1.14 V 70 C)
   * - T3
     - Loop gain 35 dB at 0.1 V at ff_hot (57 dB at tt) against 66 dB.
     - medium
     - Output stage sized for the range ends.
     - loop bench's range-end gains
     - open: 47.5 and 53.5 dB at ff_hot (schematic); three attempts in run
       2026-12-25-corners; the offset shift it costs stays under 0.22 mV
   * - T4
     - Output rest 51 / 80 / 129 uA at ss_cold / tt / ff_hot; supply 119 to
       265 uA.
     - medium
     - Stacks that track; iq printed at every corner.
     - supply bench at every corner; the project's stretch row iq_corners
     - open: 0.64 to 1.60 of tt, because the reference itself moves 0.78 to
       1.36; iq 276 uA at ff_hot; three attempts in run 2026-12-25-corners
   * - T5
     - The PMOS tail sits 6 mV under Vdsat at ss_cold at VDD/2.
     - medium
     - Tail resized.
     - headroom record
     - improved to +0.7 UT, under the 2 UT aim
   * - T6
     - Worst PM 59.6 deg at ff_hot and 58.9 deg at ff 1.14 V 70 C; lowest
       UGF 3.66 MHz at ss_cold.
     - medium
     - PM at least 60 deg and UGF at least 3.4 MHz on the schematic before
       layout.
     - loop bench at the corners and the crossings
     - met at the corners (62.5 deg, 3.70 MHz, schematic); the crossing
       ss 1.14 V 70 C gives 3.16 MHz, kept as the row ugf_ss_hot (3.14 MHz
       extracted)
   * - T7
     - Three cells' sizes lived in a generator; two review tables.
     - low
     - The schematics are the sources; one doc folder.
     - reading
     - fixed: the drafting script is retired, the review and notes are in
       doc/

Plan for layout and model
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - Three separate cell layouts, joined only by net names in rropamp, lose
       their wire-load estimates; PM passes extracted without the real
       wiring.
     - high
     - layout/core.tcl assembles the cells into core with its wires;
       core.toml checks core; the joining capacitance from its extraction
       stays in rropamp.spice.
     - drc and lvs of signoff/core.toml, now of signoff/macro.toml;
       rropamp.spice's joining loads (runs 2026-12-25-core-wiring and
       2026-12-25-macro)
     - fixed: core passes DRC and LVS, every locked row but model_ugf is
       met with the extracted blocks and the joining loads (run
       2026-12-25-extracted); the macro's own wires now give the loads
   * - L2
     - The slew bench read xmabp's current, which extraction renumbers.
     - medium
     - Benches probe ports and nets only; device figures from --schematic
       runs outside CI.
     - slew bench (nets only); class_ab bench and headroom bench with
       --schematic
     - fixed
   * - L3
     - openloop has the load and unity-gain crossing of the loop bench, so a
       model fitted from it meets model_ugf by construction.
     - high
     - Fit from block benches only; the Miller fault must move p1 and UGF.
     - model bench; fit tests; the Miller fault's model run
     - closed: the fit reads block_inpairs, block_summing, block_classab and
       the netlist's Miller devices only; with both Miller capacitors
       halved the fitted p1 and the model's UGF move (run
       2026-12-25-model-records)
   * - L4
     - A crossing corner in signoff/tolrailbuffer.toml would run every locked
       row and fault there in CI.
     - medium
     - Passives crossings from a configuration outside signoff/; supply and
       temperature crossings by --at.
     - records/tolrailbuffer-crossings.toml; run
       2026-12-25-schematic-records
     - fixed
   * - L5
     - A layout fault in kind models is caught by nothing.
     - medium
     - The layout fault sits in core.toml, aimed at lvs.
     - faults check of signoff/core.toml, now of signoff/macro.toml
       (pair_drain_on_other_line)
     - fixed: the fault fails lvs of core (runs 2026-12-25-extracted and
       2026-12-25-ci-macro)

Built buffer, power-down and the whole buffer drawn
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - U1
     - signoff/pending gave the core's offset row a tool reason, but signoff
       judges a row of kind analog only when every cell of its bench is
       drawn, as its manual says, and bias is not drawn.
     - low
     - The pending row gives the plain reason; bias is drawn next, so the
       row will be judged.
     - signoff/pending; the whole buffer's configuration once bias is drawn
     - fixed: bias is drawn and the row (macro_offset_shift in
       signoff/macro.toml) is judged on the extracted macro, 0.15 mV at tt
       (run 2026-12-25-macro)
   * - U2
     - The documents put the extracted view's higher offset sigma down to
       each extracted finger drawing its own mismatch. The kit scales each
       draw by 1/sqrt(m W L) of the device as drawn, so split fingers
       average back to the same sigma, and 30-sample figures differ by the
       estimate's own spread (about 13%).
     - low
     - Datasheet and design notes corrected; every sigma is given with its
       sample count.
     - ``make sigma``: offset_mc at 100 samples in both views (run
       2026-12-25-sigma)
     - fixed: 1.29 and 1.79 mV on the schematic, 1.45 and 1.89 mV
       extracted, 100 samples each, within the spread of two 100-sample
       estimates (about 10%)
   * - U3
     - A 10 mV step at VDD/2 reaches 98.7% at 30 ns, falls back to 94.0% at
       50 ns and settles to 0.01% only at 194 ns (tt, extracted core); at
       0.2 V it stalls near 93% and settles at 313 ns. A SAR converter's
       track time is set by this tail, not by the UGF.
     - medium
     - The slow path is each Miller path's nulling zero (12 MHz with
       9.4 kohm) sitting on the loop's 11.9 MHz crossing, which leaves a
       closed-loop pole at 7.9 MHz carrying half the step under a
       faster pair whose overshoot lands on the slow rise. The nulling
       resistors went from 36 um to 28 um (7.3 kohm), moving the zero to
       16 MHz for 2 deg of phase margin at ff_hot. The tail at 0.2 V comes
       from the bias lines (the NMOS tail in triode kicks vbn, which moves
       vbp) and was left: the step at VDD - 0.2 V, set by the NMOS pair's
       4.3 MHz, takes as long at tt (315 against 318 ns), so removing the
       0.2 V tail would shorten the worst small step by 3 ns at tt and by
       21 ns at ff_hot.
     - step variants, closed-loop fit and rows before and after (run
       2026-12-25-settling); settle and track benches at every corner
       (``make adc-driver``, run 2026-12-25-adc-driver)
     - fixed at VDD/2: 166, 146 and 126 ns to 0.01% at tt, ss_cold and
       ff_hot, extracted macro; open at 0.2 V (318, 218 and 270 ns), where
       the steps at VDD - 0.2 V take 315, 286 and 249 ns; the full-range
       rise at tt now takes 538 ns to 0.01% against 427 ns, because its
       own slow tail (about 150 ns) peaks at 110 uV, just over the band
   * - P1
     - With en low at ff 70 C each off NMOS unit leaks tens of nA, and a
       path whose only off device is an NMOS under a clamp passes it: the
       reference's 64u/2u NMOS under the pb clamp leaked 0.30 uA alone.
     - high
     - Leakage listed by path at ff_hot; PMOS header MH1 on the reference's
       wide NMOS and MH2 on the start-up pull-up; a second NMOS in series
       under vabp, where a PMOS header cannot conduct.
     - sleep bench at every corner (row iq_pd); path record (run
       2026-12-25-power-down); fault startup_not_held_off
     - met: 0.021, 0.0018 and 0.294 uA at tt, ss_cold and ff_hot,
       extracted core (run 2026-12-25-power-down); xmabn, M7 and M9 keep
       NMOS-only paths, 193 nA together at ff_hot
   * - P2
     - Drawing bias renumbers its devices: the startup and block_bias
       benches probe xms1 and xm1 currents, and faults that patch only
       bias.sch never reach an extracted bias.
     - high
     - Benches read nets only (reference resistor voltage, su, out), with
       internal nets labelled in the layout; bias faults patch the layout
       and the schematic and rebuild both.
     - startup and wake rows on the extracted bias; bias faults caught
     - fixed: startup and block_bias read nets only (nr, su, and kit copies
       of M2 and M3 held at nb1, nr, m2d and pb, which give the start-up
       branch's current); the four bias faults patch both files, and each
       patched layout matches its patched schematic (run
       2026-12-25-bias-layout); startup_gate_on_nb1 reads 83 to 533 nA of
       start-up branch current against a limit of 18 to 34 nA (run
       2026-12-25-macro); every fault caught at every corner (run
       2026-12-25-ci-macro)
   * - P3
     - Out within 1 mV needs little bias in weak inversion, so a wake bench
       on out alone passes a reference half on; a start-up branch held off
       after en rises passes at tt, where leakage restarts the reference.
     - high
     - Wake is the last exit from running: out within 1 mV of in, the
       reference resistor within 2% of its en-high operating point, and su
       under 50 mV (start-up branch off).
     - wake bench at every corner (row wake); fault nb1_clamp_on_enp;
       measure/wake.py tests
     - met: worst 1.30, 2.59 and 1.08 us at tt, ss_cold and ff_hot,
       extracted core; with the start-up branch held off the bench passes
       at tt and ff_hot and fails at ss_cold only (run
       2026-12-25-power-down), so the planted fault is a clamp on the wrong
       phase, which fails at every corner
   * - P4
     - Out held at 0.1 V feeds 24 to 28 uA into the 20 kohm load, and a
       VDD/2 divider on vdd adds 15 to 30 uA to the supply current, so the
       sleep figures would read the load.
     - medium
     - 0 V sources in series with the buffer's vdd and out pins carry the
       figures; the load and the source holding out sit beyond them, and
       the load's midpoint comes from its own source.
     - sleep bench (rows iq_pd and out_leak)
     - fixed
   * - P5
     - The core's 17,475 um2 leaves 3,525 um2 of a 0.021 mm2 budget for
       bias, the clamps and the top's wiring.
     - medium
     - Floorplan with bias beside the core at its height; 0.022 mm2 held as
       a goal on the top's area.
     - goals check of the whole buffer's configuration
     - met: bias is 57.62 um by 64 um beside the core, and the macro
       measures 332.66 um by 64 um, 21,290 um2 against 22,000 um2 (goals
       check of signoff/macro.toml, run 2026-12-25-macro)
   * - P6
     - Wake figures came from the leaf view; the macro's own extraction wakes
       past 3.3 us at ss_cold. THD was met without mismatch; some parts
       exceed -56 dB at slow, cold corners.
     - medium
     - Documents state both.
     - review only
     - documents mended

Chopped variant
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - An offset row that chopping cannot meet: with chop running the
       chopped mean of out - in is 44, 30 and 186 uV at tt (130 to 208 uV
       at ss_cold), the finite-gain error into the load and the cascodes
       and classab, all outside the choppers.
     - high
     - The chopper's own error is judged: the chopped mean minus the mean
       of the two held phases, at most 20 uV; the random part by chop_sigma
       (here chop_sigma_low and chop_sigma_high) and chop_change, 30
       samples.
     - chop_residual at every corner; chop_sigma_low, chop_sigma_high and
       chop_change, 30 samples at tt; the measurement floor record with a
       planted 1 mV offset (``make chop-records``)
     - chop_residual met: 10.5, 12.7 and 11.6 uV at tt, ss_cold and ff_hot
       (run 2026-12-25-ci-chop); floor about 1 uV, the planted 1 mV falls
       by at least 2,500 times (run 2026-12-25-chop-records); the three
       mismatch rows missed at 61.4, 70.4 and 26.1 uV, set by the
       unchopped cascodes and class-AB stacks, open in signoff/pending
       with three attempts (run 2026-12-25-chop-mismatch)
   * - C2
     - Input current of the input chopper: 1.43 nA at 100 kHz at tt and
       4.7 nA at ff_hot, mostly the on NMOS switch's gate current; at
       1 Mohm the edge settles to 73 uV only after 1.5 us.
     - medium
     - Half-size dummies on both sides of every switch; the NMOS switch at
       3.5u/0.25u and the PMOS at 18u/0.18u for less gate current at the
       same on-resistance; chop_iin at most 5 nA; the 1 Mohm case is a row.
     - chop_iin and chop_settle_1meg at every corner; chop at 20 and
       200 kHz in the records
     - met: 1.01, 0.50 and 3.38 nA; 2.26, 2.13 and 2.44 us from 1 Mohm
       against 2.5 us, the least margin of any row (run 2026-12-25-ci-chop);
       1.63 nA at 200 kHz at tt (run 2026-12-25-chop-records)
   * - C3
     - A 20 mV fold-chopper drop against a stack whose sinks keep 5 mV of
       Vds - Vdsat at ss_cold and whose NMOS cascodes sit in triode at
       ff_hot; a replica switch in the cascode bias would push them
       further.
     - high
     - Fold switches of 40u (PMOS) and 20u (NMOS) at minimum length with
       half-size dummies, drop at most 3 mV, no device to lose more than
       0.15 UT of its built margin, no replica switch.
     - headroom record of the chopped variant against the continuous
       buffer at the four headroom cases (``make chop-records``,
       measure.headroom)
     - met: largest drop 2.09 mV (ff, 1.14 V, 70 C), largest loss
       0.094 UT, both on the fold sources and sinks (run
       2026-12-25-chop-records)
   * - C4
     - The phase fault aimed at settling is invisible at out: with chopfold
       on the break-before-make phases out is within 3.4 uV of its late
       value 200 ns after each edge, but pd1 dips 168 mV.
     - high
     - A row on the fold nets' swing around each edge beyond their held
       levels, at most 100 mV, read by name on nd1, nd2, pd1 and pd2; the
       fault is aimed at it.
     - chop_fold_dip at every corner; fault chopfold_on_input_phases;
       measure.chop tests
     - met: 19.5, 18.5 and 23.8 mV; the fault reads 169 to 290 mV at every
       level and corner (run 2026-12-25-ci-chop)
   * - C5
     - The noise row ignores the converter's sampling: a SAR sampling at
       200 kS/s folds the whole output noise into 0.5 to 150 Hz, about
       8 uV rms against 0.35 to 0.4 uV chopped.
     - medium
     - The noise bench prints the continuous-time estimate (the row, at
       most 1 uV) and the sampled figure at 200 kS/s beside it; the
       datasheet gives both and the filter that the first assumes.
     - chop_noise at every corner; measure.chopnoise and its tests (a
       known spectrum, harmonic weights, the side of each device, garbled
       inputs); folded noise behind a first-order filter (run
       2026-12-25-chop-noise-filter)
     - met: 0.58, 0.62 and 0.59 uV rms continuous-time, 7.6, 6.9 and
       8.8 uV rms sampled without a filter (run 2026-12-25-ci-chop); the
       datasheet gives 0.95 to 1.6 uV rms folded behind a first-order
       filter at 200 kHz to 1 MHz

