# Summing's cascode sources split out

summing (xschem/summing.sch, layout/summing.tcl) now keeps the cascodes' sources on ports of their own (nc1, nc2 for mpc1, mpc2 and pc1, pc2 for mnc1, mnc2), apart from the fold nodes nd1, nd2, pd1 and pd2. The drawn summing lost its four vertical links between the fold-node straps and the cascode-source straps; each source strap now runs to a Metal4 riser of its own. In the drawn core (layout/core.tcl) each source riser lands on its fold node's Metal5 channel row, so the continuous buffer is the same circuit. spice/core.spice, spice/rropamp.spice and the block benches strap the ports by net name.

Every figure here comes from the extracted macro of this change (capacitance only), built by `make netlist layout`.

## What was run

| File or step | Command | Result |
|---|---|---|
| layout | `make netlist layout` | no Magic DRC error in any cell |
| drc, lvs, lef | `signoff run signoff/macro.toml --only drc,lvs,lef` | 7 of 7 DRC, 9 of 9 LVS, 3 of 3 LEF items passed |
| faults | `patch -p1 --dry-run` of every patch in tests/faults | every patch still applies |
| wiring.txt | `signoff extract ...`, then `python3 -m measure.wiring` | the joining loads in spice/rropamp.spice |
| loop, ff_hot | `signoff sim signoff/tolrailbuffer.toml loop --corner ff_hot` | PM 60.33 deg, UGF 4.54 MHz (60.4 deg and 4.54 MHz before) |

The fold nodes' joining loads grew (nd1 3.51 to 4.89 fF, nd2 4.24 to 11.14, pd1 4.51 to 6.27, pd2 4.46 to 12.91) because each fold node now also carries a riser from its cascode source and a longer channel row; nd2 and pd2 reach across summing to the risers of mpc2 and mnc2 at its right edge. The other loads moved by less than 2 fF. The whole sign-off of the continuous buffer on this change is recorded with the clean-clone CI run of the chopped variant.
