# CI on a clean clone

`bash .ci/run` ran on a fresh clone of commit 1ab11eb with the shared folder beside it, `CI=true` and an empty HOME. It passed in 8 min 13 s on the 8-core machine. summary.txt holds each check's verdict line, the failing item and the stretch notes, as printed.

| Configuration | Verdict | Open items |
|---|---|---|
| signoff/core.toml | SIGNOFF OPEN | core_offset_shift (tool row in signoff/pending) |
| signoff/tolrailbuffer.toml | SIGNOFF PASS | none; the four planted faults (two start-up, two half-Miller) are caught |

The binding rows run on inpairs, summing and classab extracted from their layouts and on the bias schematic. tolrailbuffer-figures.json holds the worst figure of each row from report.json. Each equals the worst extracted figure of run 2026-12-25-views to the digits printed there.
