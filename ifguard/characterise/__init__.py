"""ifguard characteriser"""

import itertools
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import ngspice, waves
from ..tiecells import TIES
from ..dicecells import CELLS as DICE_CELLS
from ..libtables import TableError, kit_index
from ..ngspice import LIMITS, Corner, read_corners
from . import liberty, sequential

BUILD = Path("build")

# Output functions of the logic cells, in Liberty syntax
LOGIC = {
    "ifg_inv_2": {"Y": "!A"},
    "ifg_buf_4": {"X": "A"},
}

# Constant outputs of the tie cells, which have no input and no arc
CONSTANT = {cell: {tie["output"]: str(tie["value"])} for cell, tie in TIES.items()}

# Cells with no logic, and why they have no Liberty
NO_LOGIC = {
    "ifg_tap": "it has no logic",
    "ifg_fill_1": "it has no logic",
    "ifg_fill_4": "it has no logic",
}

# Stimulus timing
START = 0.1e-9              # input edge starts here, after the operating point
SETTLE = 0.5e-9             # least time after the input edge
SETTLE_OHMS = 15e3          # and this times the load, about five time constants of the weakest output
STEP_SHARE = 20             # at least this many steps across the input ramp
MAX_STEP = 2e-12
RAMP_SHARE = 0.6            # the 20% to 80% slew is this share of the full ramp

# Point of the table at which pin capacitance is quoted, as (slew index, load index)
CAPACITANCE_POINT = (1, 0)


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Arc:
    cell: str
    pin: str
    output: str
    side: dict          # levels of the other inputs, 0 or 1
    sense: str          # positive_unate or negative_unate

    @property
    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in sorted(self.side.items()))

    @property
    def label(self):
        text = f"{self.pin}->{self.output}"
        return f"{text} when {self.when}" if self.side else text


@dataclass
class Job:
    cell: str
    corner: Corner
    kind: str           # row or leakage; for a flip-flop clock_row, constraint, pulse, data or states
    name: str
    arc: Arc = None
    slew_index: int = None
    result: dict = field(default_factory=dict)
    started: float = 0.0
    seconds: float = 0.0
    error: str = ""


def pick_corners(names, path=LIMITS):
    corners = read_corners(path)
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    missing = [name for name in names if name not in known]
    if missing:
        raise CharacteriseError(f"corner {', '.join(missing)} is not in {path}; it names {', '.join(known)}")
    return [known[name] for name in names]


def read_pins(cell, root=Path(".")):
    """Return (inputs, outputs) from the PININFO line of the cell's CDL schematic."""
    path = root / "cells" / cell / f"{cell}.cdl"
    if not path.is_file():
        raise CharacteriseError(f"{cell}: missing schematic {path}")
    inputs, outputs = [], []
    for line in path.read_text().splitlines():
        if line.upper().startswith("*.PININFO"):
            for item in line.split()[1:]:
                name, _, direction = item.partition(":")
                {"I": inputs, "O": outputs}.get(direction.upper(), []).append(name)
    if not inputs and not outputs:
        raise CharacteriseError(f"{cell}: {path} has no *.PININFO line")
    return inputs, outputs


def evaluate(function, levels):
    """Evaluate a Liberty function of the given input levels."""
    text = function
    for pattern, python in ((r"!", " not "), (r"[&*]", " and "), (r"[|+]", " or "), (r"\^", " != ")):
        text = re.sub(pattern, python, text)
    names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"not", "and", "or"}
    unknown = names - set(levels)
    if unknown:
        raise CharacteriseError(f"function {function!r} names {', '.join(sorted(unknown))}, which is no input")
    return bool(eval(text, {"__builtins__": {}}, {name: bool(level) for name, level in levels.items()}))


def arcs_of(cell, inputs, outputs):
    """Return one arc for every input, output and side state in which the input alone switches the output."""
    functions = LOGIC[cell]
    if sorted(functions) != sorted(outputs):
        raise CharacteriseError(f"{cell}: schematic outputs {outputs} differ from the functions' {sorted(functions)}")
    arcs = []
    for output, function in sorted(functions.items()):
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(function, {**side, pin: 0})
                high = evaluate(function, {**side, pin: 1})
                if low != high:
                    arcs.append(Arc(cell, pin, output, side, "positive_unate" if high else "negative_unate"))
    if not arcs:
        raise CharacteriseError(f"{cell}: no input switches any output")
    return arcs


def index_of(cell, corner):
    """Return the slew and load index of the cell's nearest kit cell at the corner."""
    try:
        return kit_index(cell, corner)
    except TableError as error:
        raise CharacteriseError(str(error))


