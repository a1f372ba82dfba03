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

from ifguard import plans  # noqa: E402
from ifguard.__main__ import draw, generate  # noqa: E402
from ifguard.cells import GENERATORS  # noqa: E402
from ifguard.magic import layout_of  # noqa: E402


def pytest_configure(config):
    # Register the xdist mark here too, so that a run without pytest-xdist takes it without a warning
    config.addinivalue_line("markers", "xdist_group(name): run every test of the group on one xdist worker")


def cli_env():
    """Return an environment in which `python -m ifguard` imports this checkout."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, (str(ROOT), env.get("PYTHONPATH"))))
    return env


def build_cell(cell, folder):
    """Generate, draw and finish one cell under folder by the build stages; return its layout and paths."""
    started = time.time()
    folder = Path(folder)

    # Write the confirmed wiring plan under folder too, because the generate stage deletes and rewrites the one in
    # build/plans, which tests on other workers read at the same time
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(plans, "BUILT", folder / "plans")
        generate([cell], folder)
        draw([cell], folder)
        layout = layout_of(cell)
    print(f"build: {cell} in {folder} ({time.time() - started:.1f} s)", flush=True)
    return {
        "layout": layout,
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
