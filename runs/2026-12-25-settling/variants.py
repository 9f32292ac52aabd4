"""Settling diagnosis: one element changed at a time in a copy of a signoff run folder"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from doublet import describe  # noqa: E402

# each variant: (what it changes, [(cell, text to add before its .ends)], [(file, pattern, replacement)])
VARIANTS = {
    "base": ("the run folder as it is", [], []),
    "vab_stiff": ("200 pF from vabp to vdd and from vabn to vss", [("classab", "cdiag1 vabp vdd 200p\ncdiag2 vabn vss 200p")], []),
    "cascode_gates_stiff": ("200 pF from vbpc to vdd and from vbnc to vss", [("rropamp", "cdiag1 vbpc vdd 200p\ncdiag2 vbnc vss 200p")], []),
    "bias_lines_stiff": ("200 pF from vbp to vdd and from vbn to vss", [("rropamp", "cdiag1 vbp vdd 200p\ncdiag2 vbn vss 200p")], []),
    "mirror_slower": ("0.5 pF more on the mirror gate lb", [("rropamp", "cdiag1 lb vss 0.5p")], []),
    "fold_slower": ("0.2 pF more on each fold node nd1, nd2, pd1, pd2", [("rropamp", "\n".join(f"cdiag{k} {net} vss 0.2p" for k, net in enumerate(("nd1", "nd2", "pd1", "pd2"))))], []),
}

# one block's bias pin fed through 1 Mohm and held by 1 nF, so that it keeps its DC level and stays still in a step
for block, line, pins in (
    ("xpairs", "xpairs inp inn vbn vbp", ("vbn", "vbp")),
    ("xsum", "xsum nd1 nd2 pd1 pd2 vbp vbpc vbnc", ("vbp", "vbpc", "vbnc")),
    ("xab", "xab lt lb gp gn out vbn vbp", ("vbn", "vbp")),
):
    for pin in pins:
        held = re.sub(rf" {pin}(?= |$)", f" {pin}_held", line, count=1)
        filter_lines = f"rhold {pin} {pin}_held 1meg\nchold {pin}_held vss 1n"
        VARIANTS[f"{block}_{pin}_held"] = (f"{pin} of {block} held still through 1 Mohm and 1 nF", [("rropamp", filter_lines)], [("run.sp", re.escape(line), held)])

# the measurement floor: a tighter reltol and a finer time step
VARIANTS["reltol_1e-7"] = ("reltol 1e-6 to 1e-7", [], [("run.sp", r"reltol=1e-6", "reltol=1e-7")])
VARIANTS["step_0.2n"] = ("largest time step 0.5 ns to 0.2 ns", [], [("run.sp", r"(tran 0.2n \S+ 0) 0.5n", r"\g<1> 0.2n")])

# nulling resistors drawn at another length (36 um before run 2026-12-25-settling, 28 um after)
for length in (22, 26, 28, 30, 36, 46):
    VARIANTS[f"rz_{length}"] = (f"nulling resistors {length} um long", [], [("cells.spice", r"(rppd l=)[\d.]+u", rf"\g<1>{length}u")])


def patch(text, cell, added):
    ends = f".ends {cell}"
    if ends not in text:
        raise SystemExit(f"variants: no {ends} in the deck")
    return text.replace(ends, f"{added}\n{ends}", 1)


def prepare(source, spice, target, name):
    """Copy the run folder and apply the variant's edits to its deck and cells."""
    _, inserts, substitutions = VARIANTS[name]
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target, ignore=shutil.ignore_patterns("*.txt", "*.log", "*.cmd"))
    shutil.copy(spice / ".spiceinit", target / ".spiceinit")
    files = {path.name: path.read_text() for path in (target / "run.sp", target / "cells.spice")}
    for cell, added in inserts:
        where = "run.sp" if cell == "rropamp" else "cells.spice"
        files[where] = patch(files[where], cell, added)
    for file, pattern, replacement in substitutions:
        files[file], count = re.subn(pattern, replacement, files[file])
        if count == 0:
            raise SystemExit(f"variants: {pattern} matched nothing")
    for file, text in files.items():
        (target / file).write_text(text)


