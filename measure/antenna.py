"""Antenna rules on a GDS, by the kit's deck."""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from pathlib import Path

from .data import MeasureError, command_line
from .layout_rules import load

PROJECT = Path(__file__).resolve().parents[1]
DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")
PYCELLS = Path("ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib")

# the rules the kit's deck writes, as named in its docs/main_rules.md
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c"]
         + [f"Ant.{letter}_{metal}" for metal in METALS for letter in "be"]
         + [f"Ant.{letter}_{via}" for via in VIAS for letter in "df"]
         + ["Ant.g", "Ant.h", "Ant.i"])

# net property that holds the cumulative ratio each metal or via rule compares
RATIO_NAMES = {"Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
               "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2",
               "Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
               "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2"}

GEOMETRY = ("polygon", "box", "edge", "edge-pair", "path", "text")
TIMEOUT_S = 300.0

Violation = namedtuple("Violation", "rule cell x y ratio")
Report = namedtuple("Report", "top rules violations")


def kit():
    """Paths of the kit's antenna deck and of the two rule-value files it reads."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    deck = Path(root) / DRC / "rule_decks/antenna.drc"
    default = Path(root) / DRC / "rule_decks/sg13g2_tech_default.json"
    tech = Path(root) / PYCELLS / "sg13g2_tech_mod.json"
    for path in (deck, default):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file in the kit")
    return deck, default, tech


def top_cell(path, cell=None):
    """Name of the cell to check: `cell` if the GDS holds it, else its only top cell."""
    # keep the layout alive while its cell is read
    layout, top = load(path, cell)
    return top.name


def run_deck(path, cell, out, deck=None, timeout=TIMEOUT_S):
    """Run the antenna deck on one GDS in KLayout batch mode and return the report's path."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise MeasureError("klayout is not on PATH")
    kit_deck, default, tech = kit()
    deck = Path(deck) if deck is not None else kit_deck
    path = Path(path).resolve()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    report = out / f"{path.stem}.lyrdb"
    log = out / f"{path.stem}.log"
    output = out / f"{path.stem}.txt"

    # remove the last run's report first, so a run that writes none is never read as clean
    report.unlink(missing_ok=True)

    # pass both rule-value files by path, as the kit's run_drc.py does, so the values read
    # never depend on where the deck is run from
    variables = {"input": path, "topcell": cell, "report": report, "log": log,
                 "threads": 1, "run_mode": "deep", "drc_json_default": default,
                 "drc_json": tech if tech.is_file() else default}
    command = [klayout, "-b", "-r", str(deck)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]

    # run one KLayout on one thread
    with open(output, "w") as stream:
        try:
            run = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=out, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"KLayout did not finish within {timeout:g} s (output in {output})") from None
    if run.returncode != 0:
        tail = "".join(output.read_text(errors="replace").splitlines(keepends=True)[-5:])
        raise MeasureError(f"KLayout exited with status {run.returncode} (output in {output}):\n{tail.rstrip()}")
    if not report.is_file():
        raise MeasureError(f"{report}: KLayout wrote no report (output in {output})")
    return report


def unquote(text):
    """A category name from an item's category path."""
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "'\"":
        return text[1:-1]
    return text


