"""Fit of the buffer model from the block benches."""

import argparse
import json
import math
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial
from scipy.optimize import least_squares

from measure.data import MeasureError, command_line
from measure.loopgain import margins

# the block benches' load on out
LOAD_RESISTANCE = 20e3
LOAD_CAPACITANCE = 10e-12

DEGREE = 8
SMOOTHING = 0.002
GRID_TOLERANCE = 1e-6
FIRST_STAGE_BAND = (1e4, 5e7)
FREQUENCY = np.logspace(0, 9, 451)

INPUTS = {
    "inpairs": ("block_inpairs.txt", ["vcm", "gm_n", "gm_p", "itail_n", "itail_p"]),
    "summing": ("block_summing.txt", ["vcm", "imbalance_n", "imbalance_p", "rout_gp", "rout_gn"]),
    "classab": ("block_classab.txt", ["vcm", "gm_out", "c_gate", "rout"]),
}
FIRST_STAGE = "block_classab_first.txt"
SCALARS = ("scalars.txt", ["supply", "cc", "rz", "out_low", "vdd_minus_out_high"])
CURVES = ("gain", "share", "mirror_pole", "fold_pole", "vos", "r1", "c1", "gm2", "r2")


class FitError(Exception):
    """The block results cannot give the model; the message names the file and the column."""


def numbers(path, number, line):
    """The finite numbers of one data line."""
    try:
        values = [float(field) for field in line.split()]
    except ValueError:
        raise FitError(f"{path}: line {number} is not numeric: {line.strip()}") from None
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{path}: line {number} holds a value that is not finite")
    return values


def read_table(path, columns, minimum=5):
    """Return {column: values} of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file; did the block bench run?")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path}: empty")
    names = lines[0].split()
    for name in columns:
        if name not in names:
            raise FitError(f"{path}: no column '{name}' (the header holds {' '.join(names)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FitError(f"{path}: line {number} holds {len(fields)} numbers under {len(names)} columns")
        rows.append(numbers(path, number, line))
    if len(rows) < minimum:
        raise FitError(f"{path}: {len(rows)} rows, at least {minimum} needed for the fit")
    table = np.array(rows)
    return {name: table[:, names.index(name)] for name in columns}


def read_first_stage(path):
    """Return {level: (frequency, transconductance)} from the first stage's response file."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file; did block_classab run?")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 6:
            raise FitError(f"{path}: line {number} holds {len(fields)} numbers, expected 6 (frequency, re, frequency, im, frequency, level)")
        rows.append(numbers(path, number, line))
    if not rows:
        raise FitError(f"{path}: empty")
    table = np.array(rows)
    if not (np.array_equal(table[:, 0], table[:, 2]) and np.array_equal(table[:, 0], table[:, 4])):
        raise FitError(f"{path}: the frequency columns differ")
    # split into sweeps where the frequency starts again; a level swept twice keeps its first sweep
    starts = [0] + [int(i) + 1 for i in np.nonzero(np.diff(table[:, 0]) <= 0)[0]] + [len(table)]
    response = {}
    for begin, end in zip(starts[:-1], starts[1:]):
        sweep = table[begin:end]
        level = sweep[0, 5]
        if np.any(sweep[:, 5] != level) or len(sweep) < 10:
            raise FitError(f"{path}: line {begin + 1} starts a sweep of {len(sweep)} points that is not one level of 10 or more")
        response.setdefault(level, (sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 3]))
    return response


def read_scalars(path, names):
    """Return {name: value} of 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise FitError(f"{path}: line {number} is not 'name = number': {line.strip()}") from None
    for name in names:
        if name not in values:
            raise FitError(f"{path}: no value '{name}'")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise FitError(f"{path}: '{name}' must be positive, reads {values[name]:g}")
    return values


def logistic(z):
    return 0.5 * (1 + np.tanh(0.5 * np.asarray(z, float)))


def softplus(z):
    z = np.asarray(z, float)
    return np.maximum(z, 0) + np.log1p(np.exp(-np.abs(z)))


def pair_curve(vcm, amplitude, centre, width, tilt, rising):
    """One pair's term: an amplitude, tilted in its on state, times a logistic turn-on."""
    sign = 1 if rising else -1
    return amplitude * np.exp(tilt * (vcm - centre)) * logistic(sign * (vcm - centre) / width)


