"""Raw files of the chopnoise cases."""

# This script wrote every *.raw file in this folder except real/; rerun it from here
# (python3 make_cases.py) after a change to the element table.

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
POLE = 200e3
GAIN = 0.5

# element, total vector, side, then input-referred power density as (shape, value) for cases a and b
ELEMENTS = [
    ("xdut.xcore.xpairs.xm1", "n.xdut.xcore.xpairs.xm1.nsg13_lv_nmos", "inside", ("flicker", 2e-11), ("white", 1e-9)),
    ("xdut.xcore.xpairs.xm2", "n.xdut.xcore.xpairs.xm2.nsg13_lv_nmos", "inside", ("white", 20e-9), ("flicker", 1e-12)),
    ("xdut.xcore.xpairs.xm3", "n.xdut.xcore.xpairs.xm3.nsg13_lv_pmos", "inside", ("flicker", 1.2e-11), ("white", 7e-9)),
    ("xdut.xcore.xpairs.xm4", "n.xdut.xcore.xpairs.xm4.nsg13_lv_pmos", "inside", ("white", 8e-9), ("flicker", 6e-13)),
    ("xdut.xcore.xsum.xsrc1", "n.xdut.xcore.xsum.xsrc1.nsg13_lv_pmos", "inside", ("flicker", 3e-11), ("white", 3e-9)),
    ("xdut.xcore.xsum.xsw1", "n.xdut.xcore.xsum.xsw1.nsg13_lv_pmos", "inside", ("flicker", 4e-13), ("flicker", 4e-13)),
    ("xdut.xcore.xsum.r1", "r.xdut.xcore.xsum.r1", "inside", ("white", 3e-9), ("white", 6e-9)),
    ("xdut.xcore.xsum.xrp", "n.xdut.xcore.xsum.xrp.nr1", "inside", ("white", 2e-9), ("flicker", 2e-13)),
    ("xdut.xcore.rdeg", "r.xdut.xcore.rdeg", "inside", ("white", 5e-9), ("white", 4.07e-9)),
    ("xdut.xcore.xin.xs1", "n.xdut.xcore.xin.xs1.nsg13_lv_nmos", "outside", ("flicker", 1e-12), ("flicker", 2e-11)),
    ("xdut.xcore.xin.xs2", "n.xdut.xcore.xin.xs2.nsg13_lv_nmos", "outside", ("white", 6e-9), ("white", 20e-9)),
    ("xdut.xcore.xpairs.xtail", "n.xdut.xcore.xpairs.xtail.nsg13_lv_nmos", "outside", ("flicker", 6e-13), ("flicker", 1.2e-11)),
    ("xdut.xcore.xpairs.xptail", "n.xdut.xcore.xpairs.xptail.nsg13_lv_pmos", "outside", ("white", 3e-9), ("white", 8e-9)),
    ("xdut.xcore.xsum.xcas1", "n.xdut.xcore.xsum.xcas1.nsg13_lv_pmos", "outside", ("flicker", 4e-13), ("flicker", 3e-11)),
    ("xdut.xcore.xsum.xg", "n.xdut.xcore.xsum.xg.nsg13_lv_nmos", "outside", ("white", 7e-9), ("white", 5e-9)),
    ("xdut.rbias", "r.xdut.rbias", "outside", ("white", 1e-9), ("white", 2e-9)),
    ("xdut.xmb", "n.xdut.xmb.nsg13_lv_nmos", "outside", ("flicker", 2e-13), ("white", 3e-9)),
    ("rsource", "rsource", "outside", ("white", 4.07e-9), ("white", 1e-9)),
]


def power(shape, value, frequency):
    """Input-referred power density: a white density in V/rtHz, or a / f with a in V^2."""
    if shape == "white":
        return np.full_like(frequency, value**2)
    return value / frequency


def gain(frequency):
    return GAIN / np.sqrt(1 + (frequency / POLE) ** 2)


