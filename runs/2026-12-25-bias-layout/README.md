# Bias layout, first cut

bias is drawn in Magic Tcl (layout/bias.tcl, proc draw_bias) from the kit's generators, every device of xschem/bias.sch. `make layout` writes build/layout/bias.gds through layout/block.tcl with BLOCK=bias and adds EXTBlock with layout/extblock.py. Magic's DRC count is 0, the kit's KLayout DRC passes, netgen LVS matches 40 devices and 9 ports, and the extracted cell gives the same bias voltages as the schematic at all three corners. The four planted bias faults now patch the layout and the schematic alike, and each one's patched layout matches its patched schematic, so the fault reaches the extracted netlist.

## Floorplan

The cell's bounding box is (0, 0) to (57.62, 64.00) um, 3687.7 um2 (floorplan.txt, and bias.area_um2 in signoff-drc-lvs.txt). vss is on Metal1 and Metal2 at y 0 to 2 and vdd at y 62 to 64, both over the full width, stitched by via1 every 1 um and labelled on Metal2 at x 28.81. Nothing is drawn on Metal5 or above. Each port rises on a 0.5 um Metal4 line to the top edge and is labelled there on Metal4:

| Port | Riser centre x (um) | Lowest connection y (um) |
|---|---|---|
| en | 23.22 | 33.6 |
| vbn | 25.27 | 20.4 |
| enb | 28.16 | 30.4 |
| vbp | 31.05 | 21.2 |
| enp | 33.43 | 28.8 |
| vbnc | 35.81 | 19.6 |
| vbpc | 52.15 | 19.6 |

The closest pair (en, vbn) is 2.05 um apart centre to centre, 1.55 um between edges. The first riser is 23.2 um from the left edge and the last 5.47 um from the right edge.

Rows, bottom to top (bounding boxes of the generated instances, um):

| Rows | y | x | Devices |
|---|---|---|---|
| beta multiplier | 2.3 to 8.4 | 2.0 to 55.6 | dummy, M2 half (8 fingers), M1 (2), M2 half (8, mirrored), dummy; 4u/2u fingers, one ring |
| R1 | 9.4 to 47.1 | 0.3 to 9.7 | four straight rppd segments 1u x 34.8u, rings overlapped into one |
| NMOS replica and diodes | 11.6 to 18.7 | 10.0 to 52.0 | M12 (3 x 5u/1u), M13..M16 (one diffusion, 4 x 4u/4u in series), M6, M7, M9 (2 x 4u/2u each) |
| small NMOS | 24.5 to 27.6 | 10.0 to 30.1 | MS3, MS1, MC3, MC2, MC4, MC5, MI1N, MI2N |
| small PMOS | 33.2 to 38.3 | 14.8 to 30.1 | MH2, MC1, MC6, MC7, MI1P, MI2P, each over the NMOS it shares a gate or drain column with |
| header MH1 | 24.5 to 34.6 | 37.5 to 41.2 | 2 x 8u/0.5u in its own well on pb |
| start-up pull-up | 46.5 to 50.6 | 10.0 to 52.4 | MS2 under MS4 (0.15u/40u each), ring shared, well joined to the mirror row's |
| PMOS mirrors and replica | 51.6 to 61.7 | 9.0 to 55.9 | dummy, M4 M3 M5 (one 6-finger diffusion on pb), M8 M11 (4 fingers on vbp), dummy, M17..M19 (one diffusion, 3 x 8u/2u in series), M10 (3 x 5u/1u) |

Devices, straps and gate contacts sit on Metal1 and Metal2. Metal3 lines run in three channels: over the replica row (vbnc, vbn, vbp, vbpc), between the small rows (su, nb1, enb, pb, vbp, vbpc, en and the clamp drains) and over the small PMOS (enp to the PMOS clamps, enb to MH1, sh). Metal4 carries the seven risers and five inner trunks (nb1, pb, su, sh, m2d); the risers of vbn, vbp and vbnc and the trunks of nb1 and pb stand on the mirror drains they take (M5, M8, M11, M4, M3), the vbpc riser on M10's drain. Every NMOS ring is tied to the ring below it or to the vss rail by Metal1 links, and every PMOS ring (except MH1's, on pb) to the ring above it or to the vdd rail. Every net with a name in the schematic carries a label: nr, nr1..nr3, su, nb1, pb, m2d, ms, sh, nrep, nrep1..nrep3, prep, prep1, prep2.

