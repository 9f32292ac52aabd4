# CI on a clean clone, after the wake and THD statements in the documents

`bash .ci/run` ran on a fresh clone of commit 974437c with the shared folder beside it, `CI=true`, an empty HOME and nothing else in the environment but PATH, PDK_ROOT, PDK and PYTHON_EXE. It passed in 926 s (15 min) on the 8-core machine. The commit changes README.md, doc/datasheet.md and doc/design_review.rst only.

| Configuration | Verdict | Open items |
|---|---|---|
| signoff/macro.toml | SIGNOFF PASS | none |
| signoff/tolrailbuffer.toml | SIGNOFF OPEN | chop_sigma_low, chop_sigma_high and chop_change, each in signoff/pending |

`make test` ran 227 tests (all pass), the layout rules and the kit's antenna deck (31 rules, no violation on tolrailbuffer). Every one of the 34 figures in signoff/tolrailbuffer.toml's report.json equals the one in run 2026-12-25-ci-chop (compared by value in Python), and all 8 planted faults of that configuration and the layout fault of signoff/macro.toml fail their rows. signoff/pending as printed holds the three chopped mismatch rows, chop_layout, chop_model and chop_pm_ss_bcs.

This run simulated nothing beyond CI: the wake bench was not run on the whole macro's own extraction, and THD was not run with mismatch.
