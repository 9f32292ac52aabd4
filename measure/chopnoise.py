"""Chopped noise estimate of the chopped buffer."""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .data import MeasureError, command_line, report
from .outnoise import power_segments

BAND = (0.5, 150.0)
OUTPUT_BAND = (10.0, 100e6)
SUM_TOLERANCE = 0.01
MOS_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# kit two-terminal devices, judged by either terminal; the MIM capacitors carry a noisy series resistance
PASSIVE_CELLS = {"rppd", "rhigh", "rsil", "ptap1", "ntap1", "rparasitic", "cap_cmim", "cap_rfcmim"}
GLOBAL_NETS = {"0", "gnd"}
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "w": 2,
               "e": 4, "g": 4, "m": 4, "s": 4, "t": 4, "o": 4, "q": 3, "j": 3, "z": 3, "k": 0, "a": 0}
CONTROLLED = ("value", "poly", "vol", "cur", "table")
SKIPPED_CARDS = {".param", ".params", ".option", ".options", ".opt", ".temp", ".model", ".func", ".csparam",
                 ".save", ".probe", ".ic", ".nodeset", ".op", ".dc", ".ac", ".tran", ".noise", ".pz", ".tf",
                 ".sens", ".disto", ".four", ".meas", ".measure", ".print", ".plot", ".width", ".title", ".spiceinit"}


# ---- raw file

