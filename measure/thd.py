"""Total harmonic distortion of a tone sampled on a uniform grid over whole periods."""

import numpy as np

from .data import MeasureError, command_line, read_wrdata, report


def thd_db(time, signal, fundamental, harmonics=10):
    """THD in dB: the power of harmonics 2..harmonics against the fundamental's.

    The record must be uniformly sampled and hold a whole number of periods, so that
    every harmonic falls on a bin and no window is needed.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.size < 4 * harmonics:
        raise MeasureError(f"{time.size} samples are too few for {harmonics} harmonics")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("the samples are not on a uniform grid")

    # whole periods only; linearize writes both ends, so a closing sample is dropped
    tolerance = 0.01 * step.mean() * fundamental
    closing = (time[-1] - time[0]) * fundamental
    if abs(closing - round(closing)) < tolerance and round(closing) >= 1:
        time, signal, step = time[:-1], signal[:-1], step[:-1]
    periods = step.mean() * time.size * fundamental
    if abs(periods - round(periods)) > tolerance or round(periods) < 1:
        raise MeasureError(f"the record spans {periods:.4f} periods, not a whole number")
    periods = round(periods)
    if harmonics * periods >= time.size // 2:
        raise MeasureError(f"harmonic {harmonics} lies above the Nyquist frequency")

    spectrum = np.abs(np.fft.rfft(signal - signal.mean()))
    carrier = spectrum[periods]
    if carrier == 0:
        raise MeasureError("there is no fundamental")
    distortion = np.sum(spectrum[[periods * order for order in range(2, harmonics + 1)]] ** 2)
    return 10 * np.log10(distortion / carrier**2)


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: python3 -m measure.thd FILE FUNDAMENTAL_HZ (wrdata of one vector, whole periods)")
    time, (signal,) = read_wrdata(argv[0], 1)
    try:
        fundamental = float(argv[1])
    except ValueError:
        raise MeasureError(f"the fundamental {argv[1]!r} is not a number") from None
    report("thd_db", thd_db(time, signal, fundamental))


if __name__ == "__main__":
    command_line(main, "thd")
