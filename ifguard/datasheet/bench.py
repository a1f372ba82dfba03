"""Datasheet bench"""

import math
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import characterise, ngspice, waves
from ..characterise import Arc, CharacteriseError, Job, sequential
from ..characterise.sequential import CONSTRAINT_SLEWS, Point, SequentialError

SENSES = ("positive_unate", "negative_unate")

# Q's load in setup, hold and pulse runs, the first load of every kit index, as the characteriser sets it
CONSTRAINT_LOAD = 0.001

# Share of VDD by which a tie's output is held away from its value, for the current that it gives
HOLD_SHARE = 0.1

# Inputs of kit cells held inactive
TIES = {"sg13g2_dfrbpq_1": {"RESET_B": 1}}


class BenchError(RuntimeError):
    pass


def dfrbpq_state(clock, data, q):
    """Return the level of the clock, data and storage nodes of the kit's sg13g2_dfrbpq_1 in one state, by the
    names of its extracted netlist, with RESET_B high. The master follows D while CLK is low (net4 = D) and holds
    Q's bit while CLK is high; the slave node net5 is Q."""
    master = data if clock == 0 else q
    return {"clkneg": 1 - clock, "clkpos": clock, "db": 1 - data, "net6": 1 - master, "net4": master,
            "net5": q, "net1": 1 - q, "net2": 1 - q}


# Node levels that seed the operating point of each state of a flip-flop
STATES = {**sequential.STATES, "sg13g2_dfrbpq_1": dfrbpq_state}


@dataclass
class Task:
    name: str
    figures: tuple
    run: object             # takes the task's own folder, returns its result
    processes: int = 1


@dataclass
class Record:
    """One finished task, for the count and time of the ngspice runs."""
    cell: str
    corner: str
    task: str
    processes: int
    seconds: float


def run_tasks(cell, corner, tasks, folder, workers, journal):
    """Run each task in a folder of its own on a pool of workers; return {name: result}, or fail naming cell,
    corner and the figures of every failed task."""
    def execute(task):
        where = Path(folder) / task.name
        shutil.rmtree(where, ignore_errors=True)
        where.mkdir(parents=True)
        started = time.time()
        try:
            result, error = task.run(where), ""
        except (ngspice.SimulationError, waves.MeasureError, SequentialError, CharacteriseError, BenchError,
                OSError) as failure:
            result, error = None, f"{cell} {corner.name} {', '.join(task.figures)}: {failure}"
        seconds = time.time() - started
        if journal is not None:
            journal.append(Record(cell, corner.name, task.name, task.processes, seconds))
        state = f"FAILED: {error}" if error else f"{seconds:.1f} s"
        print(f"bench: {cell} {corner.name} {task.name}: {state}", flush=True)
        return task.name, result, error

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        done = list(pool.map(execute, tasks))
    failed = [error for _, _, error in done if error]
    if failed:
        raise BenchError("\n".join(failed))
    return {name: result for name, result, _ in done}


def ports_checked(cell, corner, netlist, pins, ties):
    """Return the port order of the cell's .subckt; fail unless it has every pin, tie and supply and nothing
    else, since an undriven port would float."""
    where = f"{cell} {corner.name} every figure"
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{where}: missing netlist {netlist}")
    try:
        ports = characterise.ports_of(netlist, cell)
    except CharacteriseError as error:
        raise BenchError(f"{where}: {error}")
    wanted = list(pins) + sorted(ties) + ["VDD", "VSS"]
    missing = [name for name in wanted if name not in ports]
    if missing:
        raise BenchError(f"{where}: .subckt {cell} in {netlist} has no port {', '.join(missing)}")
    loose = [name for name in ports if name not in wanted]
    if loose:
        raise BenchError(f"{where}: port {', '.join(loose)} of {cell} is neither a pin nor tied")
    return ports


def checked(cell, corner, figures):
    for name, value in figures.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise BenchError(f"{cell} {corner.name} {name}: {value} is not a finite number")
    return figures


def row_task(cell, corner, netlist, ports, pins, sense, ties, slew_ns, loads_pf, figures):
    """Return a task that runs the characteriser's row deck of one slew over the loads, in one ngspice process."""
    if sense not in SENSES:
        raise BenchError(f"{cell} {corner.name} {', '.join(figures)}: sense {sense!r} is none of {', '.join(SENSES)}")
    source, output = pins
    job = Job(cell, corner, "row", "row", arc=Arc(cell, source, output, dict(ties), sense), slew_index=0)
    return Task("row", figures, lambda where: characterise.run_row(job, where, netlist, ports, [slew_ns], loads_pf))


def edge_figures(row, index):
    """Return delay, slew and energy of both output edges and the input capacitance at one load of a row, in
    Liberty units (ns, pJ, pF)."""
    found, charges = {}, []
    for edge in ("rise", "fall"):
        point = row[(edge, index)]
        out = "rise" if point["out_sense"] > 0 else "fall"
        found[f"cell_{out}"] = point["delay"] * 1e9
        found[f"{out}_transition"] = point["slew"] * 1e9
        found[f"{out}_energy"] = point["energy"] * 1e12
        charges.append(point["capacitance"] * 1e12)
    found["capacitance"] = sum(charges) / len(charges)
    return found


