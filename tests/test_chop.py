import numpy as np
import pytest

from measure.chop import chop_edges, level_figures, main, window_mean
from measure.data import MeasureError

PERIOD = 10e-6
DELAY = 0.5e-6
LENGTH = DELAY + 7 * PERIOD + 2e-6
SYSTEMATIC = 150e-6
OFFSET = 1e-3


def grid():
    """A coarse time grid with fine stretches after every chop edge, so the steps are unequal."""
    coarse = np.arange(0, LENGTH, 10e-9)
    fine = [np.arange(edge - 2e-9, edge + 1e-6, 0.5e-9) for edge in edge_times()]
    return np.union1d(coarse, np.concatenate(fine))


def edge_times():
    return DELAY + 0.5e-9 + PERIOD / 2 * np.arange(int((LENGTH - DELAY) / (PERIOD / 2)) + 1)


def triangle(time, start, width):
    """1 at start + width / 2, falling to 0 at start and at start + width."""
    return np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None)


def record(tau=(100e-9, 50e-9), bumps=None, charge=(0.0, 0.0), current=2e-9):
    """Columns of a chopped follower: chop, in, out, nd1, nd2, pd1, pd2, iin.

    The offset changes sign at every edge and settles with tau[0] after rising edges and tau[1]
    after falling ones. bumps maps a fold net to its (rising, falling) excursion beyond its levels.
    """
    time = grid()
    corners_time, corners_level = [0.0], [0.0]
    out = np.full_like(time, 0.6 + SYSTEMATIC - OFFSET)
    iin = np.full_like(time, current)
    levels = {"nd1": (1.05, 1.06), "nd2": (1.055, 1.045), "pd1": (0.18, 0.17), "pd2": (0.175, 0.185)}
    nets = {net: np.full_like(time, low) for net, (low, _) in levels.items()}
    bumps = bumps or {}
    for index, edge in enumerate(edge_times()):
        rising = index % 2 == 0
        after = time >= edge
        corners_time += [edge - 0.5e-9, edge + 0.5e-9]
        corners_level += [0.0, 1.2] if rising else [1.2, 0.0]
        settling = tau[0] if rising else tau[1]
        since = np.maximum(time - edge, 0)
        # the level flips at the edge and the loop settles the output back to it
        level = 0.6 + SYSTEMATIC + OFFSET * (1 if rising else -1)
        out = np.where(after, level - 2 * OFFSET * (1 if rising else -1) * np.exp(-since / settling), out)
        for net, (low, high) in levels.items():
            base = high if rising else low
            nets[net] = np.where(after, base, nets[net])
            size = bumps.get(net, (0.0, 0.0))[0 if rising else 1]
            if size:
                # reach size beyond the farther of the two levels
                if net.startswith("nd"):
                    nets[net] = nets[net] + (max(low, high) - base + size) * triangle(time, edge, 20e-9)
                else:
                    nets[net] = nets[net] - (base - min(low, high) + size) * triangle(time, edge, 20e-9)
        iin = iin + charge[0 if rising else 1] / 10e-9 * triangle(time, edge, 20e-9)
    chop = np.interp(time, corners_time, corners_level)
    inp = np.full_like(time, 0.6)
    return time, [chop, inp, out, nets["nd1"], nets["nd2"], nets["pd1"], nets["pd2"], iin]


def write(path, time, columns):
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_edges_and_directions():
    time, columns = record()
    edges, rising = chop_edges(time, columns[0])
    assert edges[:3] * 1e6 == pytest.approx([0.5005, 5.5005, 10.5005], abs=1e-4)
    assert list(rising[:4]) == [True, False, True, False]


def test_window_mean_of_a_ramp_on_an_unequal_grid():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    assert window_mean(time, time * 2, 0.5, 3.5) == pytest.approx(4.0)


def test_known_residual_from_unequal_settling(tmp_path):
    time, columns = record(tau=(100e-9, 50e-9))
    write(tmp_path / "level.txt", time, columns)
    figures = level_figures(tmp_path / "level.txt", held=(SYSTEMATIC - OFFSET, SYSTEMATIC + OFFSET))
    # each rising edge leaves -2 Vos tau_r behind and each falling one +2 Vos tau_f, per period
    want = -2 * OFFSET * (100e-9 - 50e-9) / PERIOD
    assert figures["residual"] == pytest.approx(want, rel=0.02)
    assert figures["mean"] == pytest.approx(SYSTEMATIC + want, rel=0.01)


