"""OpenROAD-flow-scripts platform of the library"""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from .template import TEMPLATE

NAME = "ifguard-sg13g2"
OUT = Path("build/platform") / NAME
KIT_PLATFORM = "platforms/ihp-sg13g2"
CORNERS = {"TYP": "typ_1p20V_25C", "SLOW": "slow_1p08V_125C"}

# Kit platform files that carry no cell: the tech LEF, layer RC, routing adjustments, KLayout maps and fill rules
TAKEN = ("lef/sg13g2_tech.lef", "setRC.tcl", "fastroute.tcl", "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map",
         "rcx_patterns.rules", "fill.json")

# Cells that the flow is told to use, by role
ROLES = {
    "MIN_BUF_CELL_AND_PORTS": "ifg_buf_4 A X",
    "ABC_DRIVER_CELL": "ifg_buf_4",
    "CTS_BUF_LIST": "ifg_buf_4",
    "TAP_CELL_NAME": "ifg_tap",
    "FILL_CELLS": "ifg_fill_4 ifg_fill_1",
    "TIEHI_CELL_AND_PORT": "ifg_tiehi L_HI",
    "TIELO_CELL_AND_PORT": "ifg_tielo L_LO",
}

# Upper routing tracks as the kit platform sets them
UPPER_TRACKS = (("Metal3", 0.0, 0.48), ("Metal4", 0.0, 0.42), ("Metal5", 0.0, 0.48), ("TopMetal1", 1.46, 2.28),
                ("TopMetal2", 2.0, 4.0))


class PlatformError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / KIT_PLATFORM).is_dir():
        raise PlatformError(f"FLOW_HOME={home} holds no {KIT_PLATFORM}")
    return Path(home)


def role_cells(roles):
    """Return every cell that the roles name: the first word of each entry, and every word of the lists."""
    cells = []
    for key, value in roles.items():
        words = value.split()
        cells += words[:1] if "_AND_PORT" in key else words
    return cells


def check_cells(roles, library):
    """Fail on a cell named for the flow that the library does not build."""
    for cell in role_cells(roles):
        if cell not in library:
            raise PlatformError(f"{cell}, named for the flow, is not a cell of the library ({', '.join(library)})")


def required(path):
    if not Path(path).is_file():
        raise PlatformError(f"missing {path}; run make first")
    return Path(path)