def comb_point(cell, corner, netlist, inputs, output, sense, slew_ns, load_pf, folder, ties=None, workers=1,
               journal=None):
    """Return the figures of a combinational cell at one input slew (ns) and load (pF), in Liberty units.

    The first input switches and the others are held at the levels in ties. The input capacitance is measured at
    this point, while the Liberty quotes it at its slew index 1 and load index 0.
    """
    inputs, ties = list(inputs), dict(ties or {})
    if sorted(inputs[1:]) != sorted(ties):
        raise BenchError(f"{cell} {corner.name} every figure: ties {sorted(ties)} must name exactly the inputs "
                         f"other than {inputs[0] if inputs else 'the first'}")
    ports = ports_checked(cell, corner, netlist, [inputs[0], output], ties)

    # One row of one load, and the leakage of every input state
    row = row_task(cell, corner, netlist, ports, (inputs[0], output), sense, ties, slew_ns, [load_pf],
                   ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "capacitance", "rise_energy",
                    "fall_energy"))
    leakage_job = Job(cell, corner, "leakage", "leakage")
    leakage = Task("leakage", ("leakage",),
                   lambda where: characterise.run_leakage(leakage_job, where, netlist, ports, inputs))
    results = run_tasks(cell, corner, [row, leakage], folder, workers, journal)

    figures = edge_figures(results["row"], 0)
    states = results["leakage"]
    figures["leakage"] = sum(watts * 1e12 for watts in states.values()) / len(states)
    return checked(cell, corner, figures)


def tie_deck(cell, corner, netlist, ports, output, value):
    """Return a deck that prints a tie's leakage with its output at its own rail, and the current that the output
    gives, positive towards its value, when held HOLD_SHARE of VDD away from it."""
    vdd = corner.vdd
    rail = vdd if value else 0.0
    held = vdd * (1 - HOLD_SHARE) if value else vdd * HOLD_SHARE
    sense = 1 if value else -1
    lines = ngspice.header(f"{cell} tie, {corner.name}", corner, netlist)
    lines += [f"xdut {' '.join(name.lower() for name in ports)} {cell}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
              f"vout {output.lower()} 0 {rail}", ".control", "set num_threads=1", "op",
              f"let leakage = -({vdd} * i(vvdd) + {rail} * i(vout))", "print leakage",
              f"alter vout dc = {held:.6g}", "op", f"let current = {sense} * i(vout)", "print current",
              "quit", ".endc", ".end"]
    return lines


def tie_point(cell, corner, netlist, output, value, folder, journal=None):
    """Return the leakage (pW) of a tie and its output current (uA) held HOLD_SHARE of VDD from its value, from
    one ngspice process."""
    if value not in (0, 1):
        raise BenchError(f"{cell} {corner.name} every figure: a tie's value is 0 or 1, not {value!r}")
    ports = ports_checked(cell, corner, netlist, (output,), {})

    def run(where):
        log = ngspice.run(tie_deck(cell, corner, netlist, ports, output, value), where)
        return ngspice.read_printed(log, ["leakage", "current"])

    printed = run_tasks(cell, corner, [Task("tie", ("leakage", "output current"), run)], folder, 1, journal)["tie"]
    figures = checked(cell, corner, {"leakage": printed["leakage"] * 1e12, "current": printed["current"] * 1e6})
    for name, value in figures.items():
        if value <= 0:
            raise BenchError(f"{cell} {corner.name} {name}: {value:.4g} is not above zero")
    return figures


def netlist_nodes(netlist):
    """Return the node names of a netlist, lower case."""
    words = re.findall(r"[^\s=()]+", Path(netlist).read_text())
    return {word.lower() for word in words}


