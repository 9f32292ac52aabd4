"""Output noise of the follower integrated over frequency."""

import numpy as np

from .data import MeasureError, command_line, read_wrdata, report

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 1e3
FULL_SCALE = 1.2
LIMITS = (10e6, 100e6, 1e9)


def power_segments(frequency, density):
    """Noise power of each segment between neighbouring points, taking the density squared as a power law in between."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies must be positive and rise, with two points or more")
    if np.any(power <= 0):
        raise MeasureError("the noise density is zero or negative somewhere")
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    segments = np.where(flat, power[:-1] * frequency[:-1] * np.log(ratio), power[:-1] * frequency[:-1] / safe * (ratio**exponent - 1))
    return segments


def integrated_rms(frequency, density, high=None):
    """RMS of a noise density (per root hertz) integrated from the first frequency up to `high` (the last by default)."""
    frequency = np.asarray(frequency, float)
    high = frequency[-1] if high is None else high
    if not frequency[0] < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{high:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    segments = power_segments(frequency, density)
    ends = frequency[1:]
    whole = segments[ends <= high * (1 + 1e-9)].sum()
    return np.sqrt(whole)


def quantisation_uv(bits, full_scale=FULL_SCALE):
    """LSB / sqrt(12) of an ideal converter, in uV rms."""
    return full_scale / 2**bits / np.sqrt(12) * 1e6


def levels(frequency, output, gain_ratio, level):
    """{level: (frequency, output density, |gain|)} from the noise run, in the order written."""
    found = {}
    for value in dict.fromkeys(level):
        chosen = level == value
        found[value] = (frequency[chosen], output[chosen], gain_ratio[chosen])
    return found


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: python3 -m measure.outnoise FILE TEMP_C (wrdata of onoise, inoise, input level)")
    frequency, (output, inputs, level) = read_wrdata(argv[0], 3)
    try:
        kelvin = float(argv[1]) + 273.15
    except ValueError:
        raise MeasureError(f"{argv[1]!r} is not a temperature in C") from None
    if np.any(inputs <= 0):
        raise MeasureError("the input-referred density is zero or negative somewhere")
    source = np.sqrt(4 * BOLTZMANN * kelvin * SOURCE_OHM)
    totals = []
    for value, (hertz, density, gain) in levels(frequency, output, output / inputs, level).items():

        # integrate to each limit, and the 1 kohm source's share alone
        partial = [integrated_rms(hertz, density, limit) for limit in LIMITS]
        source_part = integrated_rms(hertz, source * gain)
        buffer_part = np.sqrt(max(partial[-1] ** 2 - source_part**2, 0.0))
        added = 100 * (1 - partial[-2] ** 2 / partial[-1] ** 2)
        print(f"input {value:.3f} V: {partial[0] * 1e6:.1f}, {partial[1] * 1e6:.1f} and {partial[2] * 1e6:.1f} uV rms from "
              f"{hertz[0]:g} Hz to 10 MHz, 100 MHz and 1 GHz ({added:.2f} % of the power above 100 MHz); "
              f"1 kohm source {source_part * 1e6:.1f} uV, buffer alone {buffer_part * 1e6:.1f} uV")
        report("out_noise_uv", partial[-1] * 1e6)
        report("last_decade_pct", added)
        totals.append(partial[-1])
    print(f"quantisation noise at {FULL_SCALE:g} V full scale: 10 bits {quantisation_uv(10):.1f} uV rms, 12 bits {quantisation_uv(12):.1f} uV rms")
    report("out_noise_max_uv", max(totals) * 1e6)


if __name__ == "__main__":
    command_line(main, "outnoise")
