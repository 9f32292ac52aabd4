# Every row in three views on the drawn macro

`make views VIEWS_RUN=runs/2026-12-25-macro-views` ran every row's bench at tt, ss_cold and ff_hot in three views, on commit 754de13:

| Files | Command | View |
|---|---|---|
| schematic-CORNER.txt, .md | `signoff sim signoff/tolrailbuffer.toml BENCHES model --schematic --corner CORNER` | every cell from its schematic, with no wire loads |
| extracted-CORNER.txt, .md | the same without `--schematic` | bias, inpairs, summing and classab extracted from the drawn macro, the joining wires' loads of run 2026-12-25-macro |
| model-CORNER.txt, .md | `signoff sim records/tolrailbuffer-model.toml openloop loop follower_dc thd function step slew sleep model --corner CORNER` | the Verilog-A model, fitted at each condition from the block benches |

The .txt files hold every printed figure and the verdict of each row, the .md files signoff's table. signoff holds the quiescent current row to 250 uA at whichever corner it is given, so the schematic and extracted runs at ff_hot print it as missed (275 uA), although the specification states it at tt only; that and the stretch rows are why those runs exit non-zero.

The model lines were run a second time, after the views target had finished, with the same command on the commit that followed 754de13. In the first model run at ss_cold the follower missed by 146 mV at VDD - 0.1 V at 70 C and 1.32 V: block_summing's operating point at its 1.15 V level had settled in a second state of its DC loop (gp 87 mV, gn 72 mV, out 167 mV from inp), and the fit took it. The three block benches now hint the operating point near the running levels and stop on any other, and records/tolrailbuffer-model.toml runs bias extracted as the sign-off does (doc/design_notes.md). The same three block benches at ff_hot print every figure unchanged to the digit with the hint. model-CORNER.txt and .md hold the second run; the first is not kept.