def fit_pair(vcm, values, rising, source):
    """Fit amplitude, centre, width and tilt of one pair's curve."""
    scale = np.max(np.abs(values))
    if scale <= 0:
        raise FitError(f"{source}: the curve is zero everywhere, so the pair never turns on")
    if (values[-1] > values[0]) != rising:
        towards = "VDD" if rising else "0"
        raise FitError(f"{source}: the curve does not turn on towards {towards}; are the NMOS and PMOS columns swapped?")
    half = np.nonzero(values >= 0.5 * scale)[0]
    centre = vcm[half[0]] if rising else vcm[half[-1]]
    start = [math.log(scale), centre, math.log(0.05), 0.0]
    span = vcm[-1] - vcm[0]

    def residual(p):
        return (pair_curve(vcm, math.exp(p[0]), p[1], math.exp(p[2]), p[3], rising) - values) / scale

    bounds = ([math.log(scale) - 3, vcm[0] - span, math.log(2e-3), -5], [math.log(scale) + 3, vcm[-1] + span, math.log(0.5), 5])
    result = least_squares(residual, start, bounds=bounds, x_scale=[1, 0.05, 1, 1], max_nfev=2000)
    rms = math.sqrt(np.mean(result.fun**2))
    if not result.success or rms > 0.1:
        raise FitError(f"{source}: the logistic fit does not converge (rms {100 * rms:.1f}% of the peak)")
    return {"amplitude": math.exp(result.x[0]), "centre": result.x[1], "width": math.exp(result.x[2]), "tilt": result.x[3], "rms": rms}


def fit_doublet(frequency, response, start, source):
    """Fit the mirror share, mirror pole and fold pole of a normalised first-stage response."""
    band = (frequency >= FIRST_STAGE_BAND[0]) & (frequency <= FIRST_STAGE_BAND[1])
    if np.count_nonzero(band) < 6:
        raise FitError(f"{source}: fewer than 6 points between {FIRST_STAGE_BAND[0]:g} and {FIRST_STAGE_BAND[1]:g} Hz")
    s = 1j * frequency[band]
    target = response[band]

    def residual(p):
        share, mirror, fold = p
        error = ((1 - share) + share / (1 + s / 10**mirror)) / (1 + s / 10**fold) - target
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, bounds=([0, 5, 6], [1, 10, 11]), max_nfev=2000)
    rms = math.sqrt(np.mean(result.fun**2))
    if not result.success or rms > 0.05:
        raise FitError(f"{source}: the first stage's pole fit does not converge (rms {rms:.3f})")
    return result.x


def span(v, low, high):
    """Level mapped to [-1, 1] over the fitted range, held softly just outside it, as in the model."""
    width = SMOOTHING / (0.5 * (high - low))
    x = (2 * np.asarray(v, float) - low - high) / (high - low)
    return -1.02 + width * softplus((x + 1.02) / width) - width * softplus((x - 1.02) / width)


def fit_poly(x, values, source):
    coefficients = polynomial.polyfit(x, values, DEGREE)
    if not np.all(np.isfinite(coefficients)):
        raise FitError(f"{source}: the polynomial fit does not converge")
    return coefficients


