# Design notes from the settling investigation

## Nulling zero inside the loop bandwidth slowed small steps

With 9.4 kohm nulling resistors each Miller path had its zero at 1/(2 pi Cc (Rz - 1/gm_out)), about 12 MHz, while the follower crossed over at 11.9 MHz at VDD/2 and the output pole gm_out/CL lay near 35 MHz. The closed loop then had a real pole at 7.9 MHz just under that zero, carrying about half of a small step with a 20 ns time constant, beneath a complex pair near 24 MHz with a damping of 0.5 whose overshoot landed on the slow rise. A 10 mV step at VDD/2 reached 98.5% at 30 ns, fell back to 94% at 50 ns and needed 195 ns to settle to 0.01%. Shorter nulling resistors (28 um, 7.3 kohm) put each path's zero near 16 MHz by hand estimate, the slow pole rises to 9.0 MHz with 37% of the step and the pair's damping to 0.64, so the dip is gone. The 0.01% time at VDD/2 falls to 167 ns at tt and from 240 to 146 ns at ss_cold, for 2 deg of phase margin at ff_hot.

## Bias lines carry the last microvolts at 0.2 V (open)

At 0.2 V the NMOS tail has 26 mV across it and runs in triode, so its gate-drain capacitance couples the tail node's 5 mV step into vbn. Bias turns that into a vbp disturbance through M7, and vbp, which carries the gates of the fold sources (2 x 144u/2u in summing) and of the PMOS tail, recovers through the diode M8 with a time constant of about 115 ns. The output follows vbp with 0.13 to 0.19 times its move, of the opposite sign, which leaves a 2 uV tail at 200 ns and holds the 0.01% time of a 10 mV step at 313 to 318 ns at tt, with the old or the new nulling resistors. Holding inpairs' vbn pin or summing's vbp pin still in a copy of the netlist cut it to 253 and 243 ns. The path runs through bias and inpairs, and is left for the bias cell's own drawing.

## ngspice's pole-zero analysis gives nothing usable on the follower

`pz src 0 out 0 vol pz` on the extracted follower returned 1885 poles, among them dozens of copies of one pair and several in the right half-plane of a circuit that settles, so it could not locate the doublet. The closed-loop poles and zeros in this run come from a rational fit of the AC response instead (doublet.py), checked at rising order until the fitted poles under 60 MHz stop moving.
