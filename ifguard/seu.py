"""Single-event strike bench"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice, waves
from .dicecells import CELLS as DICE_CELLS
from .libtables import TableError, kit_index
from .ngspice import Corner, CornerError, SimulationError, read_corners

# Double-exponential pulse of the plan's upset study, carrying exactly Q
RISE = 20e-12
FALL = 200e-12

BUILD = Path("build/seu")
KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
HIGH, LOW = 0.8, 0.2        # logic levels as shares of VDD
EDGE = 50e-12               # CLK and D edges
RECOVER = 3e-9              # time from the strike to the read
MAX_STEP = 2e-12
LEAD = 20e-12               # a run that starts from the reference's state begins this long before its strike
CHARGES = (20e-15, 100e-15, 1000e-15)
CLK_FALL_DELAYS = (0.0, 100e-12, 300e-12, 600e-12)
TIME_TOLERANCE = 1e-14      # a waveform may end this much before its window and still cover it
SETTLE_WINDOW = 200e-12     # a struck node must hold still over this time before the read
SETTLED = 0.01              # to within this share of VDD


class StrikeError(RuntimeError):
    pass


# Netlists

@dataclass
class Cell:
    name: str
    ports: list
    nodes: list             # internal nodes, as written
    text: str               # the subcircuit, ready for ngspice
    storage: list           # nodes read after a strike, with the output
    master: list            # master storage nodes, or those of a latch
    slave: list             # slave storage nodes
    ties: dict = field(default_factory=dict)    # other inputs held at a level, 0 or 1
    aliases: dict = field(default_factory=dict) # schematic node -> its name in the netlist, where they differ
    clock: str = "CLK"                          # the pin that the CLK waveform drives
    data: str = "D"                             # the pin that the D waveform drives
    output: str = "Q"                           # the output read after a strike
    grid: str = None                            # the DICE cell whose Liberty grid gives the output's load

    def has(self, node):
        return node.lower() in {name.lower() for name in self.nodes + self.ports}

    def node_ref(self, node):
        """Return the node's name in the top level of a deck."""
        return node.lower() if node in self.ports else f"xdut.{self.aliases.get(node, node).lower()}"

    def diffusions(self, node):
        """Return the kinds of diffusion on node, from the drains and sources of the subcircuit's transistors: "n"
        for n+ in the substrate, "p" for p+ in NWell."""
        net = self.aliases.get(node, node).lower()
        found = set()
        seen = False
        for drain, gate, source, model in transistors(self.text.splitlines()[1:-1], "X"):
            if net in (drain, gate, source):
                seen = True
            if net in (drain, source):
                if "nmos" in model:
                    found.add("n")
                elif "pmos" in model:
                    found.add("p")
                else:
                    raise StrikeError(f"{self.name}: transistor model {model} on {node} is neither nmos nor pmos")
        if not seen:
            raise StrikeError(f"{self.name}: no transistor of the netlist reaches node {node}")
        return found


def possible(cell, node, sense):
    """Return whether a strike of sense can happen on node: a pull-down (+1) collects at n+ diffusion in the
    substrate, a pull-up (-1) at p+ diffusion in NWell."""
    return ("n" if sense > 0 else "p") in cell.diffusions(node)


def subckt_name(netlist):
    """Return the name on the first .subckt line of a netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise StrikeError(f"missing netlist {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            return words[1]
    raise StrikeError(f"{path} holds no .subckt line")


def read_subckt(path, cell):
    """Return the lines of one subcircuit of a CDL file, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise StrikeError(f"{cell}: missing netlist {path}")
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        words = raw.split()
        if words and words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            inside = True
        if inside:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
            if words and words[0].upper() == ".ENDS":
                return lines
    raise StrikeError(f"{cell}: no complete .SUBCKT {cell} in {path}")


def spice_of_cdl(lines, cell):
    """Turn CDL lines into an ngspice subcircuit; return (text, ports, internal nodes)."""
    header = lines[0].split()
    ports = header[2:]
    out = [f".subckt {cell} {' '.join(ports)}"]
    nodes = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "M":
            # The kit's MOS models are subcircuits
            terminals, model, params = words[1:5], words[5], words[6:]
            out.append(f"X{words[0]} {' '.join(terminals)} {model} {' '.join(params)}")
            nets = terminals
        elif kind == "R" and len(words) > 3 and words[3] in ("ptap1", "ntap1"):
            # A ring ties its body net to the rail
            out.append(f"V{words[0]} {words[2]} {words[1]} 0")
            nets = words[1:3]
        else:
            raise StrikeError(f"{cell}: unexpected netlist line: {line}")
        for net in nets:
            if net not in ports and net not in nodes:
                nodes.append(net)
    out.append(f".ends {cell}")
    internal = [net for net in nodes if net.lower() not in ("sub", "well")]
    return "\n".join(out) + "\n", ports, internal


def described(name):
    """Return the description of a DICE cell, failing on a cell that has none."""
    if name not in DICE_CELLS:
        raise StrikeError(f"{name} is not a DICE cell; the DICE cells are {', '.join(sorted(DICE_CELLS))}")
    return DICE_CELLS[name]


def own_cell(description, path=None):
    """Return a DICE cell from its CDL schematic (or the CDL at path), with the loops and pins of its description."""
    name = description.name
    text, ports, nodes = spice_of_cdl(read_subckt(path or description.cdl, name), name)
    master = description.role("master") + description.role("latch")
    return Cell(name, ports, nodes, text, description.storage + [description.output], master,
                description.role("slave"), clock=description.clock, data=description.data,
                output=description.output, grid=name)


def extracted_path(description):
    return Path("build/extracted") / f"{description.name}.spice"


