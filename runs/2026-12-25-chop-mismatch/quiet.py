#!/usr/bin/env python3
"""Leaf netlists with mismatch left on in chosen devices only

usage: python3 quiet.py OUTDIR NETLISTDIR CELL[:DEVICE,DEVICE...] ...

Copies every leaf netlist of NETLISTDIR into OUTDIR and adds mm_ok=0 to every MOS and rppd
instance except those of the named cells (all of a cell's devices, or only the listed ones).
"""
import sys
from pathlib import Path

MATCHED = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")


def main(arguments):
    if len(arguments) < 3:
        sys.exit(__doc__)
    out, netlists = Path(arguments[0]), Path(arguments[1])
    keep = {}
    for item in arguments[2:]:
        cell, _, devices = item.partition(":")
        keep[cell] = {device.lower() for device in devices.split(",")} if devices else None
    out.mkdir(parents=True, exist_ok=True)
    for path in sorted(netlists.glob("*.spice")):
        cell, lines, kept = path.stem, [], 0
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0][:1].upper() == "X" and any(model in fields for model in MATCHED):
                chosen = cell in keep and (keep[cell] is None or fields[0].lower() in keep[cell])
                if chosen:
                    kept += 1
                else:
                    line += " mm_ok=0"
            lines.append(line)
        (out / path.name).write_text("\n".join(lines) + "\n")
        print(f"quiet: {cell}: mismatch on in {kept} instance(s)")


if __name__ == "__main__":
    main(sys.argv[1:])
