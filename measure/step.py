"""Overshoot of a follower's small steps."""

import numpy as np

from .data import MeasureError, command_line, read_wrdata, report
from .edges import find_edges, settled_until, uniform


def overshoot_pct(time, stimulus, output, least=5e-3, most=20e-3, within=5e-9):
    """Overshoot of each small input step, in % of the output's settled step.

    A step is an input change of least..most volts within `within` seconds. Its window
    runs to the next movement of the input; the settled value is the output's mean over
    the window's last fifth, the starting value its mean over the 50 ns before the step.
    An output whose last fifth still spans more than half the step is taken against the
    input's new level instead. Returns [(time of step, step volts, overshoot %)].
    """
    time, stimulus, output = (np.asarray(vector, float) for vector in (time, stimulus, output))
    dt = uniform(time)
    results = []
    for start, end in find_edges(time, stimulus, least, most, within):
        stop = settled_until(stimulus, end, stimulus.size, least / 4)
        if stop - end < 10:
            raise MeasureError(f"the step at {time[start] * 1e6:.3f} us has no window to settle in")
        before = output[max(0, start - int(50e-9 / dt)):start + 1].mean()
        size = stimulus[end] - stimulus[start]
        tail = output[stop - (stop - end) // 5:stop]

        # take an output still swinging at the window's end by its widest excursion from the input's new level,
        # because it has no settled value and an oscillating follower must read as failing, not as unmeasured
        if np.ptp(tail) > abs(size) / 2:
            peak = np.max(np.abs(output[end:stop] - (before + size)))
            results.append((time[start], size, peak / abs(size) * 100))
            continue

        settled = tail.mean()
        step = settled - before
        direction = np.sign(size)
        if step * direction <= 0:
            raise MeasureError(f"the output moved against the input step at {time[start] * 1e6:.3f} us")
        peak = np.max(direction * (output[end:stop] - settled))
        results.append((time[start], size, max(0.0, peak) / abs(step) * 100))
    if not results:
        raise MeasureError("the input holds no step")
    return results


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m measure.step FILE (linearized wrdata of in, out)")
    time, (stimulus, output) = read_wrdata(argv[0], 2)
    for when, size, overshoot in overshoot_pct(time, stimulus, output):
        level = stimulus[np.searchsorted(time, when)]
        print(f"step of {size * 1e3:+.1f} mV from {level:.3f} V at {when * 1e6:.2f} us: overshoot {overshoot:.2f} %")
        report("overshoot_pct", overshoot)


if __name__ == "__main__":
    command_line(main, "step")
