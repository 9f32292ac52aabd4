# CI on a clean clone, with power-down

`bash .ci/run` ran on a fresh clone of commit c70cc67 with the shared folder beside it, `CI=true` and an empty HOME. It passed in 10 min 42 s on the 8-core machine. summary.txt holds the test count, each check's verdict line, the failing item and the notes, as printed. tolrailbuffer-figures.json holds the worst figure of each row and each planted fault's result from report.json.

| Configuration | Verdict | Open items |
|---|---|---|
| signoff/core.toml | SIGNOFF OPEN | core_offset_shift, pending until bias has a layout |
| signoff/tolrailbuffer.toml | SIGNOFF PASS | none; 17 rows and all six planted faults caught |

The rows run on inpairs, summing and classab extracted from their layouts, with their power-down clamps, and on the bias schematic. The power-down rows read 0.294 uA (iq_pd), 151 nA (out_leak) and 2.59 us (wake), worst over the three corners. The fault startup_not_held_off reads 18 to 32 uA with en low in every case at every corner, and nb1_clamp_on_enp leaves the buffer not running at the end of every wake window at every corner. The core passes DRC and LVS with the clamps, and the layout fault still fails LVS.
