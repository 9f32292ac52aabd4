#!/usr/bin/env python3
"""Noise that a converter folds into 0.5 to 150 Hz behind a first-order filter on the buffer's output

usage: PYTHONPATH=. python3 runs/2026-12-25-chop-noise-filter/aliased.py chop_noise.raw RATE CORNER...

The output density of the held-phase .noise run, times the filter's |H|^2, is integrated to the
sweep's end; the converter at RATE folds it evenly into its band, so 0.5 to 150 Hz takes the share
149.5 / (RATE / 2).
"""
import sys

import numpy as np

from measure.chopnoise import noise_vectors

run = noise_vectors(sys.argv[1])
rate = float(sys.argv[2])
frequency, density = run.frequency, run.output
keep = frequency >= 10
for corner in [None] + [float(value) for value in sys.argv[3:]]:
    weight = np.ones_like(frequency) if corner is None else 1 / (1 + (frequency / corner) ** 2)
    power = np.trapezoid((density**2 * weight)[keep], frequency[keep])
    folded = np.sqrt(power * 149.5 / (rate / 2))
    label = "no filter" if corner is None else f"first-order filter at {corner / 1e3:g} kHz"
    print(f"{label}: {np.sqrt(power) * 1e6:.1f} uV rms at the converter, {folded * 1e6:.2f} uV rms folded into 0.5 to 150 Hz at {rate / 1e3:g} kS/s")
