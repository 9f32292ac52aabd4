# Notes

What went wrong while drawing bias, and what was done about it. Each item was found by Magic's DRC, the kit's KLayout deck or the extraction, and fixed before the figures in README.md were taken.

## The kit's MOS generator at w 0.15 um breaks Metal1 spacing

MS2 and MS4 (0.15u x 40u) came out of `sg13g2::sg13_lv_pmos` with their gate bars 0.12 um from the source and drain column pads, which is below the 0.18 um Metal1 space (M1.b). The generator adds only 0.01 um to the gate-to-poly-contact distance when w is under 0.16 um. Its `gate_to_polycont` can be given as a parameter, and 0.34 um (the kit's 0.22 um plus 0.12 um) moves the bars out to 0.23 um. Without gate contacts (`topc 0 botc 0`) the guard ring comes within 0.33 um of the gate instead (pSD.i).

The column pads of those two devices (0.3 x 0.21 um of Metal1) and of the 0.3 um clamps MC2 to MC5 (0.3 x 0.2 um) are also under the 0.09 um2 Metal1 area (M1.d). bias.tcl paints a larger pad over each: 0.38 x 0.3 um on MS2 and MS4, and 0.42 x 0.22 um on the clamps, whose gate bars leave only 0.11 um on each side of the column's centre.

## The header MH1 (l 0.5 um) cannot take the generator's Metal2 gate bars

With `viagate 100`, as classab does for its 0.35 um output devices, the Metal2 gate bar of MH1 came 0.15 um from the column stripes (M2.b), placed in the cell. MH1 now keeps the Metal1 bars and takes one via1 on the top bar between its first two columns, with a Metal2 pad only 0.2 um wide, so that it keeps 0.24 um from the stripes 0.44 um away.

## Four rppd segments in one instance break EXTBlock space

R1 was first one rppd instance with `nx 4`, the four segments 0.48 um apart in one guard ring. Magic's DRC was clean, but the kit's deck failed EXTB.b three times (0.31 um EXTBlock space or notch): layout/extblock.py covers each segment 0.18 um beyond its body and heads, which leaves 0.12 um between neighbours. The segments are now four instances with their guard rings overlapped into one, 2.12 um apart, which leaves 0.76 um of EXTBlock space.

## Contacts of rings that differ in height must not overlap

Where two devices of a row share a ring side and differ in width, the ring sides differ in length, and Magic cannot resolve contacts of two cells that overlap in part (inpairs.tcl says the same of rows). `bias_row` turns the contacts off on the shorter ring's shared side (`glc 0` or `grc 0`), so that only the taller ring's contact row lies there. Rows of one width, such as the beta multiplier's, are drawn as inpairs draws its rows.

## Smaller spacing errors found on the way

- The m2d trunk's via3 sat 0.5 um from a via2 on the m2d strap, and the 0.4 um pads of the two left a 0.1 um notch in Metal3 beside the 0.3 um strap (M3.b). MH1 was moved 0.5 um so that its drain column, and with it the trunk, sits on one of M2's drain columns, where the via3 stacks on the via2.
- Three Metal1 links between guard rings came within 0.12 to 0.15 um of a ring contact pad or a diode strap (M1.b): one ran through M12 from the ring below it, one passed R1's foot contact and one M9's source contact. They were moved.
- The enable risers were first 1.6 um apart centre to centre (1.1 um between their edges). They are now 2.05 um or more apart, so that the 1.5 um holds between edges as well as centres.
