import numpy as np
import pytest

from measure.data import MeasureError
from measure.outnoise import integrated_rms, main, quantisation_uv

FREQUENCY = np.logspace(0, 9, 181)


def one_pole(density, pole):
    return density / np.sqrt(1 + (FREQUENCY / pole) ** 2)


def test_white_noise():
    assert integrated_rms(FREQUENCY, np.full_like(FREQUENCY, 10e-9)) == pytest.approx(10e-9 * np.sqrt(1e9 - 1), rel=1e-6)


def test_one_pole_against_its_closed_form():
    pole = 10e6
    exact = 30e-9 * np.sqrt(pole * (np.arctan(1e9 / pole) - np.arctan(1 / pole)))
    assert integrated_rms(FREQUENCY, one_pole(30e-9, pole)) == pytest.approx(exact, rel=0.005)
    partial = 30e-9 * np.sqrt(pole * (np.arctan(1e7 / pole) - np.arctan(1 / pole)))
    assert integrated_rms(FREQUENCY, one_pole(30e-9, pole), 1e7) == pytest.approx(partial, rel=0.005)


def test_flicker_segment():
    density = 100e-9 / np.sqrt(FREQUENCY)
    assert integrated_rms(FREQUENCY, density) == pytest.approx(100e-9 * np.sqrt(np.log(1e9)), rel=1e-6)


def test_quantisation():
    assert quantisation_uv(10) == pytest.approx(338.3, abs=0.1)
    assert quantisation_uv(12) == pytest.approx(84.6, abs=0.1)


def write(path, densities):
    rows = []
    for level, density in densities:
        output = one_pole(density, 10e6)
        for frequency, value in zip(FREQUENCY, output):
            rows.append([frequency, value, frequency, value / 0.99, frequency, level])
    np.savetxt(path, rows)


@pytest.mark.parametrize("densities", [[(0.2, 20e-9), (0.6, 40e-9), (1.0, 30e-9)], [(1.0, 30e-9), (0.6, 40e-9), (0.2, 20e-9)]])
def test_file_reports_the_highest_in_both_orders(tmp_path, capsys, densities):
    write(tmp_path / "noise_out.txt", densities)
    main([str(tmp_path / "noise_out.txt"), "27"])
    printed = capsys.readouterr().out
    highest = float(dict(line.split(" = ") for line in printed.splitlines() if " = " in line)["out_noise_max_uv"])
    assert highest == pytest.approx(40e-9 * np.sqrt(10e6 * np.pi / 2) * 1e6, rel=0.01)
    assert "12 bits 84.6 uV rms" in printed


def test_bad_inputs(tmp_path):
    with pytest.raises(MeasureError, match="zero or negative"):
        integrated_rms(FREQUENCY, np.zeros_like(FREQUENCY))
    write(tmp_path / "noise_out.txt", [(0.6, 40e-9)])
    with pytest.raises(MeasureError, match="temperature"):
        main([str(tmp_path / "noise_out.txt"), "warm"])
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "absent.txt"), "27"])
    with pytest.raises(MeasureError, match="not a table"):
        main(["tests/cases/garbled_noise.txt", "27"])