def extracted_cell(description, path=None, schematic=None):
    """Return a DICE cell from the netlist that signoff extract writes, with the schematic's storage nodes and
    every internal node of the schematic that the strike runs name; fail naming a node that the netlist lacks."""
    path = path or extracted_path(description)
    schematic = schematic or description.cdl
    own = own_cell(description, schematic)
    if not Path(path).is_file():
        raise StrikeError(f"{own.name}: missing extracted netlist {path}; run make extract")
    lines = read_subckt(path, own.name)
    ports = lines[0].split()[2:]
    if [port.lower() for port in ports] != [port.lower() for port in own.ports]:
        raise StrikeError(f"{own.name}: {path} has ports {' '.join(ports)}, the schematic {' '.join(own.ports)}")
    # Find each schematic node by name, or where the extraction named it by place, by the devices around it
    extracted_sides = sides(transistors(lines[1:-1], "X"))
    schematic_sides = sides(transistors(read_subckt(schematic, own.name)[1:-1], "M"))
    named = {name.lower() for name in own.nodes + own.ports}
    aliases, missing = {}, []
    for node in own.nodes:
        if node.lower() in extracted_sides:
            continue
        matches = sorted(net for net, seen in extracted_sides.items()
                         if seen == schematic_sides.get(node.lower()) and net not in named
                         and net not in aliases.values())
        if matches:
            aliases[node] = matches[0]
        else:
            missing.append(node)
    if missing:
        raise StrikeError(f"{own.name}: {path} lacks the node{'s' if len(missing) > 1 else ''} {', '.join(missing)}, "
                          "which the strike runs name")
    return Cell(own.name, own.ports, own.nodes, "\n".join(lines) + "\n", own.storage, own.master, own.slave,
                aliases=aliases, clock=own.clock, data=own.data, output=own.output, grid=own.grid)


def transistors(lines, prefix):
    """Return (drain, gate, source, model) of every transistor line of a subcircuit, nets in lower case."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == prefix and len(words) > 5 and "mos" in words[5]:
            found.append((words[1].lower(), words[2].lower(), words[3].lower(), words[5]))
    return found


def sides(devices):
    """Return, for every net, the set of its transistor terminals: (model, "channel", gate, net across the channel)
    where it is a drain or source, and (model, "gate", drain and source) where it is a gate."""
    found = {}
    for drain, gate, source, model in devices:
        found.setdefault(drain, set()).add((model, "channel", gate, source))
        found.setdefault(source, set()).add((model, "channel", gate, drain))
        found.setdefault(gate, set()).add((model, "gate", *sorted((drain, source))))
    return found


def kit_cell(grid):
    """Return the kit's flip-flop, its output loaded as that of the DICE cell grid."""
    cell = "sg13g2_dfrbpq_1"
    path = Path(os.environ.get("PDK_ROOT", "")) / KIT_CDL
    text, ports, nodes = spice_of_cdl(read_subckt(path, cell), cell)
    # Master net6 and net4, slave net5 and net2, read as the kit's CDL connects them
    return Cell(cell, ports, nodes, text, ["net6", "net4", "net5", "net2", "Q"], ["net6", "net4"], ["net5", "net2"],
                ties={"RESET_B": 1}, grid=grid)


# Runs

@dataclass
class Run:
    kind: str               # hold_clk_high, hold_clk_low, edge, clk_fall
    bit: int                # value stored before the strike
    delay: float = 0.0      # CLK falling after the strike starts, for clk_fall

    @property
    def name(self):
        suffix = f"_{round(self.delay * 1e12)}ps" if self.kind == "clk_fall" else ""
        return f"{self.kind}{suffix}_bit{self.bit}"

    def stimulus(self):
        """Return (CLK points, D points, strike time, end time, expected Q)."""
        b, other = self.bit, 1 - self.bit
        if self.kind == "hold_clk_high":
            strike = 1.6e-9
            return [(0, 0), (1.0e-9, 1)], [(0, b), (1.3e-9, other)], strike, strike + RECOVER, b
        if self.kind == "hold_clk_low":
            strike = 2.1e-9
            return [(0, 0), (1.0e-9, 1), (1.5e-9, 0)], [(0, b), (1.3e-9, other)], strike, strike + RECOVER, b
        if self.kind == "edge":
            strike = 2.5e-9
            clk = [(0, 0), (1.0e-9, 1), (1.5e-9, 0), (strike + 50e-12, 1)]
            return clk, [(0, b), (1.3e-9, other)], strike, strike + 50e-12 + RECOVER, other
        if self.kind == "clk_fall":
            strike = 1.6e-9
            fall = strike + self.delay
            return [(0, 0), (1.0e-9, 1), (fall, 0)], [(0, b)], strike, fall + RECOVER, b
        if self.kind == "latch_hold":
            # A latch opens while its gate is high, takes b, and holds it with D opposite
            strike = 2.1e-9
            return [(0, 0), (1.0e-9, 1), (1.5e-9, 0)], [(0, b), (1.7e-9, other)], strike, strike + RECOVER, b
        raise StrikeError(f"unknown run kind {self.kind}")


@dataclass(frozen=True)
class Steps:
    """How a strike run steps through time: the solver's largest step, and whether the run begins LEAD before the
    strike from the reference run's node voltages there, instead of from the stimulus's first edges."""
    max_step: float
    from_state: bool


SLOW_STEPS = Steps(MAX_STEP, False)
STEPS = Steps(5e-12, True)


