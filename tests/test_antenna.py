import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from measure import antenna
from measure.antenna import RULES, check, read_report, run_deck, show
from measure.data import MeasureError

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests/cases/antenna"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}

# NMOS gate 0.5 um long and 1 um wide, its poly taken by Cont, Metal1 and Via1 up to a Metal2 plate
ACTIVE = (0, 0, 1.5, 1.0)
POLY = (0.5, -0.5, 1.0, 3.0)
METAL1 = (0.5, 2.4, 1.0, 3.4)
GATE_UM2 = (POLY[2] - POLY[0]) * (ACTIVE[3] - ACTIVE[1])
METAL1_UM2 = (METAL1[2] - METAL1[0]) * (METAL1[3] - METAL1[1])
GATE_SHAPES = [("Activ", *ACTIVE), ("GatPoly", *POLY), ("GatPoly", 0.4, 2.3, 1.1, 3.0),
               ("Cont", 0.67, 2.57, 0.83, 2.73), ("Metal1", *METAL1), ("Via1", 0.655, 3.1, 0.845, 3.29)]

# N+ diffusion of 1 um2, contacted and taken up to the plate
DIODE_SHAPES = [("Activ", 2, 5, 3, 6), ("Cont", 2.42, 5.42, 2.58, 5.58),
                ("Metal1", 2.2, 5.2, 2.8, 6.0), ("Via1", 2.405, 5.7, 2.595, 5.89)]


def kit_limit(name):
    """A rule value as the deck reads it; the default file wins over the technology file."""
    path = Path(os.environ["PDK_ROOT"]) / antenna.DRC / "rule_decks/sg13g2_tech_default.json"
    return float(json.loads(path.read_text())["drc_rules"][name])


def write(path, plate, diode=False):
    """GDS of the gate with a square Metal2 plate of side `plate` um over the via."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    shapes = GATE_SHAPES + [("Metal2", 0, 3.0, plate, 3.0 + plate)] + (DIODE_SHAPES if diode else [])
    for name, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def ratio(plate):
    """Metal area up to Metal2 over gate area, as Ant.b_Metal2 counts it."""
    return (METAL1_UM2 + plate * plate) / GATE_UM2


def command(*arguments):
    run = subprocess.run([sys.executable, "-m", "measure.antenna", *map(str, arguments)],
                         capture_output=True, text=True, cwd=PROJECT)
    print(run.stdout + run.stderr)
    return run


def test_large_plate_without_diode_fails_ant_b_metal2(tmp_path):
    limit = kit_limit("Ant_b")
    assert ratio(20) > 2 * limit
    run = command(write(tmp_path / "large.gds", 20), "--out", tmp_path / "out")
    assert run.returncode == 1
    assert "ok    Ant.b_Metal1 " in run.stdout
    assert "FAIL  Ant.b_Metal2 " in run.stdout
    assert f"at (0.750, 0.500) um in cell probe, ratio {ratio(20):g}" in run.stdout
    assert "antenna: FAIL" in run.stdout


def test_small_plate_without_diode_passes(tmp_path):
    assert ratio(2) < kit_limit("Ant_b") / 10
    run = command(write(tmp_path / "small.gds", 2), "--out", tmp_path / "out")
    assert run.returncode == 0
    assert f"antenna: pass, {len(RULES)} rules read, no violations on probe" in run.stdout


def test_large_plate_tied_to_diffusion_passes(tmp_path):
    # the diffusion makes it a protected gate, held to Ant.e instead of Ant.b
    assert ratio(20) < kit_limit("Ant_e") / 10
    report, seconds = check(write(tmp_path / "tied.gds", 20, diode=True), out=tmp_path / "out")
    assert report.top == "probe"
    assert set(RULES) <= set(report.rules)
    assert report.violations == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        check(tmp_path / "absent.gds", out=tmp_path / "out")
    run = command(tmp_path / "absent.gds", "--out", tmp_path / "out")
    assert run.returncode == 1
    assert "no such file" in run.stderr


def test_two_rules_in_both_orders(capsys):
    for name in ("two_rules.lyrdb", "two_rules_swapped.lyrdb"):
        report = read_report(CASES / name, "core")
        found = {violation.rule: violation for violation in report.violations}
        assert len(report.violations) == 2
        assert set(found) == {"Ant.b_Metal2", "Ant.d_Via1"}
        assert found["Ant.b_Metal2"] == ("Ant.b_Metal2", "core", 10.25, 20.5, 350.0)
        assert found["Ant.d_Via1"] == ("Ant.d_Via1", "inpairs", 30.5, 41.0, 25.5)
        assert show(report) == 2
        printed = capsys.readouterr().out
        assert "FAIL  Ant.b_Metal2        1" in printed
        assert "FAIL  Ant.d_Via1          1" in printed


def test_report_without_items_passes(capsys):
    report = read_report(CASES / "clean.lyrdb", "core")
    assert report.violations == []
    assert list(report.rules) == RULES
    assert show(report) == 0
    assert f"read {len(RULES)} rules" in capsys.readouterr().out


def test_report_on_another_cell_fails():
    with pytest.raises(MeasureError, match="report is on cell core, not tolrailbuffer"):
        read_report(CASES / "clean.lyrdb", "tolrailbuffer")


def test_garbled_report_fails():
    with pytest.raises(MeasureError, match="not a readable report"):
        read_report(CASES / "garbled.lyrdb")


def test_report_without_rules_fails():
    # a deck that checked nothing leaves no categories
    with pytest.raises(MeasureError, match=f"lacks {len(RULES)} of the deck's {len(RULES)} rules"):
        read_report(CASES / "no_rules.lyrdb")


def test_unreadable_marker_fails():
    with pytest.raises(MeasureError, match=r"item 1 \(Ant.b_Metal2\): cannot read the marker"):
        read_report(CASES / "bad_marker.lyrdb")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such report"):
        read_report(tmp_path / "absent.lyrdb")


def test_klayout_error_fails(tmp_path):
    gds = write(tmp_path / "small.gds", 2)
    with pytest.raises(MeasureError, match="KLayout exited with status 1"):
        run_deck(gds, "probe", tmp_path / "out", deck=CASES / "broken.drc")


def test_deck_without_report_fails(tmp_path):
    # a stale report from a run before must not be read as this run's
    gds = write(tmp_path / "small.gds", 2)
    (tmp_path / "out").mkdir()
    (tmp_path / "out/small.lyrdb").write_text((CASES / "clean.lyrdb").read_text())
    with pytest.raises(MeasureError, match="KLayout wrote no report"):
        run_deck(gds, "probe", tmp_path / "out", deck=CASES / "silent.drc")


def test_time_out_fails(tmp_path):
    gds = write(tmp_path / "small.gds", 2)
    with pytest.raises(MeasureError, match="did not finish within 2 s"):
        run_deck(gds, "probe", tmp_path / "out", deck=CASES / "slow.drc", timeout=2)
