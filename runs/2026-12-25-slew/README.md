# Slew rate at ss_cold: three attempts

The slew row (stretch, at least 5 V/us on the slower edge of a full-range step) reads 3.26 V/us at ss_cold on the extracted blocks with the bias schematic, 5.36 V/us at tt and 9.21 V/us at ff_hot (run 2026-12-25-extracted). Every attempt below was run on a scratch copy of commit 36520bc with `signoff sim signoff/tolrailbuffer.toml BENCH --corner C` (`-j 2`), and none of them was adopted.

## Where the slower edge loses its speed

The slower edge is the rising one. Its local slope, read from the slew bench's output at ss_cold (extracted blocks), is about 4 V/us while the output is between 0.3 V and 0.6 V and falls to 2 V/us above 0.7 V. Above about 0.65 V the inverting input, which is the output, turns the PMOS pair's tail off, so only the NMOS tail drives the Miller capacitors: 7.0 uA at ss_cold (block_inpairs) into 3.1 pF is 2.3 V/us. The falling edge is symmetric but spends more of its 20% to 80% span in the overlap, so it reads 3.84 V/us.

With one pair driving, SR = 2 pi f_u (I_tail / gm), so at a fixed unity-gain frequency the slew is set by the pair's inversion level. The NMOS pair runs at gm/Id of 12 at ss_cold. Raising its tail raises its gm and the UGF at the top of the range with it, and raising Cc to hold the phase margin gives the slew back. Lowering gm/Id needs a smaller NMOS pair, and the NMOS pair alone sets the offset sigma at VDD - 0.2 V, the row with the least margin (2.13 mV against 2.5 mV, run 2026-12-25-extracted).

## Attempts

| # | Change | View | slew ss_cold (V/us) | Cost |
|---|---|---|---|---|
| 0 | as built | extracted blocks | 3.26 | |
| 1 | reference resistor 140 um to 122 um long, every current +14% | extracted blocks, bias schematic | 3.64 | pm at ff_hot 62.1 to 59.2 deg, iq at tt 182 to 207 uA |
| 2 | NMOS tail 6 to 9 bias units (mtn 36u/2u, ng 9) | schematic | 4.24 (3.28 as built) | pm at ff_hot 63.6 to 55.7 deg, 0.7 deg above the limit |
| 3 | as 2, with each cap_cmim 25.65 um square (Cc x 1.3) | schematic | 3.24 | pm at ff_hot back to 68.2 deg, UGF at ss 1.14 V 70 C 2.80 MHz against 3 MHz |

The second attempt comes closest but leaves the binding phase-margin row under 1 deg of margin on the schematic, before extraction and mismatch. The third shows that holding the phase margin through Cc returns the slew to where it was. The row stays printed as a stretch miss at ss_cold.
