# Notes

## Every rule value logged as missing

The first hand run passed the kit's sg13g2_tech_default.json as both rule-value files, and the deck then logged each of its several hundred rule values as missing from the technology file. The cause is that the deck compares the two paths and treats the technology file as empty when they are equal. The check now passes sg13g2_tech_mod.json as the technology file, as run_drc.py does, and falls back to the default file only where the kit lacks it.

## Rule values from the technology file are overridden

The deck merges the two files with `tech_rules.merge(default_rules)`, so a value in sg13g2_tech_default.json always wins over the same key in sg13g2_tech_mod.json, although its log calls the default file a fallback. Both files hold the same antenna values today (Ant_a 200, Ant_b 200, Ant_c 20, Ant_d 20, Ant_e 20000, Ant_f 500, Ant_g 0.16), so the result does not change. The tests read their limits from the default file for this reason.