def ports_of(netlist, cell):
    """Return the port order of the cell's .subckt line in the extracted netlist."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{cell}: {netlist} has no .subckt {cell}")


def netlist_of(cell):
    path = BUILD / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{cell}, every corner and arc: missing extracted netlist {path}; run make extract "
                                f"(signoff extract signoff/ifguard.toml {cell})")
    return path


def ramp(vdd, rising, start, slew):
    """Return PWL points of a straight ramp whose 20% to 80% time is slew."""
    full = slew / RAMP_SHARE
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [0.0, low, start, low, start + full, high, 1000.0, high]


def pwl(points):
    return " ".join(f"{value:.6g}" for value in points)


def row_deck(job, netlist, ports, slews, loads):
    """Return a deck that runs every load of one slew, input rising and then falling."""
    arc, corner = job.arc, job.corner
    slew = slews[job.slew_index] * 1e-9
    lines = ngspice.header(f"{arc.cell} {arc.label}, slew {slews[job.slew_index]} ns, {corner.name}", corner, netlist)
    lines.append(f"xdut {' '.join(name.lower() for name in ports)} {arc.cell}")
    lines += [f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0"]
    for name, level in sorted(arc.side.items()):
        lines.append(f"v{name.lower()} {name.lower()} 0 {corner.vdd if level else 0}")
    lines.append(f"vin {arc.pin.lower()} 0 pwl({pwl(ramp(corner.vdd, True, START, slew))})")
    lines.append(f"cload {arc.output.lower()} 0 {loads[0] * 1e-12:.6g}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    step = min(MAX_STEP, slew / RAMP_SHARE / STEP_SHARE)
    for index, load in enumerate(loads):
        stop = START + slew / RAMP_SHARE + SETTLE + SETTLE_OHMS * load * 1e-12
        for edge, rising in (("rise", True), ("fall", False)):
            lines.append(f"alter @vin[pwl] = [ {pwl(ramp(corner.vdd, rising, START, slew))} ]")
            lines.append(f"alter cload = {load * 1e-12:.6g}")
            lines.append(f"tran {step / 10:.4g} {stop:.4g} 0 {step:.4g}")
            lines.append(f"wrdata {edge}_{index}.txt v({arc.pin.lower()}) v({arc.output.lower()}) i(vin) i(vvdd)")
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return lines


def measure_edge(data, arc, corner, load, rising):
    """Return delay, slew, energy and input charge of one transient."""
    pin, out = f"v({arc.pin.lower()})", f"v({arc.output.lower()})"
    times, vdd = data["time"], corner.vdd
    in_sense = 1 if rising else -1
    out_sense = in_sense if arc.sense == "positive_unate" else -in_sense
    target = vdd if out_sense > 0 else 0.0
    if not waves.settled(data[out], target, vdd):
        raise waves.MeasureError(f"output ends at {data[out][-1]:.4g} V, not within 2% of {target} V; "
                                 "the transient stopped before it settled")
    delay = waves.delay(times, data[pin], data[out], vdd, in_sense, out_sense)
    slew = waves.slew(times, data[out], vdd, out_sense)

    # Supply energy less leakage before and after the input edge, and less the load's CV2 on a rise
    power = [-vdd * current for current in data["i(vvdd)"]]
    middle = waves.last_crossing(times, data[pin], 0.5 * vdd, in_sense, "input")
    supply = waves.integral(times, power)
    leakage = power[0] * middle + power[-1] * (times[-1] - middle)
    energy = supply - leakage - (load * 1e-12 * vdd * vdd if out_sense > 0 else 0.0)
    charge = waves.integral(times, [-current for current in data["i(vin)"]])
    return {"delay": delay, "slew": slew, "energy": energy, "capacitance": abs(charge) / vdd,
            "out_sense": out_sense}


def run_row(job, folder, netlist, ports, slews, loads):
    ngspice.run(row_deck(job, netlist, ports, slews, loads), folder)
    columns = [f"v({job.arc.pin.lower()})", f"v({job.arc.output.lower()})", "i(vin)", "i(vvdd)"]
    result = {}
    for index, load in enumerate(loads):
        for edge, rising in (("rise", True), ("fall", False)):
            data = ngspice.read_table(folder / f"{edge}_{index}.txt", columns)
            try:
                result[(edge, index)] = measure_edge(data, job.arc, job.corner, load, rising)
            except waves.MeasureError as error:
                raise waves.MeasureError(f"input {edge}, load {load} pF: {error}")
    return result


def states_of(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def leakage_deck(job, netlist, ports, inputs):
    corner = job.corner
    lines = ngspice.header(f"{job.cell} leakage, {corner.name}", corner, netlist)
    lines.append(f"xdut {' '.join(name.lower() for name in ports)} {job.cell}")
    lines += [f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0"]
    for name in inputs:
        lines.append(f"v{name.lower()} {name.lower()} 0 0")
    lines += [".control", "set num_threads=1"]
    for number, state in enumerate(states_of(inputs)):
        for name, level in state.items():
            lines.append(f"alter v{name.lower()} dc = {corner.vdd if level else 0}")
        lines.append("op")
        # Count the power of every source, inputs too
        terms = [f"{corner.vdd} * i(vvdd)"] + [f"{corner.vdd if level else 0} * i(v{name.lower()})"
                                               for name, level in state.items()]
        lines.append(f"let leakage_{number} = -({' + '.join(terms)})")
        lines.append(f"print leakage_{number}")
    lines += ["quit", ".endc", ".end"]
    return lines


def run_leakage(job, folder, netlist, ports, inputs):
    states = states_of(inputs)
    log = ngspice.run(leakage_deck(job, netlist, ports, inputs), folder)
    printed = ngspice.read_printed(log, [f"leakage_{number}" for number in range(len(states))])
    result = {}
    for number, state in enumerate(states):
        value = waves.finite(printed[f"leakage_{number}"], f"leakage of state {number}")
        if value <= 0:
            raise waves.MeasureError(f"leakage of state {state} is {value} W, not above zero")
        result[tuple(sorted(state.items()))] = value
    return result


def folder_of(job):
    folder = BUILD / "characterise" / job.cell / job.corner.name / job.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def execute(job, setup):
    """Run one job in its own folder; record its result or its error, naming cell, corner and arc."""
    started = job.started = time.time()
    try:
        folder = folder_of(job)
        if job.kind == "row":
            job.result = run_row(job, folder, setup["netlist"], setup["ports"], setup["slews"], setup["loads"])
        elif job.kind == "leakage":
            job.result = run_leakage(job, folder, setup["netlist"], setup["ports"], setup["inputs"])
        else:
            job.result = run_flop(job, folder, setup)
    except (ngspice.SimulationError, waves.MeasureError, sequential.SequentialError, OSError) as error:
        what = job.arc.label if job.arc else job.kind
        job.error = f"{job.cell} {job.corner.name} {what}: {error}"
    job.seconds = time.time() - started
    state = f"FAILED: {job.error}" if job.error else f"{job.seconds:.1f} s"
    print(f"characterise: {job.cell} {job.corner.name} {job.name}: {state}", flush=True)
    return job


def run_flop(job, folder, setup):
    """Run one job of a flip-flop in a session of its own."""
    slews, loads = setup["slews"], setup["loads"]
    if job.kind == "states":
        return sequential.leakage_runs(job.cell, job.corner, setup["netlist"], setup["ports"], folder)
    bench = sequential.Bench(job.cell, job.corner, setup["netlist"], setup["ports"], sequential.FLOPS[job.cell],
                             folder, loads[0] * 1e-12, f"{job.cell} {job.name}, {job.corner.name}")
    try:
        if job.kind == "clock_row":
            return sequential.clock_row(bench, job.slew_index, slews, loads)
        if job.kind == "constraint":
            kind, edge = job.name.split("_")
            hint = sequential.hints(job.cell, job.corner).get((kind, edge))
            return sequential.constraint_table(bench, kind, edge, hint)
        if job.kind == "pulse":
            level = job.name.split("_")[1]
            hint = sequential.hints(job.cell, job.corner).get((level, level))
            return sequential.pulse_table(bench, level, hint)
        return sequential.data_runs(bench, slews)
    finally:
        bench.close()


def flop_jobs(cell, corner, slews):
    """Return the jobs of a flip-flop at one corner; the constraint tables are the longest, so they go first."""
    jobs = [Job(cell, corner, "constraint", f"{kind}_{edge}") for kind in ("setup", "hold") for edge in ("rise", "fall")]
    jobs += [Job(cell, corner, "pulse", f"pulse_{level}") for level in ("high", "low")]
    jobs += [Job(cell, corner, "clock_row", f"clock_slew{index}", slew_index=index) for index in range(len(slews))]
    jobs += [Job(cell, corner, "data", "data"), Job(cell, corner, "states", "states")]
    return jobs


def plan(cells, corners):
    """Return the jobs and per-cell set-up of every logic cell at every corner."""
    jobs, setups = [], {}
    for cell in cells:
        if cell in NO_LOGIC:
            continue
        if cell in DICE_CELLS and cell not in sequential.FLOPS:
            raise CharacteriseError(f"{cell}: a DICE cell of kind {DICE_CELLS[cell].kind}, for which the characteriser "
                                    "has no benches")
        if cell in sequential.FLOPS:
            netlist = netlist_of(cell)
            ports = ports_of(netlist, cell)
            missing = [name for name in list(sequential.FLOPS[cell]) + ["VDD", "VSS"] if name not in ports]
            if missing:
                raise CharacteriseError(f"{cell}: {netlist} has no port {', '.join(missing)}")
            for corner in corners:
                slews, loads = index_of(cell, corner)
                setups[(cell, corner.name)] = {"netlist": netlist, "ports": ports, "slews": slews, "loads": loads,
                                               "flop": True}
                jobs += flop_jobs(cell, corner, slews)
            continue
        if cell in CONSTANT:
            netlist = netlist_of(cell)
            ports = ports_of(netlist, cell)
            inputs, outputs = read_pins(cell)
            if inputs or sorted(outputs) != sorted(CONSTANT[cell]):
                raise CharacteriseError(f"{cell}: schematic pins {inputs + outputs} are not the tie's one output "
                                        f"{', '.join(CONSTANT[cell])}")
            missing = [name for name in outputs + ["VDD", "VSS"] if name not in ports]
            if missing:
                raise CharacteriseError(f"{cell}: {netlist} has no port {', '.join(missing)}")
            for corner in corners:
                setups[(cell, corner.name)] = {"netlist": netlist, "ports": ports, "inputs": [], "outputs": outputs,
                                               "constant": True}
                jobs.append(Job(cell, corner, "leakage", "leakage"))
            continue
        if cell not in LOGIC:
            raise CharacteriseError(f"{cell}: neither a logic cell nor a cell with no logic; add it to LOGIC, CONSTANT "
                                    "or NO_LOGIC")
        netlist = netlist_of(cell)
        ports = ports_of(netlist, cell)
        inputs, outputs = read_pins(cell)
        missing = [name for name in inputs + outputs + ["VDD", "VSS"] if name not in ports]
        if missing:
            raise CharacteriseError(f"{cell}: {netlist} has no port {', '.join(missing)}")
        arcs = arcs_of(cell, inputs, outputs)
        for corner in corners:
            slews, loads = index_of(cell, corner)
            setups[(cell, corner.name)] = {"netlist": netlist, "ports": ports, "inputs": inputs, "outputs": outputs,
                                           "arcs": arcs, "slews": slews, "loads": loads}
            jobs.append(Job(cell, corner, "leakage", "leakage"))
            for number, arc in enumerate(arcs):
                for index in range(len(slews)):
                    jobs.append(Job(cell, corner, "row", f"arc{number}_slew{index}", arc=arc, slew_index=index))
    return jobs, setups


def characterise(cells, corners, workers):
    """Run every job in a pool of workers and return the jobs and set-ups; raise on any failed job."""
    jobs, setups = plan(cells, corners)

    # Start the flip-flops' bisections first, since they are the longest jobs
    jobs.sort(key=lambda job: job.kind not in ("constraint", "pulse"))
    print(f"characterise: {len(jobs)} ngspice jobs on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda job: execute(job, setups[(job.cell, job.corner.name)]), jobs))
    failed = [job.error for job in done if job.error]
    if failed:
        raise CharacteriseError("\n".join(failed))
    return done, setups


def cell_area(cell):
    """Return the width times height of the cell's built LEF."""
    path = BUILD / "lef" / f"{cell}.lef"
    if not path.is_file():
        raise CharacteriseError(f"{cell}: missing LEF {path}")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{cell}: {path} has no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def when_of(state):
    return "&".join(name if level else f"!{name}" for name, level in state)


