# The whole buffer drawn as one macro

layout/top.tcl places the drawn bias (layout/bias.tcl, run 2026-12-25-bias-layout) at the origin and the core 2 um to its right, joins their rails on Metal2 across the gap, and joins the bias lines and enable phases on Metal5. vbn and vbp extend the core's own channel rows over bias to its risers. vbnc, vbpc, enb and enp run on four 0.3 um tracks above the channel's last row, and tolrailbuffer adds a fifth track that straps inn to out. Every pin is labelled on Metal4 at the top of its riser (in, out, en) or on the Metal2 rail bridge (vdd, vss) in the top cell, and Magic writes tolrailbuffer's LEF (`lef write -hide -toplayer`) into build/layout. layout/build.tcl draws every cell in one Magic run, counts Magic's DRC errors of each and fails on any error or Tcl error.

The files here come from commit 34d9ed3 or its parents, with the GDS that `make layout` built (capacitance only in every extraction).

| File | Command | Result |
|---|---|---|
| layout.txt | `signoff run signoff/macro.toml --only drc,lvs,lef,goals -v`, then `python3 -m measure.layout_rules build/layout/tolrailbuffer.gds` | DRC clean and LVS matched on all seven cells; LEF 5 pins, no metal outside a PIN or OBS; area 21,290 um2 against the 22,000 um2 goal; LU.b worst 2.94 um against 20 um, every spacing rule held |
| antenna.txt | `python3 -m measure.antenna build/layout/tolrailbuffer.gds --out build/antenna` | 31 rules read, no violation |
| wiring.txt | `signoff extract signoff/macro.toml rropamp tolrailbuffer bias inpairs summing classab`, then `python3 -m measure.wiring` | the joining loads below |
| follower_dc-tt.txt | `signoff sim signoff/macro.toml follower_dc --corner tt` | the drawn macro's offset shift, 0.150 mV against the plan's 1 mV |
| fault-startup_gate_on_nb1-CORNER.txt | `signoff sim signoff/tolrailbuffer.toml startup --corner CORNER` on a copy with tests/faults/startup_gate_on_nb1.patch applied and `make netlist layout` rerun | not running at the end of every case; start-up branch 83, 222 and 533 nA at ss_cold, tt and ff_hot |

## Floorplan

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| bias | 57.62 | 64.00 | 3,687.7 |
| core | 273.04 | 64.00 | 17,474.6 |
| tolrailbuffer (and rropamp) | 332.66 | 64.00 | 21,290 |

Pins of build/layout/tolrailbuffer.lef (origin at the lower left corner):

| Pin | Layer | x (um) | y (um) |
|---|---|---|---|
| in | Metal4 | 69.85 to 70.35 | 39.04 to 64.00 |
| out | Metal4 | 280.02 to 280.52 | 63.70 to 64.00 |
| en | Metal4 | 22.97 to 23.47 | 33.70 to 64.00 |
| vdd | Metal2 | 57.62 to 59.62 | 49.01 to 64.00 |
| vss | Metal2 | 55.60 to 60.62 | 0.00 to 2.00 |

## Joining loads

Each figure is the net's capacitance in the extracted rropamp less what the extractions of bias, inpairs, summing and classab hold on it, couplings included. spice/rropamp.spice carries them as cparasitic to vss. The strap is tolrailbuffer's out less rropamp's out and inn, and spice/tolrailbuffer.spice carries it.

| Net | fF | Net | fF | Net | fF |
|---|---|---|---|---|---|
| nd1 | 3.51 | gp | 3.25 | vbpc | 35.54 |
| nd2 | 4.24 | gn | 3.19 | inp | 2.32 |
| pd1 | 4.51 | vbn | 24.98 | inn | 2.37 |
| pd2 | 4.46 | vbp | 43.01 | out | 0.83 |
| lt | 2.28 | vbnc | 38.40 | enb | 64.62 |
| lb | 2.99 | | | enp | 46.69 |
| strap (out) | 38.82 | | | | |

The signal nets keep the loads of the core's own channel (run 2026-12-25-core-wiring). The bias lines and enable phases grew from 1 to 22 fF to 25 to 65 fF, because their tracks now run 200 to 280 um over the core to bias and lie 0.3 um from each other. They carry no signal, and a loop bench at every corner runs with them (run 2026-12-25-macro-views). The classab change of run 2026-12-25-settling (28 um nulling resistors) left every load within 0.01 fF when extracted again.

## The start-up bench on nets

With bias extracted, benches/startup.sp can no longer probe the start-up device. A first version that judged the branch by su alone passed the planted slip startup_gate_on_nb1 (MS1's gate on nb1): su stays low, and the reference resistor's voltage matches its running value because that value comes from an operating point of the same faulty circuit. The bench now holds kit copies of M2 (64u/2u) and M3 (16u/2u) at the voltages of nb1, nr, m2d and pb, and reads whatever pb carries beyond M2's current as the start-up branch's. On the healthy buffer with bias extracted it reads 0.23 nA at tt, where 1% of the reference is 23 nA (run 2026-12-25-bias-layout, sim-startup-block_bias-extracted.txt).
