# First cut, all corners

Both files were written by `signoff run signoff/tolrailbuffer.toml` (its spec/table.md and spec/values.csv) on the schematic netlists of commit aab704e, and copied here unchanged. The verdict of that run was SIGNOFF FAIL only because signoff/pending did not yet list dc_gain; the figures are those of the later SIGNOFF OPEN run.

loop-range-ends.txt holds the lines of the loop bench's post logs (measure.loopgain) for the range ends, picked out with grep from the `make test` run on commit 7af8965, whose table and values equal the two files above.