def shifted(points, start, what):
    """Return waveform points as seen from start, which becomes time 0: the level there, then every later change."""
    level, later = points[0][1], []
    for when, value in points[1:]:
        if when + EDGE <= start:
            level = value
        elif when > start:
            later.append((when - start, value))
        else:
            raise StrikeError(f"{what}: an edge at {when * 1e9:.4g} ns is under way at {start * 1e9:.4g} ns, where the "
                              "run starts from the reference's state")
    return [(0.0, level)] + later


def initial_state(path, cell, what):
    """Return the .ic lines of the cell's nodes and Q from a file that ngspice's wrnodev wrote; the driven inputs
    and supplies are left to their sources."""
    path = Path(path)
    if not path.is_file():
        raise StrikeError(f"{what}: ngspice wrote no node voltages {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        words = line.replace("=", " = ").split()
        try:
            if len(words) != 4 or words[0] != ".ic" or words[2] != "=" or not words[1].startswith("v("):
                raise ValueError
            name, value = words[1][2:-1], float(words[3])
        except ValueError:
            raise StrikeError(f"{what}: {path}:{number}: unreadable line: {line.strip()}")
        if not math.isfinite(value):
            raise StrikeError(f"{what}: {path}:{number}: {name} is not a finite voltage")
        if name.startswith("xdut.") or name == "q":
            found[name] = value
    missing = [node for node in cell.storage if cell.node_ref(node) not in found]
    if missing:
        raise StrikeError(f"{what}: {path} holds no voltage of {', '.join(missing)}")
    return [f".ic v({name})={value:.9g}" for name, value in sorted(found.items())]


def pwl(points, vdd):
    """Return a PWL of level changes at the given times, each edge EDGE long."""
    values = [0.0, points[0][1] * vdd]
    for when, level in points[1:]:
        values += [when, values[-1], when + EDGE, level * vdd]
    values += [1.0, values[-1]]
    return " ".join(f"{value:.6g}" for value in values)


def strike_source(node, sense, start):
    """Return a B-source that pulls node down (sense +1) or up (sense -1) by the charge in parameter q."""
    if sense not in (1, -1):
        raise StrikeError(f"{node}: sense must be +1 or -1, not {sense}")
    return (f"bstrike {node} 0 i = {sense} * q * (exp(-(time - {start:.6g}) / {FALL:g}) - "
            f"exp(-(time - {start:.6g}) / {RISE:g})) / ({FALL:g} - {RISE:g}) * u(time - {start:.6g})")


def pulse_charge(window):
    """Return the share of Q that the pulse delivers within window seconds of its start."""
    return 1 - (FALL * math.exp(-window / FALL) - RISE * math.exp(-window / RISE)) / (FALL - RISE)


def instance(cell):
    return f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}"


def probe(cell, node):
    return f"v({cell.node_ref(node)})"


def load_of(cell, corner):
    """Return the smallest load of the Liberty grid of the cell's DICE cell at the corner, in farads."""
    if cell.grid is None:
        raise StrikeError(f"{cell.name}: no DICE cell names the Liberty grid of its output's load")
    try:
        return kit_index(cell.grid, corner)[1][0] * 1e-12
    except TableError as error:
        raise StrikeError(str(error))


def bench(cell, corner, title, netlist, clk, data, head=None):
    """Return the deck's header, the cell, its supplies, clock, data, the held inputs and the load on the output.

    head replaces the header, for a deck that includes sign-off's header and netlist.
    """
    vdd = corner.vdd
    data_pin, output = cell.data.lower(), cell.output.lower()
    lines = head or ngspice.header(title, corner, netlist)
    lines += [instance(cell), f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vclk clk 0 pwl({pwl(clk, vdd)})",
              f"v{data_pin} {data_pin} 0 pwl({pwl(data, vdd)})", f"c{output} {output} 0 {load_of(cell, corner):.6g}"]
    if cell.clock != "CLK":
        lines.append(f"v{cell.clock.lower()} {cell.clock.lower()} clk 0")
    lines += [f"v{pin.lower()} {pin.lower()} 0 {held * vdd}" for pin, held in cell.ties.items()]
    return lines