def location(text):
    """Centre in um of the box around a marker's points, from a value such as 'polygon: (x,y;...)'."""
    number = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    pairs = re.findall(number + "," + number, text.partition(":")[2])
    if not pairs:
        return None
    xs = [float(x) for x, _ in pairs]
    ys = [float(y) for _, y in pairs]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def read_report(path, cell=None):
    """Rules and violations of a KLayout report database; `cell` is the top cell it must name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: not a readable report ({error})") from None
    if root.tag != "report-database":
        raise MeasureError(f"{path}: not a KLayout report database (root element {root.tag})")

    # top cell
    top = root.findtext("top-cell")
    if cell is not None and top != cell:
        raise MeasureError(f"{path}: report is on cell {top}, not {cell}")

    # rules
    categories = root.find("categories")
    if categories is None:
        raise MeasureError(f"{path}: report has no categories")
    rules = {}
    for category in categories.findall("category"):
        name = category.findtext("name")
        if not name:
            raise MeasureError(f"{path}: a category has no name")
        rules[name] = (category.findtext("description") or "").strip()
    missing = [rule for rule in RULES if rule not in rules]
    if missing:
        raise MeasureError(f"{path}: report lacks {len(missing)} of the deck's {len(RULES)} rules "
                           f"({' '.join(missing[:6])}{' ...' if len(missing) > 6 else ''})")

    # violations
    items = root.find("items")
    if items is None:
        raise MeasureError(f"{path}: report has no items section")
    violations = []
    for number, item in enumerate(items.findall("item"), 1):
        rule = unquote(item.findtext("category") or "")
        if rule not in rules:
            raise MeasureError(f"{path}: item {number} names rule '{rule}', which the report does not list")
        where, ratio = None, None
        ratio_name = RATIO_NAMES.get(rule.partition("_")[2])
        for value in item.iterfind("values/value"):
            text = (value.text or "").strip()
            tag = re.match(r"\[#(\w+)\]\s*float:\s*(\S+)$", text)
            if tag:
                if tag.group(1) == ratio_name:
                    try:
                        ratio = float(tag.group(2))
                    except ValueError:
                        raise MeasureError(f"{path}: item {number} ({rule}): ratio '{text}' is not a number") from None
            elif where is None and text.partition(":")[0].strip() in GEOMETRY:
                where = location(text)
                if where is None:
                    raise MeasureError(f"{path}: item {number} ({rule}): cannot read the marker '{text}'")
        if where is None:
            raise MeasureError(f"{path}: item {number} ({rule}) has no marker shape")
        violations.append(Violation(rule, item.findtext("cell") or top, where[0], where[1], ratio))
    return Report(top, rules, violations)


def summary(description, rule):
    """The deck's description of a rule without its section number and name."""
    return re.sub(r"^[\d.]*\s*" + re.escape(rule) + r":?\s*", "", description)


def check(path, cell=None, out=None, deck=None, timeout=TIMEOUT_S):
    """Run the deck on a GDS and read its report; returns (report, seconds)."""
    name = top_cell(path, cell)
    out = Path(out) if out is not None else PROJECT / "build/antenna"
    print(f"antenna: running the kit's antenna deck on {path}, top cell {name}", flush=True)
    start = time.monotonic()
    report_path = run_deck(path, name, out, deck, timeout)
    seconds = time.monotonic() - start
    print(f"antenna: KLayout finished in {seconds:.1f} s, report {os.path.relpath(report_path)}")
    return read_report(report_path, name), seconds


def show(report, shown=10):
    """Print every rule read and every violation; returns the number of violations."""
    print(f"antenna: read {len(report.rules)} rules from the report on cell {report.top}")
    for rule, description in report.rules.items():
        found = [violation for violation in report.violations if violation.rule == rule]
        print(f"  {'FAIL' if found else 'ok  '}  {rule:16} {len(found):4}  {summary(description, rule)}")
        for violation in found[:shown]:
            ratio = f", ratio {violation.ratio:g}" if violation.ratio is not None else ""
            print(f"          at ({violation.x:.3f}, {violation.y:.3f}) um in cell {violation.cell}{ratio}")
        if len(found) > shown:
            print(f"          and {len(found) - shown} more")
    extra = [rule for rule in report.rules if rule not in RULES]
    if extra:
        print(f"antenna: the report also holds rules this check does not expect: {' '.join(extra)}")
    return len(report.violations)


def main(argv):
    usage = "usage: python3 -m measure.antenna FILE.gds [--cell NAME] [--out DIR] [--timeout SECONDS]"
    if not argv or len(argv) % 2 == 0:
        raise MeasureError(usage)
    options = dict(zip(argv[1::2], argv[2::2]))
    if set(options) - {"--cell", "--out", "--timeout"}:
        raise MeasureError(usage)
    try:
        timeout = float(options.get("--timeout", TIMEOUT_S))
    except ValueError:
        raise MeasureError(usage) from None

    report, seconds = check(argv[0], options.get("--cell"), options.get("--out"), timeout=timeout)
    count = show(report)
    rules = len({violation.rule for violation in report.violations})
    if count:
        print(f"antenna: FAIL, {count} violation(s) of {rules} rule(s) on {report.top} ({argv[0]})")
        sys.exit(1)
    print(f"antenna: pass, {len(report.rules)} rules read, no violations on {report.top} ({argv[0]})")


if __name__ == "__main__":
    command_line(main, "antenna")
