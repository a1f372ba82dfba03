"""DICE cell descriptions"""

import re
from dataclasses import dataclass, field, replace

from .template import TEMPLATE

RAILS = {"n": "VSS", "p": "VDD"}
ROLES = ("master", "slave", "latch")


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Strip:
    """One strip of diffusion in each band: drains and gates in turn, N and P gates sharing an x.

    Each band is written as its items separated by "|": a drain is a net, in parentheses where it is a series
    node between two gates that takes no contact, and a gate is its gate net, its width in um and its instance.
    """
    name: str
    n: str
    p: str
    stack_width: float = 0.38       # width of an uncontacted series region, in um

    def items(self, band):
        """Return the band's items as ("d", net) and ("g", gate net, width, instance)."""
        found = []
        for token in (self.n if band == "n" else self.p).split("|"):
            words = token.split()
            if len(words) == 1:
                found.append(("d", words[0].strip("()")))
            elif len(words) == 3:
                try:
                    width = float(words[1])
                except ValueError:
                    raise DescriptionError(f"strip {self.name}: width {words[1]!r} of {words[2]} is not a number")
                found.append(("g", words[0], width, words[2]))
            else:
                raise DescriptionError(f"strip {self.name}: {token.strip()!r} is neither a drain nor a gate "
                                       "(gate net, width, instance)")
        return found

    def stacks(self, band):
        """Return the series nodes of the band, written in parentheses."""
        return [token.strip()[1:-1] for token in (self.n if band == "n" else self.p).split("|")
                if token.strip().startswith("(")]


@dataclass(frozen=True)
class Loop:
    role: str                       # master, slave or latch
    nodes: tuple                    # storage labels in loop order
    inverted: bool = False          # the first node holds the inverse of the loop's bit


@dataclass(frozen=True)
class DiceCell:
    name: str
    kind: str                       # flop: the output takes the data at the clock's rising edge
    sites: int
    inputs: tuple                   # Metal2 input pins in the schematic's order
    output: str                     # the Metal1 output pin
    clock: str                      # the clock or gate pin
    data: str
    groups: tuple                   # Strips of the storage, in placement order
    stage: Strip                    # the output stage, placed last
    loops: tuple
    followers: dict = field(default_factory=dict)   # node -> (pin, inverted): local clocks and data inverters
    reset: str = None
    first_inset: float = 0.0        # the first strip's extra distance from the cell's left edge, in um

    @property
    def strips(self):
        return tuple(self.groups) + (self.stage,)

    @property
    def storage(self):
        return [node for loop in self.loops for node in loop.nodes]

    def role(self, role):
        return [node for loop in self.loops if loop.role == role for node in loop.nodes]

    @property
    def stacks(self):
        """Return every series node of the cell."""
        return {net for strip in self.strips for band in "np" for net in strip.stacks(band)}

    @property
    def stage_nodes(self):
        """Return the output and the series nodes of the output stage, which a strike cannot be masked on."""
        return [self.output] + [net for band in "np" for net in self.stage.stacks(band)]

    @property
    def cdl(self):
        return f"cells/{self.name}/{self.name}.cdl"

    def levels(self, clock, data, q):
        """Return the level of every storage node and follower in one state of the clock, data and output: a
        master loop follows the data while the clock is low and holds the output's bit while it is high."""
        pins = {self.clock: clock, self.data: data}
        found = {}
        for loop in self.loops:
            transparent = (loop.role == "master" and clock == 0) or (loop.role == "latch" and clock == 1)
            bit = data if transparent else q
            for index, node in enumerate(loop.nodes):
                found[node] = bit ^ int(loop.inverted) ^ (index % 2)
        for node, (pin, inverted) in self.followers.items():
            found[node] = pins[pin] ^ int(inverted)
        return found


def device_class(instance):
    """Return the class of a device, its instance name up to the first digit (MNMW0 is an MNMW)."""
    return re.sub(r"\d.*$", "", instance)


def resized(cell, widths):
    """Return the description with every device of each class in widths given that width in um."""
    unknown = set(widths) - {device_class(item[3]) for strip in cell.strips for band in "np"
                             for item in strip.items(band) if item[0] == "g"}
    if unknown:
        raise DescriptionError(f"{cell.name}: no device of class {', '.join(sorted(unknown))}")

    def band_text(strip, band):
        tokens = []
        for token in (strip.n if band == "n" else strip.p).split("|"):
            words = token.split()
            if len(words) == 3 and device_class(words[2]) in widths:
                words[1] = f"{widths[device_class(words[2])]:g}"
            tokens.append(" ".join(words))
        return " | ".join(tokens)

    def strip_of(strip):
        return replace(strip, n=band_text(strip, "n"), p=band_text(strip, "p"))

    return replace(cell, groups=tuple(strip_of(strip) for strip in cell.groups), stage=strip_of(cell.stage))