def deck(cell, corner, run, netlist, node=None, sense=1, charges=(0.0,), head=None, snapshot=None):
    """Return a deck of one run: the stimulus, and one transient for each charge on node. With snapshot, the
    node voltages at that time are written to initial.txt."""
    clk, data, strike, end, _ = run.stimulus()
    title = f"{cell.name} {run.name}" + (f" strike on {node}" if node else " reference")
    lines = bench(cell, corner, title, netlist, clk, data, head=list(head) if head else None) + [".param q=0"]
    lines.append(strike_source(cell.node_ref(node) if node else "strike_open", sense, strike))
    if not node:
        lines.append("rstrike strike_open 0 1k")
    names = cell.nodes + [cell.output] if not node else cell.storage + [node] * (node not in cell.storage)
    watched = [probe(cell, name) for name in names] + ["v(clk)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, charge in enumerate(charges):
        lines += [f"alterparam q = {charge:.6g}", "reset"]
        # Run to the snapshot first, since a stop and resume reads as an interrupted run in the log
        if snapshot is not None:
            lines += [f"tran {MAX_STEP / 4:g} {snapshot:.9g} 0 {MAX_STEP:g}", "wrnodev initial.txt", "destroy all",
                      "reset"]
        lines.append(f"tran {MAX_STEP / 4:g} {end:.6g} 0 {MAX_STEP:g}")
        lines += [f"wrdata strike_{number}.txt {' '.join(watched)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return lines, watched, strike, end


def level(value, vdd, what):
    if value >= HIGH * vdd:
        return 1
    if value <= LOW * vdd:
        return 0
    raise StrikeError(f"{what} ends at {value:.3f} V, neither 0 nor 1")


# Results

@dataclass
class Outcome:
    cell: str
    node: str
    run: str
    bit: int
    charge: float
    flipped: bool
    wrong: list
    q_wrong: float = None       # seconds that Q spends past VDD/2 on the wrong side, for runs that hold Q
    q_excursion: float = None   # Q's largest move towards the wrong side, as a share of VDD
    clock_to_q: float = None    # from CLK rising to Q's last edge, for edge runs that take the new bit


def drift(times, values, end):
    """Return how far values move within SETTLE_WINDOW before end: their greatest less their least there."""
    inside = [value for when, value in zip(times, values) if when >= end - SETTLE_WINDOW - TIME_TOLERANCE]
    if len(inside) < 2:
        raise waves.MeasureError(f"fewer than two samples in the last {SETTLE_WINDOW * 1e12:.0f} ps before the read")
    return max(inside) - min(inside)


def check_window(times, values, start, stop, what):
    """Fail unless the waveform is readable and covers start to stop."""
    if len(times) != len(values) or len(times) < 2:
        raise waves.MeasureError(f"{what}: {len(times)} times and {len(values)} values, not two or more of each")
    if not all(math.isfinite(value) for value in list(times) + list(values)):
        raise waves.MeasureError(f"{what}: a sample is not a finite number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise waves.MeasureError(f"{what}: the times do not rise")
    if times[0] > start + TIME_TOLERANCE or times[-1] < stop - TIME_TOLERANCE:
        raise waves.MeasureError(f"{what}: the waveform covers {times[0] * 1e9:.4g} to {times[-1] * 1e9:.4g} ns, "
                                 f"not the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns")


def wrong_time(times, values, vdd, expected, start, stop, what="Q"):
    """Return the time within start to stop that values spend past vdd/2 on the side away from expected (0 or 1),
    and their largest move towards that side as a share of vdd."""
    check_window(times, values, start, stop, what)
    half = vdd / 2
    sign = 1 if expected == 0 else -1
    rail = 0.0 if expected == 0 else vdd
    total, excursion = 0.0, 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= stop:
            continue
        v0, v1 = values[index - 1], values[index]

        # Clip the segment to the window, interpolating linearly
        a, b = max(t0, start), min(t1, stop)
        va = v0 + (v1 - v0) * (a - t0) / (t1 - t0)
        vb = v0 + (v1 - v0) * (b - t0) / (t1 - t0)
        excursion = max(excursion, sign * (va - rail) / vdd, sign * (vb - rail) / vdd)

        # Add the part of the segment past half on the wrong side
        past_a, past_b = sign * (va - half), sign * (vb - half)
        if past_a > 0 and past_b > 0:
            total += b - a
        elif past_a > 0 or past_b > 0:
            share = past_a / (past_a - past_b)
            total += share * (b - a) if past_a > 0 else (1 - share) * (b - a)
    return total, excursion


def clock_to_q(times, clk, q, vdd, start, stop, new):
    """Return the time from CLK's first rising crossing of vdd/2 after start to Q's last crossing towards new.

    A strike can move Q to the new bit before CLK rises, and the figure is then negative.
    """
    check_window(times, clk, start, stop, "CLK")
    check_window(times, q, start, stop, "Q")
    rising = [when for when, sense in waves.crossings(times, clk, vdd / 2) if sense > 0 and start <= when <= stop]
    if not rising:
        raise waves.MeasureError("CLK does not rise between the strike and the end of the window")
    towards = 1 if new else -1
    edges = [when for when, sense in waves.crossings(times, q, vdd / 2) if sense == towards and start <= when <= stop]
    if not edges:
        raise waves.MeasureError(f"Q does not cross to {new} within the window")
    return edges[-1] - rising[0]


def q_figures(cell, corner, run, data, strike, end):
    """Return the Q figures of one run: wrong time and excursion where Q must hold, clock to Q where it must change."""
    _, _, _, _, expected = run.stimulus()
    times, q = data["time"], data[probe(cell, cell.output)]
    if run.kind == "edge":
        if level(q[-1], corner.vdd, cell.output) != expected:
            return {}
        return {"clock_to_q": clock_to_q(times, data["v(clk)"], q, corner.vdd, strike, end, expected)}
    wrong, excursion = wrong_time(times, q, corner.vdd, expected, strike, strike + RECOVER)
    return {"q_wrong": wrong, "q_excursion": excursion}


def reference(cell, corner, run, folder, netlist, head=None, snapshot=False):
    """Run the stimulus with no strike; return the voltage of every node at the strike, the read state and the Q
    figures. head replaces the deck's header, as in bench. With snapshot, the node voltages LEAD before the strike
    are kept in initial.txt, for runs that start there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "initial.txt").unlink(missing_ok=True)
    start = run.stimulus()[2] - LEAD if snapshot else None
    lines, watched, strike, end = deck(cell, corner, run, netlist, head=head, snapshot=start)
    try:
        ngspice.run(lines, folder)
        data = ngspice.read_table(folder / "strike_0.txt", watched)
    except SimulationError as error:
        raise StrikeError(f"{cell.name} {run.name} reference: {error}")
    index = next(i for i, t in enumerate(data["time"]) if t >= strike)
    at_strike = {name: data[probe(cell, name)][index] for name in cell.nodes + [cell.output]}
    state = {name: level(data[probe(cell, name)][-1], corner.vdd, f"{cell.name} {run.name} reference: {name}")
             for name in cell.storage}
    expected = run.stimulus()[4]
    if state[cell.output] != expected:
        raise StrikeError(f"{cell.name} {run.name} reference: {cell.output} ends at {state[cell.output]}, not {expected}; "
                          "the stimulus does not store what the run needs")
    try:
        figures = q_figures(cell, corner, run, data, strike, end)
    except waves.MeasureError as error:
        raise StrikeError(f"{cell.name} {run.name} reference: {error}")
    return at_strike, state, figures


def strike_node(cell, corner, run, node, sense, state, folder, netlist, charges):
    """Strike one node at each charge in turn in one ngspice process; return an Outcome for each."""
    if not cell.has(node):
        raise StrikeError(f"{cell.name} {run.name}: node {node} is not in the netlist "
                          f"(charges {', '.join(f'{c * 1e15:g} fC' for c in charges)})")
    folder.mkdir(parents=True, exist_ok=True)
    lines, watched, strike, end = deck(cell, corner, run, netlist, node, sense, charges)
    try:
        ngspice.run(lines, folder)
    except SimulationError as error:
        raise StrikeError(f"{cell.name} {run.name} strike on {node} at "
                          f"{', '.join(f'{c * 1e15:g}' for c in charges)} fC: {error}")
    return [outcome_of(cell, corner, run, node, charge, folder / f"strike_{number}.txt", watched, state, strike, end,
                       [node]) for number, charge in enumerate(charges)]


def outcome_of(cell, corner, run, node, charge, table, watched, state, strike, end, struck=()):
    """Read one strike's table: the stored state against the reference's, and the Q figures. The run must reach
    the read, and every struck node must have settled there."""
    what = f"{cell.name} {run.name} at {corner.name}, {corner.temp:g} C, strike on {node} at {charge * 1e15:.4g} fC"
    try:
        data = ngspice.read_table(table, watched)
        if data["time"][-1] < end - TIME_TOLERANCE:
            raise waves.MeasureError(f"the run ends at {data['time'][-1] * 1e9:.4g} ns, before the read at "
                                     f"{end * 1e9:.4g} ns")
        for name in struck:
            moved = drift(data["time"], data[probe(cell, name)], end)
            if moved > SETTLED * corner.vdd:
                raise waves.MeasureError(f"{name} has not settled by the read: it moves {moved * 1e3:.1f} mV in "
                                         f"the last {SETTLE_WINDOW * 1e12:.0f} ps")
        read = {name: level(data[probe(cell, name)][-1], corner.vdd, f"{what}: {name}") for name in cell.storage}
        figures = q_figures(cell, corner, run, data, strike, end)
    except (SimulationError, waves.MeasureError) as error:
        raise StrikeError(f"{what}: {error}")
    wrong = [name for name in cell.storage if read[name] != state[name]]
    return Outcome(cell.name, node, run.name, run.bit, charge, bool(wrong), wrong, **figures)


def plan(cell, nodes=None, fall_runs=True):
    """Return (run, nodes) pairs: every node in both clock phases while the cell holds its bit, every node across
    CLK rising with D opposite, and master nodes with CLK falling during recovery. nodes narrows the list."""
    storage = cell.master + cell.slave
    every = storage + [node for node in cell.nodes if node not in storage] + [cell.output]
    if nodes is not None:
        every = [node for node in every if node in nodes]
    pairs = []
    for bit in (0, 1):
        pairs.append((Run("hold_clk_high", bit), every))
        pairs.append((Run("hold_clk_low", bit), every))
        pairs.append((Run("edge", bit), every))
        if fall_runs:
            for delay in CLK_FALL_DELAYS:
                pairs.append((Run("clk_fall", bit, delay), [node for node in cell.master if node in every]))
    return pairs


def sense_of(cell, corner, run, node, at_strike, state):
    """Return the strike's sense: against the node's level at the strike, or for a storage node or Q across CLK
    rising, against the level that the write brings, so that the strike fights the write."""
    if run.kind == "edge" and node in cell.storage:
        return 1 if state[node] else -1
    return 1 if at_strike[node] > corner.vdd / 2 else -1


def sweep(cell, corner, workers, charges=CHARGES, pairs=None, folder=None):
    """Run the references and every strike of pairs; return the outcomes and the reference Q figures by run."""
    folder = folder or BUILD / cell.name
    netlist = folder / f"{cell.name}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(f"* {cell.name}, written by python -m ifguard.seu from its CDL\n" + cell.text)
    pairs = pairs if pairs is not None else plan(cell)

    # Reference runs, then one process per node and run
    with ThreadPoolExecutor(max_workers=workers) as pool:
        references = dict(zip([run.name for run, _ in pairs],
                              pool.map(lambda pair: reference(cell, corner, pair[0], folder / pair[0].name / "reference",
                                                              netlist), pairs)))
        jobs, barred = [], 0
        for run, nodes in pairs:
            at_strike, state, _ = references[run.name]
            for node in nodes:
                sense = sense_of(cell, corner, run, node, at_strike, state)

                # Leave out a strike that the node's diffusions cannot collect
                if possible(cell, node, sense):
                    jobs.append((run, node, sense, state))
                else:
                    barred += 1
        print(f"seu: {cell.name} at {corner.process} {corner.temp:g} C: {len(jobs)} ngspice processes, "
              f"{len(jobs) * len(charges)} strikes, {barred} left out as their node lacks the diffusion of the sense",
              flush=True)

        def one(job):
            run, node, sense, state = job
            result = strike_node(cell, corner, run, node, sense, state, folder / run.name / node, netlist, charges)
            flips = [outcome for outcome in result if outcome.flipped]
            print(f"seu: {cell.name} {run.name} {node}: "
                  f"{'FLIP at ' + ', '.join(f'{o.charge * 1e15:g} fC' for o in flips) if flips else 'kept'}", flush=True)
            return result

        outcomes = [outcome for result in pool.map(one, jobs) for outcome in result]
    return outcomes, {name: figures for name, (_, _, figures) in references.items()}


# Function of the flip-flop: D changes while CLK is high and is taken only at the next rising edge
CAPTURE_CLK = [(0, 0), (1.0e-9, 1), (2.0e-9, 0), (3.0e-9, 1), (4.0e-9, 0), (5.0e-9, 1)]
CAPTURE_D = [(0, 1), (1.3e-9, 0), (3.3e-9, 1)]
CAPTURE_READS = [(0.9e-9, None), (1.9e-9, 1), (2.9e-9, 1), (3.9e-9, 0), (4.9e-9, 0), (5.9e-9, 1)]


def capture(cell, corner, folder, netlist):
    """Simulate three rising edges; return the clock-to-Q delay of each, or fail if Q is wrong anywhere."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    output = probe(cell, cell.output)
    lines = bench(cell, corner, f"{cell.name} capture at {corner.name}", netlist, CAPTURE_CLK, CAPTURE_D)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {MAX_STEP / 4:g} 6.2e-9 0 {MAX_STEP:g}", f"wrdata capture.txt v(clk) {output}", "quit", ".endc",
              ".end"]
    ngspice.run(lines, folder)
    data = ngspice.read_table(folder / "capture.txt", ["v(clk)", output])
    times = data["time"]

    # Read Q before each edge and after it
    for when, expected in CAPTURE_READS:
        index = next(i for i, t in enumerate(times) if t >= when)
        value = level(data[output][index], vdd, f"{cell.name} capture at {corner.name}: Q at {when * 1e9:g} ns")
        if expected is not None and value != expected:
            raise StrikeError(f"{cell.name} capture at {corner.name}: Q is {value} at {when * 1e9:g} ns, not {expected}")

    # Time each rising CLK edge to the Q edge that follows it
    delays = []
    for edge_time, _ in [point for point in CAPTURE_CLK if point[1] == 1]:
        clk = [t for t, sense in waves.crossings(times, data["v(clk)"], vdd / 2) if sense > 0 and t >= edge_time]
        q = [(t, sense) for t, sense in waves.crossings(times, data[output], vdd / 2) if t >= clk[0]]
        if not q or q[0][0] > edge_time + 0.9e-9:
            raise StrikeError(f"{cell.name} capture at {corner.name}: Q does not move after CLK rises at "
                              f"{edge_time * 1e9:g} ns")
        delays.append(("rise" if q[0][1] > 0 else "fall", q[0][0] - clk[0]))
    return delays


# Kinds of run that the kit flip-flop must flip in, which shows that the bench can flip a cell
KIT_KINDS = {
    "storage node holding": lambda o, cell: o.node in cell.master + cell.slave and o.run.startswith("hold"),
    "enable node with D opposite": lambda o, cell: o.node.lower() in ("clkneg", "clkpos") and o.run.startswith("hold"),
    "master node with CLK falling 100 ps or later": lambda o, cell: (
        o.node in cell.master and o.run.startswith("clk_fall") and not o.run.startswith("clk_fall_0ps")),
}


def run_label(run):
    return run.replace("_bit0", "").replace("_bit1", "")


def ps(seconds):
    return f"{seconds * 1e12:.0f}"


def result_text(outcome):
    """Return one cell of a strike table: the outcome and the Q figure of the run."""
    text = "FLIP" if outcome.flipped else "kept"
    if outcome.q_wrong is not None:
        text += f", Q wrong {ps(outcome.q_wrong)} ps, {100 * outcome.q_excursion:.0f}%"
    if outcome.clock_to_q is not None:
        text += f", CLK to Q {ps(outcome.clock_to_q)} ps"
    return text


def table(cell, outcomes, charges=CHARGES):
    """Return an RST table of node, run, stored bit and the outcome and Q figure at each charge."""
    rows = {}
    for o in outcomes:
        key = (o.node, run_label(o.run), o.bit)
        rows.setdefault(key, {})[o.charge] = result_text(o)
    lines = [f".. list-table:: {cell}, {len(outcomes)} strikes", "   :header-rows: 1", "",
             "   * - node", "     - run", "     - stored bit"]
    lines += [f"     - {charge * 1e15:g} fC" for charge in charges]
    for (node, run, bit), cells in rows.items():
        lines += [f"   * - {node}", f"     - {run}", f"     - {bit}"]
        lines += [f"     - {cells.get(charge, 'not run')}" for charge in charges]
    return lines


def glitches(cell, outcomes):
    """Return the strikes on storage nodes that left Q on the wrong side of VDD/2 while the cell held."""
    return [o for o in outcomes if o.node in cell.master + cell.slave and o.q_wrong]


def edge_reference(references):
    """Return the clock-to-Q of the edge runs with no strike, by stored bit."""
    return {int(name[-1]): figures["clock_to_q"] for name, figures in references.items() if name.startswith("edge")}


def typical_corner(temp=27.0):
    corners = [corner for corner in read_corners() if corner.process == "tt"]
    if not corners:
        raise StrikeError("the limits file has no tt corner")
    c = corners[0]
    return Corner(c.name, c.process, c.vdd, temp, c.lib)


def slow_corner():
    corners = [corner for corner in read_corners() if corner.process == "ss"]
    if not corners:
        raise StrikeError("the limits file has no ss corner")
    return corners[0]


def schematic(args):
    corner = typical_corner()
    started = time.time()
    description = described(args.cell)
    own, kit = own_cell(description, args.cdl), kit_cell(description.name)
    results, references = {}, {}
    for cell in (own, kit):
        results[cell.name], references[cell.name] = sweep(cell, corner, args.jobs)
    seconds = time.time() - started

    own_flips = [o for o in results[own.name] if o.flipped]
    own_glitches = glitches(own, results[own.name])
    kit_missing = [kind for kind, match in KIT_KINDS.items()
                   if not any(o.flipped and match(o, kit) for o in results[kit.name])]

    # Write the tables for the user guide
    load = load_of(own, corner)
    lines = [f".. Generated by make seu-schematic (python -m ifguard.seu schematic) at {corner.process}, "
             f"{corner.vdd} V, {corner.temp:g} C, {load * 1e15:g} fF on Q, on the CDL schematics; do not edit.", ""]
    for cell in (own, kit):
        found = results[cell.name]
        flips = sum(o.flipped for o in found)
        stored = glitches(cell, found)
        worst = max((o.q_excursion for o in found if o.node in cell.master + cell.slave and o.q_excursion is not None),
                    default=0.0)
        base = edge_reference(references[cell.name])
        lines += [f"{cell.name}: {len(found)} strikes, {flips} of them flip the stored bit. "
                  f"{len(stored)} strikes on a storage node leave Q past VDD/2 on the wrong side while the cell holds, "
                  f"and Q moves at most {100 * worst:.0f}% of VDD towards it. With no strike, CLK to Q in the edge "
                  f"runs is {ps(base[0])} ps (Q rising) and {ps(base[1])} ps (Q falling).", ""]
        lines += table(cell.name, found) + [""]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines))

    print(f"seu: {len(results[own.name])} strikes on {own.name}, {len(own_flips)} flips, {len(own_glitches)} Q glitches "
          f"after a storage-node strike; {len(results[kit.name])} on {kit.name}, "
          f"{sum(o.flipped for o in results[kit.name])} flips; {seconds:.0f} s on {args.jobs} workers; "
          f"tables in {args.out}", flush=True)
    for o in own_flips:
        print(f"seu: FLIP {own.name} {o.run} {o.node} at {o.charge * 1e15:g} fC: {', '.join(o.wrong)} wrong", flush=True)
    for o in own_glitches:
        print(f"seu: Q GLITCH {own.name} {o.run} {o.node} at {o.charge * 1e15:g} fC: Q wrong for {ps(o.q_wrong)} ps",
              flush=True)
    for kind in kit_missing:
        print(f"seu: FAILED: {kit.name} never flips in a run of kind '{kind}', so the bench is not shown to flip a cell",
              flush=True)
    return 1 if own_flips or own_glitches or kit_missing else 0


