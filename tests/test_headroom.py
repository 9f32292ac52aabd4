import pytest

from measure.data import MeasureError
from measure.headroom import main

BUILT = {"summing_mns1_rest": 5.0, "summing_mns2_rest": 6.0, "inpairs_mn1_rest": 600.0}


def write(path, figures):
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return str(path)


def chopped(loss_a, loss_b, drop=1.5):
    figures = {}
    for phase, loss in (("a", loss_a), ("b", loss_b)):
        for name, value in BUILT.items():
            figures[f"{name}_{phase}_mv"] = value - loss.get(name, 0.0)
        figures[f"switch_pd1_rest_{phase}_mv"] = drop
    figures["mop_rest_a_ua"] = 40.0
    return figures


def printed(capsys):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in capsys.readouterr().out.splitlines()) if value}


@pytest.mark.parametrize("first, second", [("summing_mns1_rest", "summing_mns2_rest"), ("summing_mns2_rest", "summing_mns1_rest")])
def test_worst_loss_in_thermal_voltages(tmp_path, capsys, first, second):
    built = write(tmp_path / "built.txt", {f"{name}_mv": value for name, value in BUILT.items()} | {"gn_rest_mv": 90.0})
    # 2.5 mV at 27 C is 0.0967 UT; the smaller loss must not win in either order
    chop = write(tmp_path / "chop.txt", chopped({first: 2.5, second: 1.0}, {second: 0.5}))
    main([built, chop, "--temp", "27"])
    figures = printed(capsys)
    assert figures["worst_loss_a_ut"] == pytest.approx(2.5 / 25.87, rel=1e-3)
    assert figures["worst_loss_b_ut"] == pytest.approx(0.5 / 25.87, rel=1e-3)
    assert figures["switch_drop_mv"] == pytest.approx(1.5)


def test_gain_reads_negative(tmp_path, capsys):
    built = write(tmp_path / "built.txt", {f"{name}_mv": value for name, value in BUILT.items()})
    chop = write(tmp_path / "chop.txt", chopped({"summing_mns1_rest": -1.0, "summing_mns2_rest": -2.0, "inpairs_mn1_rest": -3.0}, {}))
    main([built, chop, "--temp", "0"])
    assert printed(capsys)["worst_loss_a_ut"] == pytest.approx(-1.0 / 23.54, rel=1e-3)


def test_missing_device_fails(tmp_path):
    built = write(tmp_path / "built.txt", {f"{name}_mv": value for name, value in BUILT.items()} | {"bias_m1_rest_mv": 185.0})
    chop = write(tmp_path / "chop.txt", chopped({}, {}))
    with pytest.raises(MeasureError, match="lacks 1 device"):
        main([built, chop, "--temp", "27"])


def test_garbled_line_fails(tmp_path):
    built = write(tmp_path / "built.txt", {f"{name}_mv": value for name, value in BUILT.items()})
    (tmp_path / "chop.txt").write_text("summing_mns1_rest_a_mv = 4.0\nngspice stopped\n")
    with pytest.raises(MeasureError, match="not a 'name = number' line"):
        main([built, str(tmp_path / "chop.txt"), "--temp", "27"])


def test_record_without_drops_fails(tmp_path):
    built = write(tmp_path / "built.txt", {f"{name}_mv": value for name, value in BUILT.items()})
    figures = {name: value for name, value in chopped({}, {}).items() if not name.startswith("switch_")}
    chop = write(tmp_path / "chop.txt", figures)
    with pytest.raises(MeasureError, match="no fold switch drop"):
        main([built, chop, "--temp", "27"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "absent.txt"), str(tmp_path / "absent.txt"), "--temp", "27"])
