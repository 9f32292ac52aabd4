#!/usr/bin/env python3
"""Chopped mean of out - in over each whole chop period of a chop bench's level files

usage: PYTHONPATH=. python3 runs/2026-12-25-chop-records/periods.py LEVEL.txt ...
"""
import sys

from measure.chop import COLUMNS, chop_edges, window_mean
from measure.data import read_wrdata

for path in sys.argv[1:]:
    time, vectors = read_wrdata(path, len(COLUMNS))
    signal = dict(zip(COLUMNS, vectors))
    edges, _ = chop_edges(time, signal["chop"])
    means = [window_mean(time, signal["out"] - signal["in"], edges[index], edges[index + 2]) * 1e6
             for index in range(0, edges.size - 2, 2)]
    print(f"{path}: " + " ".join(f"{mean:.3f}" for mean in means) + " uV")
