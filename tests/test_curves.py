import numpy as np
import pytest

from measure.curves import bode, follower_error, loop_levels, spectrum_dbc, step_responses, worst_margin
from measure.data import MeasureError
from measure.thd import thd_db

CASES = "tests/cases"


def test_follower_error_known_answer():
    source, error = follower_error(f"{CASES}/follower_dc_five_points.txt")
    assert source == pytest.approx([0.1, 0.3, 0.6, 0.9, 1.1], abs=1e-8)
    assert error * 1e3 == pytest.approx([-0.05, 0.05, 0.2, 0.35, 0.45], abs=1e-6)


def test_follower_error_refuses_a_falling_input(tmp_path):
    table = np.loadtxt(f"{CASES}/follower_dc_five_points.txt")[::-1]
    np.savetxt(tmp_path / "follower_dc.txt", table)
    with pytest.raises(MeasureError, match="must rise"):
        follower_error(tmp_path / "follower_dc.txt")


def test_follower_error_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        follower_error(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="not a table"):
        follower_error(f"{CASES}/garbled_loop.txt")
    with pytest.raises(MeasureError, match="columns"):
        follower_error(f"{CASES}/short_columns.txt")


FREQUENCY = np.logspace(0, 9, 451)


def two_pole(gain, pole2):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * pole2)))


def write_grid(path, levels):
    rows = []
    for level, loopgain in levels.items():
        for f, t in zip(FREQUENCY, loopgain):
            rows.append(f"{f:.10e} {t.real:.10e} {f:.10e} {t.imag:.10e} {f:.10e} {level:.10e}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("order", [(0.1, 1.1), (1.1, 0.1)])
def test_worst_margin_in_both_orders(tmp_path, order):
    # the far second pole at 0.1 V gives it the larger margin, whichever comes first
    loops = {0.1: two_pole(1e4, 60e6), 1.1: two_pole(1e4, 15e6)}
    write_grid(tmp_path / "loop.txt", {level: loops[level] for level in order})
    levels = loop_levels(tmp_path / "loop.txt")
    assert [level for level, _, _ in levels] == list(order)
    level, ugf, pm = worst_margin(levels)
    assert level == pytest.approx(1.1)
    assert pm < 70


def test_bode_of_a_two_pole_loop():
    magnitude, phase = bode(two_pole(1e4, 60e6))
    assert magnitude[0] == pytest.approx(80, abs=0.01)
    assert phase == pytest.approx(-np.degrees(np.arctan(FREQUENCY / 1e3) + np.arctan(FREQUENCY / 60e6)), abs=1e-6)
    assert np.all(np.diff(phase) <= 1e-9)


def test_loop_levels_garbled():
    with pytest.raises(MeasureError, match="not a table"):
        loop_levels(f"{CASES}/garbled_loop.txt")
    with pytest.raises(MeasureError, match="no such file"):
        loop_levels(f"{CASES}/absent.txt")


def tone(harmonics, points=2000, closing=True):
    time = 1e-4 + np.arange(points + closing) * 2e-4 / points
    signal = 0.57 + 0.4 * np.sin(2 * np.pi * 10e3 * time)
    for order, amplitude in harmonics.items():
        signal += 0.4 * amplitude * np.sin(2 * np.pi * order * 10e3 * time + 0.3 * order)
    return time, signal


@pytest.mark.parametrize("closing", [True, False])
def test_spectrum_marks_the_harmonics(closing):
    time, signal = tone({2: 1e-2, 3: 5e-3}, closing=closing)
    frequency, dbc, marked, thd = spectrum_dbc(time, signal, 10e3)
    orders = {order: (where, level) for order, where, level in marked}
    assert orders[2] == pytest.approx((20e3, -40), abs=0.05)
    assert orders[3] == pytest.approx((30e3, -46.02), abs=0.05)
    assert orders[4][1] < -200
    assert dbc[np.argmin(np.abs(frequency - 10e3))] == pytest.approx(0)
    assert thd == pytest.approx(thd_db(time, signal, 10e3))
    assert 10 * np.log10(np.sum(10 ** (np.array([level for _, _, level in marked]) / 10))) == pytest.approx(thd, abs=0.01)


def test_spectrum_refuses_a_partial_period():
    time, signal = tone({2: 1e-3})
    with pytest.raises(MeasureError, match="whole number"):
        spectrum_dbc(time[:-300], signal[:-300], 10e3)


def first_order_steps(size=0.01, level=0.6, tau=100e-9):
    """Up at 2 us, down at 5 us, output following with one time constant."""
    time = np.arange(0, 8e-6, 1e-9)
    stimulus = np.full_like(time, level)
    output = np.full_like(time, level + 1e-4)
    for start, sign in ((2e-6, 1), (5e-6, -1)):
        after = time >= start
        stimulus[after] += sign * size
        output[after] += sign * size * (1 - np.exp(-(time[after] - start) / tau))
    return time, stimulus, output


def test_step_responses_both_polarities():
    responses = step_responses(*first_order_steps())
    assert [size for _, size, _, _ in responses] == pytest.approx([0.01, -0.01])
    for base, size, since, deviation in responses:
        assert base == pytest.approx(0.6)
        assert since[0] == pytest.approx(-0.5e-6, abs=2e-9)
        assert deviation[since < 0] == pytest.approx(0, abs=1e-12)
        assert deviation[-1] == pytest.approx(size, rel=1e-3)
        assert deviation[np.searchsorted(since, 100e-9)] == pytest.approx(size * (1 - np.exp(-1)), rel=0.02)


def test_step_responses_refuse_large_moves():
    with pytest.raises(MeasureError, match="no step"):
        step_responses(*first_order_steps(size=0.2))