def check(cell, template=TEMPLATE):
    """Fail, naming the cell and the item, on a description that the generator and the benches cannot take."""
    name = cell.name
    if cell.kind not in ("flop", "latch"):
        raise DescriptionError(f"{name}: kind {cell.kind!r} is neither flop nor latch")
    pins = set(cell.inputs) | {cell.output}
    for pin in (cell.clock, cell.data) + ((cell.reset,) if cell.reset else ()):
        if pin not in cell.inputs:
            raise DescriptionError(f"{name}: pin {pin} is not among the inputs {', '.join(cell.inputs)}")

    # Loops of four distinct nodes, none of them a pin or in two loops
    seen = set()
    for loop in cell.loops:
        if loop.role not in ROLES:
            raise DescriptionError(f"{name}: loop {', '.join(loop.nodes)} has role {loop.role!r}, none of "
                                   f"{', '.join(ROLES)}")
        if len(loop.nodes) != 4 or len(set(loop.nodes)) != 4:
            raise DescriptionError(f"{name}: loop {', '.join(loop.nodes)} has {len(set(loop.nodes))} nodes, not four")

        # Name the nodes as the hardening deck finds them, one prefix and the index in loop order
        prefix = loop.nodes[0][:-1]
        if list(loop.nodes) != [f"{prefix}{index}" for index in range(4)]:
            raise DescriptionError(f"{name}: loop {', '.join(loop.nodes)} is not named {prefix}0 to {prefix}3")
        for node in loop.nodes:
            if node in pins or node in RAILS.values():
                raise DescriptionError(f"{name}: {node} is both a storage node and a pin")
            if node in seen:
                raise DescriptionError(f"{name}: storage node {node} is in two loops")
            seen.add(node)
    if not cell.loops:
        raise DescriptionError(f"{name}: no storage loop")
    for node in cell.followers:
        if node in pins or node in seen:
            raise DescriptionError(f"{name}: follower {node} is also a pin or a storage node")

    # Strips of alternating drains and gates, the same shape in both bands, with widths that fit the bands
    names, drains = {}, {}
    limits = {"n": template.nmos_width, "p": template.pmos_width}
    for strip in cell.strips:
        try:
            items = {band: strip.items(band) for band in "np"}
        except DescriptionError as error:
            raise DescriptionError(f"{name}: {error}")
        if [item[0] for item in items["n"]] != [item[0] for item in items["p"]]:
            raise DescriptionError(f"{name}: strip {strip.name}: its N and P bands differ in shape")
        kinds = [item[0] for item in items["n"]]
        if kinds[0] != "d" or kinds[-1] != "d" or any(a == b for a, b in zip(kinds, kinds[1:])):
            raise DescriptionError(f"{name}: strip {strip.name}: drains and gates must alternate, a drain at each end")
        for band in "np":
            for index, item in enumerate(items[band]):
                if item[0] == "d":
                    drains.setdefault(item[1], set()).add(band)
                    if item[1] in RAILS.values() and item[1] != RAILS[band]:
                        raise DescriptionError(f"{name}: strip {strip.name}: {item[1]} in the {band.upper()} band")
                    continue
                _, gate, width, instance = item
                if instance in names:
                    raise DescriptionError(f"{name}: two devices are named {instance}, in strips {names[instance]} "
                                           f"and {strip.name}")
                names[instance] = strip.name
                if not 0 < width <= limits[band] + 1e-9:
                    raise DescriptionError(f"{name}: strip {strip.name}: {instance} is {width} um wide, outside the "
                                           f"{band.upper()} band's {limits[band]} um")
        for band in "np":
            for net in strip.stacks(band):
                if net in pins or net in seen:
                    raise DescriptionError(f"{name}: strip {strip.name}: series node {net} is a pin or storage node")

    # Every storage node driven in both bands, and the output by the output stage
    for node in cell.storage:
        missing = {"n", "p"} - drains.get(node, set())
        if missing:
            raise DescriptionError(f"{name}: storage node {node} has no {' or '.join(sorted(b.upper() for b in missing))}"
                                   " drain in any strip")
    stage_drains = {item[1] for item in cell.stage.items("n") if item[0] == "d"}
    if cell.output not in stage_drains:
        raise DescriptionError(f"{name}: the output stage {cell.stage.name} does not drive {cell.output}")
    return cell


