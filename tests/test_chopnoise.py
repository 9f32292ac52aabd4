import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.chopnoise import (band_grid, band_power, check_densities, classify, element_totals, flatten, main,
                               modulated, noise_vectors, output_top, parse_netlist)
from measure.data import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "chopnoise"
DECK = CASES / "deck.sp"
CHOP = 100e3
LOW, HIGH = 0.5, 150.0
SWEEP = np.geomspace(0.5, 100e6, 42)

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


def weights(count):
    orders = np.arange(1, 2 * count, 2)
    return orders, 4 / (orders * np.pi) ** 2


def held_power(shape, value):
    """Band power of a density that keeps its baseband."""
    return value * np.log(HIGH / LOW) if shape == "flicker" else value**2 * (HIGH - LOW)


def chopped_power(shape, value, count):
    """Band power of a density between the choppers, both sidebands of each odd harmonic, in closed form."""
    orders, weight = weights(count)
    if shape == "white":
        return value**2 * (HIGH - LOW) * 2 * weight.sum()
    centre = orders * CHOP
    lower = np.log((centre - LOW) / (centre - HIGH))
    upper = np.log((centre + HIGH) / (centre + LOW))
    return value * (weight * (lower + upper)).sum()


def expected(case, count=500):
    column = 3 if case == "a" else 4
    inside = sum(chopped_power(*row[column], count) for row in make_cases.ELEMENTS if row[2] == "inside")
    outside = sum(held_power(*row[column]) for row in make_cases.ELEMENTS if row[2] == "outside")
    held = sum(held_power(*row[column]) for row in make_cases.ELEMENTS)

    # integrate the output noise on a dense grid
    dense = np.geomspace(10, 100e6, 400001)
    output = make_cases.gain(dense) ** 2 * sum(make_cases.power(*row[column], dense) for row in make_cases.ELEMENTS)
    sampled = np.sqrt(np.trapezoid(output, dense) * HIGH / 100e3)
    return {"noise_uv": np.sqrt(inside + outside) * 1e6, "inside_uv": np.sqrt(inside) * 1e6,
            "outside_uv": np.sqrt(outside) * 1e6, "continuous_uv": np.sqrt(held) * 1e6, "sampled_uv": sampled * 1e6}


def figures(capsys, *argv):
    main([str(part) for part in argv])
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# ---- the harmonic sum on one device

def test_white_inside_keeps_the_white_weight():
    power = np.full_like(SWEEP, (10e-9) ** 2)
    grid = band_grid(SWEEP, LOW, HIGH)
    _, weight = weights(500)
    white_weight = 2 * weight.sum()
    assert white_weight == pytest.approx(1 - 8 / np.pi**2 * (1 / 2000), rel=2e-6)
    rms = np.sqrt(band_power(grid, modulated(SWEEP, power, CHOP, 500, grid)))
    assert rms == pytest.approx(10e-9 * np.sqrt((HIGH - LOW) * white_weight), rel=1e-9)


def test_flicker_inside_sums_both_sidebands_with_square_weights():
    a = 2e-11
    grid = band_grid(SWEEP, LOW, HIGH)
    for count in (1, 3, 500):
        got = band_power(grid, modulated(SWEEP, a / SWEEP, CHOP, count, grid))
        assert got == pytest.approx(chopped_power("flicker", a, count), rel=1e-6)

    # show that one sideband or 1/k weights miss by far more than the tolerance
    orders, weight = weights(500)
    one_side = a * (weight * np.log((orders * CHOP - LOW) / (orders * CHOP - HIGH))).sum()
    assert chopped_power("flicker", a, 500) / one_side == pytest.approx(2, rel=1e-3)
    linear = a * (4 / (orders * np.pi**2) * 2 * (HIGH - LOW) / (orders * CHOP)).sum()
    assert linear / chopped_power("flicker", a, 500) > 1.15
    assert (4 / (orders * np.pi**2)).sum() / weight.sum() > 3


def test_density_is_read_at_the_sidebands_not_at_baseband():
    power = 1e-12 / SWEEP**0.5
    grid = np.array([LOW, 10.0, HIGH])
    _, weight = weights(2)
    direct = sum(w * (1e-12 / (k * CHOP - grid) ** 0.5 + 1e-12 / (k * CHOP + grid) ** 0.5)
                 for k, w in zip((1, 3), weight))
    assert modulated(SWEEP, power, CHOP, 2, grid) == pytest.approx(direct, rel=1e-9)


# ---- sides of the choppers, from the nets