def read_raw(path):
    """Return the plots of an ngspice ascii raw file, each as (plot name, [vector names], points x vectors array)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; did the simulation run?")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error}); write it with 'set filetype=ascii'") from None
    plots = []
    row = 0
    while row < len(lines):
        if not lines[row].startswith("Plotname:"):
            row += 1
            continue
        plot_name = lines[row].split(":", 1)[1].strip()
        header = {}
        row += 1
        while row < len(lines) and not lines[row].startswith(("Variables:", "Values:", "Binary:")):
            key, _, value = lines[row].partition(":")
            header[key.strip()] = value.strip()
            row += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: plot {plot_name!r} lacks its number of variables or points") from None
        if "complex" in header.get("Flags", "") or row >= len(lines) or not lines[row].startswith("Variables:"):
            raise MeasureError(f"{path}: plot {plot_name!r} is not a real ascii plot (flags {header.get('Flags', '?')!r})")

        # read the vector names; split on tabs, because a generator's name can hold spaces
        names = []
        for index in range(count):
            row += 1
            fields = lines[row].strip("\n").split("\t") if row < len(lines) else []
            fields = [part for part in fields if part.strip()]
            if len(fields) < 3 or fields[0].strip() != str(index):
                raise MeasureError(f"{path}: line {row + 1} is not vector {index} of plot {plot_name!r}")
            names.append(fields[1].strip().lower())
        row += 1
        if row >= len(lines) or not lines[row].startswith("Values:"):
            raise MeasureError(f"{path}: plot {plot_name!r} has no ascii Values section (binary raw file?)")

        # read each point's index and values
        tokens = []
        row += 1
        while row < len(lines) and not lines[row].startswith(("Title:", "Plotname:")) and len(tokens) < points * (count + 1):
            tokens.extend(lines[row].split())
            row += 1
        if len(tokens) != points * (count + 1):
            raise MeasureError(f"{path}: plot {plot_name!r} holds {len(tokens)} numbers, expected {points * (count + 1)}")
        try:
            table = np.array(tokens, float).reshape(points, count + 1)
        except ValueError as error:
            raise MeasureError(f"{path}: plot {plot_name!r} holds a value that is not a number ({error})") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise MeasureError(f"{path}: plot {plot_name!r} has its points out of order")
        if not np.all(np.isfinite(table)):
            raise MeasureError(f"{path}: plot {plot_name!r} holds a value that is not finite")
        plots.append((plot_name, names, table[:, 1:]))
    if not plots:
        raise MeasureError(f"{path}: no plot found; not an ngspice raw file")
    return plots


@dataclass
class NoiseRun:
    frequency: np.ndarray
    output: np.ndarray
    inputs: np.ndarray
    vectors: list


def noise_vectors(path):
    """The noise plot of a raw file: frequency, onoise_spectrum, inoise_spectrum and [(element vector, density)]."""
    for _, names, table in read_raw(path):
        if "onoise_spectrum" in names and "inoise_spectrum" in names and "frequency" in names:
            columns = dict((name, index) for index, name in reversed(list(enumerate(names))))
            frequency = table[:, columns["frequency"]]
            if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
                raise MeasureError(f"{path}: the frequencies must be positive and rise, with two points or more")
            vectors = [(name[len("onoise_"):], table[:, index]) for index, name in enumerate(names)
                       if name.startswith("onoise_") and name != "onoise_spectrum"]
            if not vectors:
                raise MeasureError(f"{path}: no onoise_ vector by element; give .noise its points per summary")
            return NoiseRun(frequency, table[:, columns["onoise_spectrum"]], table[:, columns["inoise_spectrum"]], vectors)
    raise MeasureError(f"{path}: no plot holds frequency, onoise_spectrum and inoise_spectrum; was the noise1 plot written?")


# ---- netlist

@dataclass
class Card:
    tokens: list
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    cards: list = field(default_factory=list)


@dataclass
class Netlist:
    subcircuits: dict
    top: list
    globals: set


@dataclass
class Leaf:
    path: tuple
    kind: str
    cell: str
    nets: list
    where: str

    @property
    def label(self):
        return ".".join(self.path)


def split_card(text):
    """Tokens of one card, keeping braces, brackets and quotes whole and joining a=b."""
    tokens, current, depth, quoted = [], "", 0, False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{([":
            depth += 1
        elif not quoted and char in "})]":
            depth -= 1
        if char.isspace() and depth <= 0 and not quoted:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def strip_comment(line):
    for mark in (" ;", "\t;", " $ ", "\t$ ", " //"):
        position = line.find(mark)
        if position >= 0:
            line = line[:position]
    return line.rstrip()


def read_cards(path, main=True, seen=None):
    """Cards of a deck with its includes in place, continuation lines joined; title, .lib and .control left out."""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    if path.resolve() in seen:
        raise MeasureError(f"{path}: includes itself")
    seen = seen | {path.resolve()}
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    cards = []
    skipping = None
    for number, raw in enumerate(lines, 1):
        if main and number == 1:
            continue
        line = strip_comment(raw.strip())
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()

        # skip control blocks and library sections
        if skipping:
            if word == skipping:
                skipping = None
            continue
        if word == ".control":
            skipping = ".endc"
            continue
        if word == ".lib":
            if len(line.split()) == 2:
                skipping = ".endl"
            continue
        if word == ".end" and main:
            break

        # join a continuation line
        if line.startswith("+"):
            if not cards:
                raise MeasureError(f"{where}: a continuation line with no card before it")
            cards[-1].tokens.extend(split_card(line[1:]))
            continue

        if word in (".include", ".inc"):
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise MeasureError(f"{where}: .include names no file")
            name = parts[1].strip().strip("'\"")
            cards.extend(read_cards(path.parent / name, False, seen))
            continue
        cards.append(Card(split_card(line), where))
    return cards


def parse_netlist(path):
    """Subcircuits and top-level cards of a deck, every name lower-cased as ngspice does."""
    subcircuits, top, nets = {}, [], set(GLOBAL_NETS)
    stack = []
    for card in read_cards(path):
        tokens = [token.lower() for token in card.tokens]
        word = tokens[0]
        if word == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"{card.where}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            if tokens[1] in subcircuits or any(open_one.name == tokens[1] for open_one in stack):
                raise MeasureError(f"{card.where}: subcircuit {tokens[1]} is defined twice")
            stack.append(Subcircuit(tokens[1], ports))
        elif word == ".ends":
            if not stack:
                raise MeasureError(f"{card.where}: .ends without .subckt")
            done = stack.pop()
            subcircuits[done.name] = done
        elif word == ".global":
            nets.update(tokens[1:])
        elif word.startswith("."):
            if word not in SKIPPED_CARDS and not word.startswith((".if", ".else", ".endif")):
                raise MeasureError(f"{card.where}: unknown card {word}")
        else:
            (stack[-1].cards if stack else top).append(Card(tokens, card.where))
    if stack:
        raise MeasureError(f"{path}: subcircuit {stack[-1].name} has no .ends")
    return Netlist(subcircuits, top, nets)


def card_nodes(card):
    """(nodes, cell) of an element card; cell is the subcircuit or model named last for X and N."""
    tokens = card.tokens
    letter = tokens[0][0]
    positional = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if letter in "xn":
        if len(positional) < 1:
            raise MeasureError(f"{card.where}: {tokens[0]} names no cell")
        return positional[:-1], positional[-1]
    if letter not in NODE_COUNTS:
        raise MeasureError(f"{card.where}: element {tokens[0]} of an unknown kind")
    count = NODE_COUNTS[letter]
    if letter in "eg" and len(tokens) > 3 and tokens[3].startswith(CONTROLLED):
        count = 2
    if len(positional) < count:
        raise MeasureError(f"{card.where}: {tokens[0]} has fewer than {count} nodes")
    return positional[:count], None


def flatten(netlist, cell):
    """Every leaf element with its nets in the whole circuit, and each instance of `cell` with its net map."""
    leaves, found = [], []

    def expand(cards, path, nets, depth):
        if depth > 50:
            raise MeasureError(f"the hierarchy under {'.'.join(path)} is deeper than 50; does a subcircuit hold itself?")

        def net(name):
            if name in netlist.globals:
                return "0" if name == "gnd" else name
            return nets.get(name, ".".join(path + (name,)))

        for card in cards:
            name = card.tokens[0]
            nodes, model = card_nodes(card)
            here = [net(node) for node in nodes]
            child = netlist.subcircuits.get(model) if name[0] == "x" else None
            if child is None:
                if name[0] == "x":
                    kind = "mos" if model in MOS_CELLS else "passive" if model in PASSIVE_CELLS else "other"
                else:
                    kind = "mos" if name[0] == "m" else "passive" if name[0] == "r" else "other"
                leaves.append(Leaf(path + (name,), kind, model or name[0], here, card.where))
                continue
            if len(nodes) != len(child.ports):
                raise MeasureError(f"{card.where}: {name} gives {len(nodes)} nets to {model}, which has {len(child.ports)} ports")
            inner = dict(zip(child.ports, here))
            if model == cell:
                found.append((path + (name,), child, inner))
            expand(child.cards, path + (name,), inner, depth + 1)

    expand(netlist.top, (), {}, 0)
    return leaves, found


def subcircuit_nets(subcircuit):
    names = set(subcircuit.ports)
    for card in subcircuit.cards:
        names.update(card_nodes(card)[0])
    return names


def classify(leaves, found, cell, fold_nets):
    """{leaf label: True when inside the choppers} for every MOS and two-terminal device, from the nets it touches."""
    if not found:
        raise MeasureError(f"the netlist has no instance of {cell}")
    fold = set()
    for path, subcircuit, ports in found:
        known = subcircuit_nets(subcircuit)
        missing = [name for name in fold_nets if name not in known]
        if missing:
            raise MeasureError(f"{cell} has no net {', '.join(missing)}")
        prefix = ".".join(path)
        fold.update(ports.get(name, f"{prefix}.{name}") for name in fold_nets)
        if not any(leaf.path[:len(path)] == path for leaf in leaves):
            raise MeasureError(f"{cell} instance {prefix} holds no device")
    sides = {}
    for leaf in leaves:
        if leaf.kind == "mos":
            if len(leaf.nets) < 4:
                raise MeasureError(f"{leaf.where}: MOS {leaf.label} has {len(leaf.nets)} terminals, expected d g s b")
            sides[leaf.label] = leaf.nets[0] in fold or leaf.nets[2] in fold
        elif leaf.kind == "passive":
            if len(leaf.nets) < 2:
                raise MeasureError(f"{leaf.where}: {leaf.label} has fewer than two terminals")
            sides[leaf.label] = leaf.nets[0] in fold or leaf.nets[1] in fold
    if not any(sides.values()):
        raise MeasureError(f"no device of {cell} has a drain, source or resistor terminal on {', '.join(fold_nets)}")
    return sides


def element_totals(vectors, leaves):
    """{leaf label: its total density} from the onoise_ vectors; a device's generator vectors are left out."""
    primitive, cells = {}, {}
    for leaf in leaves:
        if leaf.path[-1][0] == "x":
            cells[leaf.label] = leaf
        else:
            key = leaf.path[-1] if len(leaf.path) == 1 else f"{leaf.path[-1][0]}.{leaf.label}"
            primitive[key] = leaf
    groups = {}
    for name, density in vectors:

        # match a primitive's total or generator
        if name in primitive:
            groups.setdefault(primitive[name].label, []).append((name, "", density))
            continue
        owners = [key for key in primitive if name.startswith(key + "_")]
        if owners:
            owner = max(owners, key=len)
            groups.setdefault(primitive[owner].label, []).append((name, name[len(owner):], density))
            continue

        # match an element inside a kit cell (letter.path.inner)
        body = name[2:] if len(name) > 2 and name[1] == "." else ""
        stops = [position for position, char in enumerate(body) if char == "."]
        label = next((body[:stop] for stop in reversed(stops) if body[:stop] in cells), None)
        if label is None:
            raise MeasureError(f"onoise_{name}: no such element in the netlist")
        groups.setdefault(label, []).append((name, body[len(label) + 1:], density))

    totals = {}
    for label, members in groups.items():

        # take the shortest name as the total; every generator extends it
        members.sort(key=lambda member: len(member[0]))
        total_name, stem, density = members[0]
        if stem and label not in cells:
            raise MeasureError(f"onoise_{total_name}: {label} has generator vectors but no total")
        if sum(1 for member in members if member[0] == total_name) > 1:
            raise MeasureError(f"onoise_{total_name} appears twice")
        strays = [member[0] for member in members[1:] if not member[1].startswith(stem + "_")]
        if strays:
            raise MeasureError(f"onoise_{strays[0]}: neither the total of {label} nor one of its generators")
        totals[label] = density
    return totals


