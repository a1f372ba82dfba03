"""ifguard row template"""

from dataclasses import dataclass, fields, replace

# Rule names and values are those of the SG13G2 Layout Rules, sections 5.1 to 5.19.
GRID = 0.005


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    # Row and tracks
    height: float = 6.30          # 15 Metal1 tracks of 0.42 um
    site_width: float = 0.48      # the tech LEF's Metal2 pitch
    m1_pitch: float = 0.42        # tech LEF Metal1 pitch, horizontal
    m1_offset: float = 0.0        # rails on tracks 0 and 15
    m2_pitch: float = 0.48        # tech LEF Metal2 pitch, vertical
    m2_offset: float = 0.24       # site centres
    tracks: int = 15

    # Rails, centred on y = 0 and y = height
    rail_width: float = 0.60      # M1.a; covers the bar contacts with M1.c1 endcap

    # Layer minimums that the generators use
    contact: float = 0.16         # Cnt.a, exact
    contact_space: float = 0.18   # Cnt.b
    contact_in_activ: float = 0.07  # Cnt.c
    contact_in_poly: float = 0.07   # Cnt.d
    contact_to_gate: float = 0.11   # Cnt.f
    gate_length: float = 0.13     # Gat.a1, Gat.a2
    poly_space: float = 0.18      # Gat.b
    endcap: float = 0.18          # Gat.c
    poly_to_activ: float = 0.07   # Gat.d
    activ_space: float = 0.21     # Act.b
    source_extension: float = 0.23  # Act.c, Activ past a gate where two widths meet
    m1_width: float = 0.16        # M1.a
    m1_space: float = 0.18        # M1.b
    m1_endcap: float = 0.05       # M1.c1
    pin_width: float = 0.21       # V1.a 0.19 with V1.c 0.01 on both sides

    # Ring bars (Activ), tie plates and side bars
    bar: float = 0.30             # Cnt.a with Cnt.c on both sides
    half_bar: float = 0.15        # Act.a; two neighbours merge into one bar
    psd_over_ptap: float = 0.03   # pSD.c1

    # Vertical stack, bottom to top (y of an edge)
    nmos_bottom: float = 0.48     # pSD.j: 0.30 above the bottom bar's pSD
    nmos_top: float = 2.08        # 1.60 of channel width
    nhead_bottom: float = 2.15    # Gat.d above NMOS Activ; its contact is then Cnt.e away
    pbar_bottom: float = 2.52     # Gat.d above the NMOS head; Cnt.e for its contact
    nwell_edge: float = 3.06      # NW.f above the p+ middle bar
    nbar_bottom: float = 3.30     # NW.e above the NWell edge
    island_bottom: float = 3.63   # pSD.d1 above the n+ middle bar
    phead_bottom: float = 3.67    # Gat.d above the n+ middle bar
    pmos_bottom: float = 4.04     # Gat.d above the PMOS head
    pmos_top: float = 5.82        # pSD.i below the island top; 1.78 of channel width
    island_top: float = 6.12      # pSD.d1 below the n+ top bar
    nwell_top: float = 6.69       # NW.e above the n+ top bar
    head: float = 0.30            # Cnt.a with Cnt.d on both sides

    # Side of a cell (x from its own edge)
    strip_half: float = 0.18      # pSD.c1 over a half bar; the strip is 0.36 wide, above pSD.a
    nwell_overhang: float = 0.24  # NW.e past the n+ side bars
    island_side: float = 0.18     # pSD.d1 from the n+ side bar
    device_x_min: float = 0.36    # Act.b from the side bar, pSD.d from the strip
    gate_x_min: float = 0.48      # pSD.j from the strip, pSD.i inside the island
    strap_x: float = 0.09         # M1.b between neighbours' straps; Cnt.c at a row end

    # Derived edges
    @property
    def bottom_bar(self):
        return (-self.bar / 2, self.bar / 2)

    @property
    def top_bar(self):
        return (self.height - self.bar / 2, self.height + self.bar / 2)

    @property
    def pbar(self):
        return (self.pbar_bottom, self.pbar_bottom + self.bar)

    @property
    def nbar(self):
        return (self.nbar_bottom, self.nbar_bottom + self.bar)

    @property
    def nhead(self):
        return (self.nhead_bottom, self.nhead_bottom + self.head)

    @property
    def phead(self):
        return (self.phead_bottom, self.phead_bottom + self.head)

    @property
    def vss_rail(self):
        return (-self.rail_width / 2, self.rail_width / 2)

    @property
    def vdd_rail(self):
        return (self.height - self.rail_width / 2, self.height + self.rail_width / 2)

    @property
    def nmos_width(self):
        return round(self.nmos_top - self.nmos_bottom, 3)

    @property
    def pmos_width(self):
        return round(self.pmos_top - self.pmos_bottom, 3)

    def ring(self, band, width, sides=True, plate=None):
        """Return the area (um2) and perimeter (um) of a cell's p+ or n+ ring Activ, as the kit's LVS gives its tap.
        plate (x0, x1) is a plate that joins the ring's two bars across its whole hole, splitting the hole in two."""
        if band == "p":
            outer, inner = (self.bottom_bar[0], self.pbar[1]), (self.bottom_bar[1], self.pbar[0])
        elif band == "n":
            outer, inner = (self.nbar[0], self.top_bar[1]), (self.nbar[1], self.top_bar[0])
        else:
            raise TemplateError(f"no ring band {band!r}; the bands are p and n")

        # A closed ring is its outline less its hole; open bars are two separate pieces
        if sides:
            hole_width, hole_height = width - 2 * self.half_bar, inner[1] - inner[0]
            area = width * (outer[1] - outer[0]) - hole_width * hole_height
            perimeter = 2 * (width + outer[1] - outer[0]) + 2 * (hole_width + hole_height)

            # Fill the middle of the hole, which leaves a hole on either side of the plate
            if plate is not None:
                left, right = plate[0] - self.half_bar, width - self.half_bar - plate[1]
                if not (0 < left and 0 < right):
                    raise TemplateError(f"a plate from {plate[0]} to {plate[1]} um leaves no hole in a ring {width} um wide")
                area += (plate[1] - plate[0]) * hole_height
                perimeter += 2 * hole_height - 2 * (plate[1] - plate[0])
        elif plate is not None:
            raise TemplateError("a plate needs a closed ring")
        else:
            area = 2 * width * self.bar
            perimeter = 2 * 2 * (width + self.bar)
        return round(area, 6), round(perimeter, 6)

    def rules(self):
        """Yield (rule, measured, bound, 'min' or 'max' or 'eq') for every bound in the table."""
        bottom_psd_top = self.bottom_bar[1] + self.psd_over_ptap
        pbar_psd_bottom = self.pbar[0] - self.psd_over_ptap
        head_contact = (self.head - self.contact) / 2

        # Row and tracks
        yield "row is 15 Metal1 tracks", self.height, self.tracks * self.m1_pitch, "eq"
        yield "site is one Metal2 pitch", self.site_width, self.m2_pitch, "eq"
        yield "Metal2 tracks on site centres", self.m2_offset, self.site_width / 2, "eq"
        yield "Cnt.a", self.contact, 0.16, "eq"
        yield "Cnt.b", self.contact_space, 0.18, "min"
        yield "Cnt.c", self.contact_in_activ, 0.07, "min"
        yield "Cnt.d", self.contact_in_poly, 0.07, "min"
        yield "Cnt.f", self.contact_to_gate, 0.11, "min"
        yield "Gat.a1", self.gate_length, 0.13, "min"
        yield "Gat.b", self.poly_space, 0.18, "min"
        yield "Gat.c", self.endcap, 0.18, "min"
        yield "Gat.d", self.poly_to_activ, 0.07, "min"
        yield "Act.b", self.activ_space, 0.21, "min"
        yield "Act.c", self.source_extension, 0.23, "min"
        yield "M1.a", self.m1_width, 0.16, "min"
        yield "M1.b", self.m1_space, 0.18, "min"
        yield "M1.c1", self.m1_endcap, 0.05, "min"
        yield "V1.a with V1.c", self.pin_width, 0.19 + 2 * 0.01, "min"

        # Rails
        yield "M1.a rail", self.rail_width, 0.16, "min"
        yield "M1.c1 rail over bar contacts", self.rail_width / 2, self.contact / 2 + 0.05, "min"

        # Ring bars
        yield "Cnt.c bar", self.bar, self.contact + 2 * 0.07, "min"
        yield "Act.a half bar", self.half_bar, 0.15, "min"
        yield "pSD.c1", self.psd_over_ptap, 0.03, "min"

        # NMOS band
        yield "pSD.j below NMOS", self.nmos_bottom - bottom_psd_top, 0.30, "min"
        yield "Gat.d gate end to bottom bar", self.nmos_bottom - self.endcap - self.bottom_bar[1], 0.07, "min"
        yield "Gat.d NMOS head", self.nhead_bottom - self.nmos_top, 0.07, "min"
        yield "Cnt.e NMOS head to NMOS", self.nhead_bottom + head_contact - self.nmos_top, 0.14, "min"
        yield "Gat.d NMOS head to p+ bar", self.pbar_bottom - self.nhead[1], 0.07, "min"
        yield "Cnt.e NMOS head to p+ bar", self.pbar_bottom - self.nhead[1] + head_contact, 0.14, "min"
        yield "pSD.j above NMOS", pbar_psd_bottom - self.nmos_top, 0.30, "min"
        yield "NMOS band width", self.nmos_width, 1.50, "min"

        # Well edge
        yield "NW.f", self.nwell_edge - self.pbar[1], 0.24, "min"
        yield "NW.e middle", self.nbar_bottom - self.nwell_edge, 0.24, "min"
        yield "NW.e top", self.nwell_top - self.top_bar[1], 0.24, "min"
        yield "NW.c", self.pmos_bottom - self.nwell_edge, 0.31, "min"
        yield "NW.d", self.nwell_edge - self.nmos_top, 0.31, "min"

        # PMOS band and its pSD island
        yield "Gat.d PMOS head to n+ bar", self.phead_bottom - self.nbar[1], 0.07, "min"
        yield "Cnt.e PMOS head to n+ bar", self.phead_bottom + head_contact - self.nbar[1], 0.14, "min"
        yield "Gat.d PMOS head", self.pmos_bottom - self.phead[1], 0.07, "min"
        yield "Cnt.e PMOS head to PMOS", self.pmos_bottom - self.phead[1] + head_contact, 0.14, "min"
        yield "pSD.d1 island to n+ bar", self.island_bottom - self.nbar[1], 0.03, "min"
        yield "pSD.i below PMOS", self.pmos_bottom - self.island_bottom, 0.30, "min"
        yield "pSD.i above PMOS", self.island_top - self.pmos_top, 0.30, "min"
        yield "pSD.d1 island to top bar", self.top_bar[0] - self.island_top, 0.03, "min"
        yield "Gat.d gate end to top bar", self.top_bar[0] - self.pmos_top - self.endcap, 0.07, "min"
        yield "PMOS band width", self.pmos_width, 1.50, "min"

        # Heads
        yield "Cnt.d head", self.head, self.contact + 2 * 0.07, "min"

        # Cell sides
        yield "pSD.c1 strip over half bar", self.strip_half, self.half_bar + 0.03, "min"
        yield "pSD.a strip", 2 * self.strip_half, 0.31, "min"
        yield "NW.e side", self.nwell_overhang, 0.24, "min"
        yield "pSD.d1 island to side bar", self.island_side - self.half_bar, 0.03, "min"
        yield "Act.b device to side bar", self.device_x_min - self.half_bar, 0.21, "min"
        yield "pSD.d device to strip", self.device_x_min - self.strip_half, 0.18, "min"
        yield "pSD.c device in island", self.device_x_min - self.island_side, 0.18, "min"
        yield "pSD.j gate to strip", self.gate_x_min - self.strip_half, 0.30, "min"
        yield "pSD.i gate in island", self.gate_x_min - self.island_side, 0.30, "min"
        yield "M1.b straps of neighbours", 2 * self.strap_x, 0.18, "min"
        yield "Cnt.c strap contact at a row end", self.strap_x, 0.07, "min"

    def check(self):
        """Raise TemplateError naming every rule that a value of the table breaks."""
        broken = []
        for name, value in ((f.name, getattr(self, f.name)) for f in fields(self)):
            if isinstance(value, float) and abs(value / GRID - round(value / GRID)) > 1e-6:
                broken.append(f"{name} = {value} is off the {GRID} um grid")
        for rule, measured, bound, sense in self.rules():
            measured, bound = round(measured, 4), round(bound, 4)
            if sense == "min" and measured < bound:
                broken.append(f"{rule}: {measured} um is under {bound} um")
            elif sense == "max" and measured > bound:
                broken.append(f"{rule}: {measured} um is over {bound} um")
            elif sense == "eq" and measured != bound:
                broken.append(f"{rule}: {measured} um is not {bound} um")
        if broken:
            raise TemplateError("row template breaks: " + "; ".join(broken))
        return self

    def with_values(self, **values):
        return replace(self, **values)


TEMPLATE = Template().check()
