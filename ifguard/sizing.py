"""Sizing study of the DICE flip-flop"""

import argparse
import json
import re
import shutil
import sys
import textwrap
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from . import ngspice, seu, upset, waves
from .characterise import CharacteriseError, sequential
from .characterise.sequential import CONSTRAINT_SLEWS, FLOPS, Point, SequentialError
from .datasheet.bench import CONSTRAINT_LOAD, BenchError, ports_checked
from .dicecells import DFF, DescriptionError, check, device_class, resized
from .libtables import POINT, TableError, kit_index
from .ngspice import CornerError, SimulationError, read_corners
from .seu import Run, StrikeError

COMMAND = "python -m ifguard.sizing"
BUILD = Path("build/sizing")
EXTRACTED = seu.extracted_path(DFF)
KIT = "sg13g2_dfrbpq_1"
KIT_NETLIST = upset.KIT_EXTRACTED / f"{KIT}.spice"
KIT_TIES = {"RESET_B": 1}
PAGE = Path("doc/dice_sizing.rst")

# Contacted drains need about 0.36 um of Activ, so no device goes below the keepers' 0.42 um
LEAST_WIDTH = 0.42

# Goals of the family: input loads in fF, and timing against the kit cell on the same bench
CLK_LIMIT = 15.0
D_LIMIT = 8.0
KIT_RATIO = 1.2

CONSTRAINT_SLEW = CONSTRAINT_SLEWS[0]

# Each point takes the one before it and changes these classes, widths in um
STEPS = (
    ("P0", "baseline", {}),
    ("P1", "CLK gates", {"MPC": 0.42, "MPME": 0.6, "MNSE": 0.42}),
    ("P2", "P1 and their stack partners", {"MNME": 0.42, "MPSE": 0.6}),
    ("P3", "P2 and D gates", {"MNMW": 0.42, "MPMW": 0.6, "MPMD": 0.42}),
    ("P4", "P3 and slave writes", {"MNSW": 0.42, "MPSW": 0.6}),
    ("P5", "P4 with every P write and enable at 0.42 um", {"MPME": 0.42, "MPSE": 0.42, "MPMW": 0.42, "MPSW": 0.42}),
)

ROLES = {
    "MPC": "local clock, P", "MNC": "local clock, N",
    "MPMD": "master data inverter, P", "MNMD": "master data inverter, N",
    "MPMW": "master write, P data", "MNMW": "master write, N data",
    "MPME": "master write, P enable", "MNME": "master write, N enable",
    "MPMK": "master keeper, P", "MNMK": "master keeper, N",
    "MPSW": "slave write, P data", "MNSW": "slave write, N data",
    "MPSE": "slave write, P enable", "MNSE": "slave write, N enable",
    "MPSK": "slave keeper, P", "MNSK": "slave keeper, N",
    "MPQ": "output C-element, P", "MNQ": "output C-element, N",
}


class SizingError(RuntimeError):
    pass


# Errors that fail one task of a point and leave the rest of the sweep running
FAILURES = (SimulationError, StrikeError, SequentialError, BenchError, CharacteriseError, waves.MeasureError,
            TableError, SizingError, OSError)


def points(steps=STEPS):
    """Return (name, change, widths) of every point, each taking the widths of the one before."""
    widths, found = {}, []
    for name, change, delta in steps:
        widths = {**widths, **delta}
        found.append((name, change, dict(widths)))
    return found


# Netlists

def spice_value(text):
    """Return a SPICE number, with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise SizingError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def class_widths(lines):
    """Return {class: sorted widths in um} of the M lines of a CDL subcircuit."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == "M":
            width = [word for word in words if word.lower().startswith("w=")]
            if len(width) != 1:
                raise SizingError(f"{words[0]}: {len(width)} widths on its line, not one")
            found.setdefault(device_class(words[0]), set()).add(round(spice_value(width[0][2:]) * 1e6, 6))
    return {name: sorted(values) for name, values in found.items()}


def variant(lines, widths):
    """Return CDL lines with w= of every device of each class in widths set to that width in um."""
    classes = class_widths(lines)
    unknown = sorted(set(widths) - set(classes))
    if unknown:
        raise SizingError(f"no device of class {', '.join(unknown)} in the schematic")
    narrow = sorted(name for name, width in widths.items() if width < LEAST_WIDTH - 1e-9)
    if narrow:
        raise SizingError(f"{', '.join(f'{name} at {widths[name]:g} um' for name in narrow)}: under the least width "
                          f"of {LEAST_WIDTH:g} um")
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == "M" and device_class(words[0]) in widths:
            words = [f"w={widths[device_class(words[0])]:g}u" if word.lower().startswith("w=") else word
                     for word in words]
            line = " ".join(words)
        out.append(line)
    return out


def gate_width(lines, net):
    """Return the total gate width in um of the M lines whose gate is net."""
    total = 0.0
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == "M" and words[2].lower() == net.lower():
            total += spice_value(next(word[2:] for word in words if word.lower().startswith("w=")))
    return total * 1e6


@dataclass
class Wiring:
    capacitors: list        # (name, net, net, farads), on schematic node names
    floating: list          # lines that hold wiring pieces without a device to ground, as extracted
    source: str

    def lines(self):
        return [f"{name} {a} {b} {farads:.6g}" for name, a, b, farads in self.capacitors] + self.floating


def wiring(extracted=EXTRACTED, description=DFF):
    """Return the capacitors of an extracted netlist with their nets renamed to the schematic's nodes."""
    drawn = seu.extracted_cell(description, extracted)
    names = {name.lower(): name for name in drawn.ports + drawn.nodes}
    names.update({net.lower(): node for node, net in drawn.aliases.items()})
    lines = seu.read_subckt(extracted, drawn.name)[1:-1]

    # Keep metal pieces that reach no device, with the resistor that gives each a DC path
    floating = {}
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == "R" and len(words) == 4 and "0" in words[1:3]:
            floating[(words[1] if words[2] == "0" else words[2]).lower()] = line

    capacitors, used = [], set()
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) != 4:
            raise SizingError(f"{extracted}: unreadable capacitor line: {line}")
        nets = []
        for net in words[1:3]:
            if net.lower() in names:
                nets.append(names[net.lower()])
            elif net.lower() in floating:
                nets.append(net)
                used.add(net.lower())
            else:
                raise SizingError(f"{extracted}: {words[0]} reaches {net}, which is neither a node of the schematic "
                                  "nor a floating piece")
        capacitors.append((words[0], nets[0], nets[1], spice_value(words[3])))
    if not capacitors:
        raise SizingError(f"{extracted}: no capacitor; the netlist carries no wiring")
    return Wiring(capacitors, [floating[net] for net in sorted(used)], str(extracted))