def evaluate(parameters, vcm, level):
    """The model's small-signal values at one common mode and output level, as the Verilog-A reads them."""
    low, high = parameters["level_low"], parameters["level_high"]
    x_cm, x_level = span(vcm, low, high), span(level, low, high)

    def curve(name, x):
        return polynomial.polyval(x, [parameters[f"{name}_c{k}"] for k in range(DEGREE + 1)])

    def pair(prefix, rising):
        return pair_curve(vcm, parameters[f"{prefix}_amplitude"], parameters[f"{prefix}_centre"], parameters[f"{prefix}_width"], parameters[f"{prefix}_tilt"], rising)

    return {
        "gm": curve("gain", x_cm) * (pair("gm_n", True) + pair("gm_p", False)),
        "share": curve("share", x_cm),
        "mirror_pole": np.exp(curve("mirror_pole", x_cm)),
        "fold_pole": np.exp(curve("fold_pole", x_cm)),
        "g1": np.exp(-curve("r1", x_cm)),
        "c1": np.exp(curve("c1", x_level)),
        "gm2": np.exp(curve("gm2", x_level)),
        "g2": np.exp(-curve("r2", x_level)),
        "cc": parameters["cc"],
        "rz": parameters["rz"],
    }


def loop_gain(values, frequency):
    """Follower loop gain of the model, broken at inn, with the benches' load: -v(out)/v(inn)."""
    gains = []
    for f in frequency:
        s = 2j * np.pi * f
        first = values["gm"] * ((1 - values["share"]) + values["share"] / (1 + 1j * f / values["mirror_pole"])) / (1 + 1j * f / values["fold_pole"])
        miller = 1 / (1 / (s * values["cc"]) + values["rz"])
        admittance = np.array([
            [values["g1"] + s * values["c1"] + miller, -miller],
            [values["gm2"] - miller, values["g2"] + 1 / LOAD_RESISTANCE + s * LOAD_CAPACITANCE + miller],
        ])
        # vid = -v(inn), and the first stage's current leaves n1
        _, out = np.linalg.solve(admittance, np.array([first, 0]))
        gains.append(-out)
    return np.array(gains)


def dominant_pole(values):
    """Frequency where the loop gain has fallen 3 dB from its low-frequency value."""
    gains = np.abs(loop_gain(values, FREQUENCY))
    below = np.nonzero(gains < gains[0] / math.sqrt(2))[0]
    if below.size == 0:
        raise FitError("the model's loop gain never falls 3 dB")
    upper = below[0]
    lower = upper - 1
    target = math.log(gains[0] / math.sqrt(2))
    share = (math.log(gains[lower]) - target) / (math.log(gains[lower]) - math.log(gains[upper]))
    return FREQUENCY[lower] * (FREQUENCY[upper] / FREQUENCY[lower]) ** share


