import numpy as np
import pytest

from measure.data import MeasureError, read_wrdata
from measure.loopgain import low_frequency_gain_db, main, margins

CASES = "tests/cases"


def two_pole(gain, pole1, pole2, frequency):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact(gain, pole1, pole2):
    """UGF and PM of the two-pole loop in closed form."""
    w1, w2 = 2 * np.pi * pole1, 2 * np.pi * pole2
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1**2 + 1 / w2**2, 1 - gain**2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * np.pi), 180 - np.degrees(np.arctan(omega / w1) + np.arctan(omega / w2))


FREQUENCY = np.logspace(0, 9, 451)


@pytest.mark.parametrize("pole2", [20e6, 60e6])
def test_two_pole_known_answer(pole2):
    ugf, pm = margins(FREQUENCY, two_pole(1e4, 1e3, pole2, FREQUENCY))
    want_ugf, want_pm = exact(1e4, 1e3, pole2)
    assert ugf == pytest.approx(want_ugf, rel=0.01)
    assert pm == pytest.approx(want_pm, abs=0.5)


def test_factor_two_in_gain_moves_the_ugf():
    low, _ = margins(FREQUENCY, two_pole(1e4, 1e3, 60e6, FREQUENCY))
    high, _ = margins(FREQUENCY, two_pole(2e4, 1e3, 60e6, FREQUENCY))
    assert high / low == pytest.approx(2, rel=0.05)


def test_swapped_sign_is_refused():
    with pytest.raises(MeasureError, match="negative"):
        margins(FREQUENCY, -two_pole(1e4, 1e3, 60e6, FREQUENCY))


def test_no_crossing_is_refused():
    with pytest.raises(MeasureError, match="never falls"):
        margins(FREQUENCY[:200], two_pole(1e4, 1e3, 60e6, FREQUENCY[:200]))


def test_low_frequency_gain():
    assert low_frequency_gain_db(two_pole(1e4, 1e3, 60e6, FREQUENCY)) == pytest.approx(80, abs=0.01)


def write_grid(path, levels):
    rows = []
    for level, (gain, pole2) in levels.items():
        loopgain = two_pole(gain, 1e3, pole2, FREQUENCY)
        for f, t in zip(FREQUENCY, loopgain):
            rows.append(f"{f:.10e} {t.real:.10e} {f:.10e} {t.imag:.10e} {f:.10e} {level:.10e}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("order", [(0.1, 1.1), (1.1, 0.1)])
def test_grid_reports_every_level_and_both_ends(tmp_path, capsys, order):
    # the ends differ in gain, in both orders, so a swap of low and high shows
    gains = {0.1: (3e3, 30e6), 1.1: (1e4, 60e6)}
    write_grid(tmp_path / "loop.txt", {level: gains[level] for level in order})
    main([str(tmp_path / "loop.txt")])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and ":" not in line)
    first, last = order
    assert float(lines["loop_gain_low_db"]) == pytest.approx(20 * np.log10(gains[first][0]), abs=0.01)
    assert float(lines["loop_gain_high_db"]) == pytest.approx(20 * np.log10(gains[last][0]), abs=0.01)


def test_grid_prints_each_pm(tmp_path, capsys):
    write_grid(tmp_path / "loop.txt", {0.1: (1e4, 20e6), 0.6: (1e4, 60e6)})
    main([str(tmp_path / "loop.txt")])
    printed = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("pm_deg")]
    assert printed == pytest.approx([exact(1e4, 1e3, 20e6)[1], exact(1e4, 1e3, 60e6)[1]], abs=0.5)


def test_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata("tests/cases/absent.txt", 3)


def test_garbled_file():
    with pytest.raises(MeasureError, match="not a table"):
        main([f"{CASES}/garbled_loop.txt"])


def test_wrong_columns():
    with pytest.raises(MeasureError, match="columns"):
        main([f"{CASES}/short_columns.txt"])


@pytest.mark.parametrize("poles", [(20e6, 60e6), (60e6, 20e6)])
def test_two_files_report_both_phases(tmp_path, capsys, poles):
    # one file a chopper phase; the weaker phase must show whichever file holds it
    for name, pole2 in zip(("loop_a.txt", "loop_b.txt"), poles):
        write_grid(tmp_path / name, {0.1: (1e4, pole2), 0.6: (1e4, 60e6)})
    main([str(tmp_path / "loop_a.txt"), str(tmp_path / "loop_b.txt")])
    printed = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("pm_deg")]
    assert len(printed) == 4
    assert min(printed) == pytest.approx(exact(1e4, 1e3, 20e6)[1], abs=0.5)


def test_second_file_missing(tmp_path):
    write_grid(tmp_path / "loop_a.txt", {0.1: (1e4, 60e6), 0.6: (1e4, 60e6)})
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "loop_a.txt"), str(tmp_path / "loop_b.txt")])