def net_totals(capacitors):
    """Return the capacitance to every other net of each net, in farads, by lower-case name."""
    totals = {}
    for _, a, b, farads in capacitors:
        for net in (a, b):
            totals[net.lower()] = totals.get(net.lower(), 0.0) + farads
    return totals


def extracted_capacitors(extracted=EXTRACTED, cell=DFF.name):
    """Return the capacitor lines of an extracted netlist as (name, net, net, farads), names as written."""
    found = []
    for line in seu.read_subckt(extracted, cell)[1:-1]:
        words = line.split()
        if words and words[0][0].upper() == "C":
            found.append((words[0], words[1], words[2], spice_value(words[3])))
    return found


def schematic_subckt(lines, wire, name=DFF.name):
    """Return the ngspice subcircuit of CDL lines with the wiring's capacitors inside it."""
    text, _, _ = seu.spice_of_cdl(lines, name)

    # Set pre_layout=0 as the extraction does, because the kit's pre-layout default adds gate parasitics that the
    # extracted wiring already holds, about 5 fF more on CLK
    body = [f"{line} pre_layout=0" if line.startswith("X") and "mos" in line.split()[5] else line
            for line in text.rstrip("\n").splitlines()]
    body[-1:-1] = [f"* Wiring of the drawn cell, from {wire.source}"] + wire.lines()
    return "\n".join(body) + "\n"


# Targets

@dataclass
class Target:
    name: str
    cell: str
    netlist: Path
    pins: tuple
    ties: dict = field(default_factory=dict)
    strike: seu.Cell = None         # the cell that the strike runs take; None runs none
    widths: dict = None             # um by class, for a point of the sweep
    change: str = ""
    facts: dict = field(default_factory=dict)


def point_target(name, change, widths, wire, folder):
    """Write a point's CDL and netlist under folder; return its target."""
    try:
        check(resized(DFF, widths))
    except DescriptionError as error:
        raise SizingError(f"{name}: {error}")
    lines = variant(seu.read_subckt(DFF.cdl, DFF.name), widths)
    folder.mkdir(parents=True, exist_ok=True)
    cdl = folder / f"{DFF.name}.cdl"
    cdl.write_text(f"* {DFF.name}, point {name} of {COMMAND}: {change}\n" + "\n".join(lines) + "\n")
    netlist = folder / f"{DFF.name}.spice"
    text = schematic_subckt(lines, wire)
    netlist.write_text(f"* {DFF.name}, point {name}, schematic with the drawn wiring\n" + text)
    strike = replace(seu.own_cell(DFF, cdl), text=text)
    facts = {"widths": {key: values[0] if len(values) == 1 else values for key, values in class_widths(lines).items()},
             "gate_width_um": {pin: round(gate_width(lines, pin), 4) for pin in (DFF.clock, DFF.data)}}
    return Target(name, DFF.name, netlist, FLOPS[DFF.name], strike=strike, widths=dict(widths), change=change,
                  facts=facts)


def drawn_target(netlist=EXTRACTED, name="drawn"):
    strike = seu.extracted_cell(DFF, netlist)
    return Target(name, DFF.name, Path(netlist), FLOPS[DFF.name], strike=strike, change=f"drawn cell, {netlist}")


def kit_target():
    if not KIT_NETLIST.is_file():
        raise SizingError(f"missing kit netlist {KIT_NETLIST}; run make extract")
    return Target("kit", KIT, KIT_NETLIST, ("CLK", "D", "Q"), dict(KIT_TIES), change=f"{KIT}, {KIT_NETLIST}")


# Benches

def corners():
    """Return the typical and slow corners of the limits file."""
    found = {corner.process: corner for corner in read_corners()}
    missing = [process for process in ("tt", "ss") if process not in found]
    if missing:
        raise SizingError(f"the limits file has no {' or '.join(missing)} corner")
    return {"typ": found["tt"], "slow": found["ss"]}


def datasheet_point(corner):
    """Return the clock slew in ns and load in pF at which the datasheet quotes the flip-flop."""
    slews, loads = kit_index(DFF.name, corner)
    return slews[POINT[0]], loads[POINT[1]]


def session(target, corner, folder, load_pf, run):
    ports = ports_checked(target.cell, corner, target.netlist, target.pins, target.ties)
    bench = sequential.Bench(target.cell, corner, target.netlist, ports, target.pins, folder, load_pf * 1e-12,
                             f"{target.cell} {target.name} {folder.name}, {corner.name}", target.ties)
    try:
        return run(bench)
    finally:
        bench.close()


def clock_figures(target, corner, folder):
    """Return clock to Q, CLK capacitance and energy at the datasheet's point, in s, F and J."""
    slew, load = datasheet_point(corner)
    row = session(target, corner, folder, load, lambda bench: sequential.clock_row(bench, 0, [slew], [load]))
    return {"clock_to_q_rise": row[("rise", 0)]["delay"], "clock_to_q_fall": row[("fall", 0)]["delay"],
            "clk_capacitance": (row[("rise", 0)]["capacitance"] + row[("fall", 0)]["capacitance"]) / 2,
            "energy": (row[("rise", 0)]["energy"] + row[("fall", 0)]["energy"]) / 2,
            "energy_held": (row["still"]["rise"] + row["still"]["fall"]) / 2,
            "slew_ns": slew, "load_pf": load}


