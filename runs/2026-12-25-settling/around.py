"""Loop gain and closed-loop response around the doublet, before and after"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.curves import bode, loop_levels

FREQUENCIES = (2e6, 5e6, 8e6, 10e6, 12e6, 15e6, 20e6, 30e6)


def at(frequency, values, where):
    return np.interp(np.log10(where), np.log10(frequency), values)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("loop", type=Path, help="loop.txt of the loop bench")
    parser.add_argument("closed", type=Path, help="closed_loop.txt of closed_loop.sp at VDD/2")
    parser.add_argument("--level", type=float, default=0.6)
    args = parser.parse_args()

    # pick the loop bench's level nearest the one asked for
    level, frequency, loopgain = min(loop_levels(args.loop), key=lambda entry: abs(entry[0] - args.level))
    magnitude, phase = bode(loopgain)
    table = np.loadtxt(args.closed)
    closed = table[:, 1] + 1j * table[:, 3]
    print(f"input {level:.3f} V")
    print("f (MHz)   |T| (dB)   phase of T (deg)   |out/src|   phase of out/src (deg)")
    for where in FREQUENCIES:
        response = at(table[:, 0], np.abs(closed), where)
        angle = at(table[:, 0], np.degrees(np.unwrap(np.angle(closed))), where)
        print(f"{where / 1e6:7.1f} {at(frequency, magnitude, where):10.2f} {at(frequency, phase, where):18.1f} {response:11.4f} {angle:24.1f}")


if __name__ == "__main__":
    main()
