"""Layouts that exercise the hardening deck"""

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal1.text": (8, 25),
}
TOP = "case"
PITCH = 4.5                     # node columns of a loop
N_BAND = (1.0, 2.0)
P_BAND = (5.0, 6.0)
DRAIN = 0.5


class Case:
    """A flat layout in um, with storage node drains joined through Metal1, Metal2 and Metal3."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.pieces = {}            # node -> [(band, box)]

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, text, x, y):
        index = self.layout.layer(*LAYERS["Metal1.text"])
        self.top.shapes(index).insert(db.DText(text, x, y))

    def drain(self, node, band, x0, y0, x1=None, y1=None):
        x1 = x0 + DRAIN if x1 is None else x1
        y1 = y0 + (N_BAND[1] - N_BAND[0]) if y1 is None else y1
        self.box("Activ", x0, y0, x1, y1)
        if band == "p":
            self.box("pSD", x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)
        self.pieces.setdefault(node, []).append((band, (x0, y0, x1, y1)))

    def island(self, x0, y0, x1, y1, tie_x0, tie_x1):
        """Draw an NWell island with an n+ tie in it."""
        self.box("NWell", x0, y0, x1, y1)
        self.box("Activ", tie_x0, y0 + 0.3, tie_x1, y1 - 0.3)

    def ties(self, x0, x1, nwell=(4.0, 7.5)):
        """Draw a p+ tie along the bottom, and an NWell with an n+ tie along its top."""
        self.box("Activ", x0, 0.0, x1, 0.4)
        self.box("pSD", x0 - 0.1, -0.1, x1 + 0.1, 0.5)
        self.box("NWell", x0 - 0.5, nwell[0], x1 + 0.5, nwell[1])
        self.box("Activ", x0, nwell[1] - 0.7, x1, nwell[1] - 0.3)

    def join(self, labels=True, bus_y=2.6):
        """Give every piece a contact, a pad, a Via1 and a Metal2 riser to its node's Metal3 bus, and label each node."""
        for k, (node, pieces) in enumerate(sorted(self.pieces.items())):
            y = bus_y + 0.5 * k
            xs = []
            for band, (x0, y0, x1, y1) in pieces:
                xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
                self.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
                self.box("Metal1", x0, y0, x1, y1)
                self.box("Via1", xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
                self.box("Metal2", xc - 0.1, min(yc, y) - 0.1, xc + 0.1, max(yc, y) + 0.1)
                self.box("Via2", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
                xs.append(xc)
            self.box("Metal3", min(xs) - 0.1, y - 0.1, max(xs) + 0.1, y + 0.1)
            if labels:
                band, (x0, y0, x1, y1) = pieces[0]
                self.label(node, (x0 + x1) / 2, (y0 + y1) / 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def loop(extra=(), labels=True, skip=()):
    """Return a DICE loop X0 to X3 in columns, each node with an N and a P drain, plus extra pieces.

    extra lists (node, band, (x0, y0, x1, y1)) pieces, drawn after the columns in their order; a P piece gets an
    NWell island with an n+ tie. skip lists (node, band) drains of the columns to leave out.
    """
    case = Case()
    for i in range(4):
        for band, y0 in (("n", N_BAND[0]), ("p", P_BAND[0])):
            if (f"X{i}", band) not in skip:
                case.drain(f"X{i}", band, i * PITCH, y0)
    for node, band, (x0, y0, x1, y1) in extra:
        if band == "p":
            case.island(x0 - 0.3, y0 - 0.3, x1 + 0.9, y1 + 0.3, x1 + 0.25, x1 + 0.55)
        case.drain(node, band, x0, y0, x1, y1)
    case.ties(-1.0, 3 * PITCH + DRAIN + 1.0)
    case.join(labels=labels)
    return case


def piece(x0, y0=N_BAND[0]):
    return (x0, y0, x0 + DRAIN, y0 + N_BAND[1] - N_BAND[0])


def same_bit(distance, order):
    """X0 and X2 with N drain pieces at distance, besides their main drains 6.5 um apart.

    order "right": an X2 piece right of X0's drain; "left": an X0 piece left of X2's drain.
    """
    if order == "right":
        return loop(extra=[("X2", "n", piece(DRAIN + distance))])
    return loop(extra=[("X0", "n", piece(2 * PITCH - distance - DRAIN))])


def np_pair(distance, order):
    """A P drain piece of X0 in an NWell island at distance from the N drain of X1, right or left of it."""
    x0 = PITCH + DRAIN + distance if order == "right" else PITCH - distance - DRAIN
    return loop(extra=[("X0", "p", piece(x0))])


def hand_pair():
    """An X2 N drain piece 0.9 um right of and 1.2 um above X0's N drain, so 1.5 um from it."""
    return loop(extra=[("X2", "n", (DRAIN + 0.9, N_BAND[1] + 1.2, 2 * DRAIN + 0.9, N_BAND[1] + 1.7))])


def latch_up(rule, far, order):
    """One diffusion 0.5 um wide between two ties: its far edge is far um from the near tie, 3.0 um from the other.

    rule "HR.lu.a" draws P+ Activ in NWell and n+ ties; "HR.lu.b" N+ Activ in the substrate and p+ ties.
    order "right" puts the near tie on the right.
    """
    case = Case()
    gap_near, gap_other = far - DRAIN, 3.0 - DRAIN
    right_gap, left_gap = (gap_near, gap_other) if order == "right" else (gap_other, gap_near)
    diffusion = (0.0, 0.0, DRAIN, 1.0)
    ties = [(-left_gap - 0.3, -left_gap), (DRAIN + right_gap, DRAIN + right_gap + 0.3)]
    if rule == "HR.lu.a":
        case.box("NWell", -5.0, -1.0, 5.0, 2.0)
        case.box("pSD", -0.05, -0.05, DRAIN + 0.05, 1.05)
    for x0, x1 in ties:
        case.box("Activ", x0, 0.0, x1, 1.0)
        if rule == "HR.lu.b":
            case.box("pSD", x0 - 0.05, -0.05, x1 + 0.05, 1.05)
    case.box("Activ", *diffusion)
    return case


def ring(kind, state):
    """A transistor in a guard ring 0.5 um wide.

    kind "n": NMOS in a p+ ring, "p": PMOS in an n+ ring in NWell. state "closed", "gap" (the left bar cut by
    one contact width, 0.16 um) or "untied" (the ring's Metal1 labelled with the other supply).
    """
    case = Case()
    supply = {"n": "VSS", "p": "VDD"}[kind]
    if state == "untied":
        supply = {"VSS": "VDD", "VDD": "VSS"}[supply]
    bars = [(0.0, 0.0, 3.0, 0.5), (0.0, 2.5, 3.0, 3.0), (2.5, 0.5, 3.0, 2.5)]
    if state == "gap":
        bars += [(0.0, 0.5, 0.5, 1.42), (0.0, 1.58, 0.5, 2.5)]
    else:
        bars.append((0.0, 0.5, 0.5, 2.5))
    if kind == "p":
        case.box("NWell", -0.5, -0.5, 3.5, 3.5)
        case.box("pSD", 0.9, 0.9, 2.1, 2.1)
    for x0, y0, x1, y1 in bars:
        case.box("Activ", x0, y0, x1, y1)
        if kind == "n":
            case.box("pSD", x0, y0, x1, y1)
    case.box("Activ", 1.0, 1.0, 2.0, 2.0)
    case.box("GatPoly", 1.4, 0.8, 1.55, 2.2)
    case.box("Cont", 1.42, 0.17, 1.58, 0.33)
    case.box("Metal1", 1.0, 0.1, 2.0, 0.4)
    case.label(supply, 1.5, 0.25)
    return case