def data_figures(target, corner, folder):
    """Return the D capacitance at the datasheet's clock slew, the mean of every D edge with CLK low and high."""
    slew, load = datasheet_point(corner)
    edges = session(target, corner, folder, load, lambda bench: sequential.data_runs(bench, [slew]))
    return {"d_capacitance": sum(edge["capacitance"] for edge in edges.values()) / len(edges)}


# Long enough for any point to store a bit, so that the preset check starts from a known state
HOLD_PULSE = 2e-9


def preset_check(target, corner, folder):
    """Fail unless the characteriser's first, short CLK pulse stores each bit over the other.

    Its clock, setup and pulse runs read only Q at their end, so a first capture that fails leaves Q at the
    operating point's bit, and a run can then pass that should fail.
    """
    fast = sequential.ramp(CONSTRAINT_SLEW)

    def stores(bench, bit):
        # Store the other bit with a long pulse, then give D as long again before the short pulse
        low = sequential.START + 2 * fast + HOLD_PULSE
        clock = [(0.0, 0)] + sequential.edge(sequential.START + fast / 2, fast, 0, 1)
        clock += sequential.edge(low - fast / 2, fast, 1, 0)
        data = [(0.0, 1 - bit)] + sequential.edge(low + 0.1e-9 + fast / 2, fast, 1 - bit, bit)
        shift = low + HOLD_PULSE
        short, _, free = sequential.first_capture(bit)
        clock += [(shift + when, level) for when, level in short[1:]]
        bench.drive(clock, data)
        before = bench.q_at_end(shift)
        if before != 1 - bit:
            raise SizingError(f"a CLK pulse of {HOLD_PULSE * 1e9:g} ns does not store {1 - bit} at {corner.name}: Q "
                              f"is {before} after it")
        return bench.q_at_end(shift + free + sequential.SETTLE)

    def run(bench):
        found = {bit: stores(bench, bit) for bit in (0, 1)}
        wrong = [bit for bit, value in found.items() if value != bit]
        if wrong:
            raise SizingError(f"the characteriser's first CLK pulse of {(0.3e-9 + fast) * 1e12:.0f} ps does not store "
                              f"{' or '.join(str(bit) for bit in wrong)} over the other bit at {corner.name}, so the "
                              "clock, setup and pulse runs there are not read")
        return found

    _, load = datasheet_point(corner)
    return session(target, corner, folder, load, run)


def constraint(target, corner, kind, edge, folder):
    """Return a setup (kind setup, edge rise or fall) or a least pulse width (kind and edge high or low) at the
    constraint slew, bisected from the characteriser's first bracket."""
    point = Point(kind, edge, 0, CONSTRAINT_SLEWS.index(CONSTRAINT_SLEW))
    low, high, steps = sequential.bracket(None, point)
    run = sequential.pulse_run if kind in ("high", "low") else sequential.constraint_run
    return session(target, corner, folder, CONSTRAINT_LOAD,
                   lambda bench: sequential.bisect_point(bench, point, run, low, high, steps))


def capture(target, corner, folder):
    """Run the strike core's capture stimulus; return the clock to Q of the edges that move Q, and fail on a Q that
    is wrong at any read.

    The first edge is not timed, because the operating point may already hold the bit that it takes.
    """
    cell, vdd = target.strike, corner.vdd
    what = f"{cell.name} {target.name} capture at {corner.name}"
    output = seu.probe(cell, cell.output)
    lines = seu.bench(cell, corner, what, target.netlist, seu.CAPTURE_CLK, seu.CAPTURE_D)
    end = seu.CAPTURE_READS[-1][0] + 0.3e-9
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {seu.MAX_STEP / 4:g} {end:g} 0 {seu.MAX_STEP:g}", f"wrdata capture.txt v(clk) {output}", "quit",
              ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run(lines, folder)
    data = ngspice.read_table(folder / "capture.txt", ["v(clk)", output])
    times = data["time"]
    if times[-1] < end - seu.TIME_TOLERANCE:
        raise SizingError(f"{what}: the run ends at {times[-1] * 1e9:.4g} ns, before {end * 1e9:.4g} ns")

    # Read Q after each edge
    for when, expected in seu.CAPTURE_READS:
        if expected is None:
            continue
        index = next(i for i, t in enumerate(times) if t >= when)
        value = seu.level(data[output][index], vdd, f"{what}: Q at {when * 1e9:g} ns")
        if value != expected:
            raise SizingError(f"{what}: Q is {value} at {when * 1e9:g} ns, not {expected}")

    # Time every later edge, each of which moves Q
    delays = []
    for edge_time in [when for when, level in seu.CAPTURE_CLK if level == 1][1:]:
        clk = [t for t, sense in waves.crossings(times, data["v(clk)"], vdd / 2) if sense > 0 and t >= edge_time]
        q = [(t, sense) for t, sense in waves.crossings(times, data[output], vdd / 2) if clk and t >= clk[0]]
        if not q or q[0][0] > edge_time + 0.9e-9:
            raise SizingError(f"{what}: Q does not move within 0.9 ns of CLK rising at {edge_time * 1e9:g} ns")
        delays.append(("rise" if q[0][1] > 0 else "fall", q[0][0] - clk[0]))
    return delays


def strike_reference(target, corner, run, head, folder):
    """Return the unstruck run's node levels at the strike, its stored state, the .ic lines that its strikes start
    from and its Q figures."""
    cell = target.strike
    at_strike, state, figures = seu.reference(cell, corner, run, folder, None, head=head, snapshot=True)
    initial = seu.initial_state(folder / "initial.txt", cell, f"{cell.name} {run.name} at {corner.name}")
    return {"at_strike": at_strike, "state": state, "initial": initial, "figures": figures}


