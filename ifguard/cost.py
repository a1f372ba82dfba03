"""Cost of one simulation run"""

import argparse
import re
import sys
import time
from pathlib import Path

from . import ngspice, seu, upset
from .dicecells import CELLS as DICE_CELLS
from .characterise import CharacteriseError, netlist_of, ports_of
from .characterise import sequential
from .libtables import TableError, kit_index

WORK = Path("build/cost")

# The first flip-flop of the DICE family, whose runs the costs are of
FLOP = next(cell for cell in DICE_CELLS.values() if cell.kind == "flop")
CELL = FLOP.name
COUNTS = ("Transient timepoints", "Accepted timepoints", "Rejected timepoints", "Transient iterations",
          "Total analysis time (seconds)", "Transient analysis time", "Transient load time")
USAGE = re.compile(r"^\s*(?P<name>[A-Za-z][A-Za-z ()-]*?)\s*=\s*(?P<value>[-+0-9.eE]+)\s*$")


class CostError(RuntimeError):
    pass


def usage(lines, what):
    """Return the counts of ngspice's rusage report that COUNTS names; fail naming what lacks one."""
    found = {}
    for line in lines:
        match = USAGE.match(line)
        if match and match.group("name") in COUNTS:
            found[match.group("name")] = float(match.group("value"))
    missing = [name for name in COUNTS if name not in found]
    if missing:
        raise CostError(f"{what}: rusage printed no {', '.join(missing)}")
    return found


def measured(what, session, started, run):
    """Run one analysis in the session and return its row: CPU time by phase and the solver's step counts."""
    before = dict(session.phases)
    run()
    phases = {name: session.phases[name] - (0.0 if name == "load" else before[name]) for name in ngspice.PHASES}
    counts = usage(session.command("rusage all", phase="setting"), what)

    # Split the transient command into its operating point and its steps, by ngspice's own clock
    whole = counts["Total analysis time (seconds)"]
    share = (whole - counts["Transient analysis time"]) / max(whole, 1e-9)
    if not 0.0 <= share <= 1.0:
        raise CostError(f"{what}: rusage gives a transient longer than the whole analysis")
    phases["operating point"] += share * phases["transient"]
    phases["transient"] -= share * phases["transient"]
    evaluation = counts["Transient load time"] / max(counts["Transient analysis time"], 1e-9)
    return {"run": what, "wall": time.time() - started, **phases, **counts, "evaluation": evaluation}


def typical_corner():
    corners = [corner for corner in ngspice.read_corners() if corner.process == "tt"]
    if not corners:
        raise CostError("the limits file names no typical corner")
    return corners[0]


def setup_trial(folder):
    """Return the row of one setup trial of the flip-flop at the fastest slews, as the characteriser runs it."""
    corner = typical_corner()
    netlist = netlist_of(CELL)
    _, loads = kit_index(CELL, corner)
    started = time.time()
    bench = sequential.Bench(CELL, corner, netlist, ports_of(netlist, CELL), sequential.FLOPS[CELL], folder,
                             loads[0] * 1e-12, f"{CELL} cost of a setup trial")
    try:
        point = sequential.Point("setup", "rise", 0, 0)
        return measured(f"characterise: {CELL} setup trial, {corner.name}", bench.session, started,
                        lambda: sequential.constraint_run(bench, point, 0.3e-9))
    finally:
        bench.close()


def strike(folder, steps=seu.STEPS):
    """Return the row of one 1000 fC strike on the first master node of the extracted flip-flop holding 0 with CLK
    high, at 27 C."""
    base = typical_corner()
    corner = ngspice.Corner(base.name, base.process, base.vdd, upset.ROOM, base.lib)
    cell = seu.extracted_cell(FLOP)
    node = FLOP.role("master")[0]
    head = ngspice.header(f"{CELL} cost of a strike", corner, seu.extracted_path(FLOP))
    run = seu.Run("hold_clk_high", 0)
    at_strike, state, initial = upset.reference(cell, corner, run, folder / "reference", head, steps)
    started = time.time()
    striker = upset.Striker(cell, corner, run, [node], [seu.sense_of(cell, corner, run, node, at_strike, state)],
                            state, folder / "strike", head, initial, steps)
    start = "from the reference's state" if steps.from_state else "from time 0"
    try:
        return measured(f"signoff bench: {CELL} strike on {node}, {run.name}, {corner.name} at 27 C, {start}, "
                        f"{steps.max_step * 1e12:g} ps step", striker.session, started,
                        lambda: striker.strike(1000e-15))
    finally:
        striker.close()


def table(rows):
    out = ["| run | model load (s) | operating point (s) | transient steps (s) | output (s) | settings (s) | "
           "timepoints | rejected | iterations | device evaluation in the steps |",
           "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        out.append(f"| {row['run']} | {row['load']:.2f} | {row['operating point']:.2f} | {row['transient']:.2f} | "
                   f"{row['output']:.2f} | {row['setting']:.2f} | {row['Transient timepoints']:.0f} | "
                   f"{row['Rejected timepoints']:.0f} | {row['Transient iterations']:.0f} | "
                   f"{100 * row['evaluation']:.0f}% |")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.cost",
                                     description="Time the phases of one characterisation run and one strike")
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)
    rows = []
    try:
        for name, run in (("setup", setup_trial), ("slow strike", lambda folder: strike(folder, seu.SLOW_STEPS)),
                          ("strike", strike)):
            print(f"cost: {name} run", flush=True)
            rows.append(run(args.work / name.replace(" ", "_")))
    except (CostError, CharacteriseError, TableError, ngspice.SimulationError, ngspice.CornerError, seu.StrikeError,
            sequential.SequentialError, OSError) as error:
        print(f"cost: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print("\n".join(table(rows)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
