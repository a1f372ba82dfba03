"""ifguard characteriser, command line"""

import argparse
import json
import sys
import time

from .. import ngspice
from . import BUILD, CharacteriseError, characterise, pick_corners, write_libraries
from ..cells import GENERATORS
from .liberty import LibertyError

COMMAND = "make characterise (python -m ifguard.characterise)"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.characterise")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--corner", action="append", default=[], help="default: every corner of the limits file")
    parser.add_argument("--jobs", type=int, default=ngspice.cores(), help="ngspice processes at once (default: cores)")
    args = parser.parse_args(argv)
    cells = args.cells or sorted(GENERATORS)
    started = time.time()
    try:
        corners = pick_corners(args.corner)
        jobs, setups = characterise(cells, corners, max(1, args.jobs))
        write_libraries(cells, corners, jobs, setups, COMMAND)
    except (CharacteriseError, ngspice.CornerError, LibertyError) as error:
        print(f"characterise: FAILED:\n{error}", file=sys.stderr, flush=True)
        return 1

    # Record run counts and times for the report
    timing = {"workers": args.jobs, "wall_s": round(time.time() - started, 2), "cells": {}}
    for job in jobs:
        entry = timing["cells"].setdefault(f"{job.cell}/{job.corner.name}",
                                           {"processes": 0, "ngspice_s": 0.0, "first": job.started, "last": 0.0})
        entry["processes"] += 1
        entry["ngspice_s"] = round(entry["ngspice_s"] + job.seconds, 2)
        entry["first"] = min(entry["first"], job.started)
        entry["last"] = max(entry["last"], job.started + job.seconds)
    for entry in timing["cells"].values():
        entry["wall_s"] = round(entry.pop("last") - entry.pop("first"), 2)
    (BUILD / "lib" / "characterise.json").write_text(json.dumps(timing, indent=1) + "\n")
    print(f"characterise: {len(jobs)} jobs in {timing['wall_s']} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
