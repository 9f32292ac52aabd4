# Cases of measure.chopnoise

make_cases.py wrote every raw file in this folder (`python3 make_cases.py` from here rewrites them). Its element table gives each element of deck.sp its side of the choppers and its input-referred density in two cases, and tests/test_chopnoise.py works out the expected figures from that table in closed form. The decks and cells.spice are written by hand.

real/ holds one ngspice run on the kit, copied unchanged from the run folder of `signoff sim runs/2026-12-25-chop-noise/scratch/noisecase.toml noisecase --corner tt`: the raw file of the noise1 plot, run.sp and cells.spice. Its run.sp includes the kit's sg13g2_bondpad.lib by its path under /opt/pdk, so the test that reads it needs the kit there.
