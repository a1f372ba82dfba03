"""Metal3 trunk assignment"""

import hashlib
import math
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
from ortools.sat.python import cp_model

# Rules of the SG13G2 Layout Rules, sections 5.16 to 5.20
M1_SPACE = 0.18                 # M1.b
M2_SPACE = 0.21                 # M2.b
M3_SPACE = 0.21                 # M3.b
GATE_SPACE = 0.18               # Gat.b
CUT = 0.19                      # V1.a, V2.a
WIRE = 0.20                     # M2.a, M3.a
JOG = 0.16                      # M1.a
V1_PAD = (0.21, 0.29)           # Metal1 around Via1: V1.c across the row, V1.c1 along the drop
END = 0.15                      # a Metal2 or Metal3 wire past its via centre: 0.05 over M2.c1, M3.c1 and V2.c1,
                                # so that a piece across two tracks meets M2.d
CONTACT_PAD = (0.16, 0.26)      # Metal1 over a contact, with M1.c1 above and below
HEAD = 0.30                     # a head's poly square
MIN_AREA = {"m1": 0.09, "m2": 0.144, "m3": 0.144}   # M1.d, M2.d, M3.d
RAIL_PAD = CUT / 2 + 0.05       # half height of the Metal2 of a grid's via stack on a rail: V1.c1 along the rail
RAIL_KEEP = RAIL_PAD + M2_SPACE # least distance from a rail's centre to the cell's Metal2, so that a block's via
                                # stacks from the rails to its straps can land anywhere along the rail (M2.b)
LEVEL_SPACE = 2 * END + M2_SPACE    # least distance between two nets' levels in one Metal2 column
MIN_SPAN = MIN_AREA["m2"] / WIRE - 2 * END  # least distance between the ends of a Metal2 piece
TERMINAL_ROWS = ("dn", "hn", "hp", "dp")

# Solver limits: one worker, a fixed seed and limits in deterministic time, so that a placement gives one answer.
# A first assignment is found with no objective, then improved from it.
SEED = 1
FIND_LIMIT = 900.0
IMPROVE_LIMIT = 20.0


class TrunkError(ValueError):
    pass


@dataclass(frozen=True)
class Terminal:
    net: str
    row: str                    # dn, hn, hp or dp: drain or head row of the NMOS or PMOS band
    x: float                    # contact centre, or a head's preferred place
    name: str                   # the device or drain it belongs to, for messages
    places: tuple = ()          # a head's contact places to choose from; a drain's contact stays at x
    gate: tuple = ()            # a head's gate, (x0, x1), which its poly joins

    @property
    def choices(self):
        return self.places or (self.x,)


@dataclass
class Channel:
    """What the assignment needs: terminals, rows, Metal2 columns, Metal3 tracks and the fixed Metal1."""
    width: float
    rows: dict                  # row -> y, bottom to top: the terminal rows and the partial Metal1 tracks between
    columns: list               # x of the usable Metal2 columns, rising
    tracks: list                # y of the Metal3 tracks, rising
    terminals: list
    fixed: list = field(default_factory=list)   # (owner, x0, y0, x1, y1) of Metal1 that no net of the plan draws
    pins: tuple = ()            # nets that need a Metal2 pin column crossing two free Metal3 tracks
    reach: float = 0.72         # how far a Metal1 jog may take a terminal along its row
    keep: tuple = ()            # (y0, y1) bands that no Metal2 may enter: the rails' via stacks of a block

    def between(self, lower, upper):
        """Return the rows from lower to upper, both included."""
        order = list(self.rows)
        return order[order.index(lower):order.index(upper) + 1]

    def jog_rows(self, row):
        """Return the rows in which a terminal of row may jog: its own and the nearest partial track on each side."""
        order = list(self.rows)
        index = order.index(row)
        return [order[k] for k in (index - 1, index, index + 1)
                if 0 <= k < len(order) and (k == index or order[k] not in TERMINAL_ROWS)]


@dataclass
class Plan:
    places: dict                # terminal -> its contact x
    drops: dict                 # terminal, or a riser -> (jog row, x, drop column x)
    risers: list                # (net, x, lower row, upper row) of each Metal1 riser
    trunks: list                # (net, y, x0, x1) Metal3 pieces between via centres
    columns: list               # (net, x, y0, y1) Metal2 pieces between level centres
    via1: list                  # (net, x, y)
    via2: list                  # (net, x, y)
    pins: dict                  # net -> (x, y0, y1), its Metal2 pin piece
    doglegs: int = 0


# Metal1 of one drop

GROW = {"dn": (0.0, 1.0), "dp": (1.0, 0.0)}


def jog_boxes(channel, terminal_row, x, row, column):
    """Return the Metal1 boxes (x0, y0, x1, y1) of a drop: the stub from the terminal's row to the jog row, the
    jog along that row to column and the Via1 pad there. The Via1 pad grows across the row, away from a rail,
    where the drop's Metal1 would be under M1.d."""
    y, y_terminal = channel.rows[row], channel.rows[terminal_row]
    half_pad, half_via = CONTACT_PAD[0] / 2, V1_PAD[0] / 2
    start = (x - half_pad, min(y, y_terminal) - CONTACT_PAD[1] / 2, x + half_pad, max(y, y_terminal) + CONTACT_PAD[1] / 2)
    via = (column - half_via, y - V1_PAD[1] / 2, column + half_via, y + V1_PAD[1] / 2)
    for _ in range(4):
        # A jog shorter than M1.b is drawn as tall as the Via1 pad, so that it leaves no notch beside it
        gap = max(via[0] - start[2], start[0] - via[2])
        height = via[3] - via[1] if gap < M1_SPACE - 1e-9 else JOG
        low, high = (via[1], via[3]) if height > JOG else (y - JOG / 2, y + JOG / 2)
        jog = [(min(x, column), low, max(x, column), high)] if abs(x - column) > 1e-9 else []
        short = MIN_AREA["m1"] - merged_area([start, via] + jog)
        if short <= 1e-9:
            break
        down, up = GROW.get(row, (0.5, 0.5))
        steps = math.ceil(short / V1_PAD[0] / 0.005 / (down + up) - 1e-9) * (down + up)
        via = (via[0], round(via[1] - steps * down * 0.005, 3), via[2], round(via[3] + steps * up * 0.005, 3))
    return [start] + jog + [via]