def merged_lef(cells, build, out):
    """Write one LEF of the site and every cell."""
    parts = [required(build / "lef" / "ifguard_site.lef").read_text()]
    parts += [required(build / "lef" / f"{cell}.lef").read_text() for cell in cells]
    body = []
    for text in parts:
        body += [line for line in text.splitlines()
                 if not line.startswith(("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "END LIBRARY", "#"))]
    out.write_text("# Site and cells of ifguard, merged by python -m ifguard.platform; do not edit.\n"
                   'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n' + "\n".join(body) + "\nEND LIBRARY\n")


def tracks(template=TEMPLATE):
    lines = ["# Routing tracks of the ifguard rows, written by python -m ifguard.platform; do not edit",
             f"make_tracks Metal1 -x_offset 0.0 -x_pitch {template.m1_pitch} -y_offset {template.m1_offset} "
             f"-y_pitch {template.m1_pitch}",
             f"make_tracks Metal2 -x_offset {template.m2_offset} -x_pitch {template.m2_pitch} -y_offset 0.0 "
             f"-y_pitch {template.m2_pitch}"]
    lines += [f"make_tracks {layer} -x_offset {offset} -x_pitch {pitch} -y_offset {offset} -y_pitch {pitch}"
              for layer, offset, pitch in UPPER_TRACKS]
    return "\n".join(lines) + "\n"


def pdn(template=TEMPLATE):
    return f"""# Power grid of the ifguard rows, written by python -m ifguard.platform; do not edit
add_global_connection -net {{VDD}} -pin_pattern {{^VDD$}} -power
add_global_connection -net {{VSS}} -pin_pattern {{^VSS$}} -ground
global_connect
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}}
add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{template.rail_width}}} -followpins
add_pdn_stripe -grid {{grid}} -layer {{TopMetal1}} -width {{2.200}} -pitch {{75.6}} -offset {{13.600}}
add_pdn_connect -grid {{grid}} -layers {{Metal1 TopMetal1}}
"""


def tapcell(roles=ROLES):
    return f"""# Tap cells of the ifguard rows, written by python -m ifguard.platform; do not edit
cut_rows
tapcell -distance 50 -tapcell_master {roles["TAP_CELL_NAME"]}
"""


def config(cells, roles=ROLES):
    lines = ["# ifguard platform for OpenROAD-flow-scripts, written by python -m ifguard.platform; do not edit",
             "export PROCESS = ihp-sg13g2",
             "export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef",
             "export SC_LEF = $(PLATFORM_DIR)/lef/ifguard.lef"]
    for key, corner in CORNERS.items():
        lines.append(f"export {key}_LIB_FILES = $(PLATFORM_DIR)/lib/ifguard_{corner}.lib")
    lines += ["export LIB_FILES = $(TYP_LIB_FILES)",
              "export GDS_FILES = " + " ".join(f"$(PLATFORM_DIR)/gds/{cell}.gds" for cell in cells),
              "export CDL_FILE = $(PLATFORM_DIR)/cdl/ifguard.cdl",
              "export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v",
              "export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v",
              "export ABC_LOAD_IN_FF = 6.0",
              "export PLACE_SITE = IfgSite",
              "export IO_PLACER_V ?= Metal2",
              "export IO_PLACER_H ?= Metal3",
              "export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl",
              "export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl",
              "export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl",
              "export PLACE_DENSITY ?= 0.60",
              "export MIN_ROUTING_LAYER ?= Metal2",
              "export MAX_ROUTING_LAYER ?= Metal5",
              "export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl",
              "export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt",
              "export FILL_CONFIG = $(PLATFORM_DIR)/fill.json",
              "export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules",
              "export PWR_NETS_VOLTAGES ?= VDD 1.2",
              "export GND_NETS_VOLTAGES ?= VSS 0.0",
              "export IR_DROP_LAYER ?= Metal1",
              "export DONT_USE_CELLS += ifg_tap ifg_fill_4 ifg_fill_1"]
    lines += [f"export {key} = {value}" for key, value in roles.items()]
    return "\n".join(lines) + "\n"


def kit_cell_names(home):
    """Return the cell names of the kit's standard cell Liberty, to hold the platform free of them."""
    path = home / KIT_PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", required(path).read_text(), re.M))


def generate(cells, build=Path("build"), out=OUT, roles=ROLES):
    """Write the platform into out from the built views and the kit platform's cell-free files."""
    check_cells(roles, cells)
    home = flow_home()
    if out.exists():
        shutil.rmtree(out)
    for folder in ("lef", "lib", "gds", "cdl"):
        (out / folder).mkdir(parents=True)

    # Views of the library
    merged_lef(cells, build, out / "lef" / "ifguard.lef")
    for corner in CORNERS.values():
        shutil.copy(required(build / "lib" / f"ifguard_{corner}.lib"), out / "lib")
    for cell in cells:
        shutil.copy(required(build / "gds" / f"{cell}.gds"), out / "gds")
    (out / "cdl" / "ifguard.cdl").write_text("".join(required(Path("cells") / cell / f"{cell}.cdl").read_text()
                                                     for cell in cells))

    # Files of the kit platform that name no cell
    for name in TAKEN:
        source = required(home / KIT_PLATFORM / name)
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, out / name)

    # Name the layer map by its whole path, since the flow reads it from the folder of each DEF
    lyt = out / "sg13g2.lyt"
    text = lyt.read_text()
    if "<map-file>sg13g2.map</map-file>" not in text:
        raise PlatformError(f"{lyt}: no <map-file>sg13g2.map</map-file> to point at the copied map")
    lyt.write_text(text.replace("<map-file>sg13g2.map</map-file>", f"<map-file>{(out / 'sg13g2.map').resolve()}</map-file>"))

    # Files written here
    (out / "config.mk").write_text(config(cells, roles))
    (out / "make_tracks.tcl").write_text(tracks())
    (out / "pdn.tcl").write_text(pdn())
    (out / "tapcell.tcl").write_text(tapcell(roles))
    (out / "cells_latch.v").write_text("// ifguard has no latch cell yet, so no latch is mapped\n")
    (out / "cells_clkgate.v").write_text("// ifguard has no clock gate cell, so no clock gate is mapped\n")

    # Hold the platform free of kit cells
    kit = kit_cell_names(home)
    for path in [out / "config.mk"] + sorted(out.glob("*.tcl")):
        named = sorted(set(re.findall(r"\bsg13g2_\w+", path.read_text())) & kit)
        if named:
            raise PlatformError(f"{path} names kit cells: {', '.join(named)}")
    return out


def main(argv=None):
    from .cells import GENERATORS
    parser = argparse.ArgumentParser(prog="python -m ifguard.platform")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        out = generate(sorted(GENERATORS), out=Path(args.out))
    except PlatformError as error:
        print(f"platform: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"platform: {NAME} -> {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