def strike_series(target, corner, job, reference, head, folder):
    """Strike one node of one run with its charges, as the upset study does; return the Series."""
    kind, run, nodes, charges, counted = job
    cell = target.strike
    senses = [seu.sense_of(cell, corner, run, node, reference["at_strike"], reference["state"]) for node in nodes]
    barred = [f"{node} has no {'n+' if sense > 0 else 'p+'} diffusion to be pulled {'down' if sense > 0 else 'up'}"
              for node, sense in zip(nodes, senses) if not seu.possible(cell, node, sense)]
    if barred:
        return upset.Series(cell.name, list(nodes), run.name, kind, run.bit, corner.temp, corner.name, counted=False,
                            impossible="; ".join(barred))
    return upset.strike_series(cell, corner, run, nodes, senses, reference["state"], folder, head, charges, kind,
                               counted, reference["initial"])


def strike_jobs(target):
    """Return (kind, run, nodes, charges, counted) of the upset study's series at 27 C, the edge window among them."""
    jobs = [(kind, run, nodes, charges, nodes[0] not in DFF.stage_nodes)
            for kind, run, nodes, charges in upset.study_jobs(target.strike, upset.ROOM)]
    window = {(run.name, node) for kind, run, nodes, _, _ in jobs if kind == upset.EDGE_WINDOW for node in nodes}
    wanted = {(Run("edge", bit).name, node) for bit in (0, 1) for node in DFF.role("master")}
    if window != wanted:
        raise SizingError(f"the upset study's edge window strikes {sorted(window)}, not every master node across "
                          "CLK rising with both bits")
    return jobs


# Running

@dataclass
class Task:
    target: str
    name: str
    run: object             # takes the task's folder, returns its result
    then: object = None     # takes the result, returns further tasks


def tasks_of(target, corner_set, strike_corner):
    """Return the tasks of one target: the benches, and the strike references whose series follow them."""
    typ, slow = corner_set["typ"], corner_set["slow"]
    found = []

    # Bisections first, since they are the longest
    for label, corner in (("typ", typ), ("slow", slow)):
        for edge in ("rise", "fall"):
            found.append(Task(target.name, f"setup_{edge}_{label}",
                              lambda where, corner=corner, edge=edge: constraint(target, corner, "setup", edge, where)))
    for level in ("high", "low"):
        found.append(Task(target.name, f"pulse_{level}_typ",
                          lambda where, level=level: constraint(target, typ, level, level, where)))
    for label, corner in (("typ", typ), ("slow", slow)):
        found.append(Task(target.name, f"clock_{label}", lambda where, corner=corner: clock_figures(target, corner,
                                                                                                    where)))
        found.append(Task(target.name, f"preset_{label}", lambda where, corner=corner: preset_check(target, corner,
                                                                                                    where)))
    found.append(Task(target.name, "data_typ", lambda where: data_figures(target, typ, where)))
    if target.strike is None:
        return found
    for label, corner in (("typ", typ), ("slow", slow)):
        found.append(Task(target.name, f"capture_{label}", lambda where, corner=corner: capture(target, corner, where)))

    # One reference for each run, then a series for each of its nodes
    head = ngspice.header(f"{target.cell} {target.name} strike", strike_corner, target.netlist)
    by_run = {}
    for job in strike_jobs(target):
        by_run.setdefault(job[1].name, []).append(job)
    for name, jobs in by_run.items():
        run = jobs[0][1]

        def followers(reference, jobs=jobs, name=name):
            return [Task(target.name, f"strike/{name}/{'+'.join(job[2])}",
                         lambda where, job=job: strike_series(target, strike_corner, job, reference, head, where))
                    for job in jobs]

        found.append(Task(target.name, f"strike/{name}/reference",
                          lambda where, run=run: strike_reference(target, strike_corner, run, head, where), followers))

    # Refuse two tasks in one folder, which would overwrite each other's runs
    names = [task.name for task in found] + [f"strike/{job[1].name}/{'+'.join(job[2])}" for jobs in by_run.values()
                                             for job in jobs]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise SizingError(f"{target.name}: two tasks would share the folder of {', '.join(doubled)}")
    return found


def execute(task, folder):
    where = Path(folder) / task.target / task.name
    shutil.rmtree(where, ignore_errors=True)
    where.mkdir(parents=True)
    started = time.time()
    try:
        result, error = task.run(where), None
    except FAILURES as failure:
        result, error = None, str(failure)
    seconds = time.time() - started
    if isinstance(result, upset.Series):
        state = (f"not struck, {result.impossible}" if result.impossible else
                 f"FLIP, critical charge {result.qcrit * 1e15:.3g} fC" if result.flipped else "kept") + \
                f" after {len(result.outcomes)} strikes"
    else:
        state = f"FAILED: {error}" if error else "done"
    print(f"sizing: {task.target} {task.name}: {state}, {seconds:.1f} s", flush=True)
    return result, error


