"""ifguard cell layout on the row template"""

from dataclasses import dataclass, field

from .template import GRID, TEMPLATE


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        self.x0, self.y0, self.x1, self.y1 = (snap(v) for v in (self.x0, self.y0, self.x1, self.y1))
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return round(self.x1 - self.x0, 3)

    @property
    def height(self):
        return round(self.y1 - self.y0, 3)


@dataclass
class Port:
    name: str
    layer: str
    rect: Rect
    direction: str      # input, output, inout
    use: str            # signal, power, ground


@dataclass
class Layout:
    """Magic paint, ports and the shapes that the finish step adds to the GDS."""
    name: str
    sites: int
    template: object = TEMPLATE
    paint: list = field(default_factory=list)      # (magic type, Rect), painted in order
    ports: list = field(default_factory=list)
    labels: list = field(default_factory=list)     # (text, magic type, Rect), not ports
    psd: dict = field(default_factory=dict)        # name -> Rect, the template's pSD
    texts: list = field(default_factory=list)      # (text, x, y) on TEXT
    lef_class: str = "CORE"
    closed_rings: bool = True                      # False where the side bars are left to the neighbours
    plate: tuple = None                            # (x0, x1) of a p+ plate across the p+ ring's hole

    @property
    def width(self):
        return snap(self.sites * self.template.site_width)

    def add(self, kind, x0, y0, x1, y1):
        rect = Rect(x0, y0, x1, y1)
        self.paint.append((kind, rect))
        return rect

    def port(self, name, layer, rect, direction, use="signal"):
        self.ports.append(Port(name, layer, rect, direction, use))

    @property
    def port_order(self):
        """Signals in the order drawn, then VDD and VSS, as every CDL lists them."""
        signals = [port for port in self.ports if port.use == "signal"]
        supplies = sorted((port for port in self.ports if port.use != "signal"), key=lambda port: port.name)
        return signals + supplies

    def contacts(self, kind, xc, y_lo, y_hi):
        """Paint as many contacts as fit between y_lo and y_hi, centred on xc, spread evenly."""
        t = self.template
        # Count in whole grid steps, since float division drops a cut on an exact fit
        cut_steps, space_steps = round(t.contact / GRID), round(t.contact_space / GRID)
        span_steps = round((y_hi - y_lo) / GRID)
        count = (span_steps + space_steps) // (cut_steps + space_steps)
        if count < 1:
            raise ValueError(f"{self.name}: no room for a contact between y {y_lo} and {y_hi}")
        steps = span_steps - cut_steps
        size = t.contact
        cuts = []
        for index in range(count):
            # Round each offset down on the grid, so that no gap falls under Cnt.b
            offset = steps * index // (count - 1) if count > 1 else steps // 2
            y0 = y_lo + offset * GRID
            cuts.append(self.add(kind, xc - size / 2, y0, xc + size / 2, y0 + size))
        return cuts