def test_sides_follow_the_nets_through_the_hierarchy():
    leaves, found = flatten(parse_netlist(DECK), "core_chop")
    sides = classify(leaves, found, "core_chop", ["nd1", "nd2", "pd1", "pd2"])
    assert sides == {row[0]: row[2] == "inside" for row in make_cases.ELEMENTS}

    # check a drain through a port, a source, a switch on gate nets and a gate on a fold net
    nets = {leaf.label: leaf.nets for leaf in leaves}
    assert nets["xdut.xcore.xpairs.xm1"][0] == "xdut.xcore.nd1"
    assert nets["xdut.xcore.xpairs.xm2"][2] == "xdut.xcore.nd2"
    assert nets["xdut.xcore.xin.xs2"] == ["xdut.xcore.gb", "phase", "out", "0"]
    assert nets["xdut.xcore.xsum.xg"][1] == "xdut.xcore.nd2"
    assert "xdut.xcore.xcw_nd1" not in sides


def test_totals_are_picked_from_their_generators():
    for case in ("a", "b"):
        run = noise_vectors(CASES / f"case_{case}.raw")
        leaves, _ = flatten(parse_netlist(DECK), "core_chop")
        totals = element_totals(run.vectors, leaves)
        assert sorted(totals) == sorted(row[0] for row in make_cases.ELEMENTS)
        column = 3 if case == "a" else 4
        for row in make_cases.ELEMENTS:
            want = make_cases.gain(run.frequency) * np.sqrt(make_cases.power(*row[column], run.frequency))
            assert totals[row[0]] == pytest.approx(want, rel=1e-12)
        assert abs(check_densities(run, totals)) < 1e-9


# ---- the figures

@pytest.mark.parametrize("case", ["a", "b"])
def test_figures_against_their_closed_forms(capsys, case):
    got = figures(capsys, CASES / f"case_{case}.raw", DECK, "--chop", CHOP)
    want = expected(case)
    for name in ("noise_uv", "inside_uv", "outside_uv"):
        assert got[name] == pytest.approx(want[name], rel=1e-4), name
    assert got["continuous_uv"] == pytest.approx(want["continuous_uv"], rel=0.01)
    assert got["sampled_uv"] == pytest.approx(want["sampled_uv"], rel=0.03)
    assert got["harmonics_summed"] == 500
    assert got["white_weight"] == pytest.approx(2 * weights(500)[1].sum(), rel=1e-6)


def test_cases_differ_where_the_sides_swap(capsys):
    first = figures(capsys, CASES / "case_a.raw", DECK, "--chop", CHOP)
    second = figures(capsys, CASES / "case_b.raw", DECK, "--chop", CHOP)
    assert second["noise_uv"] > 4 * first["noise_uv"]
    assert first["inside_uv"] > 2 * second["inside_uv"]


def test_fewer_harmonics_show_their_truncation(capsys):
    got = figures(capsys, CASES / "case_a.raw", DECK, "--chop", CHOP, "--harmonics", 3)
    assert got["harmonics_summed"] == 3
    assert got["white_weight"] == pytest.approx(8 / np.pi**2 * (1 + 1 / 9 + 1 / 25), rel=1e-5)
    assert got["noise_uv"] == pytest.approx(expected("a", count=3)["noise_uv"], rel=1e-4)


def test_rate_scales_the_sampled_figure(capsys):
    base = figures(capsys, CASES / "case_a.raw", DECK, "--chop", CHOP)
    faster = figures(capsys, CASES / "case_a.raw", DECK, "--chop", CHOP, "--rate", 800e3)
    assert faster["sampled_uv"] == pytest.approx(base["sampled_uv"] / 2, rel=1e-5)
    assert faster["noise_uv"] == base["noise_uv"]


def test_sweep_that_stops_short_of_100_mhz(capsys):
    frequency = 0.5 * 10 ** (np.arange(167) / 20)
    assert output_top(frequency, 100e6) == frequency[-1]
    with pytest.raises(MeasureError, match="outside the sweep"):
        output_top(frequency[:-3], 100e6)
    got = figures(capsys, CASES / "case_99mhz.raw", DECK, "--chop", CHOP)
    assert got["harmonics_summed"] == 499
    assert got["noise_uv"] == pytest.approx(expected("a", count=499)["noise_uv"], rel=1e-4)


# ---- broken inputs

FAILURES = [
    (["missing.raw", DECK], "no such file"),
    (["case_a.raw", "missing.sp"], "no such netlist"),
    (["garbled.raw", DECK], "not a number"),
    (["truncated.raw", DECK], "expected"),
    (["no_noise.raw", DECK], "onoise_spectrum"),
    (["missing_vector.raw", DECK], "xdut.xcore.xsum.xg is in the netlist but has no onoise_ vector"),
    (["stray_vector.raw", DECK], "xm9.nsg13_lv_nmos: no such element"),
    (["unequal_totals.raw", DECK], "add to"),
    (["zero_density.raw", DECK], "zero or negative"),
    (["from_1hz.raw", DECK], "outside the sweep"),
    (["case_a.raw", "deck_no_core.sp"], "no instance of core_chop"),
    (["case_a.raw", "deck_empty_core.sp"], "holds no device"),
    (["case_a.raw", "deck_gate_only.sp"], "no device of core_chop"),
    (["case_a.raw", DECK, "--fold-nets", "nd1,nd9"], "has no net nd9"),
    (["case_a.raw", DECK, "--harmonics", "501"], "holds 500"),
    (["case_a.raw", DECK, "--chop", "100"], "above the band"),
]