Each connection that a fault patch changes is one short piece of draw_bias: MS1's gate on su (`bias_gate ms1 0 top $su`), R1's lower end on vss (the foot contact to R1d's ring), MC2's gate on enb (`bias_gate mc2 0 top $enb`), and MH2's and MC3's gates on enb (the via2 from their shared Metal2 line to the enb line).

## Schematic

- R1 (1u x 140u) is now four series segments R1a..R1d of 1u x 34.8u on nodes nr, nr1, nr2, nr3, vss. By the rppd value formula (70 ohm of heads per segment plus 260 ohm/sq over w + 6 nm) one 140u segment gives 36.253 kohm and four of 34.8u give 36.257 kohm: the three extra pairs of heads add 210 ohm, and 0.8 um less body takes it back. The argument stands beside R1 in the schematic. At 35u each the chain would have been 0.6% high.
- The 21 cparasitic wire loads C1..C21, their labels and their two texts are removed.
- No MOS size changed.

## Build and configuration

- layout/block.tcl now exits 1 on a Tcl error in draw_BLOCK or on any Magic DRC error, and writes the GDS only after drawing succeeded (layout-fail-control.txt shows both failures in a scratch copy: make stops and leaves no bias.gds). Magic itself exits 0 after a Tcl error in its script, so the catch is needed.
- Makefile: `layout` also builds build/layout/bias.gds (Magic with BLOCK=bias, then extblock.py); the core's rule no longer depends on bias.tcl and block.tcl; `layout-rules` measures bias.gds after core.gds.
- signoff/core.toml: the `layout = ""` override of bias is gone, so build/layout/bias.gds is bias's layout.
- signoff/tolrailbuffer.toml: a [[cell]] bias with layout = "build/layout/bias.gds", so the benches run bias extracted.

## What was run

| File | Command | Result |
|---|---|---|
| layout.txt | `make netlist layout` from an empty build/layout | Magic DRC 0 for inpairs, summing, classab, core and bias; EXTBlock added to bias.gds |
| extract.txt | `signoff extract signoff/core.toml bias` | matches; 73 extracted devices (dummies and fingers) against 40 in the schematic |
| signoff-drc-lvs.txt | `signoff run signoff/core.toml --only drc,lvs` | PASS drc and lvs, all five cells; bias: no violation, 40 devices and 9 ports match; bias.area_um2 = 3687.7 |
| layout-rules.txt | `python3 -m measure.layout_rules build/layout/bias.gds` | every rule holds; LU.b worst 2.443 um against 20 um |
| antenna-bias.txt | `python3 -m measure.antenna build/layout/bias.gds --out /tmp/antenna-bias` | 31 rules, no violation |
| floorplan.txt | `python3 runs/2026-12-25-bias-layout/floorplan.py build/layout/bias.gds` | the figures above: bounding box, rails covered, no Metal5 and up, risers and labels |
| layout-fail-control.txt | a 0.1 um Metal1 square, then an unknown command, added to draw_bias in a scratch copy; `make build/layout/bias.gds` | make exits 2 both times, no bias.gds left |
| bias_nets.txt | `signoff sim runs/2026-12-25-bias-layout/bias.toml bias_nets --corner C`, with and without `--schematic`, C = tt, ss_cold, ff_hot | extracted and schematic agree within 0.01 mV on every voltage and 2 nA on the supply current (vnr 83.21, 71.18, 102.3 mV; iq 16.3, 12.3, 22.9 uA) |
| bias_sleep.txt | `signoff sim runs/2026-12-25-bias-layout/bias.toml bias_sleep --corner C`, with and without `--schematic`, C = tt, ff_hot | en low: vbn, vbnc, nb1, su under 20 uV, vbp, vbpc, pb within 1 mV of vdd; bias draws 7.7 nA at tt and 125 nA at ff_hot, both views within 1% |
| fault-NAME.txt | for each of the four patches, in a scratch copy of the branch: `patch -p1`, `make netlist layout`, `signoff extract signoff/core.toml bias`, and a diff of the extracted devices against the unpatched extraction | all four match, and the extracted device changes as the schematic's does (below) |
| fault-control-mismatch.txt | the layout half of startup_gate_on_nb1 alone, in a scratch copy, then `signoff extract signoff/core.toml bias` | FAIL, exit 1: so a patched layout that matched was really checked against the patched schematic |
| sim-startup-block_bias-extracted.txt, .md | after `git merge main`: `signoff sim signoff/tolrailbuffer.toml startup block_bias --corner tt` | bias, inpairs, summing and classab extracted; startup row met, 3.23 us worst against 20 us; block_bias iref 2.3086 uA, vnr 83.209 mV |
| sim-startup-block_bias-schematic.txt | the same with `--schematic` | startup 3.28 us worst; block_bias identical to the extracted run |

bias_nets.sp is benches/block_bias.sp as it stood before the merge, with the reference current read as v(nr) over 36.26 kohm in place of M1's device probe, which the extracted netlist does not have. bias_sleep.sp holds en at 0 V and prints the operating point. bias.toml includes signoff/tolrailbuffer.toml and adds the two decks.

### Fault patches

| Patch | Layout change | Extracted device, before and after |
|---|---|---|
| startup_gate_on_nb1 | MS1's gate contact drops to the nb1 line in place of the su line | `vss su pb vss` 0.5u/1u becomes `vss nb1 pb vss` |
| open_reference_resistor | R1d's foot no longer reaches its ring; a label nr_open on it | `nr3 vss vss rppd` becomes `nr3 nr_open vss rppd` |
| nb1_clamp_on_enp | MC2's gate runs up on Metal2 to MC1's gate contact (enp) in place of the enb line | `vss enb nb1 vss` 0.3u/1u becomes `vss enp nb1 vss` |
| startup_not_held_off | the Metal2 line joining MC3's and MH2's gates takes a via1 to the small NMOS ring (vss) in place of its via2 to enb | `vdd enb sh vdd` becomes `vdd vss sh vdd`, `vss enb su vss` becomes `vss vss su vss` |

Each patch applies with `patch -p1` from the project's root and starts with the lines that say it is a deliberate test bug. The configurations are unchanged: signoff/tolrailbuffer.toml still builds them with `make netlist`.

## Not run

- `make test`, `.ci/run`, and a whole `signoff run` of either configuration (only `--only drc,lvs` of signoff/core.toml).
- The faults through signoff itself. With bias now extracted in signoff/tolrailbuffer.toml, their build line `make netlist` leaves the unpatched bias.gds in place, so until it becomes `make netlist layout` a fault run would extract the unpatched layout against the patched schematic. The patches were checked by extraction only.
- Any bench but startup, block_bias and the two decks of this run on the extracted bias; ss_cold and ff_hot for startup and block_bias.
