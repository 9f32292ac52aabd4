# CI on a clean clone, with the whole buffer drawn

`bash .ci/run` ran on a fresh clone of commit 0bb4693 with the shared folder beside it, `CI=true`, an empty HOME and nothing else in the environment but PATH, PDK_ROOT, PDK and PYTHON_EXE. It passed in 1082 s (18 min) on the 8-core machine. summary.txt holds the test count, each check's verdict line, its failing items and notes, as printed. figures.json holds each configuration's verdict, every row's worst figure and each planted fault's result from report.json.

| Configuration | Verdict | Open items |
|---|---|---|
| signoff/macro.toml | SIGNOFF PASS | none; DRC and LVS of all seven cells, LEF, the area goal (21,290 um2 against 22,000 um2), the drawn macro's offset row and the layout fault |
| signoff/tolrailbuffer.toml | SIGNOFF PASS | none; 17 rows and all six planted faults caught |

signoff/pending is empty. Before signoff, `make test` ran 169 tests, measured the substrate-tie distance and wide-metal spacing on build/layout/tolrailbuffer.gds (every rule holds) and ran the kit's antenna deck on it (31 rules read, no violation).

The rows of signoff/tolrailbuffer.toml run on bias, inpairs, summing and classab extracted from the drawn macro, with the joining loads of run 2026-12-25-macro. Worst figures over the three corners: phase margin 60.4 deg, UGF 3.59 MHz (3.08 MHz at ss, 1.14 V, 70 C), offset shift 0.215 mV, THD -66.4 dB, start-up 4.18 us, model UGF error 2.6%, supply current with en low 0.293 uA, out leakage 151 nA and wake 3.25 us.

Each fault fails its row at every corner:

| Fault | Aimed at | Worst reading | Values outside the limit |
|---|---|---|---|
| miller_half_pm | pm | 24.4 deg at ff_hot | 55 of 65 |
| miller_half_stability | stability | 43.3 % at ff_hot | 13 of 18 |
| startup_gate_on_nb1 | startup | not running at the end of every case (62.0 us) | 9 of 9 |
| open_reference_resistor | startup | not running at the end of every case (62.0 us) | 9 of 9 |
| startup_not_held_off | iq_pd | 31.7 uA at tt | 12 of 12 |
| nb1_clamp_on_enp | wake | not running at the end of every case (30.8 us) | 9 of 9 |
| pair_drain_on_other_line | lvs of core | 18 NMOS in the layout against 17 in the schematic | |

The four faults in bias patch layout/bias.tcl and xschem/bias.sch and rebuild both with `make netlist layout`, so each reached the extracted bias.
