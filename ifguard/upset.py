"""Upset study of the DICE cells"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import ngspice, seu, waves
from .ngspice import Corner, CornerError, SimulationError, read_corners
from .seu import Cell, Run, StrikeError

# Charges of a series: 1 to 1000 fC, 8 points evenly spaced in log
CHARGES = tuple(round(1e-15 * 10 ** (3 * k / 7), 20) for k in range(8))
PAIR_CHARGES = (20e-15, 1000e-15)
STUDY_TEMPS = (-40.0, 27.0, 125.0)
ROOM = 27.0
FALL_DELAYS = (100e-12, 300e-12)
GRID_DELAYS = (0.0, 100e-12, 300e-12, 600e-12)
BISECT = 0.02
BISECT_STEPS = 10           # between two charges of the series 2% takes 7; below the first, 9 reach a tenth of it
KIT_EXTRACTED = Path("build/extracted/kit")
KIT_STORAGE = {"sg13g2_dlhq_1": ("qint", "qint_b"), "sg13g2_dfrbpq_1": ("net6", "net4", "net5", "net2")}
HARDENING = Path("build/hardening/summary.json")
RULES = Path("rules/hardening.json")


# Strike series in one ngspice process

class Striker:
    """One ngspice process that strikes one node, or a pair, of one run with one charge after another."""

    def __init__(self, cell, corner, run, nodes, senses, state, folder, head, initial=None, steps=seu.STEPS):
        clk, data, self.strike_at, self.end, _ = run.stimulus()
        self.cell, self.corner, self.run, self.nodes, self.state, self.steps = cell, corner, run, nodes, state, steps
        title = f"{cell.name} {run.name} strike on {' and '.join(nodes)}"

        # Begin just before the strike, from the reference's node voltages there
        if steps.from_state:
            if not initial:
                raise StrikeError(f"{title}: no node voltages of the reference to start from")
            start = self.strike_at - seu.LEAD
            clk, data = (seu.shifted(points, start, f"{title}, {name}") for name, points in (("CLK", clk), ("D", data)))
            self.strike_at, self.end = seu.LEAD, self.end - start
        lines = seu.bench(cell, corner, title, None, clk, data, head=list(head)) + [".param q=0"]
        if steps.from_state:
            lines += initial
        for number, (node, sense) in enumerate(zip(nodes, senses)):
            lines.append(seu.strike_source(cell.node_ref(node), sense, self.strike_at).replace("bstrike", f"bstrike{number}", 1))
        lines.append(".end")
        struck = [node for node in nodes if node not in cell.storage]
        self.watched = [seu.probe(cell, name) for name in cell.storage + struck] + ["v(clk)"]
        self.folder = Path(folder)
        self.session = ngspice.Session(lines, folder)
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")

    def strike(self, charge):
        what = (f"{self.cell.name} {self.run.name} at {self.corner.name}, {self.corner.temp:g} C, strike on "
                f"{' and '.join(self.nodes)} at {charge * 1e15:.4g} fC")
        table = self.folder / "strike.txt"
        table.unlink(missing_ok=True)
        try:
            self.session.command(f"alterparam q = {charge:.6g}")
            self.session.command("reset")
            self.session.command(f"tran {self.steps.max_step / 4:g} {self.end:.6g} 0 {self.steps.max_step:g}")
            self.session.command(f"wrdata strike.txt {' '.join(self.watched)}")
        except SimulationError as error:
            raise StrikeError(f"{what}: {error}")
        outcome = seu.outcome_of(self.cell, self.corner, self.run, "+".join(self.nodes), charge, table, self.watched,
                                 self.state, self.strike_at, self.end, self.nodes)
        try:
            self.session.command("destroy all")
        except SimulationError as error:
            raise StrikeError(f"{what}: {error}")
        return outcome

    def close(self):
        self.session.close()


def bisect(flips, low, high, share=BISECT, steps=BISECT_STEPS):
    """Return the least charge that flips, to share of itself: low keeps, high flips. A bisection that has not
    closed in steps fails."""
    if not low < high:
        raise StrikeError(f"bisection needs a kept charge under a flipping one, not {low:g} and {high:g}")
    for _ in range(steps):
        if high - low <= share * high:
            return high
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low = middle
    if high - low <= share * high:
        return high
    raise StrikeError(f"bisection did not close to {share:.0%} in {steps} steps: {low:g} keeps, {high:g} flips")


@dataclass
class Series:
    cell: str
    nodes: list
    run: str
    kind: str
    bit: int
    temp: float
    corner: str
    outcomes: list = field(default_factory=list)
    qcrit: float = None         # least flipping charge, to 2%; None where nothing flipped in the range
    counted: bool = True
    undecided: str = None       # why a grid series stopped with a node between the levels
    impossible: str = None      # why no strike of the series can happen: its node lacks the diffusion of its sense

    @property
    def flipped(self):
        return self.qcrit is not None

    @property
    def q_glitch(self):
        return max((o.q_wrong or 0.0 for o in self.outcomes), default=0.0)


def strike_series(cell, corner, run, nodes, senses, state, folder, head, charges, kind, counted=True, initial=None,
                  steps=seu.STEPS):
    """Strike with rising charges until one flips; bisect below it. Return the Series."""
    series = Series(cell.name, list(nodes), run.name, kind, run.bit, corner.temp, corner.name, counted=counted)
    for node in nodes:
        if not cell.has(node):
            raise StrikeError(f"{cell.name} {run.name}: node {node} is not in the netlist "
                              f"(charges {charges[0] * 1e15:g} to {charges[-1] * 1e15:g} fC)")
    striker = Striker(cell, corner, run, nodes, senses, state, folder, head, initial, steps)
    try:
        kept = 0.0
        for charge in charges:
            outcome = striker.strike(charge)
            series.outcomes.append(outcome)
            if outcome.flipped:
                def flips(value):
                    trial = striker.strike(value)
                    series.outcomes.append(trial)
                    return trial.flipped
                try:
                    series.qcrit = bisect(flips, kept, charge)
                except StrikeError as error:
                    raise StrikeError(f"{cell.name} {run.name} at {corner.name}, {corner.temp:g} C, strike on "
                                      f"{' and '.join(nodes)}: {error}")
                break
            kept = charge
    finally:
        striker.close()
    return series


# Cells and their runs

# Master nodes struck with D opposite as CLK rises, whose longest clock to Q is the edge window
EDGE_WINDOW = "master, across CLK rising"

def kit_cells(grid, folder=KIT_EXTRACTED):
    """Return the kit's latch and flip-flop from the netlists that signoff extract writes, their outputs loaded as
    that of the DICE cell grid."""
    cells = []
    for name, storage, master, slave, ties, clock in (
            ("sg13g2_dlhq_1", list(KIT_STORAGE["sg13g2_dlhq_1"]), ["qint", "qint_b"], [], {}, "GATE"),
            ("sg13g2_dfrbpq_1", list(KIT_STORAGE["sg13g2_dfrbpq_1"]), ["net6", "net4"], ["net5", "net2"],
             {"RESET_B": 1}, "CLK")):
        path = Path(folder) / f"{name}.spice"
        lines = seu.read_subckt(path, name)
        ports = lines[0].split()[2:]
        nodes = sorted({net for drain, gate, source, _ in seu.transistors(lines[1:-1], "X") for net in (drain, gate, source)
                        if net not in {port.lower() for port in ports}})
        missing = [node for node in storage + ["gate_b"] * (name == "sg13g2_dlhq_1") if node not in nodes]
        if missing:
            raise StrikeError(f"{name}: {path} lacks the node {', '.join(missing)}")
        cells.append(Cell(name, ports, nodes, "\n".join(lines) + "\n", storage + ["Q"], master, slave, ties=ties,
                          clock=clock, grid=grid))
    return cells


def reference(cell, corner, run, folder, head, steps=seu.STEPS):
    """Run the stimulus with no strike; return the node levels at the strike, the stored state, and the .ic lines
    that strike runs start from where steps say so."""
    at_strike, state, _ = seu.reference(cell, corner, run, folder, None, head=head, snapshot=steps.from_state)
    what = f"{cell.name} {run.name} at {corner.name}, {corner.temp:g} C"
    initial = seu.initial_state(Path(folder) / "initial.txt", cell, what) if steps.from_state else None
    return at_strike, state, initial


def study_jobs(cell, temp, grid=False):
    """Return (kind, run, nodes, charges) of the DICE cell's runs at one temperature."""
    charges = CHARGES
    jobs = []
    for bit in (0, 1):
        jobs += [("storage holding", Run("hold_clk_high", bit), [node], charges) for node in cell.master]
        jobs += [("storage holding", Run("hold_clk_low", bit), [node], charges) for node in cell.slave]
    if temp != ROOM and not grid:
        return jobs
    others = [node for node in cell.nodes if node not in cell.master + cell.slave] + [cell.output]
    pair_charges = charges if grid else PAIR_CHARGES
    for bit in (0, 1):
        for name in ("hold_clk_high", "hold_clk_low", "edge"):
            kind = "other node, D opposite, " + ("across CLK rising" if name == "edge" else "holding")
            jobs += [(kind, Run(name, bit), [node], pair_charges) for node in others]
        for delay in (GRID_DELAYS if grid else FALL_DELAYS):
            jobs += [("master, CLK falling", Run("clk_fall", bit, delay), [node], pair_charges) for node in cell.master]
        jobs += [(EDGE_WINDOW, Run("edge", bit), [node], pair_charges) for node in cell.master]
    return jobs


