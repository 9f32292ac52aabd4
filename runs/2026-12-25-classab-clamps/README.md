# Power-down clamps in classab

This run records the clamps that classab gained for the power-down mode, their leakage with en low and with en high, the row benches before and after them, and the drawn core's checks. The results are summarised in runs/2026-12-25-power-down/classab.md.

Bias had no clamps of its own during this run. The decks here therefore force the bias lines and both enable phases to the levels that bias holds with en low: vbn and vbnc at vss, vbp and vbpc at vdd, enb at vdd and enp at vss. The row benches run with en tied to vdd through the bias schematic, as every bench in benches/ does.

## What was run

| File | Command | View |
|---|---|---|
| sleep-tt.txt, sleep-ss_cold.txt, sleep-ff_hot.txt | `signoff sim runs/2026-12-25-classab-clamps/clamps.toml sleep_paths --schematic --corner CORNER` | schematic |
| en-high-tt.txt, en-high-ff_hot.txt | `signoff sim runs/2026-12-25-classab-clamps/clamps.toml clamp_leakage --schematic --corner CORNER` | schematic |
| before-schematic.txt, after-schematic.txt | `signoff sim -j 2 signoff/tolrailbuffer.toml loop step --schematic` at tt and ff_hot, and `openloop follower_dc --schematic` at ff_hot | schematic |
| before-extracted.txt, after-extracted.txt | the same commands without `--schematic` | inpairs, summing and classab extracted, bias schematic |
| lone-clamp-ff_hot.txt | `signoff sim runs/2026-12-25-classab-clamps/clamps.toml lone_clamp --schematic --corner ff_hot`: one off 1u/1u NMOS from gn at 0.417 V to vss, the clamp that the lifted pair replaces | schematic |
| headroom-ss_cold.txt | `signoff sim signoff/tolrailbuffer.toml headroom --schematic --corner ss_cold`, classab lines only | schematic |
| wiring.txt | `signoff extract signoff/core.toml core inpairs summing classab`, then `python3 -m measure.wiring` on the four netlists | extracted |
| layout.txt | `signoff run signoff/core.toml --only drc,lvs`, `python3 -m measure.layout_rules build/layout/core.gds` and `signoff sim signoff/core.toml core_follower --corner ff_hot` | extracted core, bias schematic |

sleep_paths.sp holds inpairs, summing and classab joined as in rropamp, each on its own 0 V supply source, with out held by an ideal source at 0.1 V and then at VDD - 0.1 V and the input at the same level. It prints each block's supply current, the current into out and the current of the off device on each vdd-to-vss path, from device probes (`ids`). clamp_leakage.sp runs the follower of benches/supply.sp with en high at VDD/2 and at both range ends and prints each clamp's whole drain current (`ide`, which includes junction, gate overlap and GIDL currents). clamps.toml includes signoff/tolrailbuffer.toml and adds these decks.

The before figures come from commit cbc7c44, whose classab layout had no enb or enp label. For the extracted before run, a copy of that commit outside the worktree received two unconnected Metal4 pads labelled enb and enp in classab so that the extraction matched. Nothing else was changed in that copy.

The joining loads in spice/rropamp.spice come from wiring.txt. The enb riser runs between the vbn and vbp risers in the channel, which raised vbn from 20.09 to 20.42 fF and vbp from 21.03 to 22.44 fF, and enb and enp gained loads of 2.58 and 0.94 fF. Every other joining load is unchanged. The after runs use these loads and the before runs the loads of run 2026-12-25-core-wiring.

Not run: the whole `signoff run` of either configuration, `.ci/run`, ss_cold in the en-high decks, the row benches at ss_cold, the model bench and the wake and sleep benches of the whole buffer, which need the clamps in bias.
