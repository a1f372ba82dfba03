"""Kit paths, nearest kit cells and report commits"""

import os
import subprocess
from pathlib import Path

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
ROOT = Path(__file__).resolve().parents[1]

# Nearest kit cell of each cell; None where the kit has no counterpart
KIT_NEIGHBOURS = {
    "ifg_inv_2": "sg13g2_inv_2",
    "ifg_tap": None,
    "ifg_fill_1": "sg13g2_fill_1",
    "ifg_buf_4": "sg13g2_buf_4",
    "ifg_dice_dff_1": "sg13g2_dfrbpq_1",
    "ifg_tiehi": "sg13g2_tiehi",
    "ifg_tielo": "sg13g2_tielo",
    "ifg_fill_4": "sg13g2_fill_4",
    "ifg_dice_lat_1": "sg13g2_dlhq_1",
    "ifg_dice_dffr_1": "sg13g2_dfrbpq_1",
}


class SourceError(RuntimeError):
    pass


def kit_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SourceError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(pdk_root) / KIT_GDS


def shown_kit(path):
    """Write the kit path with $PDK_ROOT in place of its value."""
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        try:
            return "$PDK_ROOT/" + Path(path).resolve().relative_to(Path(pdk_root).resolve()).as_posix()
        except ValueError:
            pass
    return str(path)


def commit():
    def git(*args):
        try:
            result = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True, timeout=30)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SourceError(f"git {' '.join(args)} failed in {ROOT}: {error}")
        if result.returncode != 0:
            raise SourceError(f"git {' '.join(args)} failed in {ROOT}: {result.stderr.strip()}")
        return result.stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    # Leave out reports/, which the reports themselves rewrite
    return f"{head} plus uncommitted changes" if git("status", "--porcelain", "--", ".", ":!reports").strip() else head