def fit(folder):
    """Fit every parameter from the block results in folder; return (parameters, prediction)."""
    folder = Path(folder)
    tables = {block: read_table(folder / name, columns) for block, (name, columns) in INPUTS.items()}
    scalars = read_scalars(folder / SCALARS[0], SCALARS[1])
    first_stage = read_first_stage(folder / FIRST_STAGE)

    # check that every block swept the same grid
    vcm = tables["inpairs"]["vcm"]
    if np.any(np.diff(vcm) <= 0):
        raise FitError(f"{folder / INPUTS['inpairs'][0]}: column 'vcm' does not rise")
    for block in ("summing", "classab"):
        other = tables[block]["vcm"]
        if other.size != vcm.size or np.max(np.abs(other - vcm)) > GRID_TOLERANCE:
            raise FitError(f"{folder / INPUTS[block][0]}: column 'vcm' is not the grid of {INPUTS['inpairs'][0]}")
    levels = list(first_stage)
    for value in vcm:
        if min(abs(level - value) for level in levels) > GRID_TOLERANCE:
            raise FitError(f"{folder / FIRST_STAGE}: no response at level {value:g} V")
    low, high = float(vcm[0]), float(vcm[-1])
    x = span(vcm, low, high)
    middle = 0.5 * scalars["supply"]
    parameters = {"level_low": low, "level_high": high}
    residuals = {}

    # fit each pair's transconductance and tail current
    pairs = tables["inpairs"]
    source = folder / INPUTS["inpairs"][0]
    for prefix, column, rising in (("gm_n", "gm_n", True), ("gm_p", "gm_p", False), ("is_n", "itail_n", True), ("is_p", "itail_p", False)):
        result = fit_pair(vcm, pairs[column], rising, f"{source}, column '{column}'")
        for key in ("amplitude", "centre", "width", "tilt"):
            parameters[f"{prefix}_{key}"] = result[key]
        residuals[column] = result["rms"]
    pair_sum = pair_curve(vcm, parameters["gm_n_amplitude"], parameters["gm_n_centre"], parameters["gm_n_width"], parameters["gm_n_tilt"], True)
    pair_sum = pair_sum + pair_curve(vcm, parameters["gm_p_amplitude"], parameters["gm_p_centre"], parameters["gm_p_width"], parameters["gm_p_tilt"], False)

    # scale the pairs to the first stage's short-circuit transconductance, and fit its poles
    source = folder / FIRST_STAGE
    short_circuit = np.zeros_like(vcm)
    doublets = []
    start = [0.5, 7.0, 8.0]
    for index, value in enumerate(vcm):
        level = min(levels, key=lambda level: abs(level - value))
        frequency, response = first_stage[level]
        if frequency[0] > 100 or response[0].real <= 0:
            raise FitError(f"{source}: level {value:g} V does not start at a low frequency with a positive transconductance")
        short_circuit[index] = response[0].real
        start = fit_doublet(frequency, response / response[0], start, f"{source}, level {value:g} V")
        doublets.append(start)
    doublets = np.array(doublets)
    curves = {
        "gain": short_circuit / pair_sum,
        "share": doublets[:, 0],
        "mirror_pole": doublets[:, 1] * math.log(10),
        "fold_pole": doublets[:, 2] * math.log(10),
    }

    # take the first-stage resistance from summing and the output stage from classab
    summing, classab = tables["summing"], tables["classab"]
    for block, column in (("summing", "rout_gp"), ("summing", "rout_gn"), ("classab", "gm_out"), ("classab", "c_gate"), ("classab", "rout")):
        if np.any(tables[block][column] <= 0):
            raise FitError(f"{folder / INPUTS[block][0]}: column '{column}' must be positive")
    curves["r1"] = np.log(summing["rout_gp"] * summing["rout_gn"] / (summing["rout_gp"] + summing["rout_gn"]))
    curves["c1"] = np.log(classab["c_gate"])
    curves["gm2"] = np.log(classab["gm_out"])
    curves["r2"] = np.log(classab["rout"])
    for name in ("gain", "share", "mirror_pole", "fold_pole", "r1", "c1", "gm2", "r2"):
        for k, value in enumerate(fit_poly(x, curves[name], f"{name} against level")):
            parameters[f"{name}_c{k}"] = float(value)

    # take the Miller path from the netlist
    parameters["cc"] = scalars["cc"]
    parameters["rz"] = scalars["rz"]
    parameters["smoothing"] = SMOOTHING

    # hold the DC path at its VDD/2 values
    at_middle = evaluate(parameters, middle, middle)
    parameters["r1_dc"] = 1 / at_middle["g1"]
    parameters["gm2_dc"] = at_middle["gm2"]
    parameters["r2_dc"] = 1 / at_middle["g2"]

    # refer the pairs' imbalance to the input, less the model's own gain term at each level
    measured = (summing["imbalance_p"] - summing["imbalance_n"]) / (pairs["gm_n"] + pairs["gm_p"])
    gm_model = evaluate(parameters, vcm, vcm)["gm"]
    gain_term = (1 / parameters["r2_dc"] + 1 / LOAD_RESISTANCE) * (vcm - middle) / (parameters["r1_dc"] * parameters["gm2_dc"] * gm_model)
    curves["vos"] = measured - gain_term
    for k, value in enumerate(fit_poly(x, curves["vos"], "vos against level")):
        parameters[f"vos_c{k}"] = float(value)

    # take the output device's resistance at full drive from the swing into the load
    low_current = (middle - scalars["out_low"]) / LOAD_RESISTANCE
    high_current = (scalars["supply"] - scalars["vdd_minus_out_high"] - middle) / LOAD_RESISTANCE
    if low_current <= 0 or high_current <= 0:
        raise FitError(f"{folder / SCALARS[0]}: the swing does not reach past VDD/2 on both sides")
    parameters["ron_low"] = scalars["out_low"] / low_current
    parameters["ron_high"] = scalars["vdd_minus_out_high"] / high_current

    # report how closely each curve is followed
    for name in CURVES:
        fitted = polynomial.polyval(x, [parameters[f"{name}_c{k}"] for k in range(DEGREE + 1)])
        if name in ("mirror_pole", "fold_pole", "r1", "c1", "gm2", "r2"):
            residuals[name] = float(np.max(np.abs(np.exp(fitted - curves[name]) - 1)))
        else:
            residuals[name] = float(np.max(np.abs(fitted - curves[name])) / np.max(np.abs(curves[name])))

    # predict the follower's unity-gain frequency at both range ends and VDD/2
    prediction = {}
    for name, level in (("low", low), ("mid", middle), ("high", high)):
        values = evaluate(parameters, level, level)
        try:
            ugf, pm = margins(FREQUENCY, loop_gain(values, FREQUENCY))
        except MeasureError as error:
            raise FitError(f"the fitted model has no unity crossing at {level:g} V: {error}") from None
        prediction[name] = {"level_v": level, "ugf_hz": ugf, "pm_deg": pm}
    prediction["p1_hz"] = dominant_pole(evaluate(parameters, middle, middle))
    prediction["residuals"] = residuals
    return parameters, prediction


