# First runs of the chopped variant

The chopped variant assembled from the merged leaves: chopin and chopfold (run 2026-12-25-chop-switches), chopclk (run 2026-12-25-chopclk), summing with its cascode sources split (run 2026-12-25-summing-split), and the levels spice/core_chop.spice, spice/rropamp_chop.spice and spice/tolrailbuffer_chop.spice. Every run here used `signoff sim signoff/tolrailbuffer.toml BENCH --corner CORNER` with bias, inpairs, summing and classab extracted from the drawn macro and the three chopper leaves from their schematics, with their estimated wire loads. No mismatch. The row figures that the documents cite come from the CI run of the chopped variant, not from these.

| File | Bench and corner | Deck as it was |
|---|---|---|
| table-chop_tt.md | chop, tt | 10 ns step, 71 us (three periods to settle, four measured) |
| table-chop_ss.md, table-chop_ff.md | chop, ss_cold and ff_hot | 50 ns step, 31 us (one period to settle, two measured) |
| table-loop_ss.md | chop_loop, ss_cold | as now |
| table-m_ff.md, chop_1meg-ff_hot-post.txt | chop_1meg, ff_hot | 50 ns step, 31 us |
| table-m_rest.md | chop_1meg, ss_cold | 50 ns step, 31 us |
| table-misc_tt.md | chop_noise, chop_supply, chop_sleep, tt | chop_noise failed in its post (below) |
| table-misc2.md | chop_loop, chop_noise, chop_sleep, ff_hot | as now |

The chop bench took 6 minutes a corner in its first form. An ngspice profile of one level at tt (the run's own deck, one level, `rusage`) gave 12,684 time points and 32,566 iterations in 108 s, 99 s of it in device loads of the 437 PSP devices of the extracted leaves and the chopper schematics. With the default maximum step equal to the 10 ns print step, the 71 us run could not take fewer than 7,100 points. A 50 ns step and 31 us gave 2,564 points in 31 s and moved the chopped mean at VDD - 0.2 V by 0.5 uV (188.9 against 189.4 uV). Every period of the seven-period run gave the same chopped mean to 0.003 uV (periods-tt.txt in run 2026-12-25-chop-records), so the bench now measures the first two periods after the operating point in phase A, in 21 us.

With a 1 Mohm source the in pin takes a kick of up to 14 mV at each chop edge at VDD - 0.2 V at ff_hot (chopin's charge, not all cancelled by its dummies), and recovers with a time constant of about 0.45 us through the source into the pairs' gate capacitance. The settling after the edge then takes 2.44 us against the 2.5 us of chop_settle_1meg (chop_1meg-ff_hot-post.txt), the least margin of any chopped row.
