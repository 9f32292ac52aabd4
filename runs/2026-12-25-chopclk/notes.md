# chopclk design notes

## Symbol pins marked in and out stopped the netlister

The first chopclk.sym gave chop and enb dir=in and the phases dir=out, while the schematic uses iopin for every port. xschem wrote the netlist but exited with status 10, so the Makefile's rule deleted it. Every pin of the symbol is now dir=inout, as in the other leaves.

## Slow stages that were too fast

Two inverters of 0.3u/1u NMOS and 0.6u/1u PMOS, loaded only by the next gate, gave 0.75 ns between the early and late copies, far short of a few ns. L 2u on the slow devices and a 2u/1.5u MOS capacitor on each slow node brought it to 5.3 ns at tt. In the final cut the copies are 4.2 to 5.9 ns apart over the corners and supply ends.

## Dead time unequal at the two chop edges

With one MOS capacitor per slow node, each chosen to rest at Vgs = 0 while asleep, the falling chop edge saw the capacitors in inversion over the whole swing and took 7.5 ns against 5.3 ns at the rising edge. The capacitors stay as they are, for the leakage. Instead the drive of the stages was made unequal: the stage 1 NMOS (pulling d1 down on the faster edge) was weakened to 0.15u and the stage 1 PMOS widened to 0.75u against the stage 2 NMOS. That leaves 5.12 and 5.04 ns at tt.

## Crossing times lost their last digits

Crossings measured as absolute times near 11 us printed as 1.100147e-05, so every interval between them came out in steps of 10 ps and the pair skews read exactly 10 ps. Each crossing is now a trig-targ interval from the chop pin's own crossing, which keeps sub-picosecond resolution.

## Charge into the chop pin depended on the time step

ngspice's integral of the sampled chop pin current gave 17 fC an edge at tt with the 20 ns maximum step and 9.3 fC with 0.5 ns. The bench now integrates the current on a 1 pF capacitor through a current-controlled source, which the simulator integrates with its own charge accounting, and reads 9.37 fC at both steps. The capacitor's 1 Tohm DC path carries the pin's DC current, which is added back for the mean.

## Leakage at ff_hot from short PMOS and from gate current

The first cut drew 50 nA asleep at ff_hot. PMOS at L 0.13u leaked 2.2 nA per um (4.4 nA in each 2u line driver); L 0.2u cut that to a fifth, and the drivers went to 3u to keep the rise equal to the fall. The slow stage 2 NMOS (0.48u/2u), on while asleep, drew 4.5 nA of gate current alone; 0.15u/0.3u carries the same edge with a twentieth of the gate area. Together the changes give 24 nA.

## Pair skew after the PMOS lengths changed

With L 0.2u on the PMOS the transmission gate no longer matched the splitter inverter, and the pairs drifted 53 to 63 ps apart on the falling chop edge. The gate's PMOS passes the rising edge of n and d, so it went from 1.2u to 2u and the splitter PMOS to 1.8u. The worst skew is now 9 to 38 ps over the corners at 150 fF.
