import numpy as np
import pytest

from measure.data import MeasureError
from measure.startup import main, read_running, start_time

VREF, IREF = 0.0906, 2.2e-6
TIME = np.linspace(0, 60e-6, 6001)


def run(out_settles_at=2e-6, ramp=1e-6, reference_at=1.5e-6, reference=VREF, startup_after=1e-9, su_after=1e-3, level=0.3):
    supply = np.minimum(TIME / ramp, 1) * 1.2
    source = np.full_like(TIME, level)
    output = np.where(TIME < out_settles_at, 0.0, level + 1e-4)
    vref = np.where(TIME < reference_at, 0.0, reference)
    su = np.where(TIME < reference_at, 0.9, su_after)
    branch = np.where(TIME < reference_at, 1e-6, startup_after)
    return TIME, supply, output, source, vref, su, branch


def test_good_start_from_a_ramp():
    seconds, running = start_time(*run(), VREF, IREF)
    assert running
    assert seconds == pytest.approx(2e-6 - 0.9e-6, abs=0.02e-6)


def test_start_before_ninety_percent_is_clamped():
    seconds, running = start_time(*run(out_settles_at=0.5e-6, reference_at=0.4e-6), VREF, IREF)
    assert running and seconds == 0


def test_forced_state_counts_from_release():
    seconds, running = start_time(*run(out_settles_at=3e-6, ramp=1e-12), VREF, IREF, released=0.0)
    assert running
    assert seconds == pytest.approx(3e-6, abs=0.02e-6)


def test_dead_reference_with_the_load_dragging_out_through_the_band():
    # out starts at 0 and is pulled towards VDD/2 by the load alone, crossing the 0.3 V band on the way
    output = 0.6 * (1 - np.exp(-TIME / 0.2e-6))
    time, supply, _, source, _, su, branch = run()
    seconds, running = start_time(time, supply, output, source, np.zeros_like(TIME), su, np.zeros_like(TIME), VREF, IREF)
    assert not running
    assert seconds * 1e6 > 20


def test_reference_at_a_wrong_value_is_not_running():
    seconds, running = start_time(*run(reference=1.3 * VREF), VREF, IREF)
    assert not running and seconds * 1e6 > 20


def test_startup_branch_left_on_is_not_running():
    seconds, running = start_time(*run(startup_after=0.5e-6), VREF, IREF)
    assert not running and seconds * 1e6 > 20


def test_startup_gate_held_high_is_not_running():
    seconds, running = start_time(*run(su_after=0.2), VREF, IREF)
    assert not running and seconds * 1e6 > 20


def test_startup_limits_at_fifty_millivolts_and_one_percent():
    assert start_time(*run(su_after=0.04, startup_after=0.8e-2 * IREF), VREF, IREF)[1]
    assert not start_time(*run(su_after=0.06), VREF, IREF)[1]
    assert not start_time(*run(startup_after=1.2e-2 * IREF), VREF, IREF)[1]
    assert not start_time(*run(startup_after=-1.2e-2 * IREF), VREF, IREF)[1]


def test_late_glitch_sets_the_time():
    time, supply, output, source, vref, su, branch = run()
    output = output.copy()
    output[(TIME > 30e-6) & (TIME < 31e-6)] += 0.02
    seconds, running = start_time(time, supply, output, source, vref, su, branch, VREF, IREF)
    assert running
    assert seconds == pytest.approx(31e-6 - 0.9e-6, abs=0.02e-6)


def test_running_file_must_hold_both(tmp_path):
    with pytest.raises(MeasureError, match="expected vref and iref"):
        read_running("tests/cases/running_missing_iref.txt", ("vref", "iref"))
    with pytest.raises(MeasureError, match="No such file"):
        read_running(str(tmp_path / "absent.txt"), ("vref", "iref"))
    (tmp_path / "bad.txt").write_text("vref = 0.09\niref = two\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_running(str(tmp_path / "bad.txt"), ("vref", "iref"))


def test_cases_from_files(tmp_path, capsys):
    (tmp_path / "running.txt").write_text(f"vref = {VREF}\niref = {IREF}\n")
    time, supply, output, source, vref, su, branch = run(out_settles_at=3e-6, ramp=1e-12)
    np.savetxt(tmp_path / "forced.txt", np.column_stack([v for vector in (supply, output, source, vref, su, branch) for v in (time, vector)]))
    main([str(tmp_path / "running.txt"), f"{tmp_path / 'forced.txt'}:0"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["t_start_us"]) == pytest.approx(3, abs=0.02)