def kit_jobs(cells):
    """Return (kind, cell, run, nodes) of the kit reference: each storage node holding, GATE_B of the latch with D
    opposite, and each master node of the flip-flop with CLK falling 100 ps or later."""
    jobs = []
    for cell in cells:
        for bit in (0, 1):
            if cell.clock == "GATE":
                jobs += [("storage holding", cell, Run("latch_hold", bit), [node]) for node in cell.master]
                jobs.append(("GATE_B with D opposite", cell, Run("latch_hold", bit), ["gate_b"]))
            else:
                jobs += [("storage holding", cell, Run("hold_clk_high", bit), [node]) for node in cell.master]
                jobs += [("storage holding", cell, Run("hold_clk_low", bit), [node]) for node in cell.slave]
                for delay in FALL_DELAYS:
                    jobs += [("master, CLK falling", cell, Run("clk_fall", bit, delay), [node]) for node in cell.master]
    return jobs


def close_pairs(cell, summary=HARDENING, rules=RULES):
    """Return [(rule, node a, node b, um)] of storage pairs closer than their rule, from make hardening's summary."""
    try:
        data = json.loads(Path(summary).read_text())
        values = json.loads(Path(rules).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StrikeError(f"node spacings: {error}; run make hardening first")
    pairs = [pair for run in data.get("runs", []) for pair in run.get("pairs", []) if pair.get("cell") == cell.name]
    if not pairs:
        raise StrikeError(f"node spacings: {summary} holds no pair of {cell.name}")
    close = {}
    for pair in pairs:
        if pair.get("rule") and pair["um"] < values[pair["rule"]]:
            key = (pair["rule"], pair["a"], pair["b"])
            close[key] = min(close.get(key, pair["um"]), pair["um"])
    return [(rule, a, b, um) for (rule, a, b), um in sorted(close.items())], pairs


def nearest(pairs, node):
    """Return the least spacing from node to its same-bit partner and to its N to P partners, in um."""
    found = {}
    for pair in pairs:
        if node in (pair["a"], pair["b"]) and pair.get("rule"):
            found[pair["rule"]] = min(found.get(pair["rule"], pair["um"]), pair["um"])
    return found


# The sweep

def sweep(jobs, corner, head, folder, workers, label, keep_going=False, steps=seu.STEPS):
    """Run every job's reference once, then one series per job; return the series.

    A series whose sense the node's diffusions do not allow is returned as impossible, with no strike. keep_going
    records a series whose strike leaves a node between the levels as undecided and goes on, for the grid outside
    CI; the sign-off bench fails on it.
    """
    folder = Path(folder)
    references = {}
    runs = {(cell.name, run.name): (cell, run) for _, cell, run, _, _, _ in jobs}

    def one_reference(key):
        cell, run = runs[key]
        return key, reference(cell, corner, run, folder / cell.name / run.name / "reference", head, steps)

    def one_series(job):
        kind, cell, run, nodes, charges, counted = job
        at_strike, state, initial = references[(cell.name, run.name)]
        senses = [seu.sense_of(cell, corner, run, node, at_strike, state) for node in nodes]

        # Leave out a strike that the node's diffusions cannot collect
        barred = [f"{node} has no {'n+' if sense > 0 else 'p+'} diffusion to be pulled {'down' if sense > 0 else 'up'}"
                  for node, sense in zip(nodes, senses) if not seu.possible(cell, node, sense)]
        if barred:
            print(f"{label}: {cell.name} {run.name} {'+'.join(nodes)}: not struck, {'; '.join(barred)}", flush=True)
            return Series(cell.name, list(nodes), run.name, kind, run.bit, corner.temp, corner.name, counted=False,
                          impossible="; ".join(barred))
        try:
            series = strike_series(cell, corner, run, nodes, senses, state,
                                   folder / cell.name / run.name / "+".join(nodes), head, charges, kind, counted,
                                   initial, steps)
        except StrikeError as error:
            if not keep_going:
                raise
            print(f"{label}: UNDECIDED {error}", flush=True)
            return Series(cell.name, list(nodes), run.name, kind, run.bit, corner.temp, corner.name, counted=counted,
                          undecided=str(error))
        result = f"FLIP, critical charge {series.qcrit * 1e15:.3g} fC" if series.flipped else "kept"
        print(f"{label}: {cell.name} {run.name} {'+'.join(nodes)}: {result} after {len(series.outcomes)} strikes",
              flush=True)
        return series

    with ThreadPoolExecutor(max_workers=workers) as pool:
        references = dict(pool.map(one_reference, sorted(runs)))
        return list(pool.map(one_series, jobs))


def figures(series, kit_series):
    """Return the bench's figures from the DICE cell's series and the kit reference's."""
    counted = [s for s in series if s.counted and len(s.nodes) == 1]
    storage = [s for s in counted if s.kind == "storage holding"]
    flips = sum(1 for s in counted if s.flipped)
    least = min((s.qcrit for s in counted if s.flipped), default=None)
    out = {"single_node_flips": flips,
           "qcrit_single_min_fC": (least if least is not None else CHARGES[-1]) * 1e15,
           "q_glitch_storage_ps": max((s.q_glitch for s in storage), default=0.0) * 1e12}
    edge = [o.clock_to_q for s in counted if s.kind == EDGE_WINDOW for o in s.outcomes if o.clock_to_q is not None]
    if edge:
        out["edge_window_ps"] = max(edge) * 1e12
    if kit_series is not None:
        kinds = {}
        for s in kit_series:
            key = (s.cell, s.kind, "+".join(s.nodes), s.run)
            kinds[key] = kinds.get(key, False) or s.flipped
        out["kit_reference_misses"] = sum(1 for flipped in kinds.values() if not flipped)
    return out


def bench_name(description):
    return "seu_" + description.name.removeprefix("ifg_")


def bench(args):
    """Run the sign-off bench of the DICE cell in sign-off's netlist at the corner and temperature that sign-off
    sets."""
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner_name, temp = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise StrikeError(f"the bench runs under signoff run, which sets {error.args[0]}")
    except ValueError:
        raise StrikeError(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']} is not a number")
    corners = {corner.name: corner for corner in read_corners()}
    if corner_name not in corners:
        raise StrikeError(f"corner {corner_name} is not in the limits file")
    base = corners[corner_name]
    corner = Corner(base.name, base.process, base.vdd, temp, base.lib)
    description = seu.described(seu.subckt_name(netlist))
    cell = seu.extracted_cell(description, netlist)
    label = bench_name(description)
    started = time.time()
    result = {"cell": cell.name, "corner": corner.name, "temp": temp, "netlist": str(netlist),
              "command": args.command_line}

    # The study's temperatures strike the DICE cell; the corner's own temperature runs the kit reference
    if temp in STUDY_TEMPS:
        head = ngspice.signoff_header(f"{cell.name} strike", header, [netlist])
        jobs = [(kind, cell, run, nodes, charges, nodes[0] not in description.stage_nodes)
                for kind, run, nodes, charges in study_jobs(cell, temp)]
        pairs = []
        if temp == ROOM:
            close, spacing = close_pairs(cell)
            result["spacing"] = spacing
            for rule, a, b, um in close:
                for bit in (0, 1):
                    runs = {node: Run("hold_clk_high" if node in cell.master else "hold_clk_low", bit) for node in (a, b)}
                    if runs[a].name == runs[b].name:
                        pairs.append(("two-node", cell, runs[a], [a, b], CHARGES, True))
            result["close_pairs"] = [{"rule": rule, "a": a, "b": b, "um": um} for rule, a, b, um in close]
        print(f"{label}: {cell.name} at {corner.name}, {temp:g} C: {len(jobs)} series of single-node strikes, "
              f"{len(pairs)} of two-node strikes", flush=True)
        found = sweep(jobs + pairs, corner, head, folder / "dice", args.jobs, label)
        single = [s for s in found if len(s.nodes) == 1]
        values = figures(single, None)
        if temp == ROOM:
            values["two_node_flips"] = sum(1 for s in found if len(s.nodes) == 2 and s.flipped)
        result["series"] = [asdict(s) for s in found]
    else:
        kits = kit_cells(cell.name)
        head = ngspice.signoff_header("kit reference strike", header,
                                      [netlist] + [KIT_EXTRACTED / f"{kit.name}.spice" for kit in kits])
        jobs = [(kind, kit, run, nodes, CHARGES, True) for kind, kit, run, nodes in kit_jobs(kits)]
        print(f"{label}: kit reference at {corner.name}, {temp:g} C: {len(jobs)} series", flush=True)
        found = sweep(jobs, corner, head, folder / "kit", args.jobs, f"{label} kit")
        values = figures([], found)
        values = {"kit_reference_misses": values["kit_reference_misses"]}
        result["kit_series"] = [asdict(s) for s in found]

    result["figures"] = values
    result["seconds"] = round(time.time() - started, 1)
    (folder / "study.json").write_text(json.dumps(result, indent=1) + "\n")
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


def grid(args):
    """Strike the extracted cell over the full grid at one corner and the given temperatures, outside CI."""
    corners = {corner.process: corner for corner in read_corners()}
    if args.process not in corners:
        raise StrikeError(f"no {args.process} corner in the limits file")
    base = corners[args.process]
    description = seu.described(args.cell)
    netlist = seu.extracted_path(description)
    cell = seu.extracted_cell(description)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for temp in args.temps:
        corner = Corner(base.name, base.process, base.vdd, temp, base.lib)
        started = time.time()
        head = ngspice.header(f"{cell.name} strike", corner, netlist)
        jobs = [(kind, cell, run, nodes, charges, nodes[0] not in description.stage_nodes)
                for kind, run, nodes, charges in study_jobs(cell, temp, grid=True)]
        label = f"seu grid {corner.name} {temp:g} C"
        print(f"{label}: {len(jobs)} series of up to {len(CHARGES)} charges", flush=True)
        found = sweep(jobs, corner, head, out / f"{corner.name}_{temp:g}C", args.jobs, label, keep_going=True)
        values = figures(found, None)
        values["undecided"] = sum(1 for s in found if s.undecided)
        result = {"cell": cell.name, "corner": corner.name, "temp": temp, "netlist": str(netlist),
                  "command": args.command_line,
                  "figures": values, "series": [asdict(s) for s in found],
                  "seconds": round(time.time() - started, 1)}
        (out / f"{corner.name}_{temp:g}C.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"{label}: {result['figures']} in {result['seconds']:.0f} s", flush=True)
    return 0


SIGNOFF_RUNS = Path("build/signoff/ifguard/spec")
GRID = Path("build/seu/grid")


def fc(charge):
    return "none up to 1000 fC" if charge is None else f"{charge * 1e15:.3g} fC"


def um(value):
    return "none" if value is None else f"{value:.3f}"


def read_study(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StrikeError(f"{path}: {error}")


def report(args):
    """Write reports/seu.md from the last sign-off run of a DICE cell's bench and the grid runs."""
    from .sources import SourceError, commit
    description = seu.described(args.cell)
    label = bench_name(description)
    signoff = Path(args.signoff or SIGNOFF_RUNS / label)
    stage = [node for node in description.stage_nodes if node != description.output]
    runs = [read_study(path) for path in sorted(signoff.glob("*/study.json"))]
    dice = sorted((run for run in runs if "series" in run), key=lambda run: run["temp"])
    kit = [run for run in runs if "kit_series" in run]
    if not dice or not kit:
        raise StrikeError(f"no study.json of both kinds under {signoff}; run make test, whose signoff run writes them")
    grids = [read_study(path) for path in sorted(Path(args.grid).glob("*.json"))]
    try:
        revision = commit()
    except SourceError as error:
        raise StrikeError(str(error))
    spacing = next((run["spacing"] for run in dice if "spacing" in run), [])

    lines = [f"Generated by `make reports` from the last `signoff run` of bench {label} and the grid runs in "
             f"build/seu/grid, whose commands the last table names, on commit {revision}. Do not edit.", "",
             f"# Upset study of {description.name}", "",
             "Each series strikes one node of the extracted cell with rising charges (1 to 1000 fC, 8 points evenly",
             "spaced in log) in one ngspice process, reads every storage node and Q after each strike, and stops at",
             "the first flip. Where a point flips, bisection to 2% gives the critical charge. The pulse is",
             "Q (exp(-t/200 ps) - exp(-t/20 ps)) / 180 ps, against the node's level at the strike, with 1 fF on Q.",
             "A node is struck only in a sense that its diffusions in the extracted netlist allow: down where it has",
             "n+ diffusion in the substrate, up where it has p+ diffusion in NWell. A series that would need the other",
             "sense is left out and listed as not struck.",
             f"{description.output} and the inner nodes of its C-element ({', '.join(stage)}) are struck and reported, "
             "but not counted,",
             "because no cell can mask a strike on its own output stage.", "",
             "## Sign-off figures", "",
             "| corner | temperature (C) | series | not struck | strikes | single-node flips | least critical charge | "
             "longest Q glitch after a storage strike (ps) | time (s) | command |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for run in dice:
        single = [s for s in run["series"] if len(s["nodes"]) == 1]
        barred = sum(1 for s in single if s.get("impossible"))
        values = run["figures"]
        lines.append(f"| {run['corner']} | {run['temp']:g} | {len(single) - barred} | {barred} | "
                     f"{sum(len(s['outcomes']) for s in single)} | {values['single_node_flips']} | "
                     f"{values['qcrit_single_min_fC']:g} fC | {values['q_glitch_storage_ps']:g} | {run['seconds']:g} | "
                     f"`{run['command']}` under signoff run |")

    # Storage nodes beside their spacings
    lines += ["", "## Storage nodes", "",
              "Spacings are the least distances between drain diffusions that `make hardening` measured on the "
              "drawn cell.", "",
              "| node | kind | stored value | temperature (C) | corner | critical charge | nearest same-bit partner (um) | "
              "nearest N to P partner (um) | Q glitch (ps) |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for run in dice:
        for s in run["series"]:
            if s["kind"] != "storage holding" or len(s["nodes"]) != 1:
                continue
            node = s["nodes"][0]
            near = nearest(spacing, node)
            glitch = max((o["q_wrong"] or 0.0 for o in s["outcomes"]), default=0.0)
            lines.append(f"| {node} | {s['run'].rsplit('_bit', 1)[0]} | {s['bit']} | {s['temp']:g} | {s['corner']} | "
                         f"{fc(s['qcrit'])} | {um(near.get('HR.dice.a'))} | {um(near.get('HR.dice.b'))} | "
                         f"{glitch * 1e12:.0f} |")

    # Other nodes and the clock-edge runs at room temperature
    room = [run for run in dice if run["temp"] == ROOM]
    for title, kinds in (("Other nodes at 27 C, D opposite, 20 and 1000 fC",
                          ("other node, D opposite, holding", "other node, D opposite, across CLK rising")),
                         ("Master nodes with CLK falling during the strike, 27 C, 20 and 1000 fC",
                          ("master, CLK falling",))):
        lines += ["", f"## {title}", "", "| node | run | stored value | counted | result |", "| --- | --- | --- | --- | --- |"]
        for run in room:
            for s in run["series"]:
                if s["kind"] in kinds:
                    result = (f"not struck: {s['impossible']}" if s.get("impossible") else
                              fc(s["qcrit"]) if s["qcrit"] else "kept at both")
                    lines.append(f"| {s['nodes'][0]} | {s['run'].rsplit('_bit', 1)[0]} | {s['bit']} | "
                                 f"{'yes' if s['counted'] else 'no'} | {result} |")

    # Longest clock to Q after a master strike across CLK rising, from sign-off and from the grid at 27 C
    lines += ["", "## Edge window", "",
              "Each master node is struck with D opposite 50 ps before CLK rises, at 20 and 1000 fC in sign-off and",
              "at 8 charges in the grid. The edge window is the longest time from CLK rising to Q's last edge among",
              "these strikes. Allow it as the flip-flop's clock to Q in a cycle that a strike may hit. Strikes at",
              "other times around the edge are not run, so the window can be longer than this.", "",
              "| corner | temperature (C) | source | edge window (ps) |", "| --- | --- | --- | --- |"]
    for run in room:
        window = run["figures"].get("edge_window_ps")
        lines.append(f"| {run['corner']} | {run['temp']:g} | sign-off | "
                     f"{'not run' if window is None else f'{window:.0f}'} |")
    for run in sorted(grids, key=lambda run: (run["corner"], run["temp"])):
        if run["temp"] == ROOM:
            window = run["figures"].get("edge_window_ps")
            lines.append(f"| {run['corner']} | {run['temp']:g} | grid | "
                         f"{'not run on this build' if window is None else f'{window:.0f}'} |")

    # Two-node strikes
    lines += ["", "## Two-node strikes", ""]
    close = [pair for run in room for pair in run.get("close_pairs", [])]
    if close:
        lines += ["| rule | pair | spacing (um) | stored value | result |", "| --- | --- | --- | --- | --- |"]
        for run in room:
            for s in run["series"]:
                if len(s["nodes"]) == 2:
                    pair = next(p for p in close if {p["a"], p["b"]} == set(s["nodes"]))
                    lines.append(f"| {pair['rule']} | {' and '.join(s['nodes'])} | {pair['um']:.3f} | {s['bit']} | "
                                 f"{fc(s['qcrit'])} |")
    else:
        least = min((p["um"] for p in spacing if p.get("rule")), default=None)
        lines.append(f"No pair of storage nodes lies closer than its rule's value (least {least:.3f} um), so no "
                     "two-node strike was run.")

    # Kit reference
    lines += ["", "## Kit reference", "",
              "The kit's latch and flip-flop, extracted by `signoff extract`, go through the same series. The bench",
              "fails unless each of them flips in every kind of run below. Sign-off runs this part at the corner's",
              "own temperature, because its row names no other.", "",
              "| cell | kind | node | run | critical charge |", "| --- | --- | --- | --- | --- |"]
    for run in kit:
        for s in run["kit_series"]:
            lines.append(f"| {s['cell']} | {s['kind']} | {s['nodes'][0]} | {s['run']} | {fc(s['qcrit'])} |")
        lines.append("")
        lines.append(f"kit_reference_misses = {run['figures']['kit_reference_misses']} at {run['corner']}, "
                     f"{run['temp']:g} C, in {run['seconds']:g} s.")

    # Full grid
    lines += ["", "## Full grid", "",
              "Every run above at 8 charges, with CLK falling 0, 100, 300 and 600 ps after the strike starts, on the",
              "netlist in build/extracted.", ""]
    if grids:
        lines += ["| corner | temperature (C) | series | not struck | single-node flips | undecided | "
                  "least critical charge | longest Q glitch after a storage strike (ps) | time (s) | command |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for run in sorted(grids, key=lambda run: (run["corner"], run["temp"])):
            values = run["figures"]
            barred = sum(1 for s in run["series"] if s.get("impossible"))
            lines.append(f"| {run['corner']} | {run['temp']:g} | {len(run['series']) - barred} | {barred} | "
                         f"{values['single_node_flips']} | "
                         f"{values.get('undecided', 0)} | {values['qcrit_single_min_fC']:g} fC | "
                         f"{values['q_glitch_storage_ps']:g} | {run['seconds']:g} | `{run['command']}` |")
        flips = [(run, s) for run in grids for s in run["series"] if s["qcrit"] is not None]
        undecided = [(run, s) for run in grids for s in run["series"] if s.get("undecided")]
        if flips or undecided:
            lines += ["", "| corner | temperature (C) | node | run | counted | result |", "| --- | --- | --- | --- | --- | --- |"]
        for run, s in flips:
            lines.append(f"| {run['corner']} | {run['temp']:g} | {s['nodes'][0]} | {s['run']} | "
                         f"{'yes' if s['counted'] else 'no'} | flips, critical charge {fc(s['qcrit'])} |")
        for run, s in undecided:
            lines.append(f"| {run['corner']} | {run['temp']:g} | {s['nodes'][0]} | {s['run']} | "
                         f"{'yes' if s['counted'] else 'no'} | undecided: {s['undecided']} |")
    else:
        lines.append("Not run on this build: build/seu/grid holds no result.")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"seu: report -> {args.out}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.upset")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="the sign-off bench of a DICE cell, under signoff run")
    run.add_argument("--jobs", type=int, default=ngspice.cores())
    full = commands.add_parser("grid", help="every run at 8 charges and 4 CLK falling times, outside CI")
    full.add_argument("cell", help="a DICE cell")
    full.add_argument("--process", choices=["tt", "ss"], required=True)
    full.add_argument("--temps", type=float, nargs="+", required=True)
    full.add_argument("--jobs", type=int, default=ngspice.cores())
    full.add_argument("--out", default="build/seu/grid")
    written = commands.add_parser("report", help="write reports/seu.md")
    written.add_argument("cell", help="a DICE cell")
    written.add_argument("--signoff", help="the folder of its sign-off bench's runs; default: under "
                                           f"{SIGNOFF_RUNS.as_posix()}")
    written.add_argument("--grid", default=str(GRID))
    written.add_argument("--out", default="reports/seu.md")
    args = parser.parse_args(argv)
    args.command_line = "python -m ifguard.upset " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        return {"bench": bench, "grid": grid, "report": report}[args.command](args)
    except (StrikeError, SimulationError, CornerError, waves.MeasureError) as error:
        print(f"upset: FAILED: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
