"""Drafted schematics match the script

xschem/draft.py types out the label-style cells; the committed files must be
exactly what it writes, so that sizes are only ever edited in the script.
"""
import subprocess
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"
CELLS = ("inpairs", "summing", "classab")
FILES = [f"{cell}.{suffix}" for cell in CELLS for suffix in ("sch", "sym")]


@pytest.fixture(scope="module")
def drafted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("draft")
    subprocess.run([sys.executable, str(XSCHEM / "draft.py"), str(folder)], check=True)
    return folder


@pytest.mark.parametrize("name", FILES)
def test_committed_file_is_drafted(drafted, name):
    written = (drafted / name).read_text()
    committed = (XSCHEM / name).read_text()
    assert written == committed, (
        f"xschem/{name} differs from what xschem/draft.py writes: "
        f"edit the script, then run `python3 xschem/draft.py xschem`")
