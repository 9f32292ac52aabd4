"""Curves for the datasheet's plots."""

import numpy as np

from .data import MeasureError, read_wrdata
from .edges import find_edges, settled_until, uniform
from .loopgain import margins
from .thd import thd_db


def follower_error(path):
    """(input, out - in) in volts from follower_dc's wrdata of v(in), v(out)."""
    _, (source, output) = read_wrdata(path, 2)
    if source.size < 2 or np.any(np.diff(source) <= 0):
        raise MeasureError(f"{path}: the input must rise, with two points or more")
    return source, output - source


def loop_levels(path):
    """[(level, frequency, loop gain)] from loop's wrdata of re(T), im(T), input level, in the order written."""
    frequency, (real, imaginary, level) = read_wrdata(path, 3)
    levels = []
    for value in dict.fromkeys(level):
        chosen = level == value
        levels.append((value, frequency[chosen], real[chosen] + 1j * imaginary[chosen]))
    return levels


def bode(loopgain):
    """(|T| in dB, unwrapped phase in degrees), as measure.loopgain takes them."""
    loopgain = np.asarray(loopgain, complex)
    return 20 * np.log10(np.abs(loopgain)), np.degrees(np.unwrap(np.angle(loopgain)))


def worst_margin(levels):
    """(level, ugf_hz, pm_deg) of the level with the least phase margin in [(level, frequency, loop gain)]."""
    if not levels:
        raise MeasureError("there is no input level")
    found = [(level, *margins(frequency, loopgain)) for level, frequency, loopgain in levels]
    return min(found, key=lambda entry: entry[2])


def spectrum_dbc(time, signal, fundamental, harmonics=10):
    """(frequency, dBc, [(order, frequency, dBc)], thd_db) of a tone sampled over whole periods.

    measure.thd.thd_db judges the record first, so a record that it refuses is refused here too.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    thd = thd_db(time, signal, fundamental, harmonics)

    # keep whole periods; a record that thd_db took spans them, or one sample less
    step = np.diff(time).mean()
    periods = round((time[-1] - time[0]) * fundamental)
    samples = min(time.size, int(round(periods / (fundamental * step))))
    signal = signal[:samples]

    # scale each bin to the fundamental's
    spectrum = np.abs(np.fft.rfft(signal - signal.mean()))
    floor = spectrum[periods] * 1e-15
    dbc = 20 * np.log10(np.maximum(spectrum, floor) / spectrum[periods])
    frequency = np.arange(spectrum.size) / (samples * step)
    marked = [(order, frequency[periods * order], dbc[periods * order]) for order in range(2, harmonics + 1)]
    return frequency, dbc, marked, thd


def step_responses(time, stimulus, output, least=5e-3, most=20e-3, within=5e-9, lead=0.5e-6):
    """[(base level, step volts, time after the edge, output - starting level)] of each small input step.

    Steps are found as measure.step finds them. Time runs from the moment the input is halfway
    through its edge. Each curve starts `lead` seconds before that and ends at the next movement
    of the input. The starting level is the output's mean over the 50 ns before the edge, and
    the base level the lower of the input's two levels.
    """
    time, stimulus, output = (np.asarray(vector, float) for vector in (time, stimulus, output))
    dt = uniform(time)
    responses = []
    for start, end in find_edges(time, stimulus, least, most, within):
        size = stimulus[end] - stimulus[start]
        stop = settled_until(stimulus, end, stimulus.size, least / 4)

        # take time zero halfway through the edge
        moved = (stimulus[start:end + 1] - stimulus[start]) / size
        middle = start + np.nonzero(moved >= 0.5)[0][0]

        first = max(0, middle - int(round(lead / dt)))
        before = output[max(0, start - int(round(50e-9 / dt))):start + 1].mean()
        base = min(stimulus[start], stimulus[end])
        responses.append((base, size, time[first:stop] - time[middle], output[first:stop] - before))
    if not responses:
        raise MeasureError("the input holds no step")
    return responses
