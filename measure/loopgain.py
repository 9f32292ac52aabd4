"""Unity-gain frequency, phase margin and low-frequency gain of a loop-gain response."""

import numpy as np

from .data import MeasureError, command_line, read_wrdata, report


def margins(frequency, loopgain):
    """Return (ugf_hz, pm_deg) of a complex loop gain T(f), T > 0 at low frequency.

    The unity-gain frequency is the first downward crossing of |T| = 1, interpolated
    in log frequency; the phase margin is 180 degrees plus the unwrapped phase there.
    """
    frequency = np.asarray(frequency, float)
    loopgain = np.asarray(loopgain, complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must rise, with two points or more")
    magnitude = 20 * np.log10(np.abs(loopgain))
    phase = np.degrees(np.unwrap(np.angle(loopgain)))

    # check the sign at low frequency
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain is negative at {frequency[0]:g} Hz (phase {phase[0]:.0f} deg): positive feedback or a swapped sign")
    if magnitude[0] <= 0:
        raise MeasureError(f"the loop gain is below 1 already at {frequency[0]:g} Hz")

    # find the first crossing
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise MeasureError(f"the loop gain never falls below 1 up to {frequency[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    share = magnitude[lower] / (magnitude[lower] - magnitude[upper])
    log_crossing = np.log10(frequency[lower]) + share * (np.log10(frequency[upper]) - np.log10(frequency[lower]))
    crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
    return 10 ** log_crossing, 180 + crossing_phase


def low_frequency_gain_db(loopgain):
    """|T| in dB at the first (lowest) frequency."""
    return 20 * np.log10(np.abs(np.asarray(loopgain, complex)[0]))


def main(argv):
    if not argv:
        raise MeasureError("usage: python3 -m measure.loopgain LOOP_FILE ... (wrdata of re(T), im(T), input level)")
    for path in argv:
        frequency, (real, imaginary, level) = read_wrdata(path, 3)
        levels = list(dict.fromkeys(level))
        if len(levels) < 2:
            raise MeasureError(f"{path}: holds {len(levels)} input level, expected a grid")
        gains = []

        # margins at every level
        for value in levels:
            chosen = level == value
            loopgain = real[chosen] + 1j * imaginary[chosen]
            ugf, pm = margins(frequency[chosen], loopgain)
            gains.append(low_frequency_gain_db(loopgain))
            print(f"{path}: input {value:.3f} V: ugf {ugf / 1e6:.3f} MHz, pm {pm:.2f} deg, low-frequency gain {gains[-1]:.1f} dB")
            report("ugf_mhz", ugf / 1e6)
            report("pm_deg", pm)

        # gain at the range ends
        report("loop_gain_low_db", gains[0])
        report("loop_gain_high_db", gains[-1])


if __name__ == "__main__":
    command_line(main, "loopgain")