def flop_point(cell, corner, netlist, clock, data, output, ties, clock_slew_ns, load_pf, constraint_slew_ns, folder,
               state_of=None, workers=1, journal=None):
    """Return the figures of a rising-edge flip-flop in Liberty units: clock to Q, its energy and the pin
    capacitances at one clock slew (ns) and load (pF), and setup, hold and pulse widths at one constraint slew of
    data and clock, each bisected from the characteriser's first bracket."""
    ties = dict(ties or {})
    pins = (clock, data, output)
    ports = ports_checked(cell, corner, netlist, pins, ties)
    if constraint_slew_ns not in CONSTRAINT_SLEWS:
        raise BenchError(f"{cell} {corner.name} setup, hold and pulse widths: constraint slew {constraint_slew_ns} ns "
                         f"is none of the characteriser's {', '.join(str(slew) for slew in CONSTRAINT_SLEWS)}")
    index = CONSTRAINT_SLEWS.index(constraint_slew_ns)
    state_of = state_of or STATES.get(cell)
    if state_of is None:
        raise BenchError(f"{cell} {corner.name} leakage: no node levels to seed the operating point of each state")
    unknown = sorted(set(name.lower() for name in state_of(0, 0, 0)) - netlist_nodes(netlist))
    if unknown:
        raise BenchError(f"{cell} {corner.name} leakage: {netlist} has no node {', '.join(unknown)}")

    def session(where, load, run):
        """Run one session on the cell and close it whatever happens."""
        bench = sequential.Bench(cell, corner, netlist, ports, pins, where, load * 1e-12,
                                 f"{cell} {where.name}, {corner.name}", ties)
        try:
            return run(bench)
        finally:
            bench.close()

    def bisection(kind, edge, run):
        point = Point(kind, edge, 0 if kind in ("high", "low") else index, index)
        low, high, steps = sequential.bracket(None, point)
        return lambda where: session(where, CONSTRAINT_LOAD,
                                     lambda bench: sequential.bisect_point(bench, point, run, low, high, steps))

    # Clock to Q, data edges, constraints, pulse widths and leakage, each a job of its own
    tasks = [Task("clock", ("cell_rise", "cell_fall", "energy", "clock_capacitance"),
                  lambda where: session(where, load_pf, lambda bench: sequential.clock_row(
                      bench, 0, [clock_slew_ns], [load_pf]))),
             Task("data", ("data_capacitance",),
                  lambda where: session(where, load_pf, lambda bench: sequential.data_runs(bench, [clock_slew_ns])))]
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            tasks.append(Task(f"{kind}_{edge}", (f"{kind}_{edge}",),
                              bisection(kind, edge, sequential.constraint_run)))
    for level in ("high", "low"):
        tasks.append(Task(f"pulse_{level}", (f"pulse_{level}",), bisection(level, level, sequential.pulse_run)))
    tasks.append(Task("leakage", ("leakage",), lambda where: sequential.leakage_runs(
        cell, corner, netlist, ports, where, pins, state_of, ties), processes=8))

    # Start the bisections first, since they are the longest jobs
    tasks.sort(key=lambda task: task.name in ("clock", "data", "leakage"))
    results = run_tasks(cell, corner, tasks, folder, workers, journal)

    row = results["clock"]
    figures = {}
    for out in ("rise", "fall"):
        figures[f"cell_{out}"] = row[(out, 0)]["delay"] * 1e9
        figures[f"{out}_transition"] = row[(out, 0)]["slew"] * 1e9
    figures["energy"] = (row[("rise", 0)]["energy"] + row[("fall", 0)]["energy"]) * 1e12
    figures["clock_capacitance"] = (row[("rise", 0)]["capacitance"] + row[("fall", 0)]["capacitance"]) / 2 * 1e12
    edges = list(results["data"].values())
    figures["data_capacitance"] = sum(edge["capacitance"] for edge in edges) / len(edges) * 1e12
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_high", "pulse_low"):
        figures[name] = results[name] * 1e9
    states = results["leakage"]
    figures["leakage"] = sum(watts * 1e12 for watts in states.values()) / len(states)
    return checked(cell, corner, figures)


def sweep(cell, corner, netlist, pins, slew_ns, loads_pf, folder, sense=None, ties=None, journal=None):
    """Return the delays and output slews (ns) at each load (pF) at one slew, in one ngspice process.

    Pins are (input, output) of a combinational cell, whose sense is given, or (clock, data, output) of a
    rising-edge flip-flop, whose delay is CLK to Q.
    """
    loads, ties = [float(load) for load in loads_pf], dict(ties or {})
    figures = ("delay against load",)
    if not loads:
        raise BenchError(f"{cell} {corner.name} delay against load: no load to sweep")
    ports = ports_checked(cell, corner, netlist, pins, ties)
    if len(pins) == 2:
        task = row_task(cell, corner, netlist, ports, pins, sense, ties, slew_ns, loads, figures)
    elif len(pins) == 3:
        def clock_rows(where):
            bench = sequential.Bench(cell, corner, netlist, ports, tuple(pins), where, loads[0] * 1e-12,
                                     f"{cell} sweep, {corner.name}", ties)
            try:
                return sequential.clock_row(bench, 0, [slew_ns], loads)
            finally:
                bench.close()
        task = Task("row", figures, clock_rows)
    else:
        raise BenchError(f"{cell} {corner.name} delay against load: pins {pins} are neither (input, output) nor "
                         "(clock, data, output)")
    row = run_tasks(cell, corner, [task], folder, 1, journal)["row"]

    found = {"slew_ns": slew_ns, "loads_pf": loads}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        found[kind] = []
    for index in range(len(loads)):
        if len(pins) == 2:
            point = edge_figures(row, index)
        else:
            point = {f"cell_{out}": row[(out, index)]["delay"] * 1e9 for out in ("rise", "fall")}
            point.update({f"{out}_transition": row[(out, index)]["slew"] * 1e9 for out in ("rise", "fall")})
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            checked(cell, corner, {f"{kind} at {loads[index]} pF": point[kind]})
            found[kind].append(point[kind])
    return found