def write_wrapper(path, parameters, osdi, title):
    """Write a rropamp subcircuit that instantiates the fitted model."""
    cards = "\n".join(f"+ {name}={value:.10g}" for name, value in parameters.items())
    path.write_text(
        f"* rropamp: the fitted Verilog-A model ({title})\n\n"
        f".control\npre_osdi {osdi}\n.endc\n\n"
        ".subckt rropamp inp inn out en vdd vss\n"
        "nbuffer inp inn out en vdd vss tolrailbuffer_fitted\n"
        f".model tolrailbuffer_fitted tolrailbuffer\n{cards}\n"
        ".ends rropamp\n"
    )


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.fit", description="Fit the buffer model from the block benches' results in FOLDER.")
    parser.add_argument("folder", help="holds block_inpairs.txt, block_summing.txt, block_classab.txt, block_classab_first.txt and scalars.txt")
    parser.add_argument("--osdi", default="build/model/tolrailbuffer.osdi", help="compiled model that the wrapper loads")
    parser.add_argument("--title", default="fitted from the block benches", help="words for the wrapper's title line")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)

    # fit and write the parameters and the wrapper
    parameters, prediction = fit(folder)
    (folder / "model_params.json").write_text(json.dumps({"parameters": parameters, "prediction": prediction}, indent=2) + "\n")
    write_wrapper(folder / "model_rropamp.spice", parameters, Path(arguments.osdi).resolve(), arguments.title)
    print(f"fit: wrote {folder / 'model_params.json'} and {folder / 'model_rropamp.spice'}")

    # print the dominant pole and the predicted unity-gain frequencies
    worst = max(prediction["residuals"], key=prediction["residuals"].get)
    print(f"fit: worst curve residual {100 * prediction['residuals'][worst]:.2f}% ({worst})")
    print(f"fit: dominant pole p1 {prediction['p1_hz']:.1f} Hz at VDD/2")
    for name in ("low", "mid", "high"):
        level = prediction[name]
        print(f"fit: predicted ugf {level['ugf_hz'] / 1e6:.3f} MHz, pm {level['pm_deg']:.1f} deg at {level['level_v']:.3f} V")
    return parameters, prediction


if __name__ == "__main__":
    command_line(main, "fit", FitError, "model")