def stage_figures(cell, outcomes, references):
    """Return per node the worst Q wrong time, excursion and clock to Q under an edge strike, and flips."""
    rows = {}
    for o in outcomes:
        row = rows.setdefault(o.node, {"q_wrong": 0.0, "q_excursion": 0.0, "clock_to_q": 0.0, "flips": 0})
        row["flips"] += o.flipped
        if o.q_wrong is not None:
            row["q_wrong"] = max(row["q_wrong"], o.q_wrong)
            row["q_excursion"] = max(row["q_excursion"], o.q_excursion)
        if o.clock_to_q is not None:
            row["clock_to_q"] = max(row["clock_to_q"], o.clock_to_q)
    return rows


def stages(args):
    """Strike both output stages on every node while holding and across CLK rising, at typ and slow, and write
    the two side by side with their clock to Q."""
    description = described(args.cell)
    stages = [("C-element", own_cell(description, args.cdl)), ("inverter", own_cell(description, args.old))]
    corners = [typical_corner(), slow_corner()]
    lines = [f".. Generated by python -m ifguard.seu stages from {args.cdl.as_posix()} and {args.old.as_posix()}; "
             "do not edit.", ""]
    verdicts = []
    for corner in corners:
        load = load_of(stages[0][1], corner)
        found = {}
        for label, cell in stages:
            folder = BUILD / "stages" / ("c_element" if label.startswith("C") else "inverter") / corner.name
            outcomes, references = sweep(cell, corner, args.jobs, pairs=plan(cell, fall_runs=False), folder=folder)
            captured = capture(cell, corner, folder / "capture", folder / f"{cell.name}.spice")
            found[label] = (cell, stage_figures(cell, outcomes, references), captured, glitches(cell, outcomes))

        # Clock to Q with no strike, each Q edge of the capture run
        (new_label, (new_cell, new_rows, new_capture, new_glitches)), (old_label, (_, old_rows, old_capture, _)) = \
            found.items()
        ratios = [new / old for (_, new), (_, old) in zip(new_capture, old_capture)]
        lines += [f"At {corner.process}, {corner.vdd} V, {corner.temp:g} C and {load * 1e15:g} fF on Q:", "",
                  f".. list-table:: Clock to Q with no strike, {corner.name}", "   :header-rows: 1", "",
                  "   * - Q edge", f"     - {new_label}, ps", f"     - {old_label}, ps", "     - ratio"]
        for (edge, new), (_, old), ratio in zip(new_capture, old_capture, ratios):
            lines += [f"   * - {edge}", f"     - {new * 1e12:.1f}", f"     - {old * 1e12:.1f}", f"     - {ratio:.2f}"]
        slowest_new, slowest_old = max(d for _, d in new_capture), max(d for _, d in old_capture)
        worst = slowest_new / slowest_old
        lines += ["   * - slower edge", f"     - {slowest_new * 1e12:.1f}", f"     - {slowest_old * 1e12:.1f}",
                  f"     - {worst:.2f}"]
        lines += ["", f".. list-table:: Worst over both stored bits and 20, 100 and 1000 fC, {corner.name}",
                  "   :header-rows: 1", "", "   * - struck node"]
        for label in found:
            lines += [f"     - {label}: Q wrong while holding, ps", f"     - {label}: Q excursion, % of VDD",
                      f"     - {label}: CLK to Q under an edge strike, ps"]
        nodes = list(dict.fromkeys(list(new_rows) + list(found[old_label][1])))
        for node in nodes:
            lines.append(f"   * - {node}")
            for label in found:
                row = found[label][1].get(node)
                if row is None:
                    lines += ["     - no such node"] * 3
                    continue
                flip = f", {row['flips']} flips" if row["flips"] else ""
                lines += [f"     - {ps(row['q_wrong'])}{flip}", f"     - {100 * row['q_excursion']:.0f}",
                          f"     - {ps(row['clock_to_q'])}"]
        lines.append("")
        verdicts.append(f"{corner.name}: {len(new_glitches)} storage-node strikes glitch Q with the {new_label}; "
                        f"its slower clock to Q is {worst:.2f} times the {old_label}'s, and one edge up to "
                        f"{max(ratios):.2f} times")
        print(f"stages: {verdicts[-1]}", flush=True)
    lines += ["Summary: " + "; ".join(verdicts) + ".", ""]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines))
    print(f"stages: tables in {args.out}", flush=True)
    return 0


