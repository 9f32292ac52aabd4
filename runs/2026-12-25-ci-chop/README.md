# CI on a clean clone, with the chopped variant

`bash .ci/run` ran on a fresh clone of commit ec46eaa with the shared folder beside it, `CI=true`, an empty HOME and nothing else in the environment but PATH, PDK_ROOT, PDK and PYTHON_EXE. It passed in 1389 s (23 min) on the 8-core machine. summary.txt holds the test count, each check's verdict line, its failing items and notes, and signoff/pending as printed. figures.json holds each configuration's verdict, every row's worst figure and each planted fault's result from report.json, values-tolrailbuffer.csv every row's value at each corner and level, and chop-*.txt, chop_1meg-*.txt and chop_noise-*.txt the chopped benches' measures at each corner.

| Configuration | Verdict | Open items |
|---|---|---|
| signoff/macro.toml | SIGNOFF PASS | none; DRC and LVS of all seven cells with summing's cascode sources split, LEF, the area goal (21,290 um2), the drawn macro's offset row and the layout fault |
| signoff/tolrailbuffer.toml | SIGNOFF OPEN | chop_sigma_low, chop_sigma_high and chop_change, each in signoff/pending |

Before signoff, `make test` ran 227 tests, the layout rules (every rule holds) and the kit's antenna deck (31 rules, no violation) on build/layout/tolrailbuffer.gds.

The continuous buffer's rows run on bias, inpairs, summing and classab extracted from the drawn macro, with the joining loads of run 2026-12-25-summing-split, and every locked and power-down row is met at every corner: phase margin 60.3 deg, UGF 3.59 MHz (3.08 MHz at ss, 1.14 V, 70 C), offset shift 0.215 mV, offset sigma 1.17 and 1.58 mV, THD -66.4 dB, iq 181.7 uA, start-up 4.18 us, model UGF error 2.6%, iq_pd 0.293 uA, out leakage 151 nA and wake 3.25 us.

The chopped variant's rows run on the same extracted leaves with chopin, chopfold and chopclk from their schematics. Worst figure over the three corners:

| Row | Limit | Worst | Where |
|---|---|---|---|
| chop_residual | <= 20 uV | 12.7 uV | ss_cold, VDD - 0.2 V |
| chop_settle | <= 1 us | 0.122 us | ss_cold |
| chop_settle_1meg | <= 2.5 us | 2.44 us | ff_hot |
| chop_fold_dip | <= 100 mV | 23.8 mV | ff_hot |
| chop_iin | <= 5 nA | 3.38 nA | ff_hot, 0.2 V |
| chop_noise | <= 1 uV | 0.623 uV | ss_cold |
| chop_pm | >= 55 deg | 58.1 deg | ff_hot |
| chop_ugf | >= 3 MHz | 3.58 MHz | ss_cold |
| chop_iq | <= 250 uA at tt | 181.9 uA | tt |
| chop_iq_pd | <= 1 uA | 0.356 uA | ff_hot |
| chop_sigma_low | <= 30 uV | 61.4 uV, missed | tt, 30 samples |
| chop_sigma_high | <= 30 uV | 70.4 uV, missed | tt, 30 samples |
| chop_change | <= 20 uV | 26.1 uV, missed | tt, 30 samples |

Every fault fails its row at every corner:

| Fault | Aimed at | Worst reading | Values outside the limit |
|---|---|---|---|
| chopfold_on_input_phases | chop_fold_dip | 290 mV at ff_hot | 9 of 9 |
| input_phase_pair_crossed | chop_residual | 656 mV at ff_hot | 9 of 9 |
| miller_half_pm | pm | 24.4 deg at ff_hot | 55 of 65 |
| miller_half_stability | stability | 43.4 % at ff_hot | 14 of 18 |
| startup_gate_on_nb1 | startup | not running at the end of every case (62.0 us) | 9 of 9 |
| open_reference_resistor | startup | not running at the end of every case (62.0 us) | 9 of 9 |
| startup_not_held_off | iq_pd | 31.7 uA at tt | 11 of 11 |
| nb1_clamp_on_enp | wake | not running at the end of every case (30.8 us) | 9 of 9 |
| pair_drain_on_other_line | lvs of core | 18 NMOS in the layout against 17 in the schematic (signoff/macro.toml) | |
