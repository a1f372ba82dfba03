"""DICE cell layout"""

import math
from dataclasses import dataclass, field

from .layout import Layout, Rect, frame, snap
from .plans import PlanError, plan_of
from .trunks import END as WIRE_END, RAIL_KEEP, V1_PAD, WIRE, Channel, Terminal, check, shapes

SAME_BIT_SPACE = 2.50           # HR.dice.a
NP_PAIR_SPACE = 2.50            # HR.dice.b

# Diffusion pieces along a strip, in um
END = 0.34                      # Cnt.c 0.07 + contact + Cnt.f 0.11
INNER = 0.38                    # Cnt.f + contact + Cnt.f
GAP = 0.21                      # Act.b between strips
PULL_BACK = 0.07                # Gat.d from a short gate to its taller neighbour's diffusion

# Rows of the flip-flop, in um; contacts and heads sit on the routing grid
N_CONTACT_Y = 0.68              # Cnt.c above nmos_bottom
P_CONTACT_Y = 5.61              # Cnt.c below pmos_top
N_HEAD_Y = 2.295                # head 2.145 to 2.445: Gat.d to the p+ bar, Cnt.e 0.145
P_HEAD_Y = 3.825                # head 3.675 to 3.975: Gat.d to the n+ bar, Cnt.e 0.145
RISER_CLEAR = 0.34              # M1.b between a head pad and a Metal1 riser, both 0.16 wide
STEP = 0.085                    # grid of contacts and heads
HEAD_REACH = 0.255              # how far a head's contact may sit from its gate


class DiceError(ValueError):
    pass


class NoHeadRoom(DiceError):
    def __init__(self, device, message):
        super().__init__(message)
        self.device = device


@dataclass
class Device:
    name: str                   # the CDL's instance name
    band: str                   # n or p
    gate: str
    width: float
    x0: float = 0.0             # gate's left edge
    head_x: float = 0.0


@dataclass
class Region:
    band: str
    net: str
    x0: float
    x1: float
    key: tuple = ()
    rects: list = field(default_factory=list)


def on_grid(value):
    return round(math.ceil(round(value / STEP, 6)) * STEP, 3)


def place(template, cell, extra=None):
    """Place both bands of every strip of the cell, its output stage last; return devices, regions and the width
    used.

    extra maps (strip, position) of an inner region to width added on its gate's side of the contact.
    """
    extra = extra or {}
    stacks = cell.stacks
    devices, regions = [], []
    x = template.device_x_min + cell.first_inset
    for strip, description in enumerate(cell.strips):
        n_items, p_items = description.items("n"), description.items("p")
        if [item[0] for item in n_items] != [item[0] for item in p_items]:
            raise DiceError(f"{cell.name}: the N and P sequences of strip {description.name} differ in shape")
        for position, (n_item, p_item) in enumerate(zip(n_items, p_items)):
            last = position == len(n_items) - 1
            if n_item[0] == "d":
                if n_item[1] in stacks:
                    width = description.stack_width
                elif position == 0 or last:
                    width = END
                else:
                    width = INNER + extra.get((strip, position), 0.0)
                regions.append(Region("n", n_item[1], x, x + width, key=(strip, position)))
                regions.append(Region("p", p_item[1], x, x + width, key=(strip, position)))
                x += width
            else:
                devices.append(Device(n_item[3], "n", n_item[1], n_item[2], x))
                devices.append(Device(p_item[3], "p", p_item[1], p_item[2], x))
                x += template.gate_length
        x += GAP
    x -= GAP
    used = x + template.device_x_min
    return devices, regions, used