@pytest.mark.parametrize("tau", [(100e-9, 50e-9), (50e-9, 100e-9)])
def test_settling_in_both_orders(tmp_path, tau):
    time, columns = record(tau=tau)
    write(tmp_path / "level.txt", time, columns)
    figures = level_figures(tmp_path / "level.txt", held=(0.0, 0.0))
    slow = max(tau)
    assert figures["settle"] == pytest.approx(slow * np.log(2 * OFFSET / 73e-6), rel=0.01)
    assert figures["settle_rising"] == pytest.approx(tau[0] * np.log(2 * OFFSET / 73e-6), rel=0.01)
    assert figures["settle_falling"] == pytest.approx(tau[1] * np.log(2 * OFFSET / 73e-6), rel=0.01)


@pytest.mark.parametrize("bumps, want", [
    ({"nd1": (0.02, 0.0), "pd2": (0.0, 0.05)}, 0.05),
    ({"nd1": (0.0, 0.05), "pd2": (0.02, 0.0)}, 0.05),
    ({"nd2": (0.03, 0.01), "pd1": (0.01, 0.0)}, 0.03),
])
def test_fold_swing_beyond_both_levels(tmp_path, bumps, want):
    time, columns = record(bumps=bumps)
    write(tmp_path / "level.txt", time, columns)
    assert level_figures(tmp_path / "level.txt")["fold_swing"] == pytest.approx(want, rel=0.02)


def test_level_steps_alone_are_no_swing(tmp_path):
    time, columns = record()
    write(tmp_path / "level.txt", time, columns)
    # only the 0.5 ns sample step at each level change reaches the held means
    assert abs(level_figures(tmp_path / "level.txt")["fold_swing"]) < 2e-5


def test_mean_input_current_counts_edge_charge(tmp_path):
    time, columns = record(charge=(5e-15, 15e-15), current=1e-9)
    write(tmp_path / "level.txt", time, columns)
    want = 1e-9 + (5e-15 + 15e-15) / PERIOD
    assert level_figures(tmp_path / "level.txt")["iin"] == pytest.approx(want, rel=0.01)


def test_command_prints_every_figure(tmp_path, capsys):
    time, columns = record()
    write(tmp_path / "level.txt", time, columns)
    (tmp_path / "level.held").write_text(f"{SYSTEMATIC - OFFSET:.9g} {SYSTEMATIC + OFFSET:.9g}\n")
    main([str(tmp_path / "level")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["residual_uv"]) == pytest.approx(10.0, rel=0.02)
    assert float(printed["iin_na"]) == pytest.approx(2.0, rel=0.01)
    assert float(printed["held_b_uv"]) == pytest.approx(1150.0)


def test_missing_held_file_fails(tmp_path):
    time, columns = record()
    write(tmp_path / "level.txt", time, columns)
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "level")])


def test_garbled_held_file_fails(tmp_path):
    (tmp_path / "level.held").write_text("held 1e-4\n")
    with pytest.raises(MeasureError, match="not two numbers"):
        main([str(tmp_path / "level")])


def test_wrong_columns_fail(tmp_path):
    time, columns = record()
    write(tmp_path / "level.txt", time, columns[:5])
    with pytest.raises(MeasureError, match="columns"):
        level_figures(tmp_path / "level.txt")


def test_still_clock_fails(tmp_path):
    time, columns = record()
    columns[0] = np.zeros_like(time)
    write(tmp_path / "level.txt", time, columns)
    with pytest.raises(MeasureError, match="clock running"):
        level_figures(tmp_path / "level.txt")


def test_short_run_fails(tmp_path):
    time, columns = record()
    keep = time < DELAY + 0.8 * PERIOD
    write(tmp_path / "level.txt", time[keep], [column[keep] for column in columns])
    with pytest.raises(MeasureError, match="too few"):
        level_figures(tmp_path / "level.txt")
