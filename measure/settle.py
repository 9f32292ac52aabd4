"""Settling time of a follower's steps to a fraction of the step."""

import numpy as np

from .data import MeasureError, command_line, read_wrdata, report
from .edges import find_edges, settled_until, uniform

FRACTIONS = (1e-3, 1e-4)


def step_errors(time, stimulus, output, least=5e-3, within=2e-9, tail=0.1):
    """[(edge index, lower level, step volts, output - final value from the edge on, index of the tail)] of every input edge.

    An edge is an input change of `least` volts or more within `within` seconds, and its index is
    where the input passes halfway. Each step's window runs to the next movement of the input, and
    the final value is the output's mean over the window's last `tail` share.
    """
    time, stimulus, output = (np.asarray(vector, float) for vector in (time, stimulus, output))
    uniform(time)
    steps = []
    for start, end in find_edges(time, stimulus, least, np.inf, within):
        size = stimulus[end] - stimulus[start]
        # end the window as soon as the input leaves its level, so no part of the next move lands in the tail
        stop = settled_until(stimulus, end, stimulus.size, least * 1e-3)
        last = stop - max(2, int((stop - end) * tail))
        if last - end < 10:
            raise MeasureError(f"the step at {time[start] * 1e6:.3f} us has no window to settle in")
        halfway = start + np.nonzero(np.abs(stimulus[start:end + 1] - stimulus[start]) >= abs(size) / 2)[0][0]
        final = output[last:stop].mean()
        steps.append((halfway, min(stimulus[start], stimulus[end]), size, output[halfway:stop] - final, last - halfway))
    if not steps:
        raise MeasureError("the input holds no step")
    return steps


def settling_times(time, stimulus, output, fractions=FRACTIONS, **edges):
    """[(edge time, lower level, step volts, [seconds for each fraction])] of every step that step_errors finds.

    A step settles to a fraction when the output stays within that fraction of the input step
    of its final value; the time is that of the last crossing into the band, from the edge.
    """
    time = np.asarray(time, float)
    results = []
    for halfway, level, size, error, tail in step_errors(time, stimulus, output, **edges):
        error = np.abs(error)
        times = []
        for fraction in fractions:
            band = fraction * abs(size)
            if np.any(error[tail:] > band / 2):
                raise MeasureError(f"the step at {time[halfway] * 1e6:.3f} us is not settled to {fraction * 100:g} % by the end of its window")
            outside = np.nonzero(error > band)[0]
            if not outside.size:
                times.append(0.0)
                continue

            # interpolate the last crossing into the band
            index = outside[-1]
            share = (error[index] - band) / (error[index] - error[index + 1])
            times.append(time[halfway + index] + share * (time[halfway + index + 1] - time[halfway + index]) - time[halfway])
        results.append((time[halfway], level, size, times))
    return results


def worst(results, index, smallest=0.0, largest=np.inf):
    """The longest settling time to fractions[index] among steps whose size lies in smallest..largest volts."""
    chosen = [times[index] for _, _, size, times in results if smallest <= abs(size) <= largest]
    if not chosen:
        raise MeasureError(f"no step between {smallest:g} V and {largest:g} V")
    return max(chosen)


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m measure.settle FILE (linearized wrdata of in, out)")
    time, (stimulus, output) = read_wrdata(argv[0], 2)
    results = settling_times(time, stimulus, output)
    for when, level, size, times in results:
        settled = ", ".join(f"{fraction * 100:g} % in {seconds * 1e9:.1f} ns" for fraction, seconds in zip(FRACTIONS, times))
        print(f"step of {size * 1e3:+.1f} mV from {level if size > 0 else level - size:.3f} V at {when * 1e6:.2f} us: {settled}")

    # the worst of the 10 mV steps and of the full-range steps
    report("t_small_0p1_ns", worst(results, 0, largest=0.1) * 1e9)
    report("t_small_0p01_ns", worst(results, 1, largest=0.1) * 1e9)
    report("t_full_0p1_ns", worst(results, 0, smallest=0.1) * 1e9)
    report("t_full_0p01_ns", worst(results, 1, smallest=0.1) * 1e9)


if __name__ == "__main__":
    command_line(main, "settle")