def solve_heads(devices, template, width, fixed):
    """Give every gate a head contact on the grid, within reach of its gate, with Gat.b between heads.

    fixed maps a band to (x, gap) pairs that its heads keep clear of.
    Each row is solved as a shortest path over the few grid places that every head may take.
    """
    half_head = template.head / 2

    def extent(device, x):
        return min(device.x0, x - half_head), max(device.x0 + template.gate_length, x + half_head)

    for band in "np":
        row = sorted((d for d in devices if d.band == band), key=lambda d: d.x0)
        options = []
        keep_clear = fixed.get(band, ())
        for device in row:
            centre = device.x0 + template.gate_length / 2
            places = []
            x = on_grid(centre - HEAD_REACH)
            while x <= centre + HEAD_REACH + 1e-9:
                if all(abs(x - f) >= gap - 1e-9 for f, gap in keep_clear) and x - half_head >= template.gate_x_min - 1e-9 \
                        and x + half_head <= width - template.gate_x_min + 1e-9:
                    places.append(x)
                x = round(x + STEP, 3)
            if not places:
                raise DiceError(f"no room for the head of {device.name} near x = {centre:.3f} um")
            options.append(places)

        # Keep the cheapest chain of places, where a place costs its distance from the gate
        costs = {x: abs(x - (row[0].x0 + template.gate_length / 2)) for x in options[0]}
        back = [{x: None for x in options[0]}]
        for index in range(1, len(row)):
            device, previous = row[index], row[index - 1]
            centre = device.x0 + template.gate_length / 2
            new_costs, links = {}, {}
            for x in options[index]:
                left = extent(device, x)[0]
                for x_before, cost in costs.items():
                    if left - extent(previous, x_before)[1] >= template.poly_space - 1e-9:
                        total = cost + abs(x - centre)
                        if total < new_costs.get(x, float("inf")):
                            new_costs[x], links[x] = total, x_before
            if not new_costs:
                raise NoHeadRoom(device, f"no room for the head of {device.name} near x = {centre:.3f} um")
            costs = new_costs
            back.append(links)
        x = min(costs, key=costs.get)
        for index in range(len(row) - 1, -1, -1):
            row[index].head_x = x
            x = back[index][x]


def shape_regions(devices, regions, template):
    """Give each region its diffusion rectangles: a base as tall as its shorter gate, the rest pulled back."""
    bottom, top = template.nmos_bottom, template.pmos_top
    for band in "np":
        row = [r for r in regions if r.band == band]
        gates = sorted((d for d in devices if d.band == band), key=lambda d: d.x0)
        for region in row:
            left = next((g for g in gates if abs(g.x0 + template.gate_length - region.x0) < 1e-6), None)
            right = next((g for g in gates if abs(g.x0 - region.x1) < 1e-6), None)
            widths = [g.width for g in (left, right) if g]
            low, high = min(widths), max(widths)
            pieces = [(region.x0, region.x1, low)]
            if high > low + 1e-9:
                if left and left.width < high:
                    pieces.append((region.x0 + PULL_BACK, region.x1, high))
                else:
                    pieces.append((region.x0, region.x1 - PULL_BACK, high))
            for x0, x1, height in pieces:
                if band == "n":
                    region.rects.append(Rect(x0, bottom, x1, bottom + height))
                else:
                    region.rects.append(Rect(x0, top - height, x1, top))


def storage_regions(regions, loops):
    """Return {(node, band): [Rect]}, the drain diffusion of every storage node, failing on a missing node."""
    found = {}
    for region in regions:
        if any(region.net in loop.nodes for loop in loops):
            found.setdefault((region.net, region.band), []).extend(region.rects)
    for loop in loops:
        for node in loop.nodes:
            for band in "np":
                if (node, band) not in found:
                    raise DiceError(f"storage node {node} has no {'N' if band == 'n' else 'P'} drain in the placement")
    return found


def rect_distance(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0.0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0.0)
    return math.hypot(dx, dy)


def spacing(first, second):
    return min(rect_distance(a, b) for a in first for b in second)


def dice_pairs(loops):
    """Yield (rule, node a, band a, node b, band b) for every pair that HR.dice.a and HR.dice.b name."""
    for loop in loops:
        nodes = loop.nodes
        for index, node in enumerate(nodes):
            same_bit = nodes[(index + 2) % 4]
            if index < 2:
                for band in "np":
                    yield "HR.dice.a", node, band, same_bit, band
            yield "HR.dice.b", node, "n", nodes[(index - 1) % 4], "p"


def check_spacing(drains, loops, same_bit=SAME_BIT_SPACE, np_pair=NP_PAIR_SPACE):
    """Return [(rule, a, b, distance)] for every pair, or raise naming the first pair under its spacing."""
    measured = []
    for rule, node_a, band_a, node_b, band_b in dice_pairs(loops):
        distance = round(spacing(drains[(node_a, band_a)], drains[(node_b, band_b)]), 4)
        bound = same_bit if rule == "HR.dice.a" else np_pair
        label_a = f"{'N' if band_a == 'n' else 'P'} drain of {node_a}"
        label_b = f"{'N' if band_b == 'n' else 'P'} drain of {node_b}"
        if distance < bound - 1e-9:
            raise DiceError(f"{rule}: {label_a} and {label_b} are {distance:.3f} um apart, under {bound:.2f} um")
        measured.append((rule, label_a, label_b, distance))
    return measured