EXTRACTED_CHARGES = (20e-15, 1000e-15)


def extracted(args):
    """Strike every node of the extracted flip-flop, as the schematic run does, at 20 and 1000 fC."""
    corner = typical_corner()
    description = described(args.cell)
    cell = extracted_cell(description)
    started = time.time()
    found, references = sweep(cell, corner, args.jobs, EXTRACTED_CHARGES, folder=BUILD / "extracted")
    seconds = time.time() - started
    flips = [o for o in found if o.flipped]
    stored = glitches(cell, found)
    worst = max((o.q_excursion for o in found if o.node in cell.master + cell.slave and o.q_excursion is not None),
                default=0.0)
    base = edge_reference(references)
    lines = [f".. Generated by make seu-extracted (python -m ifguard.seu extracted) at {corner.process}, {corner.vdd} V, "
             f"{corner.temp:g} C, {load_of(cell, corner) * 1e15:g} fF on Q, on {extracted_path(description).as_posix()}; "
             "do not edit.", "",
             f"{cell.name}, extracted: {len(found)} strikes, {len(flips)} of them flip the stored bit. {len(stored)} "
             f"strikes on a storage node leave Q past VDD/2 on the wrong side while the cell holds, and Q moves at most "
             f"{100 * worst:.0f}% of VDD towards it. With no strike, CLK to Q in the edge runs is {ps(base[0])} ps "
             f"(Q rising) and {ps(base[1])} ps (Q falling).", ""]
    lines += table(f"{cell.name}, extracted", found, EXTRACTED_CHARGES) + [""]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines))
    print(f"seu: {len(found)} strikes on the extracted {cell.name}, {len(flips)} flips, {len(stored)} Q glitches after a "
          f"storage-node strike; {seconds:.0f} s on {args.jobs} workers; table in {args.out}", flush=True)
    for o in flips:
        print(f"seu: FLIP {cell.name} {o.run} {o.node} at {o.charge * 1e15:g} fC: {', '.join(o.wrong)} wrong", flush=True)
    for o in stored:
        print(f"seu: Q GLITCH {cell.name} {o.run} {o.node} at {o.charge * 1e15:g} fC: Q wrong for {ps(o.q_wrong)} ps",
              flush=True)
    return 1 if flips or stored else 0