@pytest.mark.parametrize("argv, message", FAILURES, ids=[str(row[0][0]) + " " + str(row[0][1]) + " " + " ".join(row[0][2:]) for row in FAILURES])
def test_broken_input_fails_clearly(argv, message):
    argv = [str(CASES / part) if index < 2 else part for index, part in enumerate(argv)]
    if "--chop" not in argv:
        argv += ["--chop", str(CHOP)]
    with pytest.raises(MeasureError, match=message):
        main(argv)


def test_command_exits_non_zero_with_its_message():
    result = subprocess.run([sys.executable, "-m", "measure.chopnoise", str(CASES / "unequal_totals.raw"), str(DECK),
                             "--chop", "100e3"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "measure.chopnoise: error: the element totals add to" in result.stderr


# ---- a real ngspice run on the kit

REAL = CASES / "real"


def test_real_run_names_and_totals():
    run = noise_vectors(REAL / "noisecase.raw")
    names = [name for name, _ in run.vectors]
    assert "n.xdut.xleaf.xm1.nsg13_lv_nmos" in names
    assert names.count("n.xdut.xm2.nsg13_lv_pmos_flicker") == 2
    assert "n.xdut.xrdeg.nr1_body 1/f noise" in names
    assert "r.xdut.rfold_thermal" in names and "rsource" in names

    leaves, found = flatten(parse_netlist(REAL / "run.sp"), "core_chop")
    totals = element_totals(run.vectors, leaves)
    assert sorted(totals) == ["rsource", "xdut.rb", "xdut.rfold", "xdut.rout", "xdut.xleaf.xm1", "xdut.xm2",
                              "xdut.xm3", "xdut.xrdeg"]
    assert abs(check_densities(run, totals)) < 1e-4

    # check the leaf's drain through its port and xm3's gate on nd1
    sides = classify(leaves, found, "core_chop", ["nd1"])
    assert [label for label, inside in sides.items() if inside] == ["xdut.xleaf.xm1", "xdut.rfold"]


def test_real_run_figures(capsys):
    got = figures(capsys, REAL / "noisecase.raw", REAL / "run.sp", "--chop", CHOP, "--fold-nets", "nd1")
    assert got["noise_uv"] ** 2 == pytest.approx(got["inside_uv"] ** 2 + got["outside_uv"] ** 2, rel=1e-5)
    assert got["inside_uv"] < got["noise_uv"] < got["continuous_uv"]
    run = noise_vectors(REAL / "noisecase.raw")
    grid = band_grid(run.frequency, 10, 100e6)
    output = np.exp(np.interp(np.log(grid), np.log(run.frequency), np.log(run.output**2)))
    assert got["sampled_uv"] == pytest.approx(np.sqrt(band_power(grid, output) * HIGH / 100e3) * 1e6, rel=1e-5)


def test_element_silent_everywhere_is_left_out(tmp_path, capsys):
    # an element decoupled from out gives exact zeros, which leave the figures as without it
    coarse = np.geomspace(0.5, 100e6, 200)
    found = make_cases.vectors(coarse, "a", drop=("rsource",))
    found.append(("onoise_rsource", np.zeros_like(coarse)))
    make_cases.write_raw(tmp_path / "quiet.raw", coarse, found)
    printed = figures(capsys, tmp_path / "quiet.raw", DECK, "--chop", CHOP)
    want = expected("a")
    rsource = held_power(*next(row[3] for row in make_cases.ELEMENTS if row[0] == "rsource"))
    assert printed["outside_uv"] == pytest.approx(np.sqrt((want["outside_uv"] * 1e-6) ** 2 - rsource) * 1e6, rel=0.01)


def test_shorted_dummy_is_left_out(tmp_path, capsys):
    # a dummy with drain and source on one net reads exact zeros at some points only
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace(".ends core_chop", "xdummy nd1 nd1 nd1 vss sg13_lv_nmos w=1u l=1u\n.ends core_chop", 1))
    (tmp_path / "cells.spice").write_text((CASES / "cells.spice").read_text())
    coarse = np.geomspace(0.5, 100e6, 200)
    found = make_cases.vectors(coarse, "a")
    found.append(("onoise_n.xdut.xcore.xdummy.nsg13_lv_nmos", np.where(np.arange(coarse.size) % 2, 1e-18, 0.0)))
    make_cases.write_raw(tmp_path / "dummy.raw", coarse, found)
    printed = figures(capsys, tmp_path / "dummy.raw", deck, "--chop", CHOP)
    assert printed["noise_uv"] == pytest.approx(expected("a")["noise_uv"], rel=0.01)