def floorplan(t, cell, width):
    """Place the strips, spread the spare width, put the output on a track and give every gate its head.

    Where a head finds no room, the inner region left of its gate grows by two grid steps and all is placed again.
    """
    extra_width = {}
    stacks = cell.stacks
    for _ in range(40):
        devices, regions, used = place(t, cell, extra_width)
        if used > width + 1e-9:
            raise DiceError(f"{cell.name}: the strips need {used:.3f} um, over the {width:.3f} um of {cell.sites} sites")
        spread(devices, regions, (width - used) / len(cell.strips))
        snap_strips(devices, regions, t)
        q_x = place_output(devices, regions, t, cell, width)

        # Keep heads an M1 riser's space from every drain that must cross its head row
        clear = {band: [(q_x, 0.425)] for band in "np"}
        for region in regions:
            if region.net not in ("VSS", "VDD", cell.output) and region.net not in stacks:
                clear[region.band].append((contact_x(devices, region, t), RISER_CLEAR))
        try:
            solve_heads(devices, t, width, fixed=clear)
            return devices, regions, q_x
        except NoHeadRoom as error:
            inner = [r for r in regions if r.band == error.device.band and r.x1 <= error.device.x0 + 1e-9
                     and r.key and r.net not in stacks]
            inner = [r for r in inner if any(abs(d.x0 + t.gate_length - r.x0) < 1e-6 for d in devices if d.band == r.band)]
            if not inner:
                raise
            key = max(inner, key=lambda r: r.x0).key
            extra_width[key] = round(extra_width.get(key, 0.0) + 2 * STEP, 3)
    raise DiceError(f"{cell.name}: no head placement after 40 widenings")


def move_strip(devices, regions, start, stop, move):
    for item in devices + regions:
        if start - 1e-9 <= item.x0 <= stop + 1e-9:
            item.x0 = round(item.x0 + move, 3)
            if isinstance(item, Region):
                item.x1 = round(item.x1 + move, 3)


def spread(devices, regions, extra):
    """Move strip k right by k times extra, rounded onto the grid."""
    bounds = strip_bounds(devices, regions)
    for index, (start, stop) in reversed(list(enumerate(bounds))):
        if index:
            move_strip(devices, regions, start, stop, on_grid(index * extra - 1e-9) if index * extra > STEP else 0.0)


def place_output(devices, regions, t, cell, width):
    """Move the output strip right until the output sits on the last Metal2 track that keeps the strip inside
    the cell and clear of the right strap; return the output's x."""
    sites = cell.sites
    start, stop = strip_bounds(devices, regions)[-1]
    q_region = next(r for r in regions if r.net == cell.output and r.band == "n")
    q_x = contact_x(devices, q_region, t)
    limit = min(width - t.strap_x - t.contact - t.m1_space - t.pin_width / 2,
                q_x + width - t.device_x_min - stop)
    previous = max(r.x1 for r in regions if r.x1 < start - 1e-9)
    lowest = q_x - (start - previous - GAP)
    tracks = [k for k in range(sites) if lowest - 1e-9 <= t.m2_offset + k * t.m2_pitch <= limit + 1e-9]
    if not tracks:
        raise DiceError(f"{cell.name}: no Metal2 track for {cell.output} between the last strip and the right edge "
                        f"of {sites} sites")
    move = round(t.m2_offset + max(tracks) * t.m2_pitch - q_x, 3)
    move_strip(devices, regions, start, stop, move)
    return contact_x(devices, q_region, t)


# Rows of Metal1 jogs: the contact and head rows, and two partial tracks in each space between them, each a
# Via1 pad and M1.b clear of its neighbours
ROWS = {"dn": N_CONTACT_Y, "g1": 1.22, "g2": 1.75, "hn": N_HEAD_Y, "g3": 2.80, "g4": 3.32, "hp": P_HEAD_Y,
        "g5": 4.42, "g6": 5.02, "dp": P_CONTACT_Y}
JOG_REACH = 0.60                # along a row from a contact to its Metal2 column
MAGIC_VIA_BORDER = 0.005        # the border of Magic's squares-grid rule for VIA1 and VIA2


def head_places(device, template, width):
    """Return the grid places within reach of a gate where its head fits inside the cell."""
    centre = device.x0 + template.gate_length / 2
    places = []
    x = on_grid(centre - HEAD_REACH)
    while x <= centre + HEAD_REACH + 1e-9:
        if x - template.head / 2 >= template.gate_x_min - 1e-9 and x + template.head / 2 <= width - template.gate_x_min + 1e-9:
            places.append(x)
        x = round(x + STEP, 3)
    return tuple(places)


def drain_name(region, x):
    return f"{region.net}_{region.band}_{x:.3f}"


