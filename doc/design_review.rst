Design review
=============

The plan was reviewed twice by reading, before and during the first cut. Each
row below is a case that held against the plan: the failing case, its severity,
the fix or the reason for none, and the test or run that covers it. The status
of each fix is kept in docs/review.md.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A step at VDD/2 steers both tails into one side; with fold sources no
       larger than both tails the right branch and the idle output device
       starve.
     - high
     - Each fold source carries at least 1.3 times both tails at every corner.
     - slew bench (ab_min_pct, fold node excursions)
   * - R2
     - At ss, 1.14 V, 0 C the output devices and the class-AB drop exceed VDD;
       at ff, 70 C the gate floors are too low for two saturated devices.
     - high
     - Four headroom inequalities, each at its binding corner; class-AB
       minimum at least 30% of rest.
     - headroom sweep (recorded), openloop and follower_dc at ff_hot
   * - R3
     - The sinks carry about four times a pair device's current, so their
       mismatch reaches the input multiplied; sizing them for it lowers the
       mirror pole.
     - high
     - Offset sigma split by block; sources and sinks in strong or moderate
       inversion with long L; mirror pole at least 3.5 times the UGF.
     - offset_mc, and offset_mc with one block's mismatch at a time
   * - R4
     - With p2 at 2.5 times the both-pairs UGF and a right-half-plane zero,
       the phase margin at ff_hot at the overlap centre is about 54 degrees.
     - high
     - p2 at least 4 times the UGF; nulling resistors; margin measured on a
       50 mV input grid.
     - loop bench at every corner
   * - R5
     - A 100 mV step slews the pairs, which hides ringing.
     - medium
     - 10 mV steps of both polarities at three levels; slew apart.
     - step and slew benches
   * - R6
     - With the input at VDD/2 a dead buffer reads as started, and uic turns
       every PMOS on.
     - high
     - Input at 0.3 V; ramps without uic and a forced zero state; last exit
       from a 5 mV band; reference voltage check; start-up current printed.
     - startup bench and its planted faults
   * - R7
     - One gm in the model misses the doubling where both pairs conduct, and
       a model fitted from the loop bench cannot fail against it.
     - medium
     - gm and slew current follow the common mode; fitted from block benches
       only; compared at three levels.
     - model bench (not built yet)
   * - R8
     - The THD budget left out the step in tracking error where the second
       pair turns on.
     - medium
     - Static and dynamic parts budgeted together.
     - thd bench at every corner
   * - R9
     - At the range ends the output device carries the load at a Vds of a few
       UT, and the gain term alone can exceed 1 mV.
     - medium
     - Output devices sized for it; at least 66 dB at the range ends.
     - follower_dc (out - in at both ends), loop (gain at both ends)
   * - R10
     - Pairs several microns long put a transit pole near the UGF that the
       kit's quasi-static model does not show.
     - medium
     - NMOS pair at most 2.3 um, PMOS pair at most 1.4 um.
     - loop bench once with the non-quasi-static PSP (recorded)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A dead reference with the input at 0.3 V: only the load moves out, from
       0 V towards VDD/2. It crosses the 5 mV band and never comes back, so
       the last exit from the band is early and the time passes. The
       reference voltage equals its own final value, so that check passes
       too.
     - high
     - The start-up time is the last moment at which the circuit was not
       running; a run that ends not running fails. The reference voltage is
       held to a separate operating point, and the start-up branch must fall
       under 1% of the reference current.
     - measure.startup tests (the dead-reference case), faults
       open_reference_resistor and startup_gate_on_nb1
   * - S2
     - The layout checks named only Magic DRC and LVS. A 50 um block with
       ties only in its ring, or a wide Metal2 supply with a neighbour at
       0.21 um, passes both and every electrical row.
     - high
     - A script of the project's own measures substrate-tie distance (LU.b)
       and wide-metal spacing on the finished core, fails on any violation,
       and is tested with one planted violation of each rule.
     - not built yet; listed in signoff/pending
   * - S3
     - The planned model blends gm between the two pairs' values, so it can
       never show the 2.2 times higher UGF where both conduct; a signed error
       row lets -55% pass.
     - medium
     - gm and slew current are sums of two pair contributions, each with its
       own turn-off logistic in the common mode; the bench prints the
       absolute UGF error, worst of three levels.
     - not built yet; listed in signoff/pending
