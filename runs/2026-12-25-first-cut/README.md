# First cut, all corners

Both files were written by `signoff run signoff/tolrailbuffer.toml` (its spec/table.md and spec/values.csv) on the schematic netlists of commit aab704e, and copied here unchanged. The verdict of that run was SIGNOFF FAIL only because signoff/pending did not yet list dc_gain; the figures are those of the later SIGNOFF OPEN run.
