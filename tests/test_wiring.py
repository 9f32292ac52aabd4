import pytest

from measure.data import MeasureError
from measure.wiring import joining, main, net_totals

CASES = "tests/cases/wiring"


def test_totals_count_couplings_on_both_nets():
    totals = net_totals(f"{CASES}/core.spice")
    assert totals["a"] == pytest.approx(12e-15)
    assert totals["b"] == pytest.approx(7e-15)
    assert totals["vss"] == pytest.approx(15e-15)


def test_joining_is_the_core_less_its_blocks():
    result = joining(f"{CASES}/core.spice", [f"{CASES}/block.spice"], ["a", "b"])
    assert result["a"] == pytest.approx(8e-15)
    assert result["b"] == pytest.approx(6e-15)


def test_command_prints_femtofarads(capsys):
    main([f"{CASES}/core.spice", f"{CASES}/block.spice", "--nets", "a"])
    assert capsys.readouterr().out.strip() == "a = 8.00 fF"


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="no capacitance on net c"):
        joining(f"{CASES}/core.spice", [f"{CASES}/block.spice"], ["c"])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        net_totals(tmp_path / "absent.spice")
    with pytest.raises(MeasureError, match="not a capacitor line"):
        net_totals(f"{CASES}/garbled.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(MeasureError, match="no .subckt"):
        net_totals(empty)


def test_usage():
    with pytest.raises(MeasureError, match="usage"):
        main([f"{CASES}/core.spice"])


def test_joined_and_renamed_nets_subtract_their_parts():
    assert joining(f"{CASES}/strapped.spice", [f"{CASES}/block.spice"], ["s=a+b"])["s"] == pytest.approx(15e-15)
    assert joining(f"{CASES}/strapped.spice", [f"{CASES}/block.spice"], ["s=b+a"])["s"] == pytest.approx(15e-15)
    assert joining(f"{CASES}/strapped.spice", [f"{CASES}/block.spice"], ["s=a"])["s"] == pytest.approx(16e-15)
    with pytest.raises(MeasureError, match="cannot read the net"):
        joining(f"{CASES}/strapped.spice", [f"{CASES}/block.spice"], ["s=a+"])