def merged_area(boxes):
    region = db.Region([db.Box(*(round(value * 1000) for value in box)) for box in boxes])
    return region.merged().area() / 1e6


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def close(first, second, space):
    """Return whether two sets of boxes come nearer than space; boxes that touch are at distance 0."""
    return any(distance(a, b) < space - 1e-9 for a in first for b in second)


def poly_span(terminal, x):
    """Return the x extent of a head's poly, from its gate to its square centred on x."""
    return min(terminal.gate[0], x - HEAD / 2), max(terminal.gate[1], x + HEAD / 2)


def apart(first, second, space):
    return first[1] + space <= second[0] + 1e-9 or second[1] + space <= first[0] + 1e-9


def reachable(channel, terminal, rows=None, places=None, riser=None):
    """Return the drops (row, x, column, boxes) that a terminal can take without touching fixed Metal1 of another
    owner. A terminal on a riser jogs from the riser, which is given as its box."""
    found = []
    for row in rows or channel.jog_rows(terminal.row):
        for x in places or terminal.choices:
            for column in channel.columns:
                if abs(column - x) > channel.reach + 1e-9:
                    continue
                start_row = row if riser else terminal.row
                boxes = jog_boxes(channel, start_row, x, row, column)
                if riser and merged_area(boxes + [riser(x)]) < MIN_AREA["m1"] - 1e-9:
                    continue
                if any(owner != terminal.net and close(boxes, [(x0, y0, x1, y1)], M1_SPACE)
                       for owner, x0, y0, x1, y1 in channel.fixed):
                    continue
                found.append((row, x, column, boxes))
    return found


def nets_of(channel):
    nets = {}
    for terminal in channel.terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    return nets


def demand(channel):
    """Return the demand table as lines: each net's terminals with their columns, and each cut's crossing nets."""
    reach = {terminal: reachable(channel, terminal) for terminal in channel.terminals}
    lines = ["net      terminal                   row  x       columns"]
    for net, terminals in sorted(nets_of(channel).items()):
        for terminal in sorted(terminals, key=lambda t: (t.x, t.row)):
            columns = " ".join(f"{x:.2f}" for x in sorted({drop[2] for drop in reach[terminal]})) or "none"
            lines.append(f"{net:<8} {terminal.name:<26} {terminal.row:<4} {terminal.x:<7.3f} {columns}")
    lines.append("cut x    nets that must cross it                                         tracks")
    for left, right in zip(channel.columns, channel.columns[1:]):
        cut = (left + right) / 2
        crossing = sorted(net for net, terminals in nets_of(channel).items()
                          if min(t.x for t in terminals) < cut < max(t.x for t in terminals))
        lines.append(f"{cut:<8.2f} {len(crossing):>2} {' '.join(crossing):<64} {len(channel.tracks)}")
    return lines, reach