def channel_of(devices, regions, q_x, template, width, cell):
    """Return the routing channel of a placement: every head and drain terminal, the Metal2 columns, the Metal3
    tracks and the Metal1 that the frame, the rails and the output already take."""
    t = template
    half = t.contact / 2
    terminals = [Terminal(d.gate, "h" + d.band, d.head_x, d.name, head_places(d, t, width),
                          (d.x0, round(d.x0 + t.gate_length, 3))) for d in devices]
    strap_top = t.pbar[0] + t.contact_in_activ + t.contact + t.m1_endcap
    strap_bottom = t.nbar[0] + t.contact_in_activ - t.m1_endcap
    fixed = [("rail", 0, t.vss_rail[0], width, t.vss_rail[1]), ("rail", 0, t.vdd_rail[0], width, t.vdd_rail[1]),
             (cell.output, q_x - t.pin_width / 2, N_CONTACT_Y - half - t.m1_endcap, q_x + t.pin_width / 2,
              P_CONTACT_Y + half + t.m1_endcap)]
    for x0 in (t.strap_x, width - t.strap_x - t.contact):
        fixed += [("rail", x0, 0, x0 + t.contact, strap_top), ("rail", x0, strap_bottom, x0 + t.contact, t.height)]
    stacks = cell.stacks
    for region in regions:
        if region.net in stacks or region.net == cell.output:
            continue
        x = contact_x(devices, region, t)
        if region.net == "VSS":
            fixed.append(("rail", x - half, 0, x + half, N_CONTACT_Y + half + t.m1_endcap))
        elif region.net == "VDD":
            fixed.append(("rail", x - half, P_CONTACT_Y - half - t.m1_endcap, x + half, t.height))
        else:
            terminals.append(Terminal(region.net, "d" + region.band, x, drain_name(region, x)))
    # Keep each column's Via1 pad M1.b clear of the straps at the side edges
    clear = t.strap_x + t.contact + t.m1_space + V1_PAD[0] / 2
    columns = [round(t.m2_offset + k * t.m2_pitch, 3) for k in range(round(width / t.m2_pitch))
               if clear - 1e-9 <= t.m2_offset + k * t.m2_pitch <= width - clear + 1e-9]
    tracks = [round(k * t.m1_pitch, 3) for k in range(1, t.tracks)]
    keep = ((-RAIL_KEEP, RAIL_KEEP), (t.height - RAIL_KEEP, t.height + RAIL_KEEP))
    return Channel(width, dict(ROWS), columns, tracks, terminals, fixed, tuple(cell.inputs), reach=JOG_REACH,
                   keep=keep)


