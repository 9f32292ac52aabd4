"""Start-up time of the buffer and its reference."""

import numpy as np

from .data import MeasureError, command_line, read_wrdata, report

BAND = 5e-3
REFERENCE_TOLERANCE = 0.02

# su under 50 mV leaves the start-up device xms1 (0.5u/1u) under 1% of the reference current at ff_hot
STARTUP_OFF = 0.05
STARTUP_SHARE = 0.01


def start_time(time, supply, output, source, reference, startup, branch, running_reference, running_current, released=None):
    """Seconds from the start event to the last moment the circuit was not running.

    Running means: |out - in| within 5 mV, the reference resistor's voltage within 2%
    of its running value (taken from a separate operating point, never from this run),
    su, the start-up device's gate, under 50 mV, and the start-up branch (what pb carries
    beyond the reference's own current) under 1% of the running reference current. The start event
    is the release of a forced state (released, seconds) or else the supply reaching 90%
    of its final value. Returns (seconds, running at the end). A run that ends without
    running gives the whole time after the start event, and False.
    """
    time, supply, output, source, reference, startup, branch = (np.asarray(vector, float) for vector in (time, supply, output, source, reference, startup, branch))
    if running_reference <= 0 or running_current <= 0:
        raise MeasureError("the running reference voltage and current must be positive")
    if released is None:
        above = np.nonzero(supply >= 0.9 * supply[-1])[0]
        event = time[above[0]]
    else:
        event = released

    # find the last moment anything was off
    running = (np.abs(output - source) <= BAND) & (np.abs(reference - running_reference) <= REFERENCE_TOLERANCE * running_reference) & (startup <= STARTUP_OFF) & (np.abs(branch) <= STARTUP_SHARE * running_current)
    return last_exit(time, running, event)


def last_exit(time, running, event):
    """Seconds from event to the first sample after the last one that was not running, and whether the run ended running.

    A run that ends not running gives the whole time after the event, and False; a circuit
    that was running before the event gives 0.
    """
    time, running = np.asarray(time, float), np.asarray(running, bool)
    if not running[-1]:
        return time[-1] - event, False
    off = np.nonzero(~running)[0]
    if off.size == 0:
        return 0.0, True
    last = off[-1]
    return max(0.0, time[last + 1] - event), True


def read_running(path, names=("vref",)):
    """The running values that the deck wrote as 'name = value' lines, in the order of names."""
    values = {}
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for line in filter(str.strip, lines):
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: cannot read the line {line!r}") from None
    if set(values) != set(names):
        raise MeasureError(f"{path}: expected {' and '.join(names)}, found {sorted(values)}")
    return tuple(values[name] for name in names)


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: python3 -m measure.startup RUNNING_FILE CASE_FILE[:RELEASE_S] ... (wrdata of vdd, out, in, vref, su, istartup)")
    running_reference, running_current = read_running(argv[0], ("vref", "iref"))
    report("vref_running_mv", running_reference * 1e3)
    report("iref_running_ua", running_current * 1e6)
    for case in argv[1:]:
        path, _, release = case.partition(":")
        time, (supply, output, source, reference, startup, branch) = read_wrdata(path, 6)
        seconds, ended_running = start_time(time, supply, output, source, reference, startup, branch, running_reference, running_current, float(release) if release else None)
        print(f"{path}: {'started' if ended_running else 'not running at the end'} after {seconds * 1e6:.3f} us; "
              f"reference {reference[-1] / running_reference * 100:.2f}% of running, su {startup[-1] * 1e3:.2f} mV, "
              f"start-up branch {branch[-1] * 1e9:.3f} nA at the end")
        report("t_start_us", seconds * 1e6)
        report("startup_branch_na", branch[-1] * 1e9)


if __name__ == "__main__":
    command_line(main, "startup")