class Model:
    """The CP-SAT model of one channel: a contact place, jog row and drop column for every terminal, Metal1
    risers that may join a net's N and P drains or heads, Metal3 tracks across every gap between columns that a
    net spans, and the Metal2 levels that each net takes in each column."""

    def __init__(self, channel):
        self.channel = channel
        self.model = cp_model.CpModel()
        self.nets = {net: list(terminals) for net, terminals in nets_of(channel).items()}
        self.lines, self.reach = demand(channel)
        self.enabled = {net: self.model.NewBoolVar(f"enabled_{net}") for net in self.nets}
        self.wanted = {terminal: self.model.NewBoolVar(f"wanted_{terminal.name}") for terminal in channel.terminals}
        for net, terminals in self.nets.items():
            self.model.AddMaxEquality(self.enabled[net], [self.wanted[terminal] for terminal in terminals])
        self.levels = sorted({(y, "row", row) for row, y in channel.rows.items()} |
                             {(y, "track", index) for index, y in enumerate(channel.tracks)})
        self.spent = []             # (what, deterministic s, wall s) of every solve
        self.build()

    def build(self):
        self.build_metal1()
        self.build_trunks()
        self.build_pins()

        # Cost of an answer: doglegs and Metal2
        self.cost = sum(10 * v for v in self.change.values()) + sum(v for levels in self.m2.values() for v in levels)

    def build_metal1(self):
        m, channel = self.model, self.channel
        items = []          # (owner, net, boxes, variable, poly span or None, row of the poly)

        # A place for every contact: a head chooses one within its reach, a drain has one
        self.place = {}
        for terminal in channel.terminals:
            y = channel.rows[terminal.row]
            options = {}
            for x in terminal.choices:
                variable = m.NewBoolVar(f"place_{terminal.name}_{x}")
                pad = (x - CONTACT_PAD[0] / 2, y - CONTACT_PAD[1] / 2, x + CONTACT_PAD[0] / 2, y + CONTACT_PAD[1] / 2)
                items.append((terminal, terminal.net, [pad], variable,
                              poly_span(terminal, x) if terminal.gate else None, terminal.row))
                options[x] = variable
            m.Add(sum(options.values()) == self.wanted[terminal])
            self.place[terminal] = options

        # Drops of each terminal: a jog row, a place and a column
        self.options = {}
        for terminal in channel.terminals:
            options = {}
            for row, x, column, boxes in self.reach[terminal]:
                variable = m.NewBoolVar(f"drop_{terminal.name}_{row}_{x}_{column}")
                m.AddImplication(variable, self.place[terminal][x])
                options[(row, x, channel.columns.index(column))] = variable
                items.append((terminal, terminal.net, boxes, variable, None, None))
            self.options[terminal] = options

        # Pairs of one net that a Metal1 riser may join: N and P drains at one x across both bands, and N and P
        # heads of one gate position between the head rows
        pairs = {}
        for terminal in channel.terminals:
            kind = "head" if terminal.gate else "drain"
            pairs.setdefault((kind, terminal.net, terminal.gate or terminal.x), {})[terminal.row] = terminal
        self.risers, on_riser = {}, {}
        for (kind, net, _), pair in sorted(pairs.items(), key=lambda item: str(item[0])):
            lower, upper = ("dn", "dp") if kind == "drain" else ("hn", "hp")
            if set(pair) != {lower, upper}:
                continue
            a, b = pair[lower], pair[upper]
            riser = Terminal(net, "riser", a.x, f"{a.name}_{b.name}_riser")
            y0, y1 = channel.rows[lower] - CONTACT_PAD[1] / 2, channel.rows[upper] + CONTACT_PAD[1] / 2

            def column(x, y0=y0, y1=y1):
                return (x - CONTACT_PAD[0] / 2, y0, x + CONTACT_PAD[0] / 2, y1)

            places = {}
            for x in sorted(set(a.choices) & set(b.choices)):
                if any(owner != net and close([column(x)], [(fx0, fy0, fx1, fy1)], M1_SPACE)
                       for owner, fx0, fy0, fx1, fy1 in channel.fixed):
                    continue
                variable = m.NewBoolVar(f"riser_{riser.name}_{x}")
                m.AddImplication(variable, self.place[a][x])
                m.AddImplication(variable, self.place[b][x])
                places[x] = variable
                items.append((riser, net, [column(x)], variable, None, None))
            if not places:
                continue
            self.risers[riser] = (places, lower, upper)
            for terminal in (a, b):
                on_riser.setdefault(terminal, []).extend(places.values())

            # A riser drops from any row that it crosses
            options = {}
            for row, x, col, boxes in reachable(channel, riser, channel.between(lower, upper), tuple(places), column):
                variable = m.NewBoolVar(f"drop_{riser.name}_{row}_{x}_{col}")
                m.AddImplication(variable, places[x])
                options[(row, x, channel.columns.index(col))] = variable
                items.append((riser, net, boxes, variable, None, None))
            m.Add(sum(options.values()) == sum(places.values()))
            self.options[riser] = options
            self.nets[net].append(riser)

        # Every wanted terminal drops once, or sits on a riser
        for terminal in channel.terminals:
            if not self.options[terminal] and terminal not in on_riser:
                raise TrunkError(f"{terminal.net}: terminal {terminal.name} in row {terminal.row} at x = "
                                 f"{terminal.x:.3f} um reaches no Metal2 column and has no riser")
            m.Add(sum(self.options[terminal].values()) + sum(on_riser.get(terminal, [])) == self.wanted[terminal])

        # Metal1 of different nets M1.b apart, Metal1 of one net joined or M1.b apart so that it leaves no notch,
        # and heads of different gates Gat.b apart
        def extent(item):
            xs = [b[0] for b in item[2]] + [b[2] for b in item[2]] + (list(item[4]) if item[4] else [])
            return min(xs), max(xs)

        items = sorted((item + extent(item) for item in items), key=lambda item: item[6])
        for index, (owner_a, net_a, boxes_a, va, poly_a, row_a, x0_a, x1_a) in enumerate(items):
            for owner_b, net_b, boxes_b, vb, poly_b, row_b, x0_b, x1_b in items[index + 1:]:
                if x0_b > x1_a + M1_SPACE:
                    break
                if owner_a is owner_b:
                    continue
                if net_a != net_b:
                    clash = close(boxes_a, boxes_b, M1_SPACE)
                else:
                    clash = close(boxes_a, boxes_b, M1_SPACE) and not close(boxes_a, boxes_b, 1e-9)
                if poly_a and poly_b and row_a == row_b:
                    clash = clash or not apart(poly_a, poly_b, GATE_SPACE)
                if clash:
                    m.AddBoolOr([va.Not(), vb.Not()])

        # The column of each drop, whatever its row and place
        self.choice = {}
        for terminal, options in self.options.items():
            by_column = {}
            for (_, _, c), variable in options.items():
                by_column.setdefault(c, []).append(variable)
            self.choice[terminal] = {}
            for c, variables in by_column.items():
                if len(variables) == 1:
                    self.choice[terminal][c] = variables[0]
                else:
                    either = m.NewBoolVar(f"colany_{terminal.name}_{c}")
                    m.AddMaxEquality(either, variables)
                    self.choice[terminal][c] = either

    def build_trunks(self):
        m, channel = self.model, self.channel
        tracks = channel.tracks
        count = len(channel.columns)
        level_of_row = {row: index for index, (_, kind, row) in enumerate(self.levels) if kind == "row"}
        level_of_track = {track: index for index, (_, kind, track) in enumerate(self.levels) if kind == "track"}
        self.level_of_track = level_of_track

        # Span of each net: from its leftmost drop to its rightmost
        self.gaps, self.occupied, self.via2, self.change, self.m2, self.drop = {}, {}, {}, {}, {}, {}
        for net, terminals in self.nets.items():
            reached = [t for t in terminals if self.choice[t]]
            low = min(min(self.choice[t]) for t in reached)
            high = max(max(self.choice[t]) for t in reached)
            left = m.NewIntVar(low, high, f"left_{net}")
            right = m.NewIntVar(low, high, f"right_{net}")

            # A terminal that does not drop sits at the far end of each bound, so that it moves neither
            taken = [(sum(c * v for c, v in self.choice[t].items()), sum(self.choice[t].values())) for t in reached]
            m.AddMinEquality(left, [place + (1 - dropped) * high for place, dropped in taken])
            m.AddMaxEquality(right, [place + (1 - dropped) * low for place, dropped in taken])

            # One Metal3 track across every gap inside the span
            gaps = {}
            for gap in range(low, high):
                after_left = m.NewBoolVar(f"after_left_{net}_{gap}")
                m.Add(left <= gap).OnlyEnforceIf(after_left)
                m.Add(left > gap).OnlyEnforceIf(after_left.Not())
                before_right = m.NewBoolVar(f"before_right_{net}_{gap}")
                m.Add(right >= gap + 1).OnlyEnforceIf(before_right)
                m.Add(right < gap + 1).OnlyEnforceIf(before_right.Not())
                active = m.NewBoolVar(f"active_{net}_{gap}")
                m.AddBoolAnd([after_left, before_right]).OnlyEnforceIf(active)
                m.AddBoolOr([after_left.Not(), before_right.Not()]).OnlyEnforceIf(active.Not())
                uses = [m.NewBoolVar(f"m3_{net}_{gap}_{j}") for j in range(len(tracks))]
                m.Add(sum(uses) == active)
                gaps[gap] = (active, uses)
            self.gaps[net] = gaps

            # Metal3 at each column, drops, track changes and Via2
            for c in range(low, high + 1):
                drop = m.NewBoolVar(f"dropped_{net}_{c}")
                chosen = [self.choice[t][c] for t in reached if c in self.choice[t]]
                if chosen:
                    m.AddMaxEquality(drop, chosen)
                else:
                    m.Add(drop == 0)
                self.drop[(net, c)] = drop
                change = m.NewBoolVar(f"change_{net}_{c}")
                self.change[(net, c)] = change
                for j in range(len(tracks)):
                    near = [gaps[g][1][j] for g in (c - 1, c) if g in gaps]
                    here = m.NewBoolVar(f"m3node_{net}_{c}_{j}")
                    if near:
                        m.AddMaxEquality(here, near)
                    else:
                        m.Add(here == 0)
                    self.occupied[(net, c, j)] = here
                    if c - 1 in gaps and c in gaps:
                        # Turning off track j while the trunk goes on is a dogleg
                        m.AddBoolOr([gaps[c - 1][1][j].Not(), gaps[c][0].Not(), gaps[c][1][j], change])
                    via = m.NewBoolVar(f"via2_{net}_{c}_{j}")
                    m.AddImplication(via, here)
                    m.AddBoolOr([here.Not(), drop.Not(), via])
                    m.AddBoolOr([here.Not(), change.Not(), via])
                    self.via2[(net, c, j)] = via

                # Metal2 levels: every needed level, in one run that meets M2.d
                levels = [m.NewBoolVar(f"m2_{net}_{c}_{level}") for level in range(len(self.levels))]
                self.m2[(net, c)] = levels
                for t in reached:
                    for (row, _, column), variable in self.options[t].items():
                        if column == c:
                            m.AddImplication(variable, levels[level_of_row[row]])
                for j in range(len(tracks)):
                    m.AddImplication(self.via2[(net, c, j)], levels[level_of_track[j]])

                # Keep Metal2 and its ends out of the rails' bands
                for index, (y, _, _) in enumerate(self.levels):
                    if in_keep(channel, y - END, y + END):
                        m.Add(levels[index] == 0)
                starts = []
                for index, variable in enumerate(levels):
                    previous = levels[index - 1] if index else None
                    start = m.NewBoolVar(f"m2start_{net}_{c}_{index}")
                    m.Add(start >= variable - (previous if previous is not None else 0))
                    starts.append(start)
                    y = self.levels[index][0]
                    far = [k for k, level in enumerate(self.levels) if level[0] >= y + MIN_SPAN - 1e-9]
                    clause = [variable.Not()] + ([previous] if previous is not None else [])
                    m.AddBoolOr(clause + ([levels[far[0]]] if far else []))
                m.Add(sum(starts) <= 1)

        # Metal3: one net on a track at a column and at each neighbouring column, M3.b between their ends
        for c in range(count):
            for j in range(len(tracks)):
                users = []
                for net, gaps in self.gaps.items():
                    near = [gaps[g][1][j] for g in (c - 1, c, c + 1) if g in gaps]
                    if not near:
                        continue
                    user = m.NewBoolVar(f"m3near_{net}_{c}_{j}")
                    m.AddMaxEquality(user, near)
                    users.append(user)
                if len(users) > 1:
                    m.Add(sum(users) <= 1)

        # Metal2: one net within LEVEL_SPACE in each column, M2.b between their ends
        for c in range(count):
            nets = [net for net in self.nets if (net, c) in self.m2]
            if len(nets) < 2:
                continue
            for index, (y, _, _) in enumerate(self.levels):
                window = [k for k, level in enumerate(self.levels) if y - 1e-9 <= level[0] < y + LEVEL_SPACE - 1e-9]
                users = []
                for net in nets:
                    user = m.NewBoolVar(f"m2near_{net}_{c}_{index}")
                    m.AddMaxEquality(user, [self.m2[(net, c)][k] for k in window])
                    users.append(user)
                m.Add(sum(users) <= 1)

    def build_pins(self):
        """Give each pin net a drop column whose Metal2 crosses two Metal3 tracks free there and beside it."""
        m, channel = self.model, self.channel
        self.pin = {}
        for net in channel.pins:
            if net not in self.nets:
                raise TrunkError(f"pin {net} has no terminal in the channel")
            options = {}
            for c in range(1, len(channel.columns) - 1):
                if (net, c) not in self.m2:
                    continue
                pin = m.NewBoolVar(f"pin_{net}_{c}")
                m.AddImplication(pin, self.drop[(net, c)])
                free = []
                for j in range(len(channel.tracks)):
                    crossing = m.NewBoolVar(f"pintrack_{net}_{c}_{j}")
                    m.AddImplication(crossing, pin)
                    m.AddImplication(crossing, self.m2[(net, c)][self.level_of_track[j]])
                    for other in self.nets:
                        for k in (c - 1, c, c + 1):
                            if (other, k, j) in self.occupied:
                                m.AddImplication(crossing, self.occupied[(other, k, j)].Not())
                    free.append(crossing)
                m.Add(sum(free) >= 2).OnlyEnforceIf(pin)
                options[c] = pin
            if not options:
                raise TrunkError(f"pin {net} has no column to take")
            m.Add(sum(options.values()) == self.enabled[net])
            self.pin[net] = options

    def every_terminal(self):
        """Return a copy of the model in which every terminal is wanted."""
        model = self.model.clone()
        for literal in self.wanted.values():
            model.add(model.get_bool_var_from_proto_index(literal.index) == 1)
        return model

    def spend(self, what, solver):
        self.spent.append((what, solver.deterministic_time, solver.wall_time))

    def solver(self, limit):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.symmetry_level = 0
        solver.parameters.max_deterministic_time = limit
        return solver

    def solve(self, log=None):
        """Find an assignment with no objective, then improve it for a fixed deterministic time. Where none exists,
        solve again with every terminal as an assumption, so that the solver names the terminals in conflict."""
        model = self.every_terminal()
        first = self.solver(FIND_LIMIT)
        status = first.solve(model)
        self.spend("find", first)
        if log:
            log(f"trunks: {first.status_name(status)} after {first.deterministic_time:.1f} deterministic s, "
                f"{first.wall_time:.1f} s, {first.num_branches} branches")
        if status == cp_model.INFEASIBLE:
            self.model.add_assumptions(list(self.wanted.values()))
            named = self.solver(FIND_LIMIT)
            status = named.solve(self.model)
            core = set(named.sufficient_assumptions_for_infeasibility()) if status == cp_model.INFEASIBLE else set()
            terminals = [t for t, literal in self.wanted.items() if literal.index in core]
            nets = sorted({t.net for t in terminals}) or sorted(self.nets)
            raise TrunkError(f"no assignment exists for nets {', '.join(nets)}"
                             + (f", from the terminals {', '.join(sorted(t.name for t in terminals))}" if terminals else ""))
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise TrunkError(f"the solver found no assignment within {FIND_LIMIT:g} deterministic s "
                             f"({first.status_name(status)})")
        plan = self.plan(first)

        # Improve from the first answer: fewer doglegs and less Metal2
        solution = list(first.response_proto.solution)
        hint = model.Proto().solution_hint
        hint.vars.extend(range(len(solution)))
        hint.values.extend(solution)
        model.minimize(self.cost)
        second = self.solver(IMPROVE_LIMIT)
        status = second.solve(model)
        self.spend("improve", second)
        if log:
            log(f"trunks: improved to {second.status_name(status)} after {second.deterministic_time:.1f} deterministic "
                f"s, {second.wall_time:.1f} s, doglegs and Metal2 levels {second.objective_value:.0f}")
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            plan = self.plan(second)
        return plan

    def digest(self):
        """Return a hash of the model as CP-SAT reads it, with the solver's settings and version."""
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.pb"
            if not self.model.export_to_file(str(path)):
                raise TrunkError("CP-SAT could not export the model")
            data = path.read_bytes()
        settings = repr((SEED, FIND_LIMIT, IMPROVE_LIMIT, ortools_version())).encode()
        return hashlib.sha256(data + settings).hexdigest()[:16]

    def decisions(self, plan):
        """Return [(net, variable, value)] of every choice that a plan makes: contact places, drops, risers, Metal3
        tracks, Metal2 levels, Via2 and pin columns. Fail naming the net of a piece that the model cannot take."""
        columns, tracks = self.channel.columns, self.channel.tracks
        found = []

        def column_of(net, x, what):
            index = next((c for c, at in enumerate(columns) if abs(at - x) < 1e-6), None)
            if index is None:
                raise TrunkError(f"{net}: {what} at x = {x:.3f} um lies on no Metal2 column of the cell")
            return index

        def track_of(net, y, what):
            index = next((j for j, at in enumerate(tracks) if abs(at - y) < 1e-6), None)
            if index is None:
                raise TrunkError(f"{net}: {what} at y = {y:.3f} um lies on no Metal3 track of the cell")
            return index

        # Contact places of every terminal
        for terminal, options in self.place.items():
            if terminal not in plan.places:
                raise TrunkError(f"{terminal.net}: the plan gives terminal {terminal.name} no contact place")
            x = plan.places[terminal]
            if not any(abs(x - place) < 1e-6 for place in options):
                raise TrunkError(f"{terminal.net}: terminal {terminal.name} cannot take its contact at x = {x:.3f} um")
            found += [(terminal.net, v, int(abs(x - place) < 1e-6)) for place, v in options.items()]

        # Drops of terminals and risers, and the risers that drop
        unknown = [t for t in plan.drops if t not in self.options]
        if unknown:
            raise TrunkError(f"{unknown[0].net}: the plan drops {unknown[0].name}, which is no terminal or riser of "
                             f"the cell")
        chosen = set()
        for terminal, options in self.options.items():
            drop = plan.drops.get(terminal)
            key = None
            if drop:
                row, x, column = drop
                key = (row, x, column_of(terminal.net, column, f"the drop of {terminal.name}"))
                if key not in options:
                    raise TrunkError(f"{terminal.net}: terminal {terminal.name} cannot drop from row {row} at x = "
                                     f"{x:.3f} um to the Metal2 column at x = {column:.3f} um, which is off its reach")
            found += [(terminal.net, v, int(option == key)) for option, v in options.items()]
            if terminal in self.risers:
                places, lower, upper = self.risers[terminal]
                if drop:
                    chosen.add((terminal.net, drop[1], lower, upper))
                found += [(terminal.net, v, int(bool(drop) and abs(x - drop[1]) < 1e-6)) for x, v in places.items()]
        unmatched = sorted({tuple(riser) for riser in plan.risers} ^ chosen)
        if unmatched:
            net, x, lower, upper = unmatched[0]
            raise TrunkError(f"{net}: the plan's riser at x = {x:.3f} um from {lower} to {upper} does not match its "
                             f"drops")

        # Metal3 pieces over the gaps between columns
        uses = {}
        for net, y, x0, x1 in plan.trunks:
            what = f"its Metal3 piece from x = {x0:.3f} to {x1:.3f} um"
            j, first, last = track_of(net, y, what), column_of(net, x0, what), column_of(net, x1, what)
            for gap in range(first, last):
                if gap not in self.gaps.get(net, {}):
                    raise TrunkError(f"{net}: {what} leaves the columns that its terminals reach")
                uses[(net, gap, j)] = 1
        for net, gaps in self.gaps.items():
            for gap, (_, variables) in gaps.items():
                found += [(net, v, uses.get((net, gap, j), 0)) for j, v in enumerate(variables)]

        # Metal2 levels of each column piece
        taken = {}
        for net, x, y0, y1 in plan.columns:
            c = column_of(net, x, "its Metal2 piece")
            if (net, c) not in self.m2:
                raise TrunkError(f"{net}: its Metal2 piece at x = {x:.3f} um lies outside the columns that it spans")
            levels = [k for k, level in enumerate(self.levels) if y0 - 1e-6 <= level[0] <= y1 + 1e-6]
            if not levels or abs(self.levels[levels[0]][0] - y0) > 1e-6 or abs(self.levels[levels[-1]][0] - y1) > 1e-6:
                raise TrunkError(f"{net}: its Metal2 piece at x = {x:.3f} um from y = {y0:.3f} to {y1:.3f} um does "
                                 f"not end on a row or track")
            for k in levels:
                taken[(net, c, k)] = 1
        for (net, c), variables in self.m2.items():
            found += [(net, v, taken.get((net, c, k), 0)) for k, v in enumerate(variables)]

        # Via2 and pin columns
        cuts = set()
        for net, x, y in plan.via2:
            key = (net, column_of(net, x, "its Via2"), track_of(net, y, "its Via2"))
            if key not in self.via2:
                raise TrunkError(f"{net}: its Via2 at ({x:.3f}, {y:.3f}) um lies outside the columns that it spans")
            cuts.add(key)
        found += [(key[0], v, int(key in cuts)) for key, v in self.via2.items()]
        for net, options in self.pin.items():
            if net not in plan.pins:
                raise TrunkError(f"{net}: the plan gives the pin no column")
            c = column_of(net, plan.pins[net][0], "its pin")
            if c not in options:
                raise TrunkError(f"{net}: the pin cannot take the Metal2 column at x = {columns[c]:.3f} um")
            found += [(net, v, int(k == c)) for k, v in options.items()]
        return found

    def confirm(self, plan, log=None):
        """Solve once more from a plan as a complete hint, and return the plan that the solver gives.

        Every choice of the plan is fixed in a copy of the model, whose solve by propagation sets every other
        variable; that whole assignment is then the hint of the model itself. Where the fixed copy has no solution,
        it is solved again with one assumption for each net, so that the error names the nets in conflict.
        """
        decided = self.decisions(plan)
        fixed = self.every_terminal()
        for _, variable, value in decided:
            fixed.add(fixed.get_bool_var_from_proto_index(variable.index) == value)
        completion = self.solver(FIND_LIMIT)
        status = completion.solve(fixed)
        self.spend("complete", completion)
        if status == cp_model.INFEASIBLE:
            raise TrunkError(f"the plan is no assignment of the model; nets in conflict: {', '.join(self.conflict(decided))}")
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise TrunkError(f"the plan was not completed within {FIND_LIMIT:g} deterministic s "
                             f"({completion.status_name(status)})")

        # Solve the model itself from the whole assignment
        count = len(self.model.Proto().variables)
        solution = list(completion.response_proto.solution)[:count]
        model = self.every_terminal()
        hint = model.Proto().solution_hint
        hint.vars.extend(range(count))
        hint.values.extend(solution)
        # Presolve is off: its postsolve sets the variables that it eliminated afresh, so that a whole hint would
        # come back with other Metal2 lengths and jog rows
        hinted = self.solver(FIND_LIMIT)
        hinted.parameters.cp_model_presolve = False
        status = hinted.solve(model)
        self.spend("hinted", hinted)
        if log:
            log(f"trunks: completed the plan in {completion.deterministic_time:.2f} deterministic s, "
                f"{completion.wall_time:.1f} s; solved from it as a hint to {hinted.status_name(status)} in "
                f"{hinted.deterministic_time:.2f} deterministic s, {hinted.wall_time:.1f} s")
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise TrunkError(f"the solver found no assignment from the plan's hint within {FIND_LIMIT:g} deterministic "
                             f"s ({hinted.status_name(status)})")
        return self.plan(hinted)

    def conflict(self, decided):
        """Return the nets whose fixed choices cannot hold together, from one assumption for each net."""
        model = self.every_terminal()
        keep = {}
        for net, variable, value in decided:
            if net not in keep:
                keep[net] = model.new_bool_var(f"keep_{net}")
            model.add(model.get_bool_var_from_proto_index(variable.index) == value).only_enforce_if(keep[net])
        model.add_assumptions(list(keep.values()))
        named = self.solver(FIND_LIMIT)
        status = named.solve(model)
        self.spend("conflict", named)
        if status != cp_model.INFEASIBLE:
            return sorted(keep)
        core = set(named.sufficient_assumptions_for_infeasibility())
        return sorted(net for net, literal in keep.items() if literal.index in core) or sorted(keep)

    def plan(self, solver):
        channel = self.channel
        columns, tracks = channel.columns, channel.tracks
        places = {t: next(x for x, v in options.items() if solver.Value(v)) for t, options in self.place.items()}
        drops = {}
        for terminal, options in self.options.items():
            for (row, x, c), variable in options.items():
                if solver.Value(variable):
                    drops[terminal] = (row, x, columns[c])
        risers = sorted((t.net, x, lower, upper) for t, (options, lower, upper) in self.risers.items()
                        for x, v in options.items() if solver.Value(v))

        # Join runs of gaps on one track into Metal3 pieces
        trunks = []
        for net, gaps in self.gaps.items():
            for j, y in enumerate(tracks):
                run = None
                for gap in sorted(gaps):
                    if solver.Value(gaps[gap][1][j]):
                        run = (run[0], gap + 1) if run else (gap, gap + 1)
                    elif run:
                        trunks.append((net, y, columns[run[0]], columns[run[1]]))
                        run = None
                if run:
                    trunks.append((net, y, columns[run[0]], columns[run[1]]))

        pieces = []
        for (net, c), levels in self.m2.items():
            taken = [self.levels[k][0] for k, v in enumerate(levels) if solver.Value(v)]
            if taken:
                pieces.append((net, columns[c], min(taken), max(taken)))
        via2 = [(net, columns[c], tracks[j]) for (net, c, j), v in self.via2.items() if solver.Value(v)]
        via1 = sorted({(t.net, x, channel.rows[row]) for t, (row, _, x) in drops.items()})
        pins = {}
        for net, options in self.pin.items():
            c = next(c for c, pin in options.items() if solver.Value(pin))
            pins[net] = next(piece[1:] for piece in pieces if piece[0] == net and piece[1] == columns[c])
        doglegs = sum(solver.Value(v) for v in self.change.values())
        return Plan(places, drops, risers, sorted(trunks), sorted(pieces), via1, sorted(via2), pins, doglegs)


