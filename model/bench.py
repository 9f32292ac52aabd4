"""Model bench: the fitted model's follower against the transistors'."""

import os
import re
import subprocess
import time
from pathlib import Path

from measure.data import MeasureError, command_line, read_wrdata, report
from measure.loopgain import margins
from model import fit as model_fit

BLOCKS = ("block_inpairs", "block_summing", "block_classab")
OSDI = Path("build/model/tolrailbuffer.osdi")
RROPAMP = Path("spice/rropamp.spice")
ERROR = re.compile(r"\berror\b|simulation interrupted", re.IGNORECASE)


class BenchError(Exception):
    """A simulation or the fit failed; the message says which."""


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def run_deck(folder, name, text):
    """Write NAME.sp in folder, run ngspice on it there, and return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not line.startswith("Circuit:")]
    if status != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (exit {status}): {errors[0] if errors else 'see ' + str(folder / (name + '.log'))}")
    print(f"model: {name} ran in {time.monotonic() - started:.1f} s")
    return text


def printed(log, name, deck):
    """Value of 'name = number' in an ngspice log."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    try:
        return float(match.group(1).rstrip(","))
    except (AttributeError, ValueError):
        raise BenchError(f"{deck}: printed no number for {name}") from None


def with_cells(text, header, netlist):
    """A deck's title line, then the corner's header and the cells, then its body."""
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def subcircuit(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        elif inside and words and words[0].lower().startswith(".ends"):
            return body
        elif inside and words and words[0][0].lower() == "x":
            body.append(words)
    raise BenchError(f"the netlist holds no subcircuit {name}")


def miller_path(netlist):
    """The cap_cmim and rppd instances of classab's two Miller paths: out, capacitors, resistor, gp or gn."""
    capacitors, resistors = [], []
    for words in subcircuit(Path(netlist).read_text(), "classab"):
        positional = [word for word in words if "=" not in word]
        parameters = " ".join(word for word in words if "=" in word)
        model, nodes = positional[-1].lower(), [node.lower() for node in positional[1:-1]]
        if model == "cap_cmim":
            capacitors.append((nodes, parameters))
        elif model == "rppd":
            resistors.append((nodes, parameters))
    paths, used = [], set()
    for nodes, parameters in resistors:
        ends = nodes[:2]
        gate = [node for node in ends if node in ("gp", "gn")]
        if len(gate) != 1:
            continue
        inner = ends[1] if ends[0] == gate[0] else ends[0]
        chosen = [index for index, (pair, _) in enumerate(capacitors) if set(pair) == {"out", inner}]
        if not chosen:
            continue
        used.update(chosen)
        paths.append((parameters, [capacitors[index][1] for index in chosen]))
    if not paths:
        raise BenchError("classab: no rppd between gp or gn and a cap_cmim to out")
    if len(used) != len(capacitors):
        raise BenchError("classab: a cap_cmim is not on a Miller path from out to gp or gn")
    return paths


def passive_deck(header, paths):
    """Deck that measures each Miller capacitor and nulling resistor at the corner."""
    lines = ["* model: Miller capacitors and nulling resistors of classab at the corner", f".include {header}"]
    capacitors = [parameters for _, group in paths for parameters in group]
    resistors = [parameters for parameters, _ in paths]
    for index, parameters in enumerate(capacitors):
        lines += [f"vcap{index} cap{index} 0 dc 0 ac 1", f"xcap{index} cap{index} 0 cap_cmim {parameters}"]
    for index, parameters in enumerate(resistors):
        lines += [f"vres{index} res{index} 0 dc 0.01", f"xres{index} res{index} 0 0 rppd {parameters}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let resistance{index} = 0.01 / (-i(vres{index}))\nprint resistance{index}" for index in range(len(resistors))]
    lines += ["ac lin 1 1meg 1meg"]
    lines += [f"let capacitance{index} = imag(-i(vcap{index})) / (2 * pi * 1e6)\nprint capacitance{index}" for index in range(len(capacitors))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), len(capacitors), len(resistors)


def follower_deck(title, includes, levels, data):
    """The loop bench's set-up at a few input levels: loop broken at inn, 1 kohm source, 20 kohm and 10 pF load."""
    sweep = "".join(
        f"alter vsrc dc = {level:.6f}\n"
        "ac dec 50 1 1g\n"
        "let loopgain = -v(out) / v(inn)\n"
        f"let input = real(loopgain) * 0 + {level:.6f}\n"
        f"wrdata {data} real(loopgain) imag(loopgain) input\n"
        for level in levels
    )
    return (
        f"* model: follower loop gain of {title}, broken at the inverting input\n"
        + "".join(f".include {path}\n" for path in includes)
        + "vdd vdd 0 {vdd}\nvsrc src 0 {vdd/2}\nrsource src inp 1k\n"
        "xamp inp inn out vdd vdd 0 rropamp\nvbreak inn out dc 0 ac 1\n"
        "rload out mid 20k\nvmid mid 0 {vdd/2}\ncload out 0 10p\n"
        ".options method=gear reltol=1e-5\n"
        f".control\nset num_threads=1\nset appendwrite\nshell rm -f {data}\n{sweep}.endc\n.end\n"
    )


def crossings(path, levels):
    """Unity-gain frequency at each level of a loop-gain file."""
    try:
        frequency, (real, imaginary, level) = read_wrdata(path, 3)
        found = []
        for value in levels:
            chosen = abs(level - value) < 1e-6
            if not chosen.any():
                raise MeasureError(f"{path}: no sweep at {value:g} V")
            found.append(margins(frequency[chosen], real[chosen] + 1j * imaginary[chosen])[0])
        return found
    except MeasureError as error:
        raise BenchError(str(error)) from None


def ugf_errors(model, transistor):
    """Each level's error of the model's UGF in percent of the transistors', and the worst absolute one."""
    errors = [100 * (ugf_model / ugf_transistor - 1) for ugf_model, ugf_transistor in zip(model, transistor)]
    return errors, max(abs(error) for error in errors)


def fit_at_corner(folder, header, netlist, supply, corner, osdi):
    """Run the block benches and the Miller path's devices in folder, fit, and return the fit's prediction."""

    # run the block benches on this corner's cells
    logs = {}
    for name in BLOCKS:
        logs[name] = run_deck(folder, name, with_cells(Path(f"benches/{name}.sp").read_text(), header, netlist))

    # measure the Miller path's devices as the netlist draws them
    deck, capacitors, resistors = passive_deck(header, miller_path(netlist))
    log = run_deck(folder, "miller_path", deck)
    cc = sum(printed(log, f"capacitance{index}", "miller_path") for index in range(capacitors))
    rz = 1 / sum(1 / printed(log, f"resistance{index}", "miller_path") for index in range(resistors))
    print(f"model: Miller path {cc * 1e12:.4f} pF in {capacitors} capacitors, {rz:.1f} ohm from {resistors} resistors in parallel")

    # fit from the block results alone
    out_low = printed(logs["block_classab"], "out_low_mv", "block_classab") * 1e-3
    out_high = printed(logs["block_classab"], "vdd_minus_out_high_mv", "block_classab") * 1e-3
    (folder / "scalars.txt").write_text(f"supply = {supply}\ncc = {cc:.10g}\nrz = {rz:.10g}\nout_low = {out_low:.10g}\nvdd_minus_out_high = {out_high:.10g}\n")
    try:
        _, prediction = model_fit.main([str(folder), "--osdi", str(osdi), "--title", f"corner {corner}, fitted from the block benches"])
    except model_fit.FitError as error:
        raise BenchError(f"fit: {error}") from None
    return prediction


def corner_settings():
    """signoff's run folder, header, netlist, supply and corner, and the compiled model."""
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    supply, corner = float(setting("SIGNOFF_VDD")), setting("SIGNOFF_CORNER")
    osdi = OSDI.resolve()
    if not osdi.is_file():
        raise BenchError(f"{OSDI}: no such file; run make model")
    return folder, header, netlist, supply, corner, osdi


def main():
    folder, header, netlist, supply, corner, osdi = corner_settings()
    prediction = fit_at_corner(folder, header, netlist, supply, corner, osdi)

    # run the model follower and the transistor follower side by side
    levels = [0.1, supply / 2, supply - 0.1]
    run_deck(folder, "follower_model", follower_deck("the fitted model", [header, folder / "model_rropamp.spice"], levels, "loop_model.txt"))
    run_deck(folder, "follower_transistor", follower_deck("the transistors", [header, netlist, RROPAMP.resolve()], levels, "loop_transistor.txt"))
    model = crossings(folder / "loop_model.txt", levels)
    transistor = crossings(folder / "loop_transistor.txt", levels)

    # print the worst error, then each level's
    errors, worst = ugf_errors(model, transistor)
    report("ugf_err_pct", worst)
    for name, ugf_model, ugf_transistor, error in zip(("low", "mid", "high"), model, transistor, errors):
        report(f"ugf_model_{name}_mhz", ugf_model / 1e6)
        report(f"ugf_transistor_{name}_mhz", ugf_transistor / 1e6)
        report(f"ugf_err_{name}_pct", error)
    report("p1_hz", prediction["p1_hz"])
    report("model_ugf_mid_mhz", model[1] / 1e6)


if __name__ == "__main__":
    command_line(lambda argv: main(), "bench", BenchError, "model")