def run_tasks(tasks, folder, workers):
    """Run the tasks on a pool of workers, each in its own folder, and the tasks that each result brings after
    it; return {target: {task: result}} and {target: {task: error}}."""
    results, errors = {}, {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        pending = {pool.submit(execute, task, folder): task for task in tasks}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                task = pending.pop(future)
                result, error = future.result()
                if error is not None:
                    errors.setdefault(task.target, {})[task.name] = error
                    continue
                results.setdefault(task.target, {})[task.name] = result
                for follower in (task.then(result) if task.then else []):
                    pending[pool.submit(execute, follower, folder)] = follower
    return results, errors


# Figures

def figures_of(target, results):
    """Return the figures of one target from its task results, in ps, fF and fJ; a figure whose task failed is
    left out, and so are those of the clock, setup and pulse runs at a corner whose preset check failed."""
    results = dict(results)
    unchecked = {}
    for label in ("typ", "slow"):
        if f"preset_{label}" not in results:
            for name in [name for name in results if name.endswith(f"_{label}")
                         and name.split("_")[0] in ("clock", "setup", "pulse")]:
                unchecked[name] = results.pop(name)
    found = {}
    if unchecked:
        found["unchecked"] = unchecked
    for label in ("typ", "slow"):
        clock = results.get(f"clock_{label}")
        if clock:
            suffix = "" if label == "typ" else "_slow"
            found[f"clock_to_q_rise{suffix}_ps"] = clock["clock_to_q_rise"] * 1e12
            found[f"clock_to_q_fall{suffix}_ps"] = clock["clock_to_q_fall"] * 1e12
            found[f"clk_fF{suffix}"] = clock["clk_capacitance"] * 1e15
            if label == "typ":
                found["energy_fJ"] = clock["energy"] * 1e15
                found["energy_held_fJ"] = clock["energy_held"] * 1e15
                found["point"] = {"slew_ns": clock["slew_ns"], "load_pf": clock["load_pf"]}
        for edge in ("rise", "fall"):
            value = results.get(f"setup_{edge}_{label}")
            if value is not None:
                found[f"setup_{edge}{'' if label == 'typ' else '_slow'}_ps"] = value * 1e12
    if "data_typ" in results:
        found["d_fF"] = results["data_typ"]["d_capacitance"] * 1e15
    for level in ("high", "low"):
        if f"pulse_{level}_typ" in results:
            found[f"pulse_{level}_ps"] = results[f"pulse_{level}_typ"] * 1e12
    for label in ("typ", "slow"):
        if f"capture_{label}" in results:
            found[f"capture_{label}_ps"] = [[edge, delay * 1e12] for edge, delay in results[f"capture_{label}"]]
    if target.strike is not None:
        found.update(strike_figures(target, results))
    return found


def strike_figures(target, results):
    series = [value for name, value in results.items() if name.startswith("strike/") and isinstance(value,
                                                                                                    upset.Series)]
    window = [s for s in series if s.kind == upset.EDGE_WINDOW]
    found = {"series": len(series), "not_struck": sum(1 for s in series if s.impossible),
             "strikes": sum(len(s.outcomes) for s in series)}
    values = upset.figures(series, None)
    found["flips"] = values["single_node_flips"]
    found["flips_uncounted"] = sum(1 for s in series if s.flipped and not s.counted)
    found["q_glitch_ps"] = values["q_glitch_storage_ps"]
    found["flipped"] = [f"{s.kind}: {s.run} {'+'.join(s.nodes)} at {s.qcrit * 1e15:.3g} fC" for s in series
                        if s.flipped]

    # Edge window: the slowest Q of any strike on a master node against the same run unstruck
    found["edge_flips"] = sum(1 for s in window if s.flipped)
    unstruck = {name.split("/")[1]: value["figures"].get("clock_to_q") for name, value in results.items()
                if name.startswith("strike/edge") and name.endswith("/reference")}
    found["edge_unstruck_ps"] = {run: value * 1e12 for run, value in unstruck.items() if value is not None}
    slowest = None
    for s in window:
        for outcome in s.outcomes:
            if outcome.clock_to_q is not None and (slowest is None or outcome.clock_to_q > slowest[0].clock_to_q):
                slowest = (outcome, s)
    if slowest:
        outcome, s = slowest
        found["edge_clock_to_q_ps"] = outcome.clock_to_q * 1e12
        found["edge_worst"] = f"{s.run} {outcome.node} at {outcome.charge * 1e15:g} fC"
        if unstruck.get(s.run) is not None:
            found["edge_against_ps"] = unstruck[s.run] * 1e12
    found["edge_strikes"] = sum(len(s.outcomes) for s in window)
    return found


def reasons_of(target, figures, errors):
    """Return why a target failed: a task that could not finish, or a strike that flipped."""
    found = [f"{name}: {error}" for name, error in sorted(errors.items())]
    if target.strike is not None and figures.get("flips"):
        found.append(f"{figures['flips']} single-node series flip: {'; '.join(figures['flipped'])}")
    return found


def kit_bound(value):
    """Return the most that a figure may be against the kit's value."""
    return value + (KIT_RATIO - 1) * abs(value)


def kit_limit(kit, key):
    return kit_bound(kit[key]) if key in kit else None


# Label, text, figures, their bound against the kit's figures, and how the page gives the worst of them
LIMITS = (
    ("CLK", f"CLK at most {CLK_LIMIT:g} fF", ("clk_fF",), lambda kit, key: CLK_LIMIT, "fF"),
    ("D", f"D at most {D_LIMIT:g} fF", ("d_fF",), lambda kit, key: D_LIMIT, "fF"),
    ("clock to Q, typ", f"clock to Q at typ at most {KIT_RATIO:g} times the kit's",
     ("clock_to_q_rise_ps", "clock_to_q_fall_ps"), kit_limit, "kit"),
    ("clock to Q, slow", f"clock to Q at slow at most {KIT_RATIO:g} times the kit's",
     ("clock_to_q_rise_slow_ps", "clock_to_q_fall_slow_ps"), kit_limit, "kit"),
    ("setup, typ", f"setup at typ at most {KIT_RATIO:g} times the kit's", ("setup_rise_ps", "setup_fall_ps"),
     kit_limit, "kit"),
    ("setup, slow", f"setup at slow at most {KIT_RATIO:g} times the kit's",
     ("setup_rise_slow_ps", "setup_fall_slow_ps"), kit_limit, "kit"),
    ("no flip", "no strike flips the cell", ("flips",), lambda kit, key: 0, "flips"),
    ("no Q glitch", "no storage strike leaves Q past VDD/2", ("q_glitch_ps",), lambda kit, key: 0.0, "ps"),
)


def limits_of(figures, kit):
    """Return, for each limit, whether it holds (None where a figure or the kit's is missing) and its worst figure."""
    found = {}
    for label, _, keys, bound, unit in LIMITS:
        values = [(figures.get(key), bound(kit, key), kit.get(key)) for key in keys]
        if any(value is None or limit is None for value, limit, _ in values):
            found[label] = {"holds": None, "detail": "not measured"}
            continue
        holds = all(value <= limit + 1e-12 for value, limit, _ in values)
        if unit == "kit" and all(reference > 0 for _, _, reference in values):
            detail = f"{max(value / reference for value, _, reference in values):.2f} times"
        elif unit == "kit":
            detail = f"{max(value for value, _, _ in values):.0f} ps"
        elif unit == "flips":
            detail = f"{sum(value for value, _, _ in values):.0f} flips"
        else:
            detail = f"{max(value for value, _, _ in values):.1f} {unit}"
        found[label] = {"holds": holds, "detail": detail}
    return found


def assemble(targets, results, errors, kit_name="kit"):
    """Return the record of every target, its figures, limits and status, the kit's last."""
    records = {}
    for target in targets:
        figures = figures_of(target, results.get(target.name, {}))
        reasons = reasons_of(target, figures, errors.get(target.name, {}))
        records[target.name] = {"name": target.name, "cell": target.cell, "change": target.change,
                                "netlist": str(target.netlist), "changed": target.widths, **target.facts,
                                "status": "failed" if reasons else "ran", "reasons": reasons, "figures": figures,
                                "series": [asdict(value) for name, value in sorted(results.get(target.name, {}).items())
                                           if isinstance(value, upset.Series)]}
    kit = records.get(kit_name, {}).get("figures", {})
    for name, record in records.items():
        if name != kit_name:
            record["limits"] = limits_of(record["figures"], kit)
    return records


def study(targets, folder, workers):
    """Run every target's tasks on one pool; return the records and the time taken."""
    corner_set = corners()
    strike_corner = seu.typical_corner(upset.ROOM)
    started = time.time()
    tasks = []
    for target in targets:
        shutil.rmtree(Path(folder) / target.name / "strike", ignore_errors=True)
        tasks += tasks_of(target, corner_set, strike_corner)
    print(f"sizing: {', '.join(target.name for target in targets)}: {len(tasks)} tasks before the strike series, on "
          f"{workers} workers", flush=True)
    results, errors = run_tasks(tasks, folder, workers)
    return assemble(targets, results, errors), time.time() - started


# Page

def number(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"


def pair(figures, first, second, digits=1):
    return f"{number(figures.get(first), digits)} / {number(figures.get(second), digits)}"


def verdict(entry):
    if entry["holds"] is None:
        return "not measured"
    return f"{'holds' if entry['holds'] else 'misses'}, {entry['detail']}"


def wrapped(lines, width=110):
    """Return the page's lines with its comment and paragraphs wrapped; tables and headings stay as they are."""
    found = []
    for line in lines:
        if line.startswith(".. Generated"):
            found += textwrap.wrap(line, width, subsequent_indent="   ", break_on_hyphens=False)
        elif len(line) > width and not line.startswith((" ", ".", "=", "-")):
            found += textwrap.wrap(line, width, break_on_hyphens=False, break_long_words=False)
        else:
            found.append(line)
    return found


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def strike_text(figures):
    if "flips" not in figures:
        return "n/a", "n/a", "n/a"
    flips = f"{figures['flips']}"
    edge = "n/a"
    if "edge_clock_to_q_ps" in figures:
        edge = f"{figures['edge_clock_to_q_ps']:.0f} / {number(figures.get('edge_against_ps'), 0)}"
    return flips, number(figures.get("q_glitch_ps"), 0), edge


def page(sweep, confirmed=None, folder=BUILD):
    """Return the lines of doc/dice_sizing.rst from the sweep's record and, where given, the confirm run's."""
    records = sweep["records"]
    names = [name for name in records if name != "kit"]
    wire = sweep["wiring"]
    inputs = f"{DFF.cdl} with the wiring of {wire['source']}, and {KIT_NETLIST}"
    lines = [f".. Generated by {COMMAND} sweep from {inputs}, through {Path(folder) / 'sizing.json'}"
             + (f", and by {COMMAND} confirm through {Path(folder) / 'confirm.json'}" if confirmed else "") + ".",
             "   Do not edit.", "",
             f"Sizing study of {DFF.name}", "=" * len(f"Sizing study of {DFF.name}"), "",
             f"Each point of the study resizes whole classes of devices in the schematic of {DFF.name}, adds the "
             "wiring capacitance of the drawn cell, and runs the result through the datasheet's bench and the "
             "upset study's series at 27 C. A class is the instance name up to its first digit, so MNMW covers "
             "MNMW0 to MNMW3. Each point keeps the sizes of the one before it and changes the classes set in bold "
             f"in the table of widths. You run the study with ``{COMMAND} sweep`` and the drawn cell with "
             f"``{COMMAND} confirm``, each with ``--jobs`` workers of one ngspice thread each.", "",
             f"No device is narrower than {LEAST_WIDTH:g} um, because a contacted drain needs about 0.36 um of "
             "Activ, and the keepers stay at 0.42 um. Every gate stays 0.13 um long, because the row template draws "
             "one gate length.", "",
             "Wiring", "------", "",
             f"Every capacitor of {wire['source']} ({wire['count']} of them) is placed inside the schematic's "
             "subcircuit, on the schematic's node names. The output stage's inner nodes, which the extraction names "
             "by place, are found by their devices. Metal pieces that reach no device keep their extracted names "
             f"and their resistor to ground. The wiring alone puts {wire['total_fF']['CLK']:.1f} fF on CLK and "
             f"{wire['total_fF']['D']:.1f} fF on D, counting every capacitor to the net.", "",
             "The devices are simulated with pre_layout=0, as the extracted netlist has them, because the kit's "
             "pre-layout default adds an estimate of the gate's own wiring that the extracted capacitors already "
             "hold. Their drain areas are the model's defaults for one finger. The wiring is that of today's layout "
             f"at every point, so a point's figures estimate its drawn cell. ``{COMMAND} confirm`` runs the same "
             "benches on an extracted netlist, and its row in the figures gives the drawn cell beside them.", "",
             "Benches", "-------", "",
             "Clock to Q, the CLK capacitance and the energy of a CLK edge come from the characteriser's clock row "
             f"at the datasheet's point (clock slew {sweep['point']['slew_ns'] * 1e3:.1f} ps, "
             f"{sweep['point']['load_pf'] * 1e3:.1f} fF on Q). The CLK capacitance is the charge drawn from the CLK "
             "source over a rising edge divided by VDD, the mean of Q rising and Q falling, and the D "
             "capacitance is the mean of every D edge with CLK low and high. Setup and the least pulse widths are "
             f"bisected at data and clock slews of {CONSTRAINT_SLEW * 1e3:.1f} ps with "
             f"{CONSTRAINT_LOAD * 1e3:g} fF on Q, as the datasheet does. The capture run of the strike core checks "
             "Q after each of three CLK edges at typ and slow. The strike runs are the upset study's series at "
             "27 C, which the sign-off bench runs. Among them, the edge window strikes each master node against "
             "the write 50 ps before CLK rises, at 20 and 1000 fC. "
             f"{KIT} goes through the same clock, data, setup and pulse benches from {KIT_NETLIST} with RESET_B "
             "held high.", "",
             "The clock, setup and pulse runs store a bit with a first CLK pulse of about 330 ps and read only Q at "
             "their end, so a cell that cannot take that pulse keeps the operating point's bit and can pass a run "
             "that it should fail. A preset check therefore stores each bit over the other with that pulse at each "
             "corner. Where it fails, the corner's clock, setup and pulse figures are left out of the tables and "
             "kept in the JSON file under unchecked.", "",
             "A point fails where a bench cannot finish (no capture, a failed preset check, no setup found, a strike "
             "run that cannot be read) or where a strike flips the cell. It stays in the tables with its sizes and "
             "the reason.", ""]

    # Sizes
    classes = list(dict.fromkeys(name for record in records.values() for name in (record.get("changed") or {})))
    header = ["class", "devices"] + names
    rows = []
    for name in classes:
        row = [name, ROLES.get(name, "")]
        for point in names:
            widths = records[point].get("widths", {})
            value = widths.get(name)
            marked = name in (records[point].get("changed") or {})
            row.append("n/a" if value is None else f"**{value:g}**" if marked else f"{value:g}")
        rows.append(row)
    for pin in (DFF.clock, DFF.data):
        rows.append([f"gate on {pin}", "total, um"] + [number(records[point].get("gate_width_um", {}).get(pin), 2)
                                                      for point in names])
    lines += ["Sizes", "-----", "", "Widths are in um, and a width in bold is changed from the baseline. Every "
              "other class keeps its baseline width.", ""]
    lines += table("Widths of each point", header, rows)

    # Changes and status
    rows = [[name, records[name]["change"], records[name]["status"],
             "; ".join(records[name]["reasons"]) or "none"] for name in names]
    lines += ["Points", "------", ""]
    lines += table("What each point changes, and its status", ["point", "change", "status", "reason"], rows)

    # Limits
    header = ["limit"] + names
    rows = [[text] + [verdict(records[name]["limits"][label]) for name in names] for label, text, *_ in LIMITS]
    lines += ["Limits", "------", "",
              f"Timing limits are taken against {KIT}'s figure of the same bench, edge by edge, at the same corner, "
              "and each is given with the worse edge's ratio to the kit's. A limit whose figure was not measured "
              "does not hold.", ""]
    lines += table("Limits at each point", header, rows)

    # Figures, with the drawn cell and the kit at the end
    rows = []
    shown = [(name, records[name]) for name in names]
    if confirmed:
        shown += [(f"{name} ({record['netlist']})", record) for name, record in confirmed["records"].items()
                  if name != "kit"]
    shown.append((KIT, records["kit"]))
    for label, record in shown:
        figures = record["figures"]
        flips, glitch, edge = strike_text(figures) if record["cell"] == DFF.name else ("not run",) * 3
        status = record["status"] if record["cell"] == DFF.name else "ran" if not record["reasons"] else "failed"
        rows.append([label, status, number(figures.get("clk_fF")), number(figures.get("d_fF")),
                     pair(figures, "clock_to_q_rise_ps", "clock_to_q_fall_ps"),
                     pair(figures, "clock_to_q_rise_slow_ps", "clock_to_q_fall_slow_ps"),
                     pair(figures, "setup_rise_ps", "setup_fall_ps"),
                     pair(figures, "setup_rise_slow_ps", "setup_fall_slow_ps"),
                     pair(figures, "pulse_high_ps", "pulse_low_ps"),
                     pair(figures, "energy_fJ", "energy_held_fJ"), flips, glitch, edge])
    header = ["point", "status", "CLK, fF", "D, fF", "clock to Q, typ, rise / fall, ps",
              "clock to Q, slow, rise / fall, ps", "setup, typ, rise / fall, ps", "setup, slow, rise / fall, ps",
              "least pulse, typ, high / low, ps",
              "CLK edge energy, Q moves / Q held, fJ", "flips", "longest Q glitch, ps",
              "edge window, struck / unstruck clock to Q, ps"]
    run = f"``{sweep['command']}``, {sweep['seconds']:.0f} s on {sweep['jobs']} workers, commit {sweep['commit']}"
    if confirmed:
        run += f"; ``{confirmed['command']}``, {confirmed['seconds']:.0f} s, commit {confirmed['commit']}"
    lines += ["Figures", "-------", "",
              "Capacitance, clock to Q and energy are at typ. The energy of a CLK edge is the supply energy of a "
              "rising CLK edge that moves Q (mean of Q rising and falling, less the load's own) and of a CLK edge "
              "that leaves Q held (mean of the rising and the falling edge). Flips count the series of the study that "
              "flip, the edge window's among them, less those on the output stage, which the study does not count. "
              "The edge window gives the longest clock to Q of any strike on a master node and the clock to Q of "
              "the same run unstruck.", "",
              f"The figures come from {run}.", ""]
    lines += table("Figures of each point", header, rows)
    lines += ["Choice", "------", ""] + CHOICE + [""]
    return lines


# The sizing kept for the family, and why, read against the tables above
CHOICE = [
    "The family keeps the sizing of P0, today's. No point meets the goal of 15 fF on CLK or 8 fF on D, and "
    "none meets 1.2 times the kit cell's clock to Q or setup. The smallest point, P5, takes CLK from 38.0 to "
    "32.0 fF and D from 20.7 to 17.3 fF, while its clock to Q grows by about two thirds, its setup more than "
    "doubles and it no longer stores a bit at slow under the characteriser's first clock pulse. P1, the "
    "cheapest step, saves 5.4 fF on CLK for clock to Q 19% and setup 10% slower.",
    "",
    "The wiring limits the load, not the gates. The drawn wiring alone puts 20.5 fF on CLK and 11.6 fF on D, "
    "and CLK falls about 1.1 fF for each um of gate taken off it, so even no gate at all would leave about "
    "25 fF. Most of CLK's wiring couples to the eight storage nets, to D and to the four local clocks, "
    "which swing against it. Meeting the goal needs CLK and D trunks kept away from the storage nets and "
    "from each other, which is a change of the wiring plan and not of the sizing. The strike runs hold at "
    "every point, so the sizing is free to follow the timing once the wiring changes.",
]


# Commands

def wiring_facts(wire):
    totals = net_totals(wire.capacitors)
    return {"source": wire.source, "count": len(wire.capacitors),
            "total_fF": {pin: totals.get(pin.lower(), 0.0) * 1e15 for pin in (DFF.clock, DFF.data)}}


def summary(record):
    figures = record["figures"]
    parts = [f"CLK {number(figures.get('clk_fF'))} fF", f"D {number(figures.get('d_fF'))} fF",
             f"clock to Q typ {pair(figures, 'clock_to_q_rise_ps', 'clock_to_q_fall_ps')} ps",
             f"slow {pair(figures, 'clock_to_q_rise_slow_ps', 'clock_to_q_fall_slow_ps')} ps",
             f"setup typ {pair(figures, 'setup_rise_ps', 'setup_fall_ps')} ps",
             f"slow {pair(figures, 'setup_rise_slow_ps', 'setup_fall_slow_ps')} ps",
             f"pulse typ {pair(figures, 'pulse_high_ps', 'pulse_low_ps')} ps",
             f"energy {pair(figures, 'energy_fJ', 'energy_held_fJ')} fJ"]
    if record["cell"] == DFF.name:
        flips, glitch, edge = strike_text(figures)
        parts += [f"flips {flips}", f"Q glitch {glitch} ps", f"edge window {edge} ps"]
        met = [label for label, entry in record.get("limits", {}).items() if entry["holds"]]
        parts.append(f"limits met: {', '.join(met) or 'none'}")
    line = f"sizing: {record['name']} {record['status']}: " + ", ".join(parts)
    if record["reasons"]:
        line += f"; FAILED: {'; '.join(record['reasons'])}"
    return line


def write_page(folder, out):
    sweep_path, confirm_path = Path(folder) / "sizing.json", Path(folder) / "confirm.json"
    try:
        sweep = json.loads(sweep_path.read_text())
        confirmed = json.loads(confirm_path.read_text()) if confirm_path.is_file() else None
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"{error}; run {COMMAND} sweep first")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(wrapped(page(sweep, confirmed, folder))).rstrip("\n") + "\n")
    print(f"sizing: page -> {out}", flush=True)


