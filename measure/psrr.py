"""Supply rejection of the follower from AC runs with the supply driven."""

import numpy as np

from .data import MeasureError, command_line, read_wrdata, report

RAILS = {1: "vdd", 2: "vss"}
FREQUENCIES = (1e3, 100e3)


def rejection_db(frequency, response, at):
    """-20 log10 |out / supply| at `at` Hz, interpolated in log frequency."""
    frequency = np.asarray(frequency, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must rise, with two points or more")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(np.asarray(response, complex))
    if np.any(magnitude <= 0):
        raise MeasureError("the output response is zero somewhere: was the supply driven?")
    gain_db = np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(magnitude))
    return -gain_db


def cases(frequency, real, imaginary, level, rail):
    """{(rail name, level): (frequency, response)} in the order written."""
    found = {}
    for key in dict.fromkeys(zip(rail, level)):
        chosen = (rail == key[0]) & (level == key[1])
        if key[0] not in RAILS:
            raise MeasureError(f"rail code {key[0]:g} is neither 1 (vdd) nor 2 (vss)")
        found[(RAILS[key[0]], key[1])] = (frequency[chosen], real[chosen] + 1j * imaginary[chosen])
    return found


def least(values):
    """The least rejection of [(level, dB)]: the worst case."""
    if not values:
        raise MeasureError("there is no case to judge")
    return min(values, key=lambda entry: entry[1])


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m measure.psrr FILE (wrdata of re(out), im(out), input level, rail 1 vdd or 2 vss)")
    frequency, (real, imaginary, level, rail) = read_wrdata(argv[0], 4)
    found = cases(frequency, real, imaginary, level, rail)
    for name in RAILS.values():
        for at in FREQUENCIES:
            values = [(key[1], rejection_db(*found[key], at)) for key in found if key[0] == name]
            for value, db in values:
                print(f"{name}, input {value:.3f} V, {at / 1e3:g} kHz: psrr {db:.1f} dB")
            report(f"psrr_{name}_{at / 1e3:g}k_db", least(values)[1])


if __name__ == "__main__":
    command_line(main, "psrr")
