import numpy as np
import pytest

from measure.data import MeasureError
from measure.thd import main, thd_db

FUNDAMENTAL = 10e3


def tone(harmonics, periods=2, points=2000, closing=False):
    time = np.arange(points + closing) * periods / FUNDAMENTAL / points
    signal = 0.6 + 0.4 * np.sin(2 * np.pi * FUNDAMENTAL * time)
    for order, amplitude in harmonics.items():
        signal += 0.4 * amplitude * np.sin(2 * np.pi * order * FUNDAMENTAL * time + 0.3 * order)
    return time, signal


@pytest.mark.parametrize("harmonics", [{2: 1e-2, 3: 5e-3}, {3: 1e-3}, {2: 2e-3, 5: 1e-3, 7: 5e-4}])
def test_known_distortion(harmonics):
    want = 10 * np.log10(sum(amplitude**2 for amplitude in harmonics.values()))
    assert thd_db(*tone(harmonics), FUNDAMENTAL) == pytest.approx(want, abs=0.05)


def test_factor_two_shows():
    once = thd_db(*tone({2: 1e-3}), FUNDAMENTAL)
    twice = thd_db(*tone({2: 2e-3}), FUNDAMENTAL)
    assert twice - once == pytest.approx(6.02, abs=0.05)


def test_closing_sample_of_linearize_is_dropped():
    assert thd_db(*tone({2: 1e-3}, closing=True), FUNDAMENTAL) == pytest.approx(-60, abs=0.05)


def test_partial_period_is_refused():
    time, signal = tone({2: 1e-3})
    with pytest.raises(MeasureError, match="whole number"):
        thd_db(time[:-300], signal[:-300], FUNDAMENTAL)


def test_uneven_grid_is_refused():
    time, signal = tone({2: 1e-3})
    time = time.copy()
    time[10] += 1e-9
    with pytest.raises(MeasureError, match="uniform"):
        thd_db(time, signal, FUNDAMENTAL)


def test_file_round_trip(tmp_path, capsys):
    time, signal = tone({3: 1e-3}, closing=True)
    np.savetxt(tmp_path / "thd.txt", np.column_stack([time, signal]))
    main([str(tmp_path / "thd.txt"), "10e3"])
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(-60, abs=0.05)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "absent.txt"), "10e3"])
    with pytest.raises(MeasureError, match="not a number"):
        main(["tests/cases/short_columns.txt", "ten"])
