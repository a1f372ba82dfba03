"""Strike bench of the tie cells"""

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from . import liberty, ngspice, seu, waves
from .tiecells import TIES
from .ngspice import Corner, CornerError, SimulationError, read_corners
from .seu import StrikeError

CHARGES = (20e-15, 1000e-15)
STRIKE = 100e-12
ROOM = 27.0
TYPICAL = "typ_1p20V_25C"
TEMPLATE = "delay_7x7"
SCHEMATICS = Path("cells")
EXTRACTED = Path("build/extracted")
BUILD = Path("build/ties")
SENSES = {1: "pull-down", -1: "pull-up"}
LEVEL = 0.1                 # the output's greatest distance from its rail before a strike, as a share of VDD


@dataclass
class Strike:
    node: str
    sense: int
    load_pf: float
    charge_fc: float
    excursion_pct: float    # the output's largest move towards the wrong value, % of VDD
    wrong_ps: float         # time that the output spends past VDD/2 on the wrong side


# Netlists

def nets_of(lines):
    """Return the nets of a subcircuit's transistors, capacitors and resistors, in lower case."""
    nets = set()
    for drain, gate, source, _ in seu.transistors(lines[1:-1], "X"):
        nets.update((drain, gate, source))
    for line in lines[1:-1]:
        words = line.split()
        if len(words) > 2 and words[0][0].upper() in "CR":
            nets.update(word.lower() for word in words[1:3])
    return nets


def tie_cell(name, netlist):
    """Return a tie as its netlist holds it, checked against its schematic: the same ports, every internal node
    of the schematic, and a transistor channel on the output."""
    if name not in TIES:
        raise StrikeError(f"{name} is not a tie cell; the ties are {', '.join(sorted(TIES))}")
    output = TIES[name]["output"]
    schematic = SCHEMATICS / name / f"{name}.cdl"
    _, ports, nodes = seu.spice_of_cdl(seu.read_subckt(schematic, name), name)
    if sorted(port.lower() for port in ports) != sorted([output.lower(), "vdd", "vss"]):
        raise StrikeError(f"{name}: {schematic} has ports {' '.join(ports)}, not {output}, VDD and VSS")

    # Compare the netlist with the schematic
    path = Path(netlist)
    if not path.is_file():
        raise StrikeError(f"{name}: missing netlist {path}")
    lines = seu.read_subckt(path, name)
    found = lines[0].split()[2:]
    if [port.lower() for port in found] != [port.lower() for port in ports]:
        raise StrikeError(f"{name}: {path} has ports {' '.join(found)}, the schematic {' '.join(ports)}")
    nets = nets_of(lines)
    for node in nodes:
        if node.lower() not in nets:
            raise StrikeError(f"{name}: {path} lacks node {node}, which the strike runs name")

    # Look for a channel on the output
    devices = seu.transistors(lines[1:-1], "X")
    if not any(output.lower() in (drain, source) for drain, _, source, _ in devices):
        raise StrikeError(f"{name}: output {output} has no driver in {path}")

    # Hold each node to the devices that it meets in the schematic, so that no strike is filed under another name
    found_sides = seu.sides(devices)
    drawn_sides = seu.sides(seu.transistors(seu.read_subckt(schematic, name)[1:-1], "M"))
    for node in nodes + [output]:
        if found_sides.get(node.lower()) != drawn_sides.get(node.lower()):
            raise StrikeError(f"{name}: node {node} of {path} meets other devices than in {schematic}")
    return seu.Cell(name, ports, nodes, "\n".join(lines) + "\n", [output], [], [])


def senses(cell, node):
    """Return the senses of strike that the node's diffusions can collect: +1 on n+, -1 on p+."""
    found = [sense for sense in (1, -1) if seu.possible(cell, node, sense)]
    if not found:
        raise StrikeError(f"{cell.name}: node {node} has no drain or source diffusion, so no strike can reach it")
    return found


def loads_of(corner):
    """Return the smallest and the largest load of the delay grid in the corner's Liberty, in pF."""
    path = Path(corner.lib)
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise StrikeError(f"load grid: {error}")
    unit = [[word.lower() for word in args] for args in library.complex.get("capacitive_load_unit", [])]
    if unit != [["1", "pf"]]:
        raise StrikeError(f"{path}: capacitive_load_unit is not (1,pf)")
    templates = [group for group in library.children("lu_table_template") if group.name == TEMPLATE]
    if len(templates) != 1:
        raise StrikeError(f"{path} holds {len(templates)} lu_table_template ({TEMPLATE}) groups, not one")
    index = templates[0].complex.get("index_2", [])
    try:
        if len(index) != 1 or len(index[0]) != 1:
            raise liberty.LibertyError("not one quoted list")
        loads = liberty.numbers(index[0][0])
    except liberty.LibertyError as error:
        raise StrikeError(f"{path}: index_2 of lu_table_template ({TEMPLATE}): {error}")
    if not loads or not all(math.isfinite(load) and load > 0 for load in loads):
        raise StrikeError(f"{path}: index_2 of lu_table_template ({TEMPLATE}) is not a list of positive loads")
    return min(loads), max(loads)


