"""Track time of a sampling capacitor on the follower's output."""

import numpy as np

from .data import MeasureError, command_line, read_wrdata, report
from .edges import uniform


def crossings(signal, threshold, rising):
    """Indices after which the signal crosses the threshold upward (rising) or downward."""
    above = np.asarray(signal, float) > threshold
    change = np.diff(above.astype(int))
    return np.nonzero(change == (1 if rising else -1))[0]


def settle_time(time, start, stop, traces, band, tail):
    """Seconds from time[start] until every trace stays within `band` of its mean over the last `tail` seconds before stop.

    Returns (seconds, finals). A trace still outside the band within that last stretch has no final value, so it fails.
    """
    last = int(np.searchsorted(time, time[stop] - tail))
    if last <= start + 1:
        raise MeasureError(f"the window at {time[start] * 1e6:.3f} us is shorter than its {tail * 1e9:.0f} ns tail")
    finals = []
    latest = start
    for trace in traces:
        final = trace[last:stop].mean()
        outside = np.nonzero(np.abs(trace[start:stop] - final) > band)[0]
        if outside.size and start + outside[-1] >= last:
            raise MeasureError(f"the window at {time[start] * 1e6:.3f} us does not stay within {band * 1e6:.0f} uV before it ends")
        if outside.size:
            latest = max(latest, start + outside[-1] + 1)
        finals.append(final)
    return time[latest] - time[start], finals


def windows(time, clock):
    """[(start, stop)] sample indices of each stretch in which the switch clock is above half its swing."""
    clock = np.asarray(clock, float)
    if clock.max() - clock.min() < 0.1:
        raise MeasureError("the switch clock never switches")
    threshold = (clock.max() + clock.min()) / 2
    found = []
    for rise in crossings(clock, threshold, True):
        falls = crossings(clock[rise:], threshold, False)
        if not falls.size:
            raise MeasureError(f"the switch closed at {time[rise] * 1e6:.3f} us never opens")
        found.append((rise + 1, rise + falls[0]))
    if not found:
        raise MeasureError("the switch never closes")
    return found


def track_times(time, output, capacitor, clock, band=73e-6, tail=100e-9):
    """[(closing time, final output, seconds)] of each window in which the switch clock is high.

    The switch closes where the clock rises through half its swing and opens where it falls back.
    The track time runs from the closing until the output and the capacitor both stay within
    `band` of their means over the window's last `tail` seconds.
    """
    time, output, capacitor, clock = (np.asarray(vector, float) for vector in (time, output, capacitor, clock))
    uniform(time)
    results = []
    for start, stop in windows(time, clock):
        seconds, (final, _) = settle_time(time, start, stop, (output, capacitor), band, tail)
        results.append((time[start], final, seconds))
    return results


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m measure.track FILE (linearized wrdata of in, out, the capacitor and the switch clock)")
    time, (_, output, capacitor, clock) = read_wrdata(argv[0], 4)
    results = track_times(time, output, capacitor, clock)
    middle = (output.max() + output.min()) / 2
    for when, final, seconds in results:
        print(f"switch closed at {when * 1e6:.3f} us, out settling at {final:.4f} V: track time {seconds * 1e9:.1f} ns")
    for name, chosen in (("track_low_ns", [seconds for _, final, seconds in results if final < middle]),
                         ("track_high_ns", [seconds for _, final, seconds in results if final >= middle])):
        if not chosen:
            raise MeasureError(f"no sample at the {'low' if 'low' in name else 'high'} range end")
        report(name, max(chosen) * 1e9)
    report("track_ns", max(seconds for _, _, seconds in results) * 1e9)


if __name__ == "__main__":
    command_line(main, "track")
