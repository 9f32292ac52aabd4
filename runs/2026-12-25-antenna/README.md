# Antenna check on the drawn core

The drawn core meets every antenna rule of the kit. `make antenna` ran the kit's KLayout antenna deck on build/layout/core.gds (top cell core, built by `make layout`), and the report held all 31 rules with no violation (antenna-core.txt). One run takes about 5 s, of which KLayout takes 4 to 5 s.

## The check

`make antenna` runs `python3 -m measure.antenna $(ANTENNA_GDS) --out build/antenna`. ANTENNA_GDS is build/layout/core.gds today and becomes build/layout/tolrailbuffer.gds once the buffer is drawn as one macro. You can also call `python3 -m measure.antenna FILE.gds [--cell NAME] [--out DIR] [--timeout SECONDS]` on any GDS.

The check runs $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc in place, in KLayout batch mode, in deep mode on one thread. It passes the top cell to the deck explicitly (the only top cell of the GDS, or the one named with `--cell`), because the deck otherwise takes whatever top cell KLayout picks. It passes the same two rule-value files as the kit's run_drc.py. The report (FILE.lyrdb), the deck's log and KLayout's output are written to the `--out` folder, build/antenna by default, and a report left from an earlier run is removed first. You can open the report over the GDS in KLayout's marker browser.

The check then reads the report and prints every rule it read with its count of violations, and for each violation the centre of its marker, the cell whose coordinates it is given in, and the ratio where the deck attaches one. It fails with exit status 1 on any of these:

- a violation of any rule
- a GDS that is missing, unreadable or has more than one top cell without `--cell`
- KLayout missing, exiting non-zero or running past the time-out (300 s by default)
- no report, a report that is not XML, names another top cell, lacks any of the 31 rules, or holds an item whose rule or marker cannot be read

It passes only when the report was read, lists all 31 rules, and holds no item.

## Rules read

| Rule | Ratio over the connected gate area | Limit |
|---|---|---|
| Ant.a | GatPoly over field oxide | 200 |
| Ant.c | Cont | 20 |
| Ant.b_Metal1 ... Ant.b_TopMetal2 | cumulative metal up to that level, no protection diode | 200 |
| Ant.e_Metal1 ... Ant.e_TopMetal2 | cumulative metal up to that level, with protection diode | 20000 |
| Ant.d_Via1 ... Ant.d_TopVia2 | cumulative via area up to that level, no protection diode | 20 |
| Ant.f_Via1 ... Ant.f_TopVia2 | cumulative via area up to that level, with protection diode | 500 |
| Ant.g | minimum protection diode area | 0.16 um2 |
| Ant.h, Ant.i | dantenna in NWell, dpantenna in PWell | not allowed |

The deck treats a gate as protected when its net touches at least 0.16 um2 of contacted source or drain diffusion, so a gate tied to any drain is held to Ant.e and Ant.f. Because the ratios are cumulative, a net that exceeds the limit at Metal2 is also reported at every level above it, so one long wire shows as several rules.

## Margin on the core

worst-ratios.txt gives the largest ratio the deck computed for each metal and via rule on core.gds. It was made with a throw-away copy of sg13g2_tech_default.json in /tmp with Ant_a to Ant_f set to zero, passed as both rule-value files, so that every gate net became a marker with its ratios attached, and it was read with measure.antenna.read_report. The repository holds no copy of the file or of the deck.

| Case | Worst ratio | Limit |
|---|---|---|
| metal, no diode | 11.6 (Ant.b from Metal4 up) | 200 |
| metal, with diode | 65.3 (Ant.e from Metal3 up) | 20000 |
| via, no diode | 0.108 | 20 |
| via, with diode | 0.817 | 500 |

## Tests

`python3 -m pytest -q tests/test_antenna.py` passed its 14 tests in about 19 s (pytest.txt). Three of them run the kit's deck on a small NMOS gate (0.5 um2) whose poly is taken through Cont, Metal1 and Via1 to a Metal2 plate. A 20 um plate gives a ratio of 801 against the limit of 200 read from the kit, and the check fails on Ant.b_Metal2 with that ratio at the gate's centre while Ant.b_Metal1 holds. A 2 um plate (ratio 9) passes, and so does the 20 um plate with a contacted 1 um2 N+ diffusion on the net, which holds it to Ant.e. The report reader is tested on self-written reports in tests/cases/antenna (two violations of different rules in both orders, no items, a truncated file, no rules, an unreadable marker, a report on another cell, a missing report), and the KLayout run on three small decks there that raise an error, write no report, or sleep past a 2 s time-out. A GDS that does not exist fails as well.

## Not run

`make test`, `.ci/run` and `signoff run` were not run. The check was run on core.gds only, not on the three block GDS files, and not on build/layout/tolrailbuffer.gds, which does not exist yet.