# ifg_dice_dff_1: four groups, each the local clock inverter of master node Mi, its write and keeper, and the
# write and keeper of slave node S(-i), then the C-element of S1 and S3 that drives Q
DFF = DiceCell(
    name="ifg_dice_dff_1",
    kind="flop",
    sites=50,
    inputs=("CLK", "D"),
    output="Q",
    clock="CLK",
    data="D",
    first_inset=0.085,
    groups=(
        Strip("group 0",
              "CKB0 | CLK 0.42 MNC0 | VSS | D 0.84 MNMW0 | (MWN0) | CKB0 0.84 MNME0 | M0 | M1 0.42 MNMK0 | VSS | "
              "S1 0.42 MNSK0 | S0 | CLK 0.84 MNSE0 | (SWN0) | M0 0.84 MNSW0 | VSS",
              "CKB0 | CLK 0.64 MPC0 | VDD | D 1.2 MPMW0 | (MWP0) | CLK 1.2 MPME0 | M0 | M3 0.42 MPMK0 | VDD | "
              "S3 0.42 MPSK0 | S0 | CKB0 1.2 MPSE0 | (SWP0) | M0 1.2 MPSW0 | VDD"),
        Strip("group 1",
              "CKB1 | CLK 0.42 MNC1 | VSS | MD1 0.84 MNMW1 | (MWN1) | CKB1 0.84 MNME1 | M1 | M2 0.42 MNMK1 | VSS | "
              "S0 0.42 MNSK3 | S3 | CLK 0.84 MNSE3 | (SWN3) | M1 0.84 MNSW3 | VSS | D 0.42 MNMD1 | MD1",
              "CKB1 | CLK 0.64 MPC1 | VDD | MD1 1.2 MPMW1 | (MWP1) | CLK 1.2 MPME1 | M1 | M0 0.42 MPMK1 | VDD | "
              "S2 0.42 MPSK3 | S3 | CKB1 1.2 MPSE3 | (SWP3) | M1 1.2 MPSW3 | VDD | D 0.64 MPMD1 | MD1"),
        Strip("group 2",
              "CKB2 | CLK 0.42 MNC2 | VSS | D 0.84 MNMW2 | (MWN2) | CKB2 0.84 MNME2 | M2 | M3 0.42 MNMK2 | VSS | "
              "S3 0.42 MNSK2 | S2 | CLK 0.84 MNSE2 | (SWN2) | M2 0.84 MNSW2 | VSS",
              "CKB2 | CLK 0.64 MPC2 | VDD | D 1.2 MPMW2 | (MWP2) | CLK 1.2 MPME2 | M2 | M1 0.42 MPMK2 | VDD | "
              "S1 0.42 MPSK2 | S2 | CKB2 1.2 MPSE2 | (SWP2) | M2 1.2 MPSW2 | VDD"),
        Strip("group 3",
              "CKB3 | CLK 0.42 MNC3 | VSS | MD3 0.84 MNMW3 | (MWN3) | CKB3 0.84 MNME3 | M3 | M0 0.42 MNMK3 | VSS | "
              "S2 0.42 MNSK1 | S1 | CLK 0.84 MNSE1 | (SWN1) | M3 0.84 MNSW1 | VSS | D 0.42 MNMD3 | MD3",
              "CKB3 | CLK 0.64 MPC3 | VDD | MD3 1.2 MPMW3 | (MWP3) | CLK 1.2 MPME3 | M3 | M2 0.42 MPMK3 | VDD | "
              "S0 0.42 MPSK1 | S1 | CKB3 1.2 MPSE1 | (SWP1) | M3 1.2 MPSW1 | VDD | D 0.64 MPMD3 | MD3"),
    ),
    stage=Strip("output",
                "VSS | S1 0.8 MNQ1A | (QNA) | S3 0.8 MNQ3A | Q | S3 0.8 MNQ3B | (QNB) | S1 0.8 MNQ1B | VSS",
                "VDD | S1 1.2 MPQ1A | (QPA) | S3 1.2 MPQ3A | Q | S3 1.2 MPQ3B | (QPB) | S1 1.2 MPQ1B | VDD",
                stack_width=0.55),
    loops=(Loop("master", ("M0", "M1", "M2", "M3"), inverted=True), Loop("slave", ("S0", "S1", "S2", "S3"))),
    followers={"CKB0": ("CLK", True), "CKB1": ("CLK", True), "CKB2": ("CLK", True), "CKB3": ("CLK", True),
               "MD1": ("D", True), "MD3": ("D", True)},
)

# Every DICE cell of the library, each checked as it is read
CELLS = {cell.name: check(cell) for cell in (DFF,)}
