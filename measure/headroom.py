"""Headroom that the chopped variant takes from the built stack."""

import argparse
import re
from pathlib import Path

from .data import MeasureError, command_line, report

BOLTZMANN_OVER_Q = 8.617333e-5
BLOCKS = ("inpairs", "summing", "classab", "bias")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def read_figures(path):
    """{name: value} of every 'name = number' line of a headroom record."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; did the headroom bench run?")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = number' line: {line.strip()}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    if not figures:
        raise MeasureError(f"{path}: holds no figure")
    return figures


def margins(figures, phase=None):
    """{block_device_case: Vds - Vdsat in mV}, of one chopper phase (a or b) when given."""
    found = {}
    for name, value in figures.items():
        if not name.startswith(BLOCKS) or not name.endswith("_mv"):
            continue
        stem = name[:-3]
        if phase is not None:
            if not stem.endswith(f"_{phase}"):
                continue
            stem = stem[:-2]
        found[stem] = value
    return found


def losses(built, chopped):
    """[(mV lost, device and case)] for every device of the built record, largest loss first."""
    missing = sorted(set(built) - set(chopped))
    if missing:
        raise MeasureError(f"the chopped record lacks {len(missing)} device figure(s), first {missing[0]}")
    return sorted(((built[name] - chopped[name], name) for name in built), reverse=True)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.headroom")
    parser.add_argument("built", help="headroom record of the continuous buffer")
    parser.add_argument("chopped", help="headroom record of the chopped variant, both phases")
    parser.add_argument("--temp", type=float, required=True, help="the case's temperature in C")
    args = parser.parse_args(argv)
    thermal = BOLTZMANN_OVER_Q * (args.temp + 273.15) * 1e3
    built = margins(read_figures(args.built))
    chopped = read_figures(args.chopped)
    drops = [value for name, value in chopped.items() if name.startswith("switch_")]
    if not drops:
        raise MeasureError(f"{args.chopped}: holds no fold switch drop")
    for phase in ("a", "b"):
        found = losses(built, margins(chopped, phase))
        worst, device = found[0]
        print(f"phase {phase}: most lost by {device}, {worst:.3f} mV of {built[device]:.3f} mV")
        for loss, name in found[1:4]:
            print(f"  then {name}: {loss:.3f} mV")
        report(f"worst_loss_{phase}_ut", worst / thermal)
    report("switch_drop_mv", max(drops))


if __name__ == "__main__":
    command_line(main, "headroom")