def generators(total, case):
    """Generator vectors as ngspice names them; in case b a flicker vector exceeds the total, in case a none does."""
    if total.startswith("n.") and total.endswith(("nmos", "pmos")):
        flicker = 0.9 if case == "a" else 2.0
        return [("_flicker", 0.0), ("_flicker", flicker), ("_idid", 0.3)]
    if total.startswith("n."):
        return [("_body 1/f noise", 0.1), ("_body thermal noise", 0.99)]
    return [("_1overf", 0.0), ("_thermal", 1.0)]


def vectors(frequency, case, scale=None, drop=(), extra=()):
    """(name, density) of every vector of a case, totals adding in power to onoise_spectrum."""
    column = 3 if case == "a" else 4
    scale = scale or {}
    found, summed = [], np.zeros_like(frequency)
    for row in ELEMENTS:
        if row[0] in drop:
            continue
        total = gain(frequency) * np.sqrt(power(*row[column], frequency))
        summed += total**2
        found.append((f"onoise_{row[1]}", total * scale.get(row[0], 1.0)))
        found.extend((f"onoise_{row[1]}{suffix}", total * share) for suffix, share in generators(row[1], case))
    for name in extra:
        found.append((name, gain(frequency) * 1e-9))
        summed += (gain(frequency) * 1e-9) ** 2
    output = np.sqrt(summed)
    found += [("onoise_spectrum", output), ("inoise_spectrum", output / gain(frequency))]
    return found


def write_raw(path, frequency, found, order="sorted", plot="Noise Spectral Density Curves"):
    if order == "sorted":
        found = sorted(found, key=lambda item: item[0])
    elif order == "reversed":
        found = sorted(found, key=lambda item: item[0], reverse=True)
    lines = ["Title: * chopnoise case", "Date: none", "Command: make_cases.py", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(found) + 1}", f"No. Points: {frequency.size}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(found, 1)]
    lines.append("Values:")
    for point, hertz in enumerate(frequency):
        lines.append(f" {point}\t{hertz:.15e}")
        lines += [f"\t{density[point]:.15e}" for _, density in found]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    sweep = np.geomspace(0.5, 100e6, 42)
    coarse = np.geomspace(0.5, 100e6, 9)

    # write the known-answer cases, sorted as ngspice writes them and in reverse
    write_raw(HERE / "case_a.raw", sweep, vectors(sweep, "a"))
    write_raw(HERE / "case_b.raw", sweep, vectors(sweep, "b"), order="reversed")

    # stop a sweep where ngspice's dec 20 from 0.5 Hz does
    short = 0.5 * 10 ** (np.append(np.arange(0, 166, 8), 166) / 20)
    write_raw(HERE / "case_99mhz.raw", short, vectors(short, "a"))

    # write the broken runs
    write_raw(HERE / "unequal_totals.raw", coarse, vectors(coarse, "a", scale={"xdut.xcore.xsum.xg": 1.5}))
    write_raw(HERE / "missing_vector.raw", coarse, vectors(coarse, "a", drop=("xdut.xcore.xsum.xg",)))
    write_raw(HERE / "stray_vector.raw", coarse, vectors(coarse, "a", extra=("onoise_n.xdut.xcore.xsum.xm9.nsg13_lv_nmos",)))
    zero = vectors(coarse, "a")
    name, density = zero[0]
    zero[0] = (name, np.where(np.arange(coarse.size) == 3, 0.0, density))
    write_raw(HERE / "zero_density.raw", coarse, zero)
    write_raw(HERE / "from_1hz.raw", np.geomspace(1, 100e6, 9), vectors(np.geomspace(1, 100e6, 9), "a"))
    write_raw(HERE / "no_noise.raw", coarse, [("v(out)", np.ones_like(coarse))], plot="AC Analysis")

    write_raw(HERE / "coarse.raw", coarse, vectors(coarse, "a"))
    text = (HERE / "coarse.raw").read_text().splitlines()
    values = text.index("Values:")
    (HERE / "truncated.raw").write_text("\n".join(text[:values + 40]) + "\n")
    text[values + 5] = "\t3.1e-0x9"
    (HERE / "garbled.raw").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
    print(f"wrote the chopnoise cases in {HERE}")
