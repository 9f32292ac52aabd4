"""Wake time of the buffer after en rises."""

import numpy as np

from .data import MeasureError, command_line, read_wrdata, report
from .startup import REFERENCE_TOLERANCE, STARTUP_OFF, last_exit, read_running

BAND = 1e-3


def enable_rise(time, supply, enable):
    """Time at which en last rises through half the final supply, interpolated between samples."""
    half = 0.5 * supply[-1]
    above = enable >= half
    if not above[-1]:
        raise MeasureError(f"en ends at {enable[-1]:.4g} V, under VDD/2 ({half:.4g} V)")
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if rising.size == 0:
        raise MeasureError("en never rises through VDD/2")
    index = rising[-1]
    share = (half - enable[index]) / (enable[index + 1] - enable[index])
    return time[index] + share * (time[index + 1] - time[index])


def wake_time(time, supply, enable, output, source, reference, startup, running_reference):
    """Seconds from en rising through VDD/2 to the last moment the circuit was not running.

    Running means: |out - in| within 1 mV, the reference resistor's voltage within 2% of
    its value in an operating point with en high (never from this run), and su under
    50 mV, so the start-up branch is off. Returns (seconds, running at the end). A run that
    ends without running gives the whole time after en rose, and False.
    """
    time, supply, enable, output, source, reference, startup = (np.asarray(vector, float) for vector in (time, supply, enable, output, source, reference, startup))
    if running_reference <= 0:
        raise MeasureError("the running reference voltage must be positive")
    event = enable_rise(time, supply, enable)

    # find the last moment anything was off
    running = (np.abs(output - source) <= BAND) & (np.abs(reference - running_reference) <= REFERENCE_TOLERANCE * running_reference) & (startup <= STARTUP_OFF)
    return last_exit(time, running, event)


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: python3 -m measure.wake RUNNING_FILE CASE_FILE ... (wrdata of vdd, en, out, in, vref, su)")
    (running_reference,) = read_running(argv[0], ("vref",))
    report("vref_running_mv", running_reference * 1e3)
    for path in argv[1:]:
        time, (supply, enable, output, source, reference, startup) = read_wrdata(path, 6)
        seconds, ended_running = wake_time(time, supply, enable, output, source, reference, startup, running_reference)
        state = "awake" if ended_running else "not running at the end of the window"
        print(f"{path}: {state} after {seconds * 1e6:.3f} us; at the end out - in {(output[-1] - source[-1]) * 1e3:.3f} mV, "
              f"reference {reference[-1] / running_reference * 100:.2f}% of running, su {startup[-1] * 1e3:.2f} mV")
        report("wake_us", seconds * 1e6)


if __name__ == "__main__":
    command_line(main, "wake")