def simulate(target):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(target))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=environment, capture_output=True, text=True)
    (target / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small", done.stdout):
        raise SystemExit(f"variants: ngspice failed in {target}")


def settling(path, start=100e-9, bands=(1e-3, 1e-4)):
    """Fractions of the final step at 30 and 50 ns, the least after the first peak, and the settling times."""
    table = np.loadtxt(path)
    time, source, output = table[:, 0], table[:, 1], table[:, 3]
    edge = start + 0.5e-9
    before = output[time < start][-1]
    final = output[-200:].mean()
    step = final - before
    fraction = (output - before) / step
    after = time - edge
    at = lambda t: np.interp(t, after, fraction)
    times = []
    for band in bands:
        outside = np.nonzero((np.abs(fraction - 1) > band) & (after > 0))[0]
        times.append(after[outside[-1] + 1] if outside.size else 0.0)
    return at(30e-9), at(50e-9), times


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=Path, help="a run folder of step_nodes or closed_loop")
    parser.add_argument("spice", type=Path, help="the run's spice folder with its .spiceinit")
    parser.add_argument("work", type=Path)
    parser.add_argument("names", nargs="*", default=list(VARIANTS))
    parser.add_argument("--summarise", action="store_true", help="only summarise the variants already run in WORK")
    args = parser.parse_args()

    # run the variants two at a time
    if not args.summarise:
        for name in args.names:
            prepare(args.source, args.spice, args.work / name, name)
        with ThreadPoolExecutor(2) as pool:
            list(pool.map(simulate, [args.work / name for name in args.names]))

    # summarise each step or loop
    for name in args.names:
        data = args.work / name / "nodes.txt"
        loop = args.work / name / "loop.txt"
        if loop.exists():
            done = subprocess.run([sys.executable, "-m", "measure.loopgain", str(loop)], capture_output=True, text=True, check=True)
            figures = {}
            for line in done.stdout.splitlines():
                if " = " in line:
                    key, value = line.split(" = ")
                    figures.setdefault(key, []).append(float(value))
            print(f"{name:20s} least pm {min(figures['pm_deg']):6.2f} deg, lowest ugf {min(figures['ugf_mhz']):6.3f} MHz, highest ugf {max(figures['ugf_mhz']):6.3f} MHz  ({VARIANTS[name][0]})")
        response = args.work / name / "closed_loop.txt"
        if response.exists():
            table = np.loadtxt(response)
            chosen = (table[:, 0] >= 1e4) & (table[:, 0] <= 2e8)
            error, zeros, poles, residues = describe(table[chosen, 0], table[chosen, 1] + 1j * table[chosen, 3], 4, 5, 60e6)
            listed = lambda values: ", ".join(f"{value.real / 1e6:.2f}{value.imag / 1e6:+.2f}j" for value in sorted(values, key=abs) if abs(value) < 60e6)
            slow = ", ".join(f"{-pole.real / 1e6:.2f} MHz {residue.real * 100:+.1f} %" for pole, residue in zip(poles, residues) if abs(pole.imag) < 1 and abs(pole) < 60e6)
            print(f"{name:20s} zeros {listed(zeros)}; poles {listed(poles)}; real poles' step residues {slow} (fit error {error:.1e})")
        if data.exists():
            at30, at50, (t1, t2) = settling(data)
            print(f"{name:20s} {at30 * 100:7.2f} % at 30 ns, {at50 * 100:7.2f} % at 50 ns, 0.1 % at {t1 * 1e9:6.1f} ns, 0.01 % at {t2 * 1e9:6.1f} ns  ({VARIANTS[name][0]})")


if __name__ == "__main__":
    main()
