"""Flip-flop characterisation"""

import math
from dataclasses import dataclass
from pathlib import Path

from .. import liberty, ngspice, waves
from ..dicecells import CELLS as DICE_CELLS

# Flip-flops: clock, data and output pins; the output takes the data at the clock's rising edge
FLOPS = {name: (cell.clock, cell.data, cell.output) for name, cell in DICE_CELLS.items() if cell.kind == "flop"}

# Index of the setup, hold and pulse width tables: the ends and the middle of the kit's constraint index, in ns
CONSTRAINT_SLEWS = (0.0186, 0.51636, 2.5074)

RAMP_SHARE = 0.6            # the 20% to 80% slew is this share of the full ramp
START = 0.1e-9
SETTLE = 0.8e-9             # least time for Q to settle after an edge
SETTLE_OHMS = 30e3          # and this times the load, before an edge whose energy is measured and after it, so that
                            # the supply current at both ends is the leakage alone
DATA_SETTLE = 1e-9          # from a D edge to a clock edge whose energy is measured, so that the master rests
GUARD = 2e-12               # added to a bisected constraint, for a simulator that steps differently
MAX_STEP = 5e-12            # the solver's own error control sets finer steps at every edge
RESOLUTION = 1e-12          # bisection of setup, hold and pulse width
FIRST_BRACKET = 1.6e-9      # width of the first bracket, centred on FIRST_GUESS
FIRST_GUESS = 0.2e-9
NEAR = 50e-12               # half bracket from a neighbour's result, plus half the change of the slews


class SequentialError(RuntimeError):
    pass


COMMITTED = Path("lib")


def hints(cell, corner, folder=COMMITTED):
    """Return the setup, hold and pulse width tables of the cell in the committed Liberty of the corner, in
    seconds, keyed as (kind, edge). They are only guesses for the bisections, which find the same values without
    them, so a Liberty or cell that is not there yet gives none."""
    path = Path(folder) / f"ifguard_{corner.name}.lib"
    if not path.is_file():
        print(f"characterise: {cell} {corner.name}: no committed {path}, so the bisections start without guesses",
              flush=True)
        return {}
    try:
        group = liberty.read(path).cell(cell)
    except liberty.LibertyError as error:
        raise SequentialError(f"{cell} {corner.name}: committed Liberty: {error}")
    if group is None:
        print(f"characterise: {cell} {corner.name}: {path} has no cell {cell}, so the bisections start without guesses",
              flush=True)
        return {}
    found = {}
    kinds = {"setup_rising": "setup", "hold_rising": "hold", "min_pulse_width": "pulse"}
    for pin in group.children("pin"):
        for timing in pin.children("timing"):
            kind = kinds.get(timing.attributes.get("timing_type"))
            if kind is None:
                continue
            for table in timing.groups:
                edge = {"rise_constraint": "rise", "fall_constraint": "fall"}.get(table.kind)
                if edge is None:
                    continue
                try:
                    values = liberty.Table.of(table).values
                except liberty.LibertyError as error:
                    raise SequentialError(f"{cell} {corner.name}: committed Liberty {path}: {error}")
                seconds = [[value * 1e-9 for value in row] for row in values]
                size = len(CONSTRAINT_SLEWS)
                if len(seconds[0]) != size or (kind != "pulse" and len(seconds) != size):
                    raise SequentialError(f"{cell} {corner.name}: committed Liberty {path}: "
                                          f"{timing.attributes.get('timing_type')} {table.kind} is not {size} wide")
                if kind == "pulse":
                    found[("high" if edge == "rise" else "low", "high" if edge == "rise" else "low")] = seconds[0]
                else:
                    found[(kind, edge)] = seconds
    return found


@dataclass
class Point:
    """One grid point of a constraint table: its index, its slews in ns, and the result once found."""
    kind: str               # setup, hold, high or low
    edge: str               # rise or fall: the data edge, or the clock level of a pulse
    data_index: int
    clock_index: int
    value: float = None

    @property
    def label(self):
        return f"{self.kind} {self.edge} at data slew {CONSTRAINT_SLEWS[self.data_index]} ns, clock slew " \
               f"{CONSTRAINT_SLEWS[self.clock_index]} ns"


