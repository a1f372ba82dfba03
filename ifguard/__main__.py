"""ifguard build stages"""

import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import plans
from .cells import GENERATORS, PLANNED
from .dice import DiceError
from .magic import BuildError, layout_of, run_magic, tcl

BUILD = Path("build")


def generate(cells, build=BUILD):
    """Write each cell's Magic Tcl under build/tcl, confirming each committed wiring plan from its hint."""
    for cell in cells:
        plans.built_path(cell).unlink(missing_ok=True)
        with plans.mode(plans.CONFIRM):
            layout = layout_of(cell)
        path = build / "tcl" / f"{cell}.tcl"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(tcl(layout))
        print(f"generate: {cell} -> {path}", flush=True)


def draw(cells, build=BUILD):
    """Run each cell's Tcl in Magic under build/magic, then finish its GDS into build/gds."""
    from .finish import finish
    for cell in cells:
        script = build / "tcl" / f"{cell}.tcl"
        if not script.is_file():
            raise BuildError(f"{cell}: missing Tcl {script}; run the generate stage first")
        started = time.time()
        magic_gds = run_magic(cell, script, build / "magic")
        out = finish(layout_of(cell), magic_gds, build / "gds" / f"{cell}.gds")
        print(f"draw: {cell} -> {out} and {build / 'magic' / cell}.lef ({time.time() - started:.1f} s)", flush=True)


def solve_plans(cells):
    """Solve the wiring plan of each planned cell from scratch into cells/CELL/CELL.plan.json."""
    for cell in cells:
        if cell not in PLANNED:
            print(f"plans: {cell} has no wiring plan", flush=True)
            continue
        started = time.time()
        with plans.mode(plans.SOLVE):
            layout_of(cell)
        print(f"plans: {cell} solved in {time.time() - started:.0f} s", flush=True)


def abstract(cells):
    from .abstract import write_cell_lef, write_site_lef
    path = write_site_lef(BUILD / "lef" / "ifguard_site.lef")
    print(f"abstract: site -> {path}", flush=True)
    for cell in cells:
        path = write_cell_lef(layout_of(cell), BUILD / "magic" / f"{cell}.lef", BUILD / "lef" / f"{cell}.lef")
        print(f"abstract: {cell} -> {path}", flush=True)


# Kit cells that the upset study strikes beside the DICE cells, and those that the datasheets run through the
# characterisation bench beside the library's cells
KIT_REFERENCE = ("sg13g2_dfrbpq_1", "sg13g2_dlhq_1")
KIT_DATASHEET = ("sg13g2_inv_2", "sg13g2_buf_4", "sg13g2_tiehi", "sg13g2_tielo")
KIT_EXTRACTED = KIT_REFERENCE + KIT_DATASHEET


def extract(cells):
    """Have sign-off extract each cell's layout into build/extracted, the netlist that the characteriser reads, and
    the kit cells of the upset study and of the datasheets into build/extracted/kit."""
    for cell in list(cells) + list(KIT_EXTRACTED):
        folder = BUILD / "extracted" / ("kit" if cell in KIT_EXTRACTED else "")
        out = folder / f"{cell}.spice"
        out.unlink(missing_ok=True)
        command = ["signoff", "extract", "signoff/ifguard.toml", cell, "--to", str(folder)]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BuildError(f"{cell}: {' '.join(command)} failed: {error}")
        if result.returncode != 0 or not out.is_file():
            detail = (result.stdout + result.stderr).strip().splitlines()[-3:]
            raise BuildError(f"{cell}: {' '.join(command)} wrote no {out} (exit {result.returncode}): {' / '.join(detail)}")
        print(f"extract: {cell} -> {out}", flush=True)


def views(cells):
    """Copy the built Tcl, LEF, Liberty, Verilog and datasheets to their committed paths."""
    copies = [(BUILD / "lef" / "ifguard_site.lef", Path("lef/ifguard_site.lef")),
              (BUILD / "verilog" / "ifguard.v", Path("verilog/ifguard.v"))]
    for lib in sorted((BUILD / "lib").glob("*.lib")):
        copies.append((lib, Path("lib") / lib.name))
    if len(copies) < 4:
        raise BuildError(f"no Liberty under {BUILD / 'lib'}; run make first")
    sheets = sorted((BUILD / "doc" / "datasheets").glob("*.rst")) + sorted((BUILD / "doc" / "datasheets").glob("*.svg"))
    if not sheets:
        raise BuildError(f"no datasheets under {BUILD / 'doc' / 'datasheets'}; run make first")
    copies += [(sheet, Path("doc") / "datasheets" / sheet.name) for sheet in sheets]
    for cell in cells:
        copies.append((BUILD / "tcl" / f"{cell}.tcl", Path("cells") / cell / f"{cell}.tcl"))
        copies.append((BUILD / "lef" / f"{cell}.lef", Path("lef") / f"{cell}.lef"))
    for built, committed in copies:
        if not built.is_file():
            raise BuildError(f"missing {built}; run make first")
        committed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, committed)
        print(f"views: {built} -> {committed}", flush=True)


STAGES = {"generate": generate, "plans": solve_plans, "draw": draw, "abstract": abstract, "extract": extract,
          "views": views}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard")
    parser.add_argument("stage", choices=sorted(STAGES))
    parser.add_argument("cells", nargs="*", help="default: every cell")
    args = parser.parse_args(argv)
    cells = args.cells or (list(PLANNED) if args.stage == "plans" else sorted(GENERATORS))
    try:
        STAGES[args.stage](cells)
    except (BuildError, DiceError) as error:
        print(f"{args.stage}: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
