import numpy as np
import pytest

from measure.data import MeasureError
from measure.wake import enable_rise, main, wake_time

VREF = 0.0906
SUPPLY = 1.2
TIME = np.linspace(0, 40e-6, 40001)


def run(rise_at=10e-6, edge=1e-9, out_at=12e-6, reference_at=11e-6, reference=VREF, su_off_at=11.5e-6, su_after=0.2e-3, out_error=0.2e-3, level=0.3):
    supply = np.full_like(TIME, SUPPLY)
    enable = np.clip((TIME - rise_at) / edge, 0, 1) * SUPPLY
    source = np.full_like(TIME, level)
    output = np.where(TIME < out_at, 0.6, level + out_error)
    vref = np.where(TIME < reference_at, 0.0, reference)
    startup = np.where((TIME > rise_at) & (TIME < su_off_at), 0.9, su_after)
    return TIME, supply, enable, output, source, vref, startup


def test_good_wake_after_a_step():
    seconds, running = wake_time(*run(), VREF)
    assert running
    assert seconds == pytest.approx(2e-6, abs=0.01e-6)


def test_ramp_counts_from_half_supply():
    # en crosses 0.6 V halfway along a 10 us ramp, at 15 us
    seconds, running = wake_time(*run(rise_at=10e-6, edge=10e-6, out_at=17e-6, reference_at=16e-6, su_off_at=16e-6), VREF)
    assert running
    assert seconds == pytest.approx(2e-6, abs=0.01e-6)


def test_last_rise_counts():
    time, supply, enable, output, source, vref, startup = run()
    enable = enable.copy()
    enable[TIME < 5e-6] = SUPPLY
    enable[(TIME >= 5e-6) & (TIME < 10e-6)] = 0
    assert enable_rise(time, supply, enable) == pytest.approx(10e-6, abs=2e-9)
    seconds, running = wake_time(time, supply, enable, output, source, vref, startup, VREF)
    assert running and seconds == pytest.approx(2e-6, abs=0.01e-6)


def test_en_falling_only_fails():
    time, supply, enable, *_ = run()
    with pytest.raises(MeasureError, match="under VDD/2"):
        enable_rise(time, supply, SUPPLY - enable)


def test_en_never_low_fails():
    time, supply, enable, *_ = run()
    with pytest.raises(MeasureError, match="never rises"):
        enable_rise(time, supply, np.full_like(enable, SUPPLY))


def test_reference_half_on_is_not_running():
    seconds, running = wake_time(*run(reference=0.5 * VREF), VREF)
    assert not running and seconds == pytest.approx(30e-6, abs=0.01e-6)


def test_reference_three_percent_high_is_not_running():
    seconds, running = wake_time(*run(reference=1.03 * VREF), VREF)
    assert not running


def test_startup_branch_left_on_is_not_running():
    seconds, running = wake_time(*run(su_after=0.2), VREF)
    assert not running


def test_out_two_millivolts_off_is_not_running():
    # inside the start-up bench's 5 mV band, outside the wake's 1 mV
    assert not wake_time(*run(out_error=2e-3), VREF)[1]
    assert not wake_time(*run(out_error=-2e-3), VREF)[1]
    assert wake_time(*run(out_error=-0.8e-3), VREF)[1]


def test_late_glitch_sets_the_time():
    time, supply, enable, output, source, vref, startup = run()
    output = output.copy()
    output[(TIME > 25e-6) & (TIME < 26e-6)] += 0.01
    seconds, running = wake_time(time, supply, enable, output, source, vref, startup, VREF)
    assert running
    assert seconds == pytest.approx(16e-6, abs=0.01e-6)


def write_case(path, vectors):
    time = vectors[0]
    np.savetxt(path, np.column_stack([column for vector in vectors[1:] for column in (time, vector)]))


def test_cases_from_files(tmp_path, capsys):
    (tmp_path / "running.txt").write_text(f"vref = {VREF}\n")
    write_case(tmp_path / "fast.txt", run())
    write_case(tmp_path / "slow.txt", run(out_at=19e-6))
    main([str(tmp_path / "running.txt"), str(tmp_path / "fast.txt"), str(tmp_path / "slow.txt")])
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    wakes = [float(value) for name, value in printed if name == "wake_us"]
    assert wakes == pytest.approx([2, 9], abs=0.01)


def test_missing_or_garbled_inputs_fail(tmp_path):
    (tmp_path / "running.txt").write_text(f"vref = {VREF}\n")
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "running.txt"), str(tmp_path / "absent.txt")])
    with pytest.raises(MeasureError, match="expected vref"):
        main(["tests/cases/running_vref_and_iref.txt", str(tmp_path / "absent.txt")])
    with pytest.raises(MeasureError, match="columns"):
        main([str(tmp_path / "running.txt"), "tests/cases/short_columns.txt"])
    (tmp_path / "garbled.txt").write_text("0 1.2 0 0\nabc\n")
    with pytest.raises(MeasureError, match="not a table"):
        main([str(tmp_path / "running.txt"), str(tmp_path / "garbled.txt")])