def frame(layout, sides=True):
    """Draw rails, the four ring bars (closed by half side bars unless sides is False), NWell, pSD and tap texts."""
    t = layout.template
    width = layout.width
    half = t.half_bar
    bottom, top = t.bottom_bar, t.top_bar
    pbar, nbar = t.pbar, t.nbar
    layout.closed_rings = sides

    # NWell over the PMOS band, past both side edges
    layout.add("nwell", -t.nwell_overhang, t.nwell_edge, width + t.nwell_overhang, t.nwell_top)

    # Ring bars across the cell
    layout.add("ptap", 0, bottom[0], width, bottom[1])
    layout.add("ptap", 0, pbar[0], width, pbar[1])
    layout.add("nsd", 0, nbar[0], width, nbar[1])
    layout.add("nsd", 0, top[0], width, top[1])

    # Half side bars, which merge with a neighbour's into one bar
    if sides:
        layout.add("ptap", 0, bottom[0], half, pbar[1])
        layout.add("ptap", width - half, bottom[0], width, pbar[1])
        layout.add("nsd", 0, nbar[0], half, top[1])
        layout.add("nsd", width - half, nbar[0], width, top[1])

    # Bar contacts under the rails, one on each site centre
    for site in range(layout.sites):
        xc = (site + 0.5) * t.site_width
        layout.add("ptapc", xc - t.contact / 2, -t.contact / 2, xc + t.contact / 2, t.contact / 2)
        layout.add("nsc", xc - t.contact / 2, t.height - t.contact / 2, xc + t.contact / 2, t.height + t.contact / 2)

    # Rails
    vss = layout.add("m1", 0, t.vss_rail[0], width, t.vss_rail[1])
    vdd = layout.add("m1", 0, t.vdd_rail[0], width, t.vdd_rail[1])
    layout.port("VDD", "m1", vdd, "inout", "power")
    layout.port("VSS", "m1", vss, "inout", "ground")

    # Strap each rail to its middle bar, inside both side edges or, in one site, on its centre
    if layout.sites == 1:
        straps = [snap(width / 2 - t.contact / 2)]
    else:
        straps = [t.strap_x, width - t.strap_x - t.contact]
    for x0 in straps:
        strap(layout, x0)

    # pSD as the template's named rectangles
    strip = t.strip_half
    p_top = pbar[1] + t.psd_over_ptap
    p_bottom = bottom[0] - t.psd_over_ptap
    if sides:
        layout.psd["bottom bar"] = Rect(-strip, p_bottom, width + strip, bottom[1] + t.psd_over_ptap)
        layout.psd["middle bar"] = Rect(-strip, pbar[0] - t.psd_over_ptap, width + strip, p_top)
        layout.psd["left strip"] = Rect(-strip, p_bottom, strip, p_top)
        layout.psd["right strip"] = Rect(width - strip, p_bottom, width + strip, p_top)
        layout.psd["PFET island"] = Rect(t.island_side, t.island_bottom, width - t.island_side, t.island_top)
    else:
        # Cover the open band whole, since two edge strips in one site would sit under pSD.b
        layout.psd["p band"] = Rect(-strip, p_bottom, width + strip, p_top)

    # Texts that let the kit's LVS see the rings as ptap1 and ntap1
    layout.texts.append(("sub!", snap(width / 2), 0.0))
    layout.texts.append(("well", snap(width / 2), t.height))

    # Mark the open p+ middle bar as a tap too, or the kit's LVS takes it as a plain tie that shorts VSS to the substrate
    if not sides:
        layout.texts.append(("sub!", snap(width / 2), snap((pbar[0] + pbar[1]) / 2)))
    return layout


def strap(layout, x0):
    """Strap VSS to the p+ middle bar and VDD to the n+ middle bar on Metal1, one contact wide from x0."""
    t = layout.template
    pbar, nbar = t.pbar, t.nbar
    x1 = x0 + t.contact
    pc = layout.add("ptapc", x0, pbar[0] + t.contact_in_activ, x1, pbar[0] + t.contact_in_activ + t.contact)
    nc = layout.add("nsc", x0, nbar[0] + t.contact_in_activ, x1, nbar[0] + t.contact_in_activ + t.contact)
    layout.add("m1", x0, 0, x1, pc.y1 + t.m1_endcap)
    layout.add("m1", x0, nc.y0 - t.m1_endcap, x1, t.height)


def gate(layout, band, x0):
    """Paint a gate of L across the band's devices, from its endcap to the far edge of its head row."""
    t = layout.template
    if band == "n":
        return layout.add("poly", x0, t.nmos_bottom - t.endcap, x0 + t.gate_length, t.nhead[1])
    return layout.add("poly", x0, t.phead[0], x0 + t.gate_length, t.pmos_top + t.endcap)


def head(layout, band, xc, x0, x1):
    """Paint a poly head in the band's head row over x0 to x1 and a contact centred on xc; return the contact."""
    t = layout.template
    y0, y1 = t.nhead if band == "n" else t.phead
    half = t.contact / 2
    layout.add("poly", min(x0, xc - half - t.contact_in_poly), y0, max(x1, xc + half + t.contact_in_poly), y1)
    return layout.add("pc", xc - half, y0 + t.contact_in_poly, xc + half, y0 + t.contact_in_poly + t.contact)
