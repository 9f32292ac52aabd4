# Random offset of the chopped variant

The chopped mean of out - in, with mismatch, at tt: chop_sigma_low (0.2 V), chop_sigma_high (VDD - 0.2 V) and chop_change (each sample's change between the two) against 30, 30 and 20 uV. Each sample is one run of benches/chop_mc.sp with the signoff seeds 1 to 30.

## As built, extracted

extracted-30.txt is `signoff sim -j 4 signoff/tolrailbuffer.toml chop_mc --corner tt --samples 30`, with bias, inpairs, summing and classab extracted from the drawn macro and chopin, chopfold and chopclk from their schematics. It reads 61.4 uV at 0.2 V, 70.4 uV at VDD - 0.2 V and 26.1 uV for the change, so all three rows are missed. The continuous buffer gives 1.45 and 1.89 mV and 0.89 mV at 100 samples, so chopping takes the random offset down by a factor of about 25, not the 50 to 60 that the rows ask for.

## Where it comes from

mc-NAME.txt keeps mismatch on in one group of devices only (quiet.py adds mm_ok=0 to every other MOS and rppd instance of the schematic netlists) and runs 10 samples on the schematic with runs/2026-12-25-chop-mismatch/mismatch.toml. The sigmas carry about 25% of sampling error at 10 samples.

| Devices with mismatch | 0.2 V (uV) | VDD - 0.2 V (uV) | Change (uV) |
|---|---|---|---|
| between the choppers: both pairs, the fold sources mps1/mps2 and the sinks mns1/mns2 | 4.2 | 5.4 | 3.0 |
| chopin, chopfold and chopclk | 2.6 | 3.8 | 1.2 |
| NMOS cascodes mnc1/mnc2 | 32.0 | 27.9 | 4.2 |
| PMOS cascodes mpc1/mpc2 | 12.1 | 22.8 | 10.7 |
| classab, whole | 10.8 | 26.1 | 18.1 |
| classab floating stacks (msp1, msp2, msn1, msn2, mspi, msni) | 10.7 | 24.8 | 16.6 |
| classab replica and class-AB pairs (mrp, mrn, mabp, mabn) | 1.5 | 3.5 | 2.3 |
| classab output devices (mop, mon) | 1.9 | 1.3 | 0.7 |
| bias | 14.0 | 14.2 | 2.6 |

The choppers do their part: what lies between them gives 4 to 5 uV from 1.4 to 1.9 mV unchopped. What is left is the mismatch outside the choppers. A cascode's threshold error moves its source, and with it the drain of the fold source or sink it stands on. The sinks keep about 5 mV of Vds - Vdsat and the fold sources about 22 mV (runs/2026-12-25-corners), so their output conductance is high and turns that movement into a current error. The fold chopper swaps the sinks under the cascodes but not the cascodes themselves, so the error stays at baseband. The class-AB stacks sit in the summing branches beyond the cascodes and add their current mismatch there in the same way.

## Attempts

| Attempt | What changed (schematic, 30 samples) | 0.2 V (uV) | VDD - 0.2 V (uV) | Change (uV) | File |
|---|---|---|---|---|---|
| 1 | nothing: the design as built | 46.6 | 64.5 | 29.6 | attempt1-schematic.txt |
| 2 | the four summing cascodes at twice their W and L (four times the area, the same W/L), scale.py | 21.6 | 36.7 | 19.0 | attempt2-schematic.txt |
| 3 | as 2, and the six class-AB floating stack devices at twice their W and L | 18.7 | 22.9 | 8.4 | attempt3-schematic.txt |

Attempt 1 measured the second chop period of a 21 us run and attempts 2 and 3 the first period of an 11 us run, as benches/chop_mc.sp does now. Without mismatch every period of a seven-period run gives the same mean to 0.003 uV (periods-tt.txt of run 2026-12-25-chop-records). The mc-NAME.txt runs used the 21 us deck.

Attempt 3 meets all three rows on the schematic. Neither attempt is in the design, because both resize cells that the continuous buffer shares and that are drawn. In the drawn summing the cascode twins are 24 and 20 fingers of 5 um at L 1 um side by side, about 45 um each. At L 2 um and twice the fingers each row would be roughly three times as wide, taking summing from 96 um to about 280 um and the macro from 21,290 um2 to about 31,000 um2 against the plan's 22,000 um2 budget. This is an estimate from the finger pitch of the drawn cell. Nothing was drawn. The rows stay open in signoff/pending with the extracted figures above.
