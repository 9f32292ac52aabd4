"""Chopped follower over whole chop periods."""

import argparse
from pathlib import Path

import numpy as np

from .data import MeasureError, command_line, read_wrdata, report

# columns of a level's wrdata file, each after its scale
COLUMNS = ("chop", "in", "out", "nd1", "nd2", "pd1", "pd2", "iin")
SETTLE_BAND = 73e-6
LATE_SHARE = 0.1
SKIP_PERIODS = 0


def chop_edges(time, chop):
    """(times, rising) of every crossing of the chop pin halfway between its levels, times interpolated."""
    time, chop = np.asarray(time, float), np.asarray(chop, float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time points do not rise")
    low, high = chop.min(), chop.max()
    if high - low < 0.5:
        raise MeasureError(f"the chop pin moves by {high - low:.3g} V only; is the clock running?")
    middle = (low + high) / 2
    above = chop > middle
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    share = (middle - chop[crossings]) / (chop[crossings + 1] - chop[crossings])
    return time[crossings] + share * (time[crossings + 1] - time[crossings]), above[crossings + 1]


def window_mean(time, values, start, stop):
    """Mean of a piecewise-linear signal from start to stop, with the window's ends interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return np.trapezoid(levels, points) / (stop - start)


def whole_periods(edges, skip=SKIP_PERIODS):
    """(start, stop) of the whole chop periods after the first `skip`, from one rising or falling edge to the last of its kind."""
    if edges.size < 2 * skip + 3:
        raise MeasureError(f"{edges.size} chop edges: too few for {skip} periods to settle and one period to measure")
    first = 2 * skip
    last = first + 2 * ((edges.size - 1 - first) // 2)
    return edges[first], edges[last]


def settle_time(time, output, start, stop, band=SETTLE_BAND, late=LATE_SHARE):
    """Time from start to the output's last exit from `band` of its mean over the last `late` share of start..stop."""
    final = window_mean(time, output, stop - late * (stop - start), stop)
    inside = (time >= start) & (time <= stop)
    moments, error = time[inside], np.abs(output[inside] - final)
    outside = np.nonzero(error > band)[0]
    if not outside.size:
        return 0.0
    index = outside[-1]
    if index + 1 >= moments.size:
        return stop - start
    share = (error[index] - band) / (error[index] - error[index + 1])
    return moments[index] + share * (moments[index + 1] - moments[index]) - start


def fold_swing(time, net, start, stop, upward, late=LATE_SHARE):
    """A fold net's excursion beyond both its settled levels, from the edge at start to the next late window.

    The settled levels are the means over the last `late` share of the half periods before and after
    the edge; nd nets are read upward and pd nets downward, so the swing is positive when it overshoots.
    """
    span = stop - start
    before = window_mean(time, net, start - late * span, start)
    after = window_mean(time, net, stop - late * span, stop)
    inside = (time >= start) & (time <= stop - late * span)
    if not np.any(inside):
        raise MeasureError(f"no time point between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    if upward:
        return net[inside].max() - max(before, after)
    return min(before, after) - net[inside].min()


def level_figures(path, held=None, band=SETTLE_BAND, skip=SKIP_PERIODS):
    """Figures of one level's run: chopped mean, residual against the held phases, settling, fold swing, input current."""
    time, vectors = read_wrdata(path, len(COLUMNS))
    signal = dict(zip(COLUMNS, vectors))
    edges, rising = chop_edges(time, signal["chop"])
    start, stop = whole_periods(edges, skip)
    figures = {
        "mean": window_mean(time, signal["out"] - signal["in"], start, stop),
        "iin": window_mean(time, signal["iin"], start, stop),
    }
    if held is not None:
        figures["residual"] = figures["mean"] - (held[0] + held[1]) / 2

    # judge every half period of the measured window from the edge that opens it
    measured = (edges >= start - 1e-12) & (edges <= stop + 1e-12)
    halves, opens_high = edges[measured], rising[measured]
    settle = {True: [], False: []}
    swing = []
    for opening, closing, high in zip(halves[:-1], halves[1:], opens_high):
        settle[bool(high)].append(settle_time(time, signal["out"], opening, closing, band))
        for net, upward in (("nd1", True), ("nd2", True), ("pd1", False), ("pd2", False)):
            swing.append(fold_swing(time, signal[net], opening, closing, upward))
    figures["settle_rising"] = max(settle[True])
    figures["settle_falling"] = max(settle[False])
    figures["settle"] = max(figures["settle_rising"], figures["settle_falling"])
    figures["fold_swing"] = max(swing)
    return figures


def read_held(path):
    """(phase A, phase B) of out - in with chop held, from a line of two numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; did the held operating points run?")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: not two numbers: {' '.join(words)!r}") from None
    if len(values) != 2 or not all(np.isfinite(values)):
        raise MeasureError(f"{path}: expected the two held phases, found {words}")
    return values


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.chop")
    parser.add_argument("levels", nargs="+", help="a level's files without their suffix: PREFIX.txt (wrdata) and PREFIX.held")
    parser.add_argument("--band", type=float, default=SETTLE_BAND, help="settling band in V")
    parser.add_argument("--no-held", action="store_true", help="the run has no held operating points")
    parser.add_argument("--skip", type=int, default=SKIP_PERIODS, help="whole chop periods left to settle before the measured ones")
    args = parser.parse_args(argv)
    for prefix in args.levels:
        held = None if args.no_held else read_held(f"{prefix}.held")
        print(f"{prefix}: measuring")
        figures = level_figures(f"{prefix}.txt", held, args.band, args.skip)
        report("mean_uv", figures["mean"] * 1e6)
        if held is not None:
            report("held_a_uv", held[0] * 1e6)
            report("held_b_uv", held[1] * 1e6)
            report("residual_uv", abs(figures["residual"]) * 1e6)
        report("settle_us", figures["settle"] * 1e6)
        report("settle_rising_us", figures["settle_rising"] * 1e6)
        report("settle_falling_us", figures["settle_falling"] * 1e6)
        report("fold_dip_mv", figures["fold_swing"] * 1e3)
        report("iin_na", abs(figures["iin"]) * 1e9)


if __name__ == "__main__":
    command_line(main, "chop")