def dice_cell(template, cell, log=print):
    """Draw a DICE cell from its description: place its strips, plan its wires and draw both."""
    layout = frame(Layout(cell.name, cell.sites, template))
    t = layout.template
    width = layout.width
    half = t.contact / 2
    stacks = cell.stacks

    devices, regions, q_x = floorplan(t, cell, width)
    shape_regions(devices, regions, t)
    drains = storage_regions(regions, cell.loops)
    try:
        check_spacing(drains, cell.loops)
    except DiceError as error:
        raise DiceError(f"{cell.name}: {error}")

    # Plan every wire before drawing one, and check the plan
    channel = channel_of(devices, regions, q_x, t, width, cell)
    try:
        plan = plan_of(layout.name, channel, log)
    except PlanError as error:
        raise DiceError(str(error))
    faults = check(channel, plan)
    if faults:
        raise DiceError("the routing plan breaks: " + "; ".join(faults[:10]))
    place = {terminal.name: x for terminal, x in plan.places.items()}

    # Diffusion between the gates and under them, then gates and heads
    for region in regions:
        kind = "ndiff" if region.band == "n" else "pdiff"
        for rect in region.rects:
            layout.add(kind, rect.x0, rect.y0, rect.x1, rect.y1)
    for device in devices:
        gate_x1 = device.x0 + t.gate_length
        if device.band == "n":
            layout.add("ndiff", device.x0, t.nmos_bottom, gate_x1, t.nmos_bottom + device.width)
        else:
            layout.add("pdiff", device.x0, t.pmos_top - device.width, gate_x1, t.pmos_top)
    for device in devices:
        gate_x1 = device.x0 + t.gate_length
        head_x = device.head_x = place[device.name]
        if device.band == "n":
            layout.add("poly", device.x0, t.nmos_bottom - t.endcap, gate_x1, N_HEAD_Y - t.head / 2)
            head_y = N_HEAD_Y
        else:
            layout.add("poly", device.x0, P_HEAD_Y + t.head / 2, gate_x1, t.pmos_top + t.endcap)
            head_y = P_HEAD_Y
        layout.add("poly", min(device.x0, head_x - t.head / 2), head_y - t.head / 2,
                   max(gate_x1, head_x + t.head / 2), head_y + t.head / 2)
        layout.add("pc", head_x - half, head_y - half, head_x + half, head_y + half)

    # Drain contacts; rails get stubs
    for region in regions:
        if region.net in stacks:
            continue
        n = region.band == "n"
        x = contact_x(devices, region, t)
        y = N_CONTACT_Y if n else P_CONTACT_Y
        layout.add("ndc" if n else "pdc", x - half, y - half, x + half, y + half)
        if region.net == "VSS":
            layout.add("m1", x - half, 0, x + half, y + half + t.m1_endcap)
        elif region.net == "VDD":
            layout.add("m1", x - half, y - half - t.m1_endcap, x + half, t.height)

    # Output pin column over both drains
    q_pin = layout.add("m1", q_x - t.pin_width / 2, N_CONTACT_Y - half - t.m1_endcap, q_x + t.pin_width / 2,
                       P_CONTACT_Y + half + t.m1_endcap)

    # Wires of the plan: Metal1 pads, stubs, jogs and risers, Metal2 columns, Metal3 trunks, then the cuts
    drawn = shapes(channel, plan)
    for kind in ("m1", "m2", "m3", "via1", "via2"):
        # Magic writes one cut inside a via box with a border of 5 nm, so each box is the cut and that border
        border = MAGIC_VIA_BORDER if kind.startswith("via") else 0.0
        for net, box in drawn[kind]:
            if kind == "m1" and net in ("rail", cell.output):
                continue
            layout.add(kind, box.left / 1000 - border, box.bottom / 1000 - border, box.right / 1000 + border,
                       box.top / 1000 + border)

    # Pins in the schematic's order: the inputs on their Metal2 pieces, then the output
    for name in cell.inputs:
        x, y0, y1 = plan.pins[name]
        rect = Rect(x - WIRE / 2, y0 - WIRE_END, x + WIRE / 2, y1 + WIRE_END)
        layout.port(name, "m2", rect, "input")
    layout.port(cell.output, "m1", q_pin, "output")

    # Name the storage nodes on their N drain pads
    for node in cell.storage:
        found = [r for r in regions if r.net == node and r.band == "n"]
        if len(found) != 1:
            raise DiceError(f"{cell.name}: storage node {node} has {len(found)} N drains; its label needs exactly one")
        x = contact_x(devices, found[0], t)
        layout.labels.append((node, "m1", Rect(x - half, N_CONTACT_Y - half, x + half, N_CONTACT_Y + half)))
    check_labels(layout, cell.loops)

    layout.devices = devices
    layout.drains = drains
    layout.plan = plan
    return layout


def contact_x(devices, region, template):
    """Return the centre of a region's contact, Cnt.f from the gate on its left, or from the gate on its right at a strip's start."""
    gate_left = any(d.band == region.band and abs(d.x0 + template.gate_length - region.x0) < 1e-6 for d in devices)
    offset = template.contact_to_gate + template.contact / 2
    if gate_left:
        return snap(region.x0 + offset)
    return snap(region.x1 - offset)


def strip_bounds(devices, regions):
    """Return the (start, stop) x of every strip, in order."""
    n_regions = sorted((r for r in regions if r.band == "n"), key=lambda r: r.x0)
    bounds, start, previous = [], n_regions[0].x0, n_regions[0]
    for region in n_regions[1:]:
        if region.x0 - previous.x1 > 1e-6 and not any(abs(d.x0 - previous.x1) < 1e-6 for d in devices):
            bounds.append((start, previous.x1))
            start = region.x0
        previous = region
    bounds.append((start, previous.x1))
    return bounds


def snap_strips(devices, regions, template):
    """Move each strip right so that its first contact centre lies on the routing grid."""
    for start, stop in strip_bounds(devices, regions):
        first_contact = start + template.contact_in_activ + template.contact / 2
        move_strip(devices, regions, start, stop, round(on_grid(first_contact) - first_contact, 3))


def check_labels(layout, loops):
    """Fail on a storage node label that is missing or given twice."""
    names = [text for text, _, _ in layout.labels]
    for loop in loops:
        for node in loop.nodes:
            count = names.count(node)
            if count == 0:
                raise DiceError(f"storage node {node} has no label")
            if count > 1:
                raise DiceError(f"storage node {node} is labelled {count} times")
