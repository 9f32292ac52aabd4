import numpy as np
import pytest

from measure.data import MeasureError
from measure.settle import main, settling_times, worst

DT = 0.5e-9


def record(steps, length=12e-6):
    """First-order steps (start, size, tau) on a 0.6 V input, each with a 1 ns edge."""
    time = np.arange(0, length, DT)
    stimulus = np.full_like(time, 0.6)
    output = np.full_like(time, 0.6)
    for start, size, tau in steps:
        stimulus += size * np.clip((time - start) / 1e-9, 0, 1)
        since = time - (start + 0.5e-9)
        output += np.where(since > 0, size * (1 - np.exp(-np.maximum(since, 0) / tau)), 0.0)
    return time, stimulus, output


def want(tau, fraction):
    return tau * np.log(1 / fraction)


SMALL = [(1e-6, 0.01, 20e-9), (3e-6, -0.01, 40e-9)]
FULL = [(5e-6, 1.0, 60e-9), (9e-6, -1.0, 30e-9)]


def test_known_settling_times():
    results = settling_times(*record(SMALL + FULL))
    assert [round(when * 1e6, 4) for when, _, _, _ in results] == [1.0005, 3.0005, 5.0005, 9.0005]
    assert [size for _, _, size, _ in results] == pytest.approx([0.01, -0.01, 1.0, -1.0])
    for (_, _, tau), (_, _, _, times) in zip(SMALL + FULL, results):
        assert times == pytest.approx([want(tau, 1e-3), want(tau, 1e-4)], rel=0.01)


@pytest.mark.parametrize("small", [SMALL, SMALL[::-1]])
def test_worst_in_both_orders(small):
    ordered = [(start, size, tau) for (start, size, _), (_, _, tau) in zip(SMALL, small)]
    results = settling_times(*record(ordered + FULL))
    assert worst(results, 1, largest=0.1) == pytest.approx(want(40e-9, 1e-4), rel=0.01)
    assert worst(results, 0, smallest=0.1) == pytest.approx(want(60e-9, 1e-3), rel=0.01)


def test_file(tmp_path, capsys):
    time, stimulus, output = record(SMALL + FULL)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([time, stimulus, time, output]))
    main([str(tmp_path / "settle.txt")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["t_small_0p01_ns"]) == pytest.approx(want(40e-9, 1e-4) * 1e9, rel=0.01)
    assert float(printed["t_full_0p1_ns"]) == pytest.approx(want(60e-9, 1e-3) * 1e9, rel=0.01)


def test_unsettled_window_fails():
    with pytest.raises(MeasureError, match="not settled"):
        settling_times(*record([(1e-6, 0.01, 0.5e-6)], length=3e-6))


def test_no_step():
    time, stimulus, output = record([])
    with pytest.raises(MeasureError, match="no step"):
        settling_times(time, stimulus, output)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "absent.txt")])
    with pytest.raises(MeasureError, match="not a table"):
        main(["tests/cases/garbled_settle.txt"])


def test_a_ramp_after_the_step_stays_out_of_its_tail():
    time, stimulus, output = record([(1e-6, 0.01, 20e-9)], length=4e-6)
    ramp = np.clip((time - 3e-6) / 1e-6, 0, 1) * 0.4
    results = settling_times(time, stimulus + ramp, output + ramp)
    assert results[0][3] == pytest.approx([want(20e-9, 1e-3), want(20e-9, 1e-4)], rel=0.01)
