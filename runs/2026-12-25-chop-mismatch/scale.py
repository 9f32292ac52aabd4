#!/usr/bin/env python3
"""Copy of a leaf netlist with chosen devices scaled in W and L, for mismatch attempts

usage: python3 scale.py NETLIST OUT FACTOR DEVICE ...

Every listed device gets FACTOR times its W, L and finger count, so it keeps its W/L and
finger width and takes FACTOR squared times the area.
"""
import re
import sys


def scaled(line, factor):
    def times(match):
        number = float(match.group(2))
        unit = match.group(3)
        value = number * factor
        return f"{match.group(1)}={value:g}{unit}"
    line = re.sub(r"\b(w|l)=([0-9.]+)(u)", times, line)
    return re.sub(r"\bng=(\d+)", lambda match: f"ng={int(match.group(1)) * int(factor)}", line)


def main(arguments):
    if len(arguments) < 4:
        sys.exit(__doc__)
    source, out, factor, devices = arguments[0], arguments[1], float(arguments[2]), {name.lower() for name in arguments[3:]}
    lines, found = [], set()
    for line in open(source).read().splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in devices:
            line = scaled(line, factor)
            found.add(name)
        lines.append(line)
    if found != devices:
        sys.exit(f"scale: not found: {' '.join(sorted(devices - found))}")
    open(out, "w").write("\n".join(lines) + "\n")
    print(f"scale: {len(found)} device(s) scaled by {factor:g} in {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
