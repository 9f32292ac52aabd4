"""Capacitance of the joining wires, from the extraction of the core and of its blocks."""

import re
from pathlib import Path

from .data import MeasureError, command_line

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


def net_totals(path):
    """Total extracted capacitance on each net of a flat netlist, in F, couplings included."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run signoff extract first")
    totals, seen = {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.lower().startswith(".subckt"):
            seen = True
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a capacitor line: {line.strip()}")
        first, second, value = match.group(1), match.group(2), float(match.group(3))
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + value
    if not seen:
        raise MeasureError(f"{path}: holds no .subckt")
    return totals


def joining(core, blocks, nets):
    """Capacitance of each net in the core beyond what its blocks' own extractions hold, in F.

    A net given as NET=PART+PART is NET in the core and the named nets in the blocks, for a
    level that joins two block nets into one (a follower's strap) or renames one.
    """
    inner = net_totals(core)
    parts = [net_totals(block) for block in blocks]
    result = {}
    for spec in nets:
        net, _, below = spec.partition("=")
        if net not in inner:
            raise MeasureError(f"{core}: no capacitance on net {net}")
        names = below.split("+") if below else [net]
        if not all(names):
            raise MeasureError(f"cannot read the net {spec!r}; give NET or NET=PART+PART")
        result[net] = inner[net] - sum(totals.get(name, 0.0) for totals in parts for name in names)
    return result


def main(argv):
    if "--nets" not in argv or argv.index("--nets") < 2:
        raise MeasureError("usage: python3 -m measure.wiring CORE.spice BLOCK.spice ... --nets NET[=PART+PART] ...")
    split = argv.index("--nets")
    core, blocks, nets = argv[0], argv[1:split], argv[split + 1:]
    if not nets:
        raise MeasureError("no nets named after --nets")
    for net, value in joining(core, blocks, nets).items():
        print(f"{net} = {value * 1e15:.2f} fF")


if __name__ == "__main__":
    command_line(main, "wiring")