def assign(channel, log=None):
    """Print the demand table, then solve the assignment exactly; raise naming the nets where none exists."""
    model = Model(channel)
    if log:
        for line in model.lines:
            log(line)
    return model.solve(log)


def ortools_version():
    import ortools
    return ortools.__version__


def plan_data(plan):
    return {"places": {t.name: x for t, x in plan.places.items()},
            "drops": [[t.name, t.net, t.row, t.x, *drop] for t, drop in plan.drops.items()],
            "risers": plan.risers, "trunks": plan.trunks, "columns": plan.columns, "via1": plan.via1,
            "via2": plan.via2, "pins": plan.pins, "doglegs": plan.doglegs}


def plan_from(channel, data):
    by_name = {t.name: t for t in channel.terminals}
    try:
        places = {by_name[name]: x for name, x in data["places"].items()}
        drops = {}
        for name, net, row, x, jog_row, place, column in data["drops"]:
            terminal = by_name.get(name) or Terminal(net, row, x, name)
            drops[terminal] = (jog_row, place, column)
        return Plan(places, drops, [tuple(r) for r in data["risers"]], [tuple(r) for r in data["trunks"]],
                    [tuple(r) for r in data["columns"]], [tuple(r) for r in data["via1"]],
                    [tuple(r) for r in data["via2"]], {k: tuple(v) for k, v in data["pins"].items()}, data["doglegs"])
    except (KeyError, TypeError, ValueError) as error:
        raise TrunkError(f"unreadable plan: {error!r}")