# ---- densities

def loglog(frequency, power, at):
    """Power density at `at`, interpolated as a power law between the sweep points."""
    at = np.asarray(at, float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"{at.min():g} to {at.max():g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(power)))


def band_grid(frequency, low, high):
    """The band's edges with the sweep points between them."""
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or not low < high:
        raise MeasureError(f"the band {low:g} to {high:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    inner = frequency[(frequency > low * (1 + 1e-9)) & (frequency < high * (1 - 1e-9))]
    return np.concatenate(([low], inner, [high]))


def band_power(grid, power):
    """Integral of a power density over the grid, as a power law between points."""
    return power_segments(grid, np.sqrt(power)).sum()


def harmonic_weights(count):
    """Odd harmonics 1, 3 ... and the power weight (2 / (k pi))^2 of each sideband."""
    orders = 2 * np.arange(count) + 1
    return orders, (2 / (orders * np.pi)) ** 2


def harmonics_in_sweep(frequency, chop, high):
    """How many odd harmonics have both sidebands of the band inside the sweep."""
    top = int(np.floor((frequency[-1] * (1 + 1e-9) - high) / chop))
    return max((top + 1) // 2, 0)


def modulated(frequency, power, chop, count, grid):
    """Baseband power density at the grid of a device between the choppers."""
    orders, weights = harmonic_weights(count)
    lower = orders[:, None] * chop - grid[None, :]
    upper = orders[:, None] * chop + grid[None, :]
    folded = loglog(frequency, power, lower) + loglog(frequency, power, upper)
    return (weights[:, None] * folded).sum(axis=0)


def output_top(frequency, high):
    """The top of the output-noise band: `high`, or the last point when the sweep stops within 1 % short of it."""
    if high <= frequency[-1] * (1 + 1e-9):
        return high
    if high <= frequency[-1] * 1.01:
        return frequency[-1]
    raise MeasureError(f"{high:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")


# ---- figures

def estimate(run, sides, totals, chop, count, rate):
    """The chopped estimate with its parts, the held input noise and the sampled figure, in V rms."""
    frequency = run.frequency
    low, high = BAND
    if chop <= high or chop - high < frequency[0]:
        raise MeasureError(f"the chop frequency {chop:g} Hz must lie above the band, {low:g} to {high:g} Hz")
    gain = run.output / run.inputs
    grid = band_grid(frequency, low, high)
    shares = {}
    for label, density in totals.items():
        power = (density / gain) ** 2
        if sides[label]:
            shares[label] = (True, band_power(grid, loglog(frequency, power, grid)), band_power(grid, modulated(frequency, power, chop, count, grid)))
        else:
            held = band_power(grid, loglog(frequency, power, grid))
            shares[label] = (False, held, held)
    inside = sum(share[2] for share in shares.values() if share[0])
    outside = sum(share[2] for share in shares.values() if not share[0])
    continuous = band_power(grid, loglog(frequency, run.inputs**2, grid))
    top = output_top(frequency, OUTPUT_BAND[1])
    output_grid = band_grid(frequency, OUTPUT_BAND[0], top)
    sampled = np.sqrt(band_power(output_grid, loglog(frequency, run.output**2, output_grid)) * high / (rate / 2))
    return {"noise": np.sqrt(inside + outside), "inside": np.sqrt(inside), "outside": np.sqrt(outside),
            "continuous": np.sqrt(continuous), "sampled": sampled, "top": top, "shares": shares}


def check_densities(run, totals):
    if np.any(run.output <= 0) or np.any(run.inputs <= 0):
        raise MeasureError("onoise_spectrum or inoise_spectrum is zero or negative somewhere")
    for label, density in totals.items():
        if np.any(density <= 0):
            worst = run.frequency[np.argmin(density)]
            raise MeasureError(f"the noise of {label} is zero or negative at {worst:g} Hz")
    summed = np.sqrt(sum(density**2 for density in totals.values()))
    error = summed**2 / run.output**2 - 1
    worst = np.argmax(np.abs(error))
    if abs(error[worst]) > SUM_TOLERANCE:
        raise MeasureError(f"the element totals add to {summed[worst]:.4g} V/rtHz at {run.frequency[worst]:g} Hz, "
                           f"onoise_spectrum is {run.output[worst]:.4g} ({100 * error[worst]:+.2f} % in power, "
                           f"at most {100 * SUM_TOLERANCE:g} %)")
    return error[worst]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.chopnoise",
                                     description="Chopped input noise of the chopped buffer from a held-phase .noise run.")
    parser.add_argument("raw", help="ascii raw file of the noise1 plot")
    parser.add_argument("deck", help="the deck that the run used (run.sp)")
    parser.add_argument("--chop", type=float, required=True, help="chop frequency, Hz")
    parser.add_argument("--rate", type=float, default=200e3, help="sample rate of the converter, Hz")
    parser.add_argument("--cell", default="core_chop", help="subcircuit that holds the fold nets")
    parser.add_argument("--fold-nets", default="nd1,nd2,pd1,pd2", help="the fold nets, named in that subcircuit")
    parser.add_argument("--harmonics", type=int, help="odd harmonics to sum (default: all that the sweep holds)")
    parsed = parser.parse_args(argv)
    if parsed.chop <= 0 or parsed.rate <= 0:
        raise MeasureError("the chop frequency and the sample rate must be positive")
    return parsed


def main(argv):
    options = arguments(argv)
    fold_nets = [name.strip().lower() for name in options.fold_nets.split(",") if name.strip()]

    # read the run and its netlist
    run = noise_vectors(options.raw)
    print(f"{options.raw}: {run.frequency.size} points, {run.frequency[0]:g} Hz to {run.frequency[-1]:g} Hz, "
          f"{len(run.vectors)} element vectors")
    netlist = parse_netlist(options.deck)
    leaves, found = flatten(netlist, options.cell.lower())
    sides = classify(leaves, found, options.cell.lower(), fold_nets)
    print(f"{options.deck}: {len(leaves)} elements, {len(found)} instance(s) of {options.cell} at "
          f"{', '.join('.'.join(path) for path, _, _ in found)}")

    # match vectors to elements and check their sum
    totals = element_totals(run.vectors, leaves)
    silent = [label for label in totals if label not in sides]
    if silent:
        leaf = next(leaf for leaf in leaves if leaf.label == silent[0])
        raise MeasureError(f"{leaf.where}: {silent[0]} ({leaf.cell}) makes noise but is neither a MOS nor a kit resistor or capacitor, "
                           "so its side of the choppers is unknown")
    unheard = [label for label in sides if label not in totals]
    if unheard:
        raise MeasureError(f"{unheard[0]} is in the netlist but has no onoise_ vector; did the run use this deck?")

    # leave out elements whose noise reaches out at no frequency at all, and MOS dummies whose
    # drain and source are one net, which carry no channel current and read zero at some points
    shorted = {leaf.label for leaf in leaves if leaf.kind == "mos" and leaf.nets[0] == leaf.nets[2]}
    quiet = [label for label, density in totals.items() if label in shorted or np.all(density == 0)]
    for label in quiet:
        del totals[label]
        del sides[label]
    if quiet:
        print(f"note: {len(quiet)} element(s) with a shorted channel or no output noise at any frequency are left out: "
              f"{', '.join(quiet[:4])}")
    error = check_densities(run, totals)
    inside_count = sum(1 for label in totals if sides[label])
    print(f"{inside_count} devices between the choppers, {len(totals) - inside_count} outside; "
          f"their totals match onoise_spectrum within {100 * abs(error):.2g} % in power")

    # count the harmonics that the sweep holds
    available = harmonics_in_sweep(run.frequency, options.chop, BAND[1])
    count = available if options.harmonics is None else options.harmonics
    if count < 1 or count > available:
        raise MeasureError(f"{count} odd harmonics of {options.chop:g} Hz asked for; the sweep to "
                           f"{run.frequency[-1]:g} Hz holds {available}")
    weight = 2 * harmonic_weights(count)[1].sum()

    figures = estimate(run, sides, totals, options.chop, count, options.rate)
    ranked = sorted(figures["shares"].items(), key=lambda item: -item[1][2])
    for label, (inside, held, chopped) in ranked[:6]:
        side = "inside" if inside else "outside"
        print(f"  {label} ({side}): {np.sqrt(held) * 1e6:.3g} uV held, {np.sqrt(chopped) * 1e6:.3g} uV chopped")
    if figures["top"] < OUTPUT_BAND[1]:
        print(f"note: the output noise is integrated to the sweep's last point, {figures['top']:g} Hz")
    print(f"estimate from .noise with chop held in phase A, {BAND[0]:g} to {BAND[1]:g} Hz, chop {options.chop:g} Hz, "
          f"odd harmonics up to {2 * count - 1}; sampled at {options.rate:g} S/s without an anti-alias filter")
    report("noise_uv", figures["noise"] * 1e6)
    report("inside_uv", figures["inside"] * 1e6)
    report("outside_uv", figures["outside"] * 1e6)
    report("continuous_uv", figures["continuous"] * 1e6)
    report("sampled_uv", figures["sampled"] * 1e6)
    report("harmonics_summed", count)
    report("white_weight", weight)


if __name__ == "__main__":
    command_line(main, "chopnoise")
