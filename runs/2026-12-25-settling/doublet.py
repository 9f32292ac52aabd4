"""Poles, zeros and step residues of a closed-loop response, from a rational fit"""

import argparse
from pathlib import Path

import numpy as np

SCALE = 1e7


def rational_fit(frequency, response, zeros, poles, rounds=40):
    """Sanathanan-Koerner fit of N(s)/D(s) with D(0) = 1; returns (numerator, denominator) in s / (2 pi SCALE)."""
    s = 1j * frequency / SCALE
    weight = np.ones_like(frequency)
    for _ in range(rounds):
        columns = [s**k for k in range(zeros + 1)] + [-response * s**k for k in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        target = response / weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.abs(np.polyval(denominator[::-1], s))
    return numerator, denominator


def describe(frequency, response, zeros, poles, below):
    numerator, denominator = rational_fit(frequency, response, zeros, poles)
    s = 1j * frequency / SCALE
    model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = np.max(np.abs(model - response))
    zero_list = np.roots(numerator[::-1]) * SCALE
    pole_list = np.roots(denominator[::-1]) * SCALE

    # residue of each pole in the unit step response, as a share of the final value
    final = numerator[0] / denominator[0]
    residues = []
    for index, pole in enumerate(pole_list):
        scaled = pole / SCALE
        others = np.prod([scaled - other / SCALE for other_index, other in enumerate(pole_list) if other_index != index])
        value = np.polyval(numerator[::-1], scaled) / (denominator[-1] * others * scaled)
        residues.append(value / final)
    return error, zero_list, pole_list, residues


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("files", type=Path, nargs="+", help="closed_loop.txt from closed_loop.sp (re, im of out/src)")
    parser.add_argument("--below", type=float, default=60e6, help="list poles and zeros under this frequency (Hz)")
    args = parser.parse_args()
    for path in args.files:
        table = np.loadtxt(path)
        frequency, response = table[:, 0], table[:, 1] + 1j * table[:, 3]
        chosen = (frequency >= 1e4) & (frequency <= 2e8)
        print(f"== {path}")

        # fit at rising order and list what each finds
        for order in (4, 5, 6):
            error, zero_list, pole_list, residues = describe(frequency[chosen], response[chosen], order - 1, order, args.below)
            shown = lambda values: ", ".join(f"{value.real / 1e6:.2f}{value.imag / 1e6:+.2f}j" for value in sorted(values, key=abs) if abs(value) < args.below)
            slow = ", ".join(f"{-pole.real / 1e6:.2f} MHz: {residue.real * 100:+.1f} %" for pole, residue in zip(pole_list, residues) if abs(pole.imag) < 1 and abs(pole) < args.below)
            print(f"order {order}: largest error {error:.1e}; zeros (MHz) {shown(zero_list)}; poles (MHz) {shown(pole_list)}; real poles' step residues {slow}")


if __name__ == "__main__":
    main()