def ramp(slew):
    return slew * 1e-9 / RAMP_SHARE


CLOCK_POINTS = 10
DATA_POINTS = 6


def header(cell, corner, netlist, ports, title, pins, load, ties=None):
    """Return the deck of a session: the cell, its supplies, CLK and D as PWL sources of parameters, and Q's load.
    Ties name other inputs held at 0 or 1, such as a reset held inactive."""
    clock, data, output = pins
    lines = ngspice.header(title, corner, netlist)
    lines.append(f"xdut {' '.join(name.lower() for name in ports)} {cell}")
    lines += [f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0", f"cload {output.lower()} 0 {load:.6g}"]
    lines += tie_sources(ties, corner.vdd)

    # Every corner of both waveforms is a parameter, so that alterparam and reset move it
    names = [f"{kind}{index}" for kind in ("ct", "cv") for index in range(CLOCK_POINTS)]
    names += [f"{kind}{index}" for kind in ("dt", "dv") for index in range(DATA_POINTS)]
    lines.append(".param " + " ".join(f"{name}={index * 1e-12:g}" for index, name in enumerate(names)))
    lines.append(f"v{clock.lower()} {clock.lower()} 0 pwl(" +
                 " ".join(f"{{ct{i}}} {{cv{i}}}" for i in range(CLOCK_POINTS)) + ")")
    lines.append(f"v{data.lower()} {data.lower()} 0 pwl(" +
                 " ".join(f"{{dt{i}}} {{dv{i}}}" for i in range(DATA_POINTS)) + ")")
    return lines


def tie_sources(ties, vdd):
    return [f"v{name.lower()} {name.lower()} 0 {level * vdd}" for name, level in sorted((ties or {}).items())]


PAD_AFTER = 1e-6            # spare waveform corners lie this far past the last one, beyond every run's end


def padded(points, count):
    """Return count (time, level) points: the given ones, then the last level held at corners past every run."""
    if len(points) > count:
        raise SequentialError(f"a waveform of {len(points)} points, over its {count}")
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SequentialError(f"waveform times do not rise: {', '.join(f'{t * 1e9:.4g}' for t in times)} ns")
    last_time, last_level = points[-1]
    return points + [(last_time + PAD_AFTER * (index + 1), last_level) for index in range(count - len(points))]


def edge(at, ramp_time, before, after):
    """Return the two corners of an edge whose 50% point is at, ramp_time long."""
    return [(at - ramp_time / 2, before), (at + ramp_time / 2, after)]


class Bench:
    """A session on one flip-flop at one corner, with the stimulus of each kind of run."""

    def __init__(self, cell, corner, netlist, ports, pins, folder, load, title, ties=None):
        self.cell, self.corner, self.pins = cell, corner, pins
        self.session = ngspice.Session(header(cell, corner, netlist, ports, title, pins, load, ties), folder)
        self.runs = 0

    def drive(self, clock, data):
        """Set both waveforms, given as (time, 0 or 1) points, and reset the circuit."""
        vdd = self.corner.vdd
        for kind, points, count in (("c", clock, CLOCK_POINTS), ("d", data, DATA_POINTS)):
            for index, (time, level) in enumerate(padded(points, count)):
                self.session.command(f"alterparam {kind}t{index} = {time:.9g}")
                self.session.command(f"alterparam {kind}v{index} = {level * vdd:.6g}")
        self.session.command("reset")

    def q_at_end(self, end):
        """Run to end and return the level of Q there: 0, 1, or None between the two."""
        self.runs += 1
        self.session.command(f"tran {MAX_STEP / 4:g} {end:.9g} 0 {MAX_STEP:g}")
        output = self.pins[2].lower()
        value = self.session.printed(f"meas tran qend find v({output}) at={end * 0.9999:.9g}", ["qend"])["qend"]
        vdd = self.corner.vdd
        if value >= 0.8 * vdd:
            return 1
        if value <= 0.2 * vdd:
            return 0

        # A Q still between the levels has not taken either bit in time, which no run counts as a pass
        return None

    def close(self):
        self.session.close()


def first_capture(bit):
    """Return CLK and D points that store bit at a first, fast rising edge and bring CLK low again, and the time
    after it. The edges that only set the state are the fastest of the grid, so that runs stay short."""
    fast = ramp(CONSTRAINT_SLEWS[0])
    clock = [(0.0, 0)] + edge(START + fast / 2, fast, 0, 1)
    high = 0.3e-9
    clock += edge(START + fast + high + fast / 2, fast, 1, 0)
    return clock, [(0.0, bit)], START + 2 * fast + high + 0.2e-9


def constraint_run(bench, point, shift):
    """Run one setup or hold trial at shift (s); return whether the flip-flop took what it must."""
    rc, rd = ramp(CONSTRAINT_SLEWS[point.clock_index]), ramp(CONSTRAINT_SLEWS[point.data_index])
    new = 1 if point.edge == "rise" else 0
    if point.kind == "setup":
        # Q holds the old bit from the first edge, and D reaches the new one shift before the measured edge
        clock, data, free = first_capture(1 - new)
        at = free + rd + abs(shift) + rc / 2
        data_at = at - shift
        clock += edge(at, rc, 0, 1)
        data += edge(data_at, rd, 1 - new, new)
        end = max(at + rc / 2, data_at + rd / 2) + SETTLE
        bench.drive(clock, data)
        return bench.q_at_end(end) == new

    # Hold: D holds the kept bit from before the edge and moves to the new one shift after the edge
    kept = 1 - new
    fast = ramp(CONSTRAINT_SLEWS[0])
    clock, data, free = first_capture(new)
    data += edge(free + fast / 2, fast, new, kept)
    at = free + fast + abs(shift) + rc / 2 + rd / 2 + 0.3e-9
    data_at = at + shift
    clock += edge(at, rc, 0, 1)
    data += edge(data_at, rd, kept, new)
    end = max(at + rc / 2, data_at + rd / 2) + SETTLE
    bench.drive(clock, data)
    return bench.q_at_end(end) == kept


def pulse_run(bench, point, width):
    """Run one pulse of CLK, high or low, width s long between its 50% points; return whether Q took D.

    A pulse shorter than its own two ramps never reaches the rail and counts as too short.
    """
    rc = ramp(CONSTRAINT_SLEWS[point.clock_index])
    rd = ramp(CONSTRAINT_SLEWS[0])
    if width < rc + 2e-12:
        return False
    if point.edge == "high":
        # Q holds 0, D is 1 well before CLK rises, and CLK falls width after it rose
        clock, data, free = first_capture(0)
        data += edge(free + rd / 2, rd, 0, 1)
        at = free + rd + 0.5e-9 + rc / 2
        clock += edge(at, rc, 0, 1) + edge(at + width, rc, 1, 0)
        end = at + width + rc / 2 + SETTLE
    else:
        # CLK rises with D at 0, D rises while CLK is high, and CLK is low for width before it rises again
        at = START + rc / 2
        data_at = at + rc / 2 + 0.3e-9 + rd / 2
        fall = data_at + rd / 2 + 0.3e-9 + rc / 2
        clock = [(0.0, 0)] + edge(at, rc, 0, 1) + edge(fall, rc, 1, 0) + edge(fall + width, rc, 0, 1)
        data = [(0.0, 0)] + edge(data_at, rd, 0, 1)
        end = fall + width + rc / 2 + SETTLE
    bench.drive(clock, data)
    return bench.q_at_end(end) == 1


WIDENINGS = 2               # times that a bracket which misses its answer grows fourfold before the table fails


def bisect_point(bench, point, run, low, high, steps, widenings=WIDENINGS, committed=None):
    """Find the least passing value of point between low and high in a fixed count of steps, to RESOLUTION.

    A bracket whose ends both pass or both fail grows fourfold about its centre, at most widenings times. Where the
    committed Liberty's value is given, each bisection starts from its last bracket that would hold that value,
    which gives the same result in two runs while the value still holds and in more where it has moved.
    """
    where = f"{bench.corner.name}: {point.label}"
    known = {}

    def passes(value):
        if value not in known:
            known[value] = run(bench, point, value)
        return known[value]

    for attempt in range(widenings + 1):
        try:
            if committed is None or not low < high:
                passing, failing = waves.bisect(passes, low, high, steps)
            else:
                guess = committed - GUARD - (high - low) / 2 ** steps / 2
                passing, failing = waves.bisect_near(passes, low, high, steps, guess, steps)
            break
        except waves.MeasureError as error:
            if attempt == widenings:
                raise SequentialError(f"{where}: {error}, after {widenings} widenings")
            centre, half = (low + high) / 2, 2 * (high - low)
            low, high = centre - half, centre + half
            if point.kind in ("high", "low"):
                low = max(low, 0.0)
            steps = steps_for(high - low)
    if abs(passing - failing) > RESOLUTION * 1.0001:
        raise SequentialError(f"{where}: bracket {failing * 1e12:.2f} to {passing * 1e12:.2f} ps is wider "
                              f"than {RESOLUTION * 1e12:g} ps after {steps} steps")
    return passing + GUARD


def steps_for(width):
    return max(1, math.ceil(math.log2(width / RESOLUTION) - 1e-9))


def bracket(previous, point):
    """Return (low, high, steps): around the neighbour's result where there is one, else the first bracket.

    A pulse width follows the clock ramp, so its bracket moves with the ramp from the neighbour's.
    """
    if previous is None:
        low, high = FIRST_GUESS - FIRST_BRACKET / 2, FIRST_GUESS + FIRST_BRACKET / 2
    else:
        data_change = ramp(CONSTRAINT_SLEWS[point.data_index]) - ramp(CONSTRAINT_SLEWS[previous.data_index])
        clock_change = ramp(CONSTRAINT_SLEWS[point.clock_index]) - ramp(CONSTRAINT_SLEWS[previous.clock_index])
        centre = previous.value + (clock_change if point.kind in ("high", "low") else 0.0)
        half = NEAR + (abs(data_change) + abs(clock_change)) / 2
        low, high = centre - half, centre + half
    if point.kind in ("high", "low"):
        low = max(low, 0.0)
    return low, high, steps_for(high - low)


def constraint_table(bench, kind, edge, hint=None):
    """Fill one 3 by 3 table of setup or hold, each point from its neighbour's result; return the points.

    Where the row above is known, the point is expected to move from its left neighbour as the row above moved,
    and its bracket is NEAR on either side of that. A hint, the table of the committed Liberty, gives each
    bisection its guess.
    """
    points = {}
    for data_index in range(len(CONSTRAINT_SLEWS)):
        for clock_index in range(len(CONSTRAINT_SLEWS)):
            point = Point(kind, edge, data_index, clock_index)
            previous = points.get((data_index, clock_index - 1)) or points.get((data_index - 1, clock_index))
            above, corner = points.get((data_index - 1, clock_index)), points.get((data_index - 1, clock_index - 1))
            if clock_index and above and corner:
                expected = previous.value + above.value - corner.value
                low, high = expected - NEAR, expected + NEAR
                steps = steps_for(high - low)
            else:
                low, high, steps = bracket(previous, point)
            committed = hint[data_index][clock_index] if hint else None
            point.value = bisect_point(bench, point, constraint_run, low, high, steps, committed=committed)
            points[(data_index, clock_index)] = point
    return [[points[(i, j)].value for j in range(len(CONSTRAINT_SLEWS))] for i in range(len(CONSTRAINT_SLEWS))]


def pulse_table(bench, level, hint=None):
    """Fill the least pulse width of CLK at each clock slew, each from its neighbour's result, with the committed
    Liberty's row as the guesses where it is given."""
    values, previous = [], None
    for clock_index in range(len(CONSTRAINT_SLEWS)):
        point = Point(level, level, 0, clock_index)
        low, high, steps = bracket(previous, point)
        committed = hint[clock_index] if hint else None
        point.value = bisect_point(bench, point, pulse_run, low, high, steps, committed=committed)
        values.append(point.value)
        previous = point
    return values


# Clock to Q, energy and pin capacitance

def window_energy(times, power, start, stop):
    """Return the supply energy between start and stop less leakage, taken as the lesser power of the two ends,
    since an end that still carries the current of an earlier edge shows more than leakage."""
    first = power[next(i for i, time in enumerate(times) if time >= start)]
    last = power[max(i for i, time in enumerate(times) if time <= stop)]
    return waves.integral(times, power, start, stop) - min(first, last) * (stop - start)


def clock_row(bench, slew_index, slews, loads):
    """Run every load at one clock slew, Q rising and falling, and one run in which Q stays; return the figures."""
    vdd = bench.corner.vdd
    clock_pin, data_pin, output_pin = (name.lower() for name in bench.pins)
    rc, rd = ramp(slews[slew_index]), ramp(CONSTRAINT_SLEWS[0])
    columns = [f"v({clock_pin})", f"v({output_pin})", f"i(v{clock_pin})", "i(vvdd)"]
    result = {}
    for index, load in enumerate(loads):
        for out, new in (("rise", 1), ("fall", 0)):
            # Give Q time to reach its rail through the load before the measured edge
            clock, data, free = first_capture(1 - new)
            free += SETTLE_OHMS * load * 1e-12
            data += edge(free + rd / 2, rd, 1 - new, new)
            at = free + rd + DATA_SETTLE + rc / 2
            clock += edge(at, rc, 0, 1)
            end = at + rc / 2 + SETTLE + SETTLE_OHMS * load * 1e-12
            data_table = run_table(bench, clock, data, end, columns, f"row{slew_index}_{out}_{index}", load)
            times = data_table["time"]
            try:
                delay = waves.delay(times, data_table[columns[0]], data_table[columns[1]], vdd, 1,
                                    1 if new else -1)
                slew = waves.slew(times, data_table[columns[1]], vdd, 1 if new else -1)
            except waves.MeasureError as error:
                raise SequentialError(f"clock slew {slews[slew_index]} ns, load {load} pF, Q {out}: {error}")
            if not waves.settled(data_table[columns[1]], vdd * new, vdd):
                raise SequentialError(f"clock slew {slews[slew_index]} ns, load {load} pF: Q does not settle {out}")
            power = [-vdd * current for current in data_table["i(vvdd)"]]
            start = at - rc / 2 - 20e-12
            energy = window_energy(times, power, start, end) - (load * 1e-12 * vdd * vdd if new else 0.0)
            charge = waves.integral(times, [-current for current in data_table[columns[2]]], start, at + rc / 2 + 20e-12)
            result[(out, index)] = {"delay": delay, "slew": slew, "energy": energy, "capacitance": abs(charge) / vdd}

    # Q stays: the energy of a rising and of a falling CLK edge that move no output
    clock, data, free = first_capture(0)
    at = free + rd + 0.3e-9 + rc / 2
    fall = at + rc + 0.5e-9
    clock += edge(at, rc, 0, 1) + edge(fall, rc, 1, 0)
    end = fall + rc / 2 + SETTLE
    data_table = run_table(bench, clock, data, end, columns, f"row{slew_index}_still")
    times = data_table["time"]
    power = [-vdd * current for current in data_table["i(vvdd)"]]
    result["still"] = {"rise": window_energy(times, power, at - rc / 2 - 20e-12, fall - rc / 2 - 20e-12),
                       "fall": window_energy(times, power, fall - rc / 2 - 20e-12, end)}
    return result


def run_table(bench, clock, data, end, columns, name, load=None):
    """Run to end with the given waveforms, and Q's load in pF where given, and return the columns that ngspice
    wrote, every line read. The load is set after the reset that the waveforms need, which would undo it."""
    bench.drive(clock, data)
    if load is not None:
        bench.session.command(f"alter cload = {load * 1e-12:.6g}")
    bench.runs += 1
    bench.session.command(f"tran {MAX_STEP / 4:g} {end:.9g} 0 {MAX_STEP:g}")
    path = bench.session.folder / f"{name}.txt"
    bench.session.command("set wr_singlescale")
    bench.session.command("set wr_vecnames")
    bench.session.command(f"wrdata {path.name} {' '.join(columns)}")
    try:
        return ngspice.read_table(path, columns)
    except ngspice.SimulationError as error:
        raise SequentialError(f"{name}: {error}")


def data_runs(bench, slews):
    """Run D rising and falling at each slew, CLK low and then high; return charge and energy of each edge."""
    vdd = bench.corner.vdd
    clock_pin, data_pin, _ = (name.lower() for name in bench.pins)
    columns = [f"v({data_pin})", f"i(v{data_pin})", "i(vvdd)"]
    result = {}
    fast = ramp(CONSTRAINT_SLEWS[0])
    for clock_level in (0, 1):
        for index, slew in enumerate(slews):
            rd = ramp(slew)
            for out, new in (("rise", 1), ("fall", 0)):
                # Store a bit first, since an operating point of a DICE latch can hold its nodes in contention
                clock, data, free = first_capture(1 - new)
                if clock_level:
                    clock += edge(free + fast / 2, fast, 0, 1)
                    free += fast + 0.3e-9
                at = free + 0.3e-9 + rd / 2
                end = at + rd / 2 + SETTLE
                table = run_table(bench, clock, data + edge(at, rd, 1 - new, new), end, columns,
                                  f"data{clock_level}_{out}_{index}")
                times = table["time"]
                power = [-vdd * current for current in table["i(vvdd)"]]
                start = at - rd / 2 - 20e-12
                charge = waves.integral(times, [-current for current in table[columns[1]]], start, end)
                result[(clock_level, out, index)] = {"energy": window_energy(times, power, start, end),
                                                     "capacitance": abs(charge) / vdd}
    return result


# Levels of every storage node and follower of each DICE cell in one state of its clock, data and output
STATES = {name: cell.levels for name, cell in DICE_CELLS.items()}


def leakage_runs(cell, corner, netlist, ports, folder, pins=None, state_of=None, ties=None):
    """Return the power of every source at each state of CLK, D and Q, from an operating point of each state
    that the stored bit's node levels seed. A transient cannot give it, since the stack nodes between two off
    transistors settle through leakage for microseconds.

    Pins and the state's node levels default to those of FLOPS and STATES; ties hold other inputs at 0 or 1.
    """
    clock, data, output = pins or FLOPS[cell]
    state_of = state_of or STATES[cell]
    ties = ties or {}
    vdd = corner.vdd
    result = {}
    for clock_level in (0, 1):
        for data_level in (0, 1):
            for q in (0, 1):
                name = f"state_{clock_level}{data_level}{q}"
                lines = ngspice.header(f"{cell} leakage with {clock} {clock_level}, {data} {data_level}, "
                                       f"{output} {q}, {corner.name}", corner, netlist)
                lines.append(f"xdut {' '.join(port.lower() for port in ports)} {cell}")
                lines += [f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"v{clock.lower()} {clock.lower()} 0 {clock_level * vdd}",
                          f"v{data.lower()} {data.lower()} 0 {data_level * vdd}"]
                lines += tie_sources(ties, vdd)
                levels = dict(state_of(clock_level, data_level, q), **{output: q})
                lines.append(".nodeset " + " ".join(
                    f"v({node.lower() if node == output else 'xdut.' + node.lower()})={level * vdd}"
                    for node, level in sorted(levels.items())))
                tied = "".join(f" + {level * vdd} * i(v{name.lower()})" for name, level in sorted(ties.items()))
                lines += [".control", "set num_threads=1", "op",
                          f"let leakage = -({vdd} * i(vvdd) + {clock_level * vdd} * i(v{clock.lower()}) + "
                          f"{data_level * vdd} * i(v{data.lower()}){tied})",
                          "print leakage", f"let q_level = v({output.lower()})", "print q_level", "quit", ".endc", ".end"]
                run_folder = folder / name
                run_folder.mkdir(parents=True, exist_ok=True)
                printed = ngspice.read_printed(ngspice.run(lines, run_folder), ["leakage", "q_level"])
                if abs(printed["q_level"] - q * vdd) > 0.1 * vdd:
                    raise SequentialError(f"{name}: the operating point holds Q at {printed['q_level']:.3f} V, "
                                          f"not the stored {q}")
                if not printed["leakage"] > 0:
                    raise SequentialError(f"{name}: leakage is {printed['leakage']} W, not above zero")
                result[(clock_level, data_level, q)] = printed["leakage"]
    return result


# Assembly into the Liberty writer's form

def assemble(cell, corner, jobs, setup, area, quote_point):
    """Turn the results of one flip-flop's jobs at one corner into the dict that the Liberty writer takes."""
    clock, data, output = FLOPS[cell]
    slews, loads = setup["slews"], setup["loads"]
    mine = {job.name: job.result for job in jobs if job.cell == cell and job.corner.name == corner.name}
    expected = [f"{kind}_{edge}" for kind in ("setup", "hold") for edge in ("rise", "fall")]
    expected += ["pulse_high", "pulse_low", "data", "states"] + [f"clock_slew{i}" for i in range(len(slews))]
    missing = [name for name in expected if name not in mine]
    if missing:
        raise SequentialError(f"{cell} {corner.name}: no result of {', '.join(missing)}")

    # Clock to Q and its energy, by clock slew and load
    tables = {kind: [[None] * len(loads) for _ in slews] for kind in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    clock_charge = {"rise": []}
    passive = {"rise": [], "fall": []}
    for index in range(len(slews)):
        row = mine[f"clock_slew{index}"]
        for column in range(len(loads)):
            for out in ("rise", "fall"):
                point = row[(out, column)]
                tables[f"cell_{out}"][index][column] = point["delay"] * 1e9
                tables[f"{out}_transition"][index][column] = point["slew"] * 1e9
                tables[f"{out}_power"][index][column] = point["energy"] * 1e12
                clock_charge["rise"].append(((index, column), point["capacitance"] * 1e12))
        passive["rise"].append(row["still"]["rise"] * 1e12)
        passive["fall"].append(row["still"]["fall"] * 1e12)

    # Pin capacitance at the quoted point, with its range over the table
    def quoted(points):
        try:
            return waves.quoted(points, quote_point, f"{cell} {corner.name}")
        except waves.MeasureError as error:
            raise SequentialError(str(error))

    clock_cap, clock_range = quoted(clock_charge["rise"])
    data_runs_ = mine["data"]
    data_caps, data_energy = {}, {}
    for out in ("rise", "fall"):
        points = [((index, 0), data_runs_[(level, out, index)]["capacitance"] * 1e12)
                  for level in (0, 1) for index in range(len(slews))]
        data_caps[out] = quoted(points)
        for level in (0, 1):
            data_energy[(level, out)] = [data_runs_[(level, out, index)]["energy"] * 1e12 for index in range(len(slews))]

    def ns(rows):
        return [[value * 1e9 for value in row] for row in rows]

    states = mine["states"]
    leakage = [(f"{'' if c else '!'}{clock}&{'' if d else '!'}{data}&{'' if q else '!'}{output}", watts * 1e12)
               for (c, d, q), watts in sorted(states.items())]
    return {
        "name": cell, "flop": True, "area": area, "leakage": leakage, "clock": clock, "data": data,
        "output": output, "slews": slews, "loads": loads, "constraint_slews": list(CONSTRAINT_SLEWS),
        **tables,
        "clock_capacitance": clock_cap, "clock_range": clock_range,
        "clock_passive": passive,
        "data_capacitance": {out: value for out, (value, _) in data_caps.items()},
        "data_range": {out: span for out, (_, span) in data_caps.items()},
        "data_energy": data_energy,
        "setup_rise": ns(mine["setup_rise"]), "setup_fall": ns(mine["setup_fall"]),
        "hold_rise": ns(mine["hold_rise"]), "hold_fall": ns(mine["hold_fall"]),
        "pulse_high": [value * 1e9 for value in mine["pulse_high"]],
        "pulse_low": [value * 1e9 for value in mine["pulse_low"]],
    }
