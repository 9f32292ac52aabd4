import numpy as np
import pytest

from measure.data import MeasureError
from measure.step import main, overshoot_pct

DT = 1e-9


def second_order(time, zeta, frequency):
    """Unit step response of a second-order system."""
    omega = 2 * np.pi * frequency
    damped = omega * np.sqrt(1 - zeta**2)
    phase = np.arccos(zeta)
    response = 1 - np.exp(-zeta * omega * time) * np.sin(damped * time + phase) / np.sqrt(1 - zeta**2)
    return np.where(time >= 0, response, 0.0)


def record(zetas, size=0.01, level=0.6):
    """Steps up, then back down, 3 us apart; one damping factor per step."""
    time = np.arange(0, 12e-6, DT)
    stimulus = np.full_like(time, level)
    output = np.full_like(time, level)
    for index, (start, zeta) in enumerate(zip((2e-6, 5e-6, 8e-6), zetas)):
        sign = 1 if index % 2 == 0 else -1
        stimulus[time >= start] += sign * size
        output += sign * size * second_order(time - start, zeta, 3e6)
    return time, stimulus, output


def want(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


@pytest.mark.parametrize("zetas", [(0.5, 0.3, 0.7), (0.7, 0.3, 0.5)])
def test_known_overshoot_both_polarities(zetas):
    found = overshoot_pct(*record(zetas))
    assert [size > 0 for _, size, _ in found] == [True, False, True]
    assert [overshoot for _, _, overshoot in found] == pytest.approx([want(zeta) for zeta in zetas], abs=0.3)


def test_output_against_the_step_is_refused():
    time, stimulus, output = record((0.5, 0.5, 0.5))
    with pytest.raises(MeasureError, match="against"):
        overshoot_pct(time, stimulus, 2 * 0.6 - output)


def test_oscillating_output_reads_as_large_overshoot():
    time, stimulus, output = record((0.5, 0.5, 0.5))
    ringing = 0.03 * np.sin(2 * np.pi * 4e6 * time) * ((time >= 2e-6) & (time < 4.5e-6))
    found = overshoot_pct(time, stimulus, output + ringing)
    overshoots = [overshoot for _, _, overshoot in found]
    assert overshoots[0] == pytest.approx(316, abs=16)
    assert overshoots[1:] == pytest.approx([want(0.5)] * 2, abs=0.3)


def test_large_moves_are_not_small_steps():
    time, stimulus, output = record((0.5, 0.5, 0.5), size=0.2)
    with pytest.raises(MeasureError, match="no step"):
        overshoot_pct(time, stimulus, output)


def test_file(tmp_path, capsys):
    time, stimulus, output = record((0.5, 0.5, 0.5))
    np.savetxt(tmp_path / "step.txt", np.column_stack([time, stimulus, time, output]))
    main([str(tmp_path / "step.txt")])
    printed = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("overshoot_pct")]
    assert printed == pytest.approx([want(0.5)] * 3, abs=0.3)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "absent.txt")])
    with pytest.raises(MeasureError, match="not a table"):
        main(["tests/cases/garbled_loop.txt"])