def input_capacitance(points):
    """Return the capacitance quoted at CAPACITANCE_POINT, averaged over arcs, and the least and greatest of all."""
    try:
        return waves.quoted(points, CAPACITANCE_POINT, "input capacitance")
    except waves.MeasureError as error:
        raise CharacteriseError(str(error))


def assemble(cell, corner, jobs, setup):
    """Turn the results of one cell's jobs at one corner into the dict that the Liberty writer takes."""
    slews, loads, arcs = setup["slews"], setup["loads"], setup["arcs"]
    mine = [job for job in jobs if job.cell == cell and job.corner.name == corner.name]
    leakage_job = [job for job in mine if job.kind == "leakage"]
    if len(leakage_job) != 1:
        raise CharacteriseError(f"{cell} {corner.name}: {len(leakage_job)} leakage runs, not one")
    leakage = [(when_of(state), watts * 1e12) for state, watts in sorted(leakage_job[0].result.items())]

    outputs = {name: {"function": LOGIC[cell][name], "max_capacitance": loads[-1], "arcs": []}
               for name in setup["outputs"]}
    charges = {name: {"rise": [], "fall": []} for name in setup["inputs"]}
    for number, arc in enumerate(arcs):
        rows = {job.slew_index: job.result for job in mine if job.kind == "row" and job.arc is arc}
        missing = [index for index in range(len(slews)) if index not in rows]
        if missing:
            raise CharacteriseError(f"{cell} {corner.name} {arc.label}: no result for slew index {missing}")
        tables = {kind: [[None] * len(loads) for _ in slews] for kind in
                  ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
        for index in range(len(slews)):
            for column in range(len(loads)):
                for edge in ("rise", "fall"):
                    point = rows[index][(edge, column)]
                    out = "rise" if point["out_sense"] > 0 else "fall"
                    tables[f"cell_{out}"][index][column] = point["delay"] * 1e9
                    tables[f"{out}_transition"][index][column] = point["slew"] * 1e9
                    tables[f"{out}_power"][index][column] = point["energy"] * 1e12
                    charges[arc.pin][edge].append(((index, column), point["capacitance"] * 1e12))
        outputs[arc.output]["arcs"].append({"pin": arc.pin, "sense": arc.sense, "when": arc.when,
                                            "slews": slews, "loads": loads, **tables})

    inputs = {}
    for name, edges in charges.items():
        data = {"max_transition": slews[-1]}
        for edge in ("rise", "fall"):
            data[f"{edge}_capacitance"], data[f"{edge}_range"] = input_capacitance(edges[edge])
        data["capacitance"] = 0.5 * (data["rise_capacitance"] + data["fall_capacitance"])
        inputs[name] = data
    return {"name": cell, "area": cell_area(cell), "leakage": leakage, "outputs": outputs, "inputs": inputs}


def assemble_constant(cell, corner, jobs, max_capacitance):
    """Return the Liberty dict of a tie at one corner: its area, its one leakage state and its constant output."""
    leakage = [job for job in jobs if job.cell == cell and job.corner.name == corner.name and job.kind == "leakage"]
    if len(leakage) != 1 or list(leakage[0].result) != [()]:
        raise CharacteriseError(f"{cell} {corner.name}: {len(leakage)} leakage runs of one state, not one")
    outputs = {pin: {"function": function, "max_capacitance": max_capacitance, "arcs": []}
               for pin, function in CONSTANT[cell].items()}
    return {"name": cell, "area": cell_area(cell), "leakage": [("", leakage[0].result[()] * 1e12)],
            "outputs": outputs, "inputs": {}}


def library_name(corner):
    return corner.lib.stem


def write_libraries(cells, corners, jobs, setups, command):
    written = []
    for corner in corners:
        assembled = []
        grids = [setup for (cell, name), setup in setups.items() if name == corner.name and "loads" in setup]
        if not grids:
            raise CharacteriseError(f"{corner.name}: no cell with a table grid, whose loads the library's templates take")
        for cell in cells:
            setup = setups.get((cell, corner.name))
            if setup is None:
                continue
            if setup.get("constant"):
                assembled.append(assemble_constant(cell, corner, jobs, grids[0]["loads"][-1]))
            elif setup.get("flop"):
                try:
                    assembled.append(sequential.assemble(cell, corner, jobs, setup, cell_area(cell), CAPACITANCE_POINT))
                except sequential.SequentialError as error:
                    raise CharacteriseError(str(error))
            else:
                assembled.append(assemble(cell, corner, jobs, setup))
        if not assembled:
            raise CharacteriseError(f"{corner.name}: no logic cell to write")
        text = liberty.library_text(library_name(corner), corner, assembled, grids[0]["slews"], grids[0]["loads"],
                                    command)
        corner.lib.parent.mkdir(parents=True, exist_ok=True)
        corner.lib.write_text(text)

        # Read the file back, so that a writer fault shows here rather than in sign-off
        liberty.read(corner.lib)
        written.append(corner.lib)
        print(f"characterise: {corner.name}: {len(assembled)} cells -> {corner.lib}", flush=True)
    return written
