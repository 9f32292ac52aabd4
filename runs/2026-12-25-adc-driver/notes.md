# Design notes from the SAR-driving characteristics

## The settling window took in the next ramp

The first settle runs stopped at tt with "not settled to 0.1 %" on a 10 mV step that had settled to 0.1 uV. measure.settle ended each step's window where the input had left its level by 1.25 mV, and the ramp to the next level covers that in 3 ns, so the stretch that gives the final value held up to 1.2 mV of the ramp. The window now ends where the input has moved by a thousandth of the smallest step (5 uV), which the ideal source reaches within one sample. tests/test_settle.py keeps a step followed by a ramp as a case.

## The second sample never opened its switch

The first track deck held the sampling switch closed to the end of the run, so measure.track found no opening edge for the sample at VDD - 0.1 V and stopped with "never opens". The switch clock now falls at 18 us and the run goes on for another 100 ns.

## The sampling switch is weakest at mid-supply at ss_cold

The transmission gate (NMOS 20u/0.13u, PMOS 40u/0.13u) has 37 to 57 ohm at the range ends at tt but 901 ohm at VDD/2 at ss_cold, where both devices see only 0.57 V of gate drive at 0 C. With 2.2 pF that is a 2 ns time constant, well inside the buffer's own recovery, so the size was kept. A converter with a tighter track budget at low supply would need a bootstrapped switch.
