import numpy as np
import pytest

from measure.data import MeasureError
from measure.track import main, track_times

DT = 0.5e-9
BAND = 73e-6


def record(taus, kick=0.16, levels=(0.1, 1.1)):
    """Two samples, 3 us each: out and the capacitor jump by `kick` towards the reset level, then decay with tau."""
    time = np.arange(0, 16e-6, DT)
    clock = np.zeros_like(time)
    output = np.full_like(time, levels[0])
    capacitor = np.full_like(time, levels[1])
    for (start, level, reset), tau in zip(((2e-6, levels[0], levels[1]), (9e-6, levels[1], levels[0])), taus):
        window = (time >= start) & (time < start + 3e-6)
        clock[window] = 1.2
        since = time[window] - start
        sign = np.sign(reset - level)
        output[window] = level + sign * kick * np.exp(-since / tau)
        capacitor[window] = level + sign * kick * 1.05 * np.exp(-since / tau)
        if start > 5e-6:
            output[time >= start + 3e-6] = level
            output[(time >= 6e-6) & (time < start)] = level
            capacitor[(time >= start + 3e-6)] = level
        else:
            capacitor[(time >= start + 3e-6) & (time < 6e-6)] = level
    capacitor[(time >= 6e-6) & (time < 9e-6)] = levels[0]
    return time, output, capacitor, clock


def want(tau, kick=0.16):
    """The capacitor starts 5% further out, so it sets the time."""
    return tau * np.log(kick * 1.05 / BAND)


@pytest.mark.parametrize("taus", [(20e-9, 35e-9), (35e-9, 20e-9)])
def test_known_track_times_in_both_orders(taus):
    results = track_times(*record(taus))
    assert [round(when * 1e6, 3) for when, _, _ in results] == [2.0, 9.0]
    assert [seconds for _, _, seconds in results] == pytest.approx([want(tau) for tau in taus], abs=1e-9)


@pytest.mark.parametrize("taus", [(20e-9, 35e-9), (35e-9, 20e-9)])
def test_file_names_each_end_and_the_worst(tmp_path, capsys, taus):
    time, output, capacitor, clock = record(taus)
    np.savetxt(tmp_path / "track.txt", np.column_stack([time, output, time, output, time, capacitor, time, clock]))
    main([str(tmp_path / "track.txt")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["track_low_ns"]) == pytest.approx(want(taus[0]) * 1e9, abs=1)
    assert float(printed["track_high_ns"]) == pytest.approx(want(taus[1]) * 1e9, abs=1)
    assert float(printed["track_ns"]) == pytest.approx(want(max(taus)) * 1e9, abs=1)


def test_unsettled_window_fails():
    with pytest.raises(MeasureError, match="does not stay within"):
        track_times(*record((20e-9, 2e-6)))


def test_clock_that_never_switches_or_never_opens():
    time, output, capacitor, clock = record((20e-9, 20e-9))
    with pytest.raises(MeasureError, match="never switches"):
        track_times(time, output, capacitor, np.zeros_like(clock))
    clock[time >= 9e-6] = 1.2
    with pytest.raises(MeasureError, match="never opens"):
        track_times(time, output, capacitor, clock)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "absent.txt")])
    with pytest.raises(MeasureError, match="not a table"):
        main(["tests/cases/garbled_track.txt"])