# Shapes and their check

def shapes(channel, plan):
    """Return {layer: [(net, db.Box)]} of every Metal1, Metal2, Metal3 and cut shape that the plan draws, with
    the fixed Metal1, in database units of 1 nm."""
    def box(x0, y0, x1, y1):
        return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))

    out = {"m1": [], "m2": [], "m3": [], "via1": [], "via2": []}
    for owner, x0, y0, x1, y1 in channel.fixed:
        out["m1"].append((owner, box(x0, y0, x1, y1)))
    half = CONTACT_PAD[0] / 2
    for terminal, x in plan.places.items():
        y = channel.rows[terminal.row]
        out["m1"].append((terminal.net, box(x - half, y - CONTACT_PAD[1] / 2, x + half, y + CONTACT_PAD[1] / 2)))
    for net, x, lower, upper in plan.risers:
        out["m1"].append((net, box(x - half, channel.rows[lower] - CONTACT_PAD[1] / 2, x + half,
                                   channel.rows[upper] + CONTACT_PAD[1] / 2)))
    for terminal, (row, x, column) in plan.drops.items():
        start = row if terminal.row == "riser" else terminal.row
        for x0, y0, x1, y1 in jog_boxes(channel, start, x, row, column):
            out["m1"].append((terminal.net, box(x0, y0, x1, y1)))
    for net, x, y0, y1 in plan.columns:
        out["m2"].append((net, box(x - WIRE / 2, y0 - END, x + WIRE / 2, y1 + END)))
    for net, y, x0, x1 in plan.trunks:
        out["m3"].append((net, box(x0 - END, y - WIRE / 2, x1 + END, y + WIRE / 2)))
    for net, x, y in plan.via1:
        out["via1"].append((net, box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)))
    for net, x, y in plan.via2:
        out["via2"].append((net, box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)))
    return out


