"""A bench deck run on the fitted model"""

import argparse
import fcntl
import hashlib
import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

from measure.data import command_line
from model.bench import BLOCKS, BenchError, corner_settings, fit_at_corner, run_deck

FITS = Path("build/model/fits")
INCLUDE = re.compile(r"^\.include\s+\.\./spice/(rropamp|tolrailbuffer)\.spice\s*$", re.MULTILINE | re.IGNORECASE)
INNER = re.compile(r"v\(xdut\.xamp\.\w+\)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NAMES = re.compile(r"^\s*(?:print\s+(.+)|meas\s+\w+\s+(\w+)\s.*)$", re.MULTILINE | re.IGNORECASE)


def fitted_wrapper(header, netlist, supply, corner, osdi):
    """The fitted model's rropamp wrapper at this corner, fitted once per header, netlist, block benches and fit code."""
    content = "".join(line for path in (header, netlist) for line in Path(path).read_text().splitlines(True) if not line.startswith("*"))
    sources = [Path(f"benches/{name}.sp") for name in BLOCKS] + [Path("model/fit.py"), Path("model/bench.py")]
    key = hashlib.sha256(content.encode() + osdi.read_bytes() + b"".join(path.read_bytes() for path in sources)).hexdigest()[:16]
    folder = (FITS / key).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # hold a lock, so that benches of the same condition fit once between them
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        wrapper = folder / "model_rropamp.spice"
        if wrapper.is_file():
            print(f"model.view: fitted model of this condition reused from {folder}")
        else:
            fit_at_corner(folder, header, netlist, supply, corner, osdi)
    return wrapper


def model_deck(text, wrapper, header, tslow):
    """The bench's deck with the fitted model in place of the transistors."""
    if not INCLUDE.search(text):
        raise BenchError("the deck includes neither ../spice/rropamp.spice nor ../spice/tolrailbuffer.spice")
    follower = Path("spice/tolrailbuffer.spice").read_text()
    follower = re.sub(r"^\.include\s+\S+\s*$", "", follower, flags=re.MULTILINE)
    model = wrapper.read_text()
    if tslow is not None:
        model = re.sub(r"^\+ tslow=\S+\n", "", model, flags=re.MULTILINE)
        model, count = re.subn(r"^(\.model \S+ tolrailbuffer)$", rf"\1\n+ tslow={tslow:g}", model, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{wrapper}: no .model card of tolrailbuffer")
    cells = f".include {header}\n{model}\n{follower}\n"
    text = INCLUDE.sub(lambda _: cells, text, count=1)

    # the model has no inner nets: a probe of one reads out, and its figures are left out by --keep
    return INNER.sub("v(out)", text)


def deck_names(text):
    """Names that a deck prints or measures."""
    names = set()
    for printed, measured in NAMES.findall(text):
        names.update(printed.split() if printed else [measured])
    return names


def figures(text, allowed):
    """The 'name = number' lines of a log whose names are allowed."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in allowed:
            found.append(f"{match[1]} = {match[2]}")
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.view", description="Run a bench deck on the fitted model at signoff's corner.")
    parser.add_argument("deck", help="the bench deck, for instance benches/loop.sp")
    parser.add_argument("--post", help="command run in the run folder after the deck, as the bench's post script")
    parser.add_argument("--keep", nargs="+", help="print only these figures")
    parser.add_argument("--tslow", type=float, help="time constant of the model's level tracking, in s")
    arguments = parser.parse_args(argv)

    folder, header, netlist, supply, corner, osdi = corner_settings()
    deck = Path(arguments.deck)
    if not deck.is_file():
        raise BenchError(f"{deck}: no such deck")

    # fit the model at this condition, then run the deck on it
    wrapper = fitted_wrapper(header, netlist, supply, corner, osdi)
    shutil.copy(wrapper, folder / "model_rropamp.spice")
    shutil.copy(wrapper.with_name("model_params.json"), folder / "model_params.json")
    text = deck.read_text()
    log = run_deck(folder, deck.stem, model_deck(text, wrapper, header, arguments.tslow))
    lines = figures(log, deck_names(text))

    # run the post script in the run folder
    if arguments.post:
        status = subprocess.run(shlex.split(arguments.post), cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PYTHONPATH": str(Path.cwd())})
        (folder / "post.log").write_text(status.stdout + status.stderr)
        if status.returncode != 0:
            raise BenchError(f"post {arguments.post!r} exited with {status.returncode}: {(status.stderr or status.stdout).strip()[-300:]}")
        for line in status.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                lines.append(f"{match[1]} = {match[2]}")
            else:
                print(line)

    # print the figures, only those kept where a probe was replaced
    kept = [line for line in lines if not arguments.keep or line.split(" = ")[0] in arguments.keep]
    if not kept:
        raise BenchError(f"{deck}: the model run printed no figure")
    for line in dict.fromkeys(kept):
        print(line)


if __name__ == "__main__":
    command_line(main, "view", BenchError, "model")
