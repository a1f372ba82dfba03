"""ifguard test fixtures"""

import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Import the package from this checkout, whatever folder pytest starts in
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ifguard.__main__ import draw, generate  # noqa: E402
from ifguard.cells import GENERATORS  # noqa: E402
from ifguard.magic import layout_of  # noqa: E402


def cli_env():
    """Return an environment in which `python -m ifguard` imports this checkout."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, (str(ROOT), env.get("PYTHONPATH"))))
    return env


def build_cell(cell, folder):
    """Generate, draw and finish one cell under folder by the build stages; return its layout and paths."""
    started = time.time()
    folder = Path(folder)
    generate([cell], folder)
    draw([cell], folder)
    print(f"build: {cell} in {folder} ({time.time() - started:.1f} s)", flush=True)
    return {
        "layout": layout_of(cell),
        "tcl": folder / "tcl" / f"{cell}.tcl",
        "magic_gds": folder / "magic" / f"{cell}.gds",
        "magic_lef": folder / "magic" / f"{cell}.lef",
        "gds": folder / "gds" / f"{cell}.gds",
    }


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell, built once for the session in a temporary folder."""
    folder = tmp_path_factory.mktemp("build")
    return {cell: build_cell(cell, folder) for cell in sorted(GENERATORS)}