def commit_text():
    from .sources import SourceError, commit
    try:
        return commit()
    except SourceError as error:
        raise SizingError(str(error))


def sweep_command(args):
    folder = Path(args.folder)
    wire = wiring(args.wiring)
    chosen = [point for point in points() if not args.points or point[0] in args.points]
    unknown = sorted(set(args.points or []) - {point[0] for point in points()})
    if unknown:
        raise SizingError(f"no point {', '.join(unknown)}; the points are {', '.join(p[0] for p in points())}")
    targets = [point_target(name, change, widths, wire, folder / name) for name, change, widths in chosen]
    targets.append(kit_target())
    records, seconds = study(targets, folder, args.jobs)
    typ = corners()["typ"]
    slew, load = datasheet_point(typ)
    result = {"command": args.command_line, "jobs": args.jobs, "seconds": round(seconds, 1), "commit": commit_text(),
              "wiring": wiring_facts(wire), "point": {"slew_ns": slew, "load_pf": load}, "records": records}
    (folder / "sizing.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"sizing: {len(targets)} targets in {seconds:.0f} s on {args.jobs} workers; figures in "
          f"{folder / 'sizing.json'}", flush=True)
    write_page(folder, args.page)
    for record in records.values():
        print(summary(record), flush=True)
    return 1 if any(record["status"] == "failed" for record in records.values() if record["name"] == "kit") else 0