def in_keep(channel, y0, y1):
    """Return whether a span from y0 to y1 enters one of the channel's Metal2 keep bands."""
    return any(y0 < top - 1e-9 and y1 > bottom + 1e-9 for bottom, top in channel.keep)


def check(channel, plan):
    """Rebuild the plan's shapes and return every fault: spacing between nets (M1.b, M2.b, M3.b), Metal2 in a rail's
    keep band, via enclosure (V1.c, V1.c1, M2.c, M2.c1, V2.c, V2.c1, M3.c, M3.c1), least area (M1.d, M2.d, M3.d)
    and nets left in pieces."""
    found = shapes(channel, plan)
    faults = []

    # Metal2 clear of the bands where a block's via stacks land on the rails
    for net, box in found["m2"]:
        if in_keep(channel, box.bottom / 1000, box.top / 1000):
            faults.append(f"m2: {net} enters a rail's keep band at ({box.center().x / 1000:.3f}, "
                          f"{box.center().y / 1000:.3f})")

    # Spacing between different owners on each metal, and within each net, notches included
    for layer, space in (("m1", M1_SPACE), ("m2", M2_SPACE), ("m3", M3_SPACE)):
        regions = {}
        for net, box in found[layer]:
            regions.setdefault(net, db.Region()).insert(box)
        names = sorted(regions)
        for name in names:
            for pair in regions[name].merged().space_check(round(space * 1000)).each():
                where = pair.bbox().center()
                faults.append(f"{layer}: {name} has a space or notch under {space} um at "
                              f"({where.x / 1000:.3f}, {where.y / 1000:.3f})")
                break
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                a, b = regions[first].merged(), regions[second].merged()
                if not (a & b).is_empty():
                    faults.append(f"{layer}: {first} and {second} overlap")
                    continue
                for pair in a.separation_check(b, round(space * 1000)).each():
                    where = pair.bbox().center()
                    faults.append(f"{layer}: {first} and {second} closer than {space} um at "
                                  f"({where.x / 1000:.3f}, {where.y / 1000:.3f})")
                    break

    # Enclosure of each cut by its own net's metal, on every side and past it on two opposite sides
    for cut_layer, below, above, rules in (("via1", "m1", "m2", ((0.01, 0.05), (0.005, 0.05))),
                                           ("via2", "m2", "m3", ((0.005, 0.05), (0.005, 0.05)))):
        for net, cut in found[cut_layer]:
            for layer, (side, end) in zip((below, above), rules):
                metal = db.Region([box for owner, box in found[layer] if owner == net]).merged()
                side_nm, end_nm = round(side * 1000), round(end * 1000)
                across = db.Region(cut.enlarged(side_nm, end_nm))
                along = db.Region(cut.enlarged(end_nm, side_nm))
                if not (across - metal).is_empty() and not (along - metal).is_empty():
                    c = cut.center()
                    faults.append(f"{cut_layer} of {net} at ({c.x / 1000:.3f}, {c.y / 1000:.3f}): {layer} encloses it "
                                  f"by less than {side} um on its sides and {end} um at two ends")

    # Least area of every merged piece of a routed net
    routed = nets_of(channel)
    for layer, least in MIN_AREA.items():
        by_net = {}
        for net, box in found[layer]:
            if net in routed:
                by_net.setdefault(net, db.Region()).insert(box)
        for net, region in by_net.items():
            for polygon in region.merged().each():
                if polygon.area() < round(least * 1e6):
                    c = polygon.bbox().center()
                    faults.append(f"{layer}: a piece of {net} at ({c.x / 1000:.3f}, {c.y / 1000:.3f}) has "
                                  f"{polygon.area() / 1e6:.4f} um2, under {least} um2")

    # Every net in one piece: metals joined by their cuts
    for net, terminals in routed.items():
        pieces = []
        for layer in ("m1", "m2", "m3"):
            region = db.Region([box for owner, box in found[layer] if owner == net]).merged()
            pieces += [(layer, polygon) for polygon in region.each()]
        parent = list(range(len(pieces)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for cut_layer, pair in (("via1", ("m1", "m2")), ("via2", ("m2", "m3"))):
            for owner, cut in found[cut_layer]:
                if owner != net:
                    continue
                touching = [k for k, (layer, polygon) in enumerate(pieces) if layer in pair and polygon.touches(cut)]
                for k in touching[1:]:
                    parent[root(k)] = root(touching[0])
        groups = set()
        for terminal in terminals:
            y, x = channel.rows[terminal.row], plan.places[terminal]
            point = db.Box(round(x * 1000) - 1, round(y * 1000) - 1, round(x * 1000) + 1, round(y * 1000) + 1)
            owners = [k for k, (layer, polygon) in enumerate(pieces) if layer == "m1" and polygon.touches(point)]
            if not owners:
                faults.append(f"{net}: terminal {terminal.name} has no Metal1")
                continue
            groups.add(root(owners[0]))
        if len(groups) > 1:
            faults.append(f"{net}: its terminals lie on {len(groups)} separate pieces")
    return faults
