import numpy as np
import pytest

from measure.data import MeasureError
from measure.psrr import least, main, rejection_db

FREQUENCY = np.logspace(1, 8, 141)


def supply_response(floor_db, zero_hz):
    """Out against the supply: flat at -floor_db, rising 20 dB a decade above zero_hz."""
    return 10 ** (-floor_db / 20) * (1 + 1j * FREQUENCY / zero_hz)


def test_known_rejection():
    response = supply_response(80, 10e3)
    assert rejection_db(FREQUENCY, response, 1e3) == pytest.approx(80 - 10 * np.log10(1.01), abs=0.05)
    assert rejection_db(FREQUENCY, response, 100e3) == pytest.approx(80 - 10 * np.log10(101), abs=0.05)


def test_outside_the_sweep_is_refused():
    with pytest.raises(MeasureError, match="outside"):
        rejection_db(FREQUENCY, supply_response(80, 10e3), 1e9)


@pytest.mark.parametrize("values", [[(0.1, 60.0), (0.6, 72.0), (1.1, 55.0)], [(1.1, 55.0), (0.6, 72.0), (0.1, 60.0)]])
def test_least_in_both_orders(values):
    assert least(values) == (1.1, 55.0)


def write(path, cases):
    rows = []
    for rail, level, floor_db in cases:
        response = supply_response(floor_db, 10e3)
        for frequency, value in zip(FREQUENCY, response):
            rows.append([frequency, value.real, frequency, value.imag, frequency, level, frequency, rail])
    np.savetxt(path, rows)


def test_file_keeps_the_rails_apart(tmp_path, capsys):
    write(tmp_path / "psrr.txt", [(1, 0.1, 70), (1, 0.6, 80), (1, 1.1, 60), (2, 0.1, 50), (2, 0.6, 90), (2, 1.1, 65)])
    main([str(tmp_path / "psrr.txt")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["psrr_vdd_1k_db"]) == pytest.approx(60, abs=0.1)
    assert float(printed["psrr_vss_1k_db"]) == pytest.approx(50, abs=0.1)
    assert float(printed["psrr_vdd_100k_db"]) == pytest.approx(60 - 10 * np.log10(101), abs=0.1)


def test_unknown_rail_and_silent_supply(tmp_path):
    write(tmp_path / "psrr.txt", [(3, 0.6, 70)])
    with pytest.raises(MeasureError, match="rail code"):
        main([str(tmp_path / "psrr.txt")])
    with pytest.raises(MeasureError, match="zero"):
        rejection_db(FREQUENCY, np.zeros_like(FREQUENCY), 1e3)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "absent.txt")])
    with pytest.raises(MeasureError, match="not a table"):
        main(["tests/cases/garbled_psrr.txt"])