def confirm_command(args):
    folder = Path(args.folder)
    targets = [drawn_target(args.netlist), kit_target()]
    records, seconds = study(targets, folder / "confirm", args.jobs)
    result = {"command": args.command_line, "jobs": args.jobs, "seconds": round(seconds, 1), "commit": commit_text(),
              "records": records}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "confirm.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"sizing: {args.netlist} in {seconds:.0f} s on {args.jobs} workers; figures in {folder / 'confirm.json'}",
          flush=True)
    if (folder / "sizing.json").is_file():
        write_page(folder, args.page)
    for record in records.values():
        print(summary(record), flush=True)
    return 1 if any(record["status"] == "failed" for record in records.values()) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    commands = parser.add_subparsers(dest="command", required=True)
    swept = commands.add_parser("sweep", help="run every point of the sizing study on the schematic with wiring")
    swept.add_argument("--points", nargs="+", help="only these points, e.g. P0 P3")
    swept.add_argument("--wiring", type=Path, default=EXTRACTED, help="extracted netlist whose capacitors are added")
    confirmed = commands.add_parser("confirm", help="the same figures on an extracted netlist")
    confirmed.add_argument("--netlist", type=Path, default=EXTRACTED)
    for command in (swept, confirmed):
        command.add_argument("--jobs", type=int, default=ngspice.cores())
        command.add_argument("--folder", type=Path, default=BUILD)
        command.add_argument("--page", type=Path, default=PAGE)
    args = parser.parse_args(argv)
    args.command_line = f"{COMMAND} " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        return {"sweep": sweep_command, "confirm": confirm_command}[args.command](args)
    except (SizingError, StrikeError, SimulationError, CornerError, TableError, DescriptionError) as error:
        print(f"sizing: FAILED: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
