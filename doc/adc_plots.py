"""Curves for driving a SAR ADC"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.data import MeasureError, command_line, read_wrdata
from measure.outnoise import LIMITS, power_segments, quantisation_uv
from measure.psrr import cases
from measure.settle import step_errors
from measure.track import windows

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plots

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LEVEL_COLOURS = ("tab:blue", "tab:orange", "tab:purple")
BAND = 73e-6

plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 7, "savefig.dpi": 100})


def data(runs, corner, bench, vectors):
    path = runs / corner / "spec" / bench / corner / f"{bench}.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run `make adc-driver` to make it")
    return read_wrdata(path, vectors)


def save(figure, output):
    plots.save(figure, output, "adc_plots", "adc-driver")


def plot_track(runs, output):
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.6), sharey=True)
    for corner in CORNERS:
        time, (_, out, capacitor, clock) = data(runs, corner, "track", 4)
        for axes, (start, stop) in zip(panels, windows(time, clock)):

            # plot the larger of the two errors against each one's final value
            last = int(np.searchsorted(time, time[stop] - 100e-9))
            error = np.maximum(np.abs(out[start:stop] - out[last:stop].mean()), np.abs(capacitor[start:stop] - capacitor[last:stop].mean()))
            axes.semilogy((time[start:stop] - time[start]) * 1e9, np.maximum(error, 1e-9) * 1e3, color=COLOURS[corner], label=corner)
            axes.set_title(f"in at {'0.1 V' if out[stop - 1] < 0.6 else 'VDD - 0.1 V'}, capacitor from {'VDD - 0.1 V' if out[stop - 1] < 0.6 else '0.1 V'}")
    for axes in panels:
        axes.axhline(BAND * 1e3, color="black", linewidth=0.8, linestyle="--")
        axes.set_xlim(0, 600)
        axes.set_ylim(1e-4, 300)
        axes.set_xlabel("Time after the switch closes (ns)")
        axes.legend(loc="upper right")
    panels[0].set_ylabel("Larger of |out| and |capacitor| error (mV)")
    figure.suptitle("2 pF sampling capacitor on out: error against its final value, 73 uV dashed", fontsize=10)
    save(figure, output)


def plot_settling(runs, output):
    figure, (small, full) = plt.subplots(1, 2, figsize=(7, 3.6), sharey=True)
    time, (stimulus, signal) = data(runs, "tt", "settle", 2)
    levels = []
    for halfway, level, size, error, _ in step_errors(time, stimulus, signal):
        if abs(size) > 0.1:
            continue
        if level not in levels:
            levels.append(level)
        since = (time[halfway:halfway + error.size] - time[halfway]) * 1e9
        small.semilogy(since, np.maximum(np.abs(error / size), 1e-8) * 100, color=LEVEL_COLOURS[levels.index(level)],
                       linestyle="-" if size > 0 else "--", label=f"{'up' if size > 0 else 'down'} from {level if size > 0 else level - size:.2f} V")
    for corner in CORNERS:
        time, (stimulus, signal) = data(runs, corner, "settle", 2)
        for halfway, level, size, error, _ in step_errors(time, stimulus, signal):
            if abs(size) > 0.1:
                since = (time[halfway:halfway + error.size] - time[halfway]) * 1e9
                full.semilogy(since, np.maximum(np.abs(error / size), 1e-8) * 100, color=COLOURS[corner],
                              linestyle="-" if size > 0 else "--", label=f"{corner} {'up' if size > 0 else 'down'}")
    for axes, title, right in ((small, "10 mV steps at tt", 500), (full, "0.1 V to VDD - 0.1 V and back", 1500)):
        for fraction in (0.1, 0.01):
            axes.axhline(fraction, color="black", linewidth=0.8, linestyle=":")
        axes.set_xlim(0, right)
        axes.set_ylim(1e-4, 200)
        axes.set_title(title)
        axes.set_xlabel("Time after the input edge (ns)")
        axes.legend(loc="upper right", ncol=2 if axes is small else 1)
    small.set_ylabel("|out - final| as % of the step")
    figure.suptitle("Settling error, 0.1 % and 0.01 % dotted", fontsize=10)
    save(figure, output)


def plot_psrr(runs, output):
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.6), sharey=True)
    for corner in CORNERS:
        frequency, vectors = data(runs, corner, "psrr", 4)
        found = cases(frequency, *vectors)
        for axes, rail in zip(panels, ("vdd", "vss")):
            for index, ((name, level), (hertz, response)) in enumerate((key, value) for key, value in found.items() if key[0] == rail):
                if corner != "tt" and index != 1:
                    continue
                colour = LEVEL_COLOURS[index] if corner == "tt" else COLOURS[corner]
                label = f"tt, input {level:.2f} V" if corner == "tt" else f"{corner}, input {level:.2f} V"
                axes.semilogx(hertz, -20 * np.log10(np.abs(response)), color=colour, linestyle="-" if corner == "tt" else "--", label=label)
            axes.set_title(f"AC on {rail}")
    for axes in panels:
        axes.set_xlabel("Frequency (Hz)")
        axes.set_xlim(10, 100e6)
        axes.legend(loc="lower left")
    panels[0].set_ylabel("Rejection, -20 log |out / supply| (dB)")
    figure.suptitle("Supply rejection of the follower", fontsize=10)
    save(figure, output)


def plot_noise(runs, output):
    figure, (density_axes, total_axes) = plt.subplots(1, 2, figsize=(7, 3.6))
    frequency, (density, _, level) = data(runs, "tt", "noise_out", 3)
    for index, value in enumerate(dict.fromkeys(level)):
        chosen = level == value
        hertz = frequency[chosen]
        density_axes.loglog(hertz, density[chosen] * 1e9, color=LEVEL_COLOURS[index], label=f"tt, input {value:.2f} V")
        total_axes.semilogx(hertz[1:], np.sqrt(np.cumsum(power_segments(hertz, density[chosen]))) * 1e6, color=LEVEL_COLOURS[index], label=f"tt, input {value:.2f} V")
    for corner in CORNERS[1:]:
        frequency, (density, _, level) = data(runs, corner, "noise_out", 3)
        middle = list(dict.fromkeys(level))[1]
        chosen = level == middle
        total_axes.semilogx(frequency[chosen][1:], np.sqrt(np.cumsum(power_segments(frequency[chosen], density[chosen]))) * 1e6,
                            color=COLOURS[corner], linestyle="--", label=f"{corner}, input {middle:.2f} V")
    for bits, style in ((10, "-."), (12, ":")):
        total_axes.axhline(quantisation_uv(bits), color="black", linewidth=0.8, linestyle=style, label=f"{bits}-bit LSB/sqrt(12), 1.2 V")
    for limit in LIMITS:
        total_axes.axvline(limit, color="gray", linewidth=0.5)
    density_axes.set_xlabel("Frequency (Hz)")
    density_axes.set_ylabel("Output noise (nV/rtHz)")
    density_axes.set_title("Output noise density")
    density_axes.legend(loc="lower left")
    total_axes.set_xlabel("Upper limit of integration (Hz)")
    total_axes.set_ylabel("Output noise from 1 Hz (uV rms)")
    total_axes.set_title("Integrated output noise")
    total_axes.legend(loc="upper left")
    save(figure, output)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the SAR-driving curves from make adc-driver's run folders.")
    parser.add_argument("runs", type=Path, help="folder of CORNER/spec/BENCH/CORNER run folders (build/adc-driver)")
    parser.add_argument("output", type=Path, nargs="?", default=Path(__file__).resolve().parent, help="folder for the PNG files")
    args = parser.parse_args(argv)
    if not args.runs.is_dir():
        raise MeasureError(f"{args.runs}: no such folder of runs; run `make adc-driver` to make it")

    # draw each figure from its own bench
    for name, plot in (("adc_track", plot_track), ("adc_settling", plot_settling), ("adc_psrr", plot_psrr), ("adc_noise", plot_noise)):
        print(f"adc_plots: drawing {name}.png")
        plot(args.runs, args.output / f"{name}.png")


if __name__ == "__main__":
    command_line(main, "adc_plots", package="")