# Runs

def deck(cell, corner, head, node, sense, load, charges):
    """Return a deck that strikes node with each charge in turn, the output loaded with load pF."""
    output = TIES[cell.name]["output"].lower()
    lines = list(head) + [seu.instance(cell), f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0",
                          f"cload {output} 0 {load * 1e-12:.6g}", ".param q=0",
                          seu.strike_source(cell.node_ref(node), sense, STRIKE)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, charge in enumerate(charges):
        lines += [f"alterparam q = {charge:.6g}", "reset",
                  f"tran {seu.MAX_STEP / 4:g} {STRIKE + seu.RECOVER:.6g} 0 {seu.MAX_STEP:g}",
                  f"wrdata strike_{number}.txt v({output})", "destroy all"]
    return lines + ["quit", ".endc", ".end"]


def judge(times, values, vdd, value, start, what):
    """Return the time that the output spends past vdd/2 away from value, and its largest move that way as a
    share of vdd, from the strike at start to the end of the run."""
    try:
        return seu.wrong_time(times, values, vdd, value, start, start + seu.RECOVER, what)
    except waves.MeasureError as error:
        raise StrikeError(str(error))


def label(node, sense, load):
    return f"{node} {SENSES[sense]} {load:g} pF"


def strike(cell, corner, header_of, node, sense, load, folder, charges=CHARGES):
    """Strike one node in one sense at each charge in one ngspice process; return a Strike for each charge."""
    spec = TIES[cell.name]
    what = f"{cell.name} {label(node, sense, load)}"
    probe = f"v({spec['output'].lower()})"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Clear the tables of an earlier run, so that a run that stops early cannot be read from them
    for number in range(len(charges)):
        (folder / f"strike_{number}.txt").unlink(missing_ok=True)
    try:
        log = ngspice.run(deck(cell, corner, header_of(f"{what} strike"), node, sense, load, charges), folder)
        tables = [ngspice.read_table(folder / f"strike_{number}.txt", [probe]) for number in range(len(charges))]
    except SimulationError as error:
        raise StrikeError(f"{what}: {error}")

    # Check the temperature of every transient, since under sign-off the header sets it and not this deck
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if len(temps) != len(charges) or any(abs(temp - corner.temp) > 0.01 for temp in temps):
        raise StrikeError(f"{what}: ngspice ran {len(temps)} analyses at "
                          f"{', '.join(f'{temp:g}' for temp in temps) or 'no temperature'} C, "
                          f"not {len(charges)} at {corner.temp:g} C; see {folder / 'ngspice.log'}")

    found = []
    for charge, data in zip(charges, tables):
        before = [value for when, value in zip(data["time"], data[probe]) if when <= STRIKE]
        rail = corner.vdd * spec["value"]
        if not before or abs(before[-1] - rail) > LEVEL * corner.vdd:
            start = f"{before[-1]:.3f} V" if before else "not sampled"
            raise StrikeError(f"{what}, {charge * 1e15:g} fC: {spec['output']} is {start} before the strike, not "
                              f"within {LEVEL:.0%} of VDD of its value {spec['value']}")
        wrong, excursion = judge(data["time"], data[probe], corner.vdd, spec["value"], STRIKE,
                                 f"{what}, {charge * 1e15:g} fC: {spec['output']}")
        found.append(Strike(node, sense, load, charge * 1e15, 100 * excursion, wrong * 1e12))
    text = "; ".join(f"{s.charge_fc:g} fC moves {spec['output']} {s.excursion_pct:.3g}% of VDD, "
                     f"{s.wrong_ps:.3g} ps past VDD/2" for s in found)
    print(f"tiestrike: {what}: {text}", flush=True)
    return found


def plan(cell, loads):
    """Return (node, sense, load) of every run: each internal node and the output, in each sense that its
    diffusions allow, at each load."""
    nodes = cell.nodes + [TIES[cell.name]["output"]]
    return [(node, sense, load) for node in nodes for sense in senses(cell, node) for load in loads]


def sweep(cell, corner, header_of, jobs, folder, workers):
    def one(job):
        node, sense, load = job
        return strike(cell, corner, header_of, node, sense, load,
                      Path(folder) / f"{node}_{SENSES[sense]}_{load:g}pF")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return [found for result in pool.map(one, jobs) for found in result]


def worst(strikes, load):
    """Return the greatest time past VDD/2 and the greatest excursion over the strikes at load."""
    at = [s for s in strikes if s.load_pf == load]
    if not at:
        raise StrikeError(f"no strike ran at {load:g} pF")
    return max(s.wrong_ps for s in at), max(s.excursion_pct for s in at)


def figures(strikes, loads, runs):
    low, high = worst(strikes, min(loads)), worst(strikes, max(loads))
    return {"wrong_ps_min_load": low[0], "wrong_ps_max_load": high[0],
            "excursion_pct_min_load": low[1], "excursion_pct_max_load": high[1], "runs": runs}


def tie_bench(name, netlist, corner, header_of, folder, workers, command):
    """Strike one tie on its netlist, write ties.json in folder and print the figures; return them."""
    if workers < 1:
        raise StrikeError(f"--jobs must be 1 or more, not {workers}")
    started = time.time()
    cell = tie_cell(name, netlist)
    output = TIES[name]["output"]
    loads = sorted(set(loads_of(corner)))
    jobs = plan(cell, loads)
    print(f"tiestrike: {name} at {corner.name}, {corner.temp:g} C on {netlist}: {len(jobs)} ngspice runs, "
          f"{' and '.join(f'{load:g}' for load in loads)} pF on {output}, "
          f"{' and '.join(f'{charge * 1e15:g}' for charge in CHARGES)} fC", flush=True)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    strikes = sweep(cell, corner, header_of, jobs, folder, workers)
    values = figures(strikes, loads, len(jobs))
    seconds = time.time() - started

    # Keep every strike for the report
    record = {"cell": name, "output": output, "value": TIES[name]["value"], "corner": corner.name,
              "temp": corner.temp, "vdd": corner.vdd, "netlist": str(netlist), "command": command,
              "loads_pf": loads, "figures": values, "seconds": round(seconds, 1),
              "strikes": [asdict(s) for s in strikes]}
    (folder / "ties.json").write_text(json.dumps(record, indent=1) + "\n")

    most = max(strikes, key=lambda s: (s.excursion_pct, s.wrong_ps))
    print(f"tiestrike: {name}: {output} moves most, {most.excursion_pct:.3g}% of VDD, under a {SENSES[most.sense]} "
          f"on {most.node} at {most.charge_fc:g} fC with {most.load_pf:g} pF", flush=True)
    plural = "s" if workers != 1 else ""
    print(f"tiestrike: {name}: {len(jobs)} ngspice runs in {seconds:.1f} s on {workers} worker{plural}; record in "
          f"{folder / 'ties.json'}", flush=True)
    for key, value in values.items():
        print(f"{key} = {value:.6g}", flush=True)
    return values, strikes


# Entry points

def corner_named(name, temp):
    corners = {corner.name: corner for corner in read_corners()}
    if name not in corners:
        raise StrikeError(f"corner {name} is not in the limits file")
    base = corners[name]
    return Corner(base.name, base.process, base.vdd, temp, base.lib)


def bench(args):
    """Strike the tie of sign-off's netlist at the corner and temperature that sign-off sets."""
    try:
        header, netlist, folder = (Path(os.environ[name])
                                   for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner_name, temp = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise StrikeError(f"the bench runs under signoff run, which sets {error.args[0]}")
    except ValueError:
        raise StrikeError(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']} is not a number")
    corner = corner_named(corner_name, temp)

    # Refuse a supply other than the corner's, since the deck's sources take the limits file's
    supply = os.environ.get("SIGNOFF_VDD", str(corner.vdd))
    try:
        volts = float(supply)
    except ValueError:
        raise StrikeError(f"SIGNOFF_VDD={supply} is not a number")
    if abs(volts - corner.vdd) > 1e-6:
        raise StrikeError(f"SIGNOFF_VDD={supply} V, but corner {corner.name} is at {corner.vdd:g} V")

    # Take the tie from the netlist
    name = seu.subckt_name(netlist)
    if name not in TIES:
        raise StrikeError(f"{netlist}: its first subcircuit {name} is not a tie; "
                          f"the ties are {', '.join(sorted(TIES))}")
    tie_bench(name, netlist, corner, lambda title: ngspice.signoff_header(title, header, [netlist]), folder,
              args.jobs, args.command_line)
    return 0


def run(args):
    """Strike a tie at typ and 27 C with the project's own model header."""
    netlist = args.netlist or EXTRACTED / f"{args.cell}.spice"
    folder = args.folder or BUILD / args.cell
    corner = corner_named(TYPICAL, ROOM)
    tie_bench(args.cell, netlist, corner, lambda title: ngspice.header(title, corner, netlist), folder, args.jobs,
              args.command_line)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.tiestrike")
    commands = parser.add_subparsers(dest="command", required=True)
    signed = commands.add_parser("bench", help="the sign-off bench seu_ties, under signoff run")
    signed.add_argument("--jobs", type=int, default=ngspice.cores())
    own = commands.add_parser("run", help="strike a tie at typ and 27 C outside sign-off")
    own.add_argument("cell")
    own.add_argument("--netlist", type=Path)
    own.add_argument("--folder", type=Path)
    own.add_argument("--jobs", type=int, default=ngspice.cores())
    args = parser.parse_args(argv)
    args.command_line = "python -m ifguard.tiestrike " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        return {"bench": bench, "run": run}[args.command](args)
    except (StrikeError, SimulationError, CornerError) as error:
        print(f"tiestrike: FAILED: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
