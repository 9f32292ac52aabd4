import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench
from model.fit import FitError, evaluate, fit, fit_doublet, main

CASES = Path("tests/cases/model")
BLOCK_FILES = ("block_inpairs.txt", "block_summing.txt", "block_classab.txt", "block_classab_first.txt", "scalars.txt")
LEVELS = (0.1, 0.6, 1.1)
MILLER = 3e-12

# The synthetic blocks of tests/cases/model: pairs of 100 uS each, NMOS on above 0.3 V and PMOS
# on below 0.9 V, first-stage poles at 1 and 5 GHz, gm2 20 mS into 20 kohm, and Cc 3 pF with Rz
# at 1/gm2, so the crossing is gm / (2 pi Cc) within about 1%.
def logistic(z):
    return 1 / (1 + np.exp(-z))


def gm_n(vcm):
    return 100e-6 * logistic((vcm - 0.3) / 0.04)


def gm_p(vcm):
    return 100e-6 * logistic((0.9 - vcm) / 0.04)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    folder.mkdir()
    for name in BLOCK_FILES:
        shutil.copy(CASES / name, folder / name)
    return folder


def scale_pair(folder, column, factor):
    """Scale one pair's gm in block_inpairs and the first stage's response that follows it."""
    path = folder / "block_inpairs.txt"
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[index] = f"{float(row[index]) * factor:.10e}"
    path.write_text("\n".join([lines[0]] + ["  " + "  ".join(row) for row in rows]) + "\n")
    path = folder / "block_classab_first.txt"
    scaled = []
    for line in path.read_text().splitlines():
        values = [float(word) for word in line.split()]
        vcm = values[5]
        n, p = gm_n(vcm), gm_p(vcm)
        ratio = ((factor * n + p) if column == "gm_n" else (n + factor * p)) / (n + p)
        values[1] *= ratio
        values[3] *= ratio
        scaled.append("  ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(scaled) + "\n")


def test_doubling_total_gm_is_fitted_at_three_levels(case):
    parameters, prediction = fit(case)
    for level in LEVELS:
        want = gm_n(level) + gm_p(level)
        assert float(evaluate(parameters, level, level)["gm"]) == pytest.approx(want, rel=0.05)

    # the Miller integrator sets the crossing: gm / (2 pi Cc), twice as high where both pairs conduct
    for name, level in zip(("low", "mid", "high"), LEVELS):
        want = (gm_n(level) + gm_p(level)) / (2 * np.pi * MILLER)
        assert prediction[name]["ugf_hz"] == pytest.approx(want, rel=0.05)
    assert prediction["mid"]["ugf_hz"] / prediction["low"]["ugf_hz"] == pytest.approx(2, rel=0.05)
    assert prediction["mid"]["ugf_hz"] / prediction["high"]["ugf_hz"] == pytest.approx(2, rel=0.05)


@pytest.mark.parametrize("column, prefix, own_end, other_end", [("gm_n", "gm_n", "high", "low"), ("gm_p", "gm_p", "low", "high")])
def test_factor_two_in_one_pair_shows(case, column, prefix, own_end, other_end):
    base, base_prediction = fit(case)
    scale_pair(case, column, 2)
    doubled, prediction = fit(case)
    other = "gm_p" if prefix == "gm_n" else "gm_n"
    assert doubled[f"{prefix}_amplitude"] / base[f"{prefix}_amplitude"] == pytest.approx(2, rel=0.05)
    assert doubled[f"{other}_amplitude"] / base[f"{other}_amplitude"] == pytest.approx(1, rel=0.05)
    assert prediction[own_end]["ugf_hz"] / base_prediction[own_end]["ugf_hz"] == pytest.approx(2, rel=0.05)
    assert prediction[other_end]["ugf_hz"] / base_prediction[other_end]["ugf_hz"] == pytest.approx(1, rel=0.05)


def test_swapped_pair_columns_fail(case):
    path = case / "block_inpairs.txt"
    text = path.read_text()
    path.write_text(text.replace("gm_n", "swap").replace("gm_p", "gm_n").replace("swap", "gm_p", 1), encoding="utf-8")
    with pytest.raises(FitError, match=r"block_inpairs.txt, column 'gm_n'.*swapped"):
        fit(case)


def test_known_doublet_is_recovered():
    frequency = np.logspace(0, 8, 41)
    s = 1j * frequency
    response = (0.6 + 0.4 / (1 + s / 5e6)) / (1 + s / 80e6)
    share, mirror, fold = fit_doublet(frequency, response, [0.5, 7.0, 8.0], "synthetic")
    assert share == pytest.approx(0.4, rel=0.02)
    assert 10**mirror == pytest.approx(5e6, rel=0.02)
    assert 10**fold == pytest.approx(80e6, rel=0.02)


def test_wrapper_sets_only_the_models_parameters(case):
    main([str(case), "--osdi", "build/model/tolrailbuffer.osdi"])
    source = Path("model/tolrailbuffer.va").read_text()
    declared = set(re.findall(r"^\s*parameter real (\w+)", source, re.MULTILINE))
    wrapper = (case / "model_rropamp.spice").read_text()
    written = re.findall(r"^\+ (\w+)=", wrapper, re.MULTILINE)
    assert written and set(written) <= declared
    assert ".subckt rropamp inp inn out en vdd vss" in wrapper
    assert "pre_osdi" in wrapper
    saved = json.loads((case / "model_params.json").read_text())
    assert saved["prediction"]["p1_hz"] > 0


def replace_file(folder, name, source):
    shutil.copy(CASES / source, folder / name)


def drop_column(folder, name, column):
    path = folder / name
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    path.write_text("\n".join(" ".join(word for position, word in enumerate(line.split()) if position != index) for line in lines) + "\n")


@pytest.mark.parametrize("damage, match", [
    (lambda folder: (folder / "block_classab.txt").unlink(), r"block_classab.txt: no such file"),
    (lambda folder: (folder / "block_classab_first.txt").unlink(), r"block_classab_first.txt: no such file"),
    (lambda folder: drop_column(folder, "block_summing.txt", "rout_gn"), r"block_summing.txt: no column 'rout_gn'"),
    (lambda folder: drop_column(folder, "block_classab.txt", "gm_out"), r"block_classab.txt: no column 'gm_out'"),
    (lambda folder: replace_file(folder, "block_inpairs.txt", "short_inpairs.txt"), r"block_inpairs.txt: 3 rows"),
    (lambda folder: replace_file(folder, "block_inpairs.txt", "garbled_inpairs.txt"), r"block_inpairs.txt: line 6 is not numeric"),
    (lambda folder: (folder / "block_classab_first.txt").write_text("1 2 3 4 5\n"), r"block_classab_first.txt: line 1 holds 5 numbers"),
    (lambda folder: (folder / "scalars.txt").write_text("supply = 1.2\n"), r"scalars.txt: no value 'cc'"),
    (lambda folder: (folder / "scalars.txt").write_text("supply = 1.2\ncc = three\n"), r"scalars.txt: line 2 is not 'name = number'"),
])
def test_damaged_block_results_fail(case, damage, match):
    damage(case)
    with pytest.raises(FitError, match=match):
        fit(case)


def test_grid_mismatch_fails(case):
    path = case / "block_summing.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("3.0000000000e-01", "3.2000000000e-01", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match=r"block_summing.txt: column 'vcm' is not the grid"):
        fit(case)


def test_command_fails_with_a_message(case):
    (case / "block_summing.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "model.fit", str(case)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "model.fit: error:" in result.stderr and "block_summing.txt" in result.stderr


@pytest.mark.parametrize("model, transistor, worst", [
    ([4.8, 12.0, 3.6], [4.0, 12.0, 3.6], 20.0),
    ([4.0, 12.0, 3.0], [4.0, 12.0, 3.6], 16.667),
    ([4.0, 12.0, 4.32], [4.0, 12.0, 3.6], 20.0),
    ([4.0, 9.6, 3.6], [4.0, 12.0, 3.6], 20.0),
])
def test_worst_ugf_error_in_either_sign_and_place(model, transistor, worst):
    errors, found = bench.ugf_errors(model, transistor)
    assert found == pytest.approx(worst, rel=1e-3)
    assert len(errors) == 3


def test_miller_path_from_the_schematic():
    paths = bench.miller_path(CASES / "miller_schematic.spice")
    assert len(paths) == 2
    for resistor, capacitors in paths:
        assert resistor == "w=1u l=36u m=1 b=0"
        assert capacitors == ["w=22.5u l=22.5u m=1"] * 2


def test_miller_path_from_an_extracted_netlist():
    paths = bench.miller_path(CASES / "miller_extracted.spice")
    assert sorted(len(capacitors) for _, capacitors in paths) == [1, 1]
    assert all(capacitors == ["l=15.9u w=15.9u"] for _, capacitors in paths)


def test_miller_path_without_resistors_fails():
    with pytest.raises(bench.BenchError, match="no rppd"):
        bench.miller_path(CASES / "miller_open.spice")


def test_block_deck_keeps_its_title_first():
    deck = bench.with_cells("* block_x: title\nvdd vdd 0 1\n.end\n", "/h/header.spice", "/h/cells.spice")
    assert deck.splitlines()[:3] == ["* block_x: title", ".include /h/header.spice", ".include /h/cells.spice"]