def capture_corners(args):
    description = described(args.cell)
    cell = own_cell(description, args.cdl) if not args.kit else kit_cell(description.name)
    folder = BUILD / cell.name / "capture"
    netlist = folder / f"{cell.name}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(f"* {cell.name}, written by python -m ifguard.seu from its CDL\n" + cell.text)
    for corner in read_corners():
        delays = capture(cell, corner, folder / corner.name, netlist)
        text = ", ".join(f"{edge} {delay * 1e12:.1f} ps" for edge, delay in delays)
        print(f"capture: {cell.name} {corner.name}, {load_of(cell, corner) * 1e15:g} fF on Q: D taken at every rising CLK "
              f"edge; clock to Q {text}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.seu")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("schematic", help="strike every internal node of a DICE cell and the kit's flip-flop")
    run.add_argument("cell", help="a DICE cell")
    run.add_argument("--jobs", type=int, default=ngspice.cores())
    run.add_argument("--cdl", type=Path, help="default: the cell's own CDL")
    run.add_argument("--out", type=Path, required=True)
    check = commands.add_parser("capture", help="simulate a DICE cell taking D at rising CLK, typical and slow")
    check.add_argument("cell", help="a DICE cell")
    check.add_argument("--kit", action="store_true", help="the kit's flip-flop in its place")
    check.add_argument("--cdl", type=Path, help="default: the cell's own CDL")
    drawn = commands.add_parser("extracted", help="strike every internal node of an extracted DICE cell")
    drawn.add_argument("cell", help="a DICE cell")
    drawn.add_argument("--jobs", type=int, default=ngspice.cores())
    drawn.add_argument("--out", type=Path, required=True)
    compare = commands.add_parser("stages", help="strike two output stages of a DICE cell side by side")
    compare.add_argument("cell", help="a DICE cell")
    compare.add_argument("--jobs", type=int, default=ngspice.cores())
    compare.add_argument("--cdl", type=Path, help="the C-element's schematic; default: the cell's own CDL")
    compare.add_argument("--old", type=Path, required=True, help="the schematic with the other output stage")
    compare.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        return {"capture": capture_corners, "schematic": schematic, "stages": stages,
                "extracted": extracted}[args.command](args)
    except (StrikeError, SimulationError, CornerError, waves.MeasureError) as error:
        print(f"seu: FAILED: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
