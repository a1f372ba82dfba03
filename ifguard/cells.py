"""ifguard cell generators"""

from functools import partial

from .dice import dice_cell
from .dicecells import CELLS as DICE_CELLS
from .layout import Layout, Rect, frame, gate, head, snap, strap
from .tiecells import TIES


def track_x(layout, index):
    t = layout.template
    return snap(t.m2_offset + index * t.m2_pitch)


def input_column(layout, name, x, n_head, p_head):
    """Draw an input pin column on Metal1 from the NMOS head contact to the PMOS one."""
    t = layout.template
    pin = layout.add("m1", x - t.pin_width / 2, n_head.y0 - t.m1_endcap, x + t.pin_width / 2, p_head.y1 + t.m1_endcap)
    layout.port(name, "m1", pin, "input")
    return pin


def output_column(layout, name, x):
    """Draw drain contacts down both bands at x and join them in an output pin column."""
    t = layout.template
    n_drain = layout.contacts("ndc", x, t.nmos_bottom + t.contact_in_activ, t.nmos_top - t.contact_in_activ)
    p_drain = layout.contacts("pdc", x, t.pmos_bottom + t.contact_in_activ, t.pmos_top - t.contact_in_activ)
    pin = layout.add("m1", x - t.pin_width / 2, n_drain[0].y0 - t.m1_endcap, x + t.pin_width / 2, p_drain[-1].y1 + t.m1_endcap)
    layout.port(name, "m1", pin, "output")
    return pin


def ifg_inv_2(template):
    layout = frame(Layout("ifg_inv_2", 4, template))
    t = layout.template
    half = t.contact / 2

    # Place the drain on Metal2 track 2 and the gate contact on track 1
    y_x = track_x(layout, 2)
    a_x = track_x(layout, 1)
    gate_x1 = y_x - half - t.contact_to_gate
    gate_x0 = gate_x1 - t.gate_length
    source_x = gate_x0 - t.contact_to_gate - half
    activ_x0 = source_x - half - t.contact_in_activ
    activ_x1 = y_x + half + t.contact_in_activ
    if activ_x0 < t.device_x_min or gate_x0 < t.gate_x_min:
        raise ValueError("ifg_inv_2: devices too near the left edge")
    if layout.width - activ_x1 < t.device_x_min:
        raise ValueError("ifg_inv_2: devices too near the right edge")

    # NMOS, one finger of the whole band
    layout.add("ndiff", activ_x0, t.nmos_bottom, activ_x1, t.nmos_top)
    gate(layout, "n", gate_x0)
    n_head = head(layout, "n", a_x, gate_x0, gate_x1)

    # PMOS, one finger of the whole band
    layout.add("pdiff", activ_x0, t.pmos_bottom, activ_x1, t.pmos_top)
    gate(layout, "p", gate_x0)
    p_head = head(layout, "p", a_x, gate_x0, gate_x1)

    # Input column between the heads, output column on the drain
    a_pin = input_column(layout, "A", a_x, n_head, p_head)
    output_column(layout, "Y", y_x)
    n_lo, p_hi = t.nmos_bottom + t.contact_in_activ, t.pmos_top - t.contact_in_activ

    # Source contacts, kept M1.b clear of the input column, tied to the rails
    n_source = layout.contacts("ndc", source_x, n_lo, a_pin.y0 - t.m1_space - t.m1_endcap)
    p_source = layout.contacts("pdc", source_x, a_pin.y1 + t.m1_space + t.m1_endcap, p_hi)
    layout.add("m1", source_x - half, 0, source_x + half, n_source[-1].y1 + t.m1_endcap)
    layout.add("m1", source_x - half, p_source[0].y0 - t.m1_endcap, source_x + half, t.height)
    return layout


def ifg_buf_4(template):
    layout = frame(Layout("ifg_buf_4", 7, template))
    t = layout.template
    half = t.contact / 2
    pitch = t.contact + 2 * t.contact_to_gate + t.gate_length

    # Place the input column on Metal2 track 1 and the output drain on track 4
    a_x = track_x(layout, 1)
    x_x = track_x(layout, 4)

    # Place the diffusions net1, rail, X and rail with one gate between each pair
    net1_x = snap(a_x + t.pin_width / 2 + t.m1_space + half)
    rail_x = snap(x_x - pitch)
    outer_x = snap(x_x + pitch)
    gates = [snap(x + half + t.contact_to_gate) for x in (net1_x, rail_x, x_x)]
    activ_x0 = net1_x - half - t.contact_in_activ
    activ_x1 = outer_x + half + t.contact_in_activ
    if rail_x - net1_x < pitch:
        raise ValueError("ifg_buf_4: no room for the input gate between net1 and the rail")
    if activ_x0 < t.device_x_min or gates[0] < t.gate_x_min:
        raise ValueError("ifg_buf_4: devices too near the left edge")
    if layout.width - activ_x1 < t.device_x_min or layout.width - gates[-1] - t.gate_length < t.gate_x_min:
        raise ValueError("ifg_buf_4: devices too near the right edge")

    # Centre the output gates' head contact between the input head (Gat.b) and the output column (M1.b)
    head_lo = gates[0] + t.gate_length + t.poly_space + t.contact_in_poly + half
    head_hi = x_x - t.pin_width / 2 - t.m1_space - half
    if head_lo > head_hi:
        raise ValueError("ifg_buf_4: no room for the output gates' head contact")
    g_x = snap((head_lo + head_hi) / 2)

    # NMOS, the input finger and two output fingers on one strip
    layout.add("ndiff", activ_x0, t.nmos_bottom, activ_x1, t.nmos_top)
    for x0 in gates:
        gate(layout, "n", x0)
    n_a = head(layout, "n", a_x, gates[0], gates[0] + t.gate_length)
    n_g = head(layout, "n", g_x, gates[1], gates[2] + t.gate_length)

    # PMOS, the same fingers
    layout.add("pdiff", activ_x0, t.pmos_bottom, activ_x1, t.pmos_top)
    for x0 in gates:
        gate(layout, "p", x0)
    p_a = head(layout, "p", a_x, gates[0], gates[0] + t.gate_length)
    p_g = head(layout, "p", g_x, gates[1], gates[2] + t.gate_length)

    # Input column between the heads, output column on the output drain
    input_column(layout, "A", a_x, n_a, p_a)
    output_column(layout, "X", x_x)
    n_lo, n_hi = t.nmos_bottom + t.contact_in_activ, t.nmos_top - t.contact_in_activ
    p_lo, p_hi = t.pmos_bottom + t.contact_in_activ, t.pmos_top - t.contact_in_activ

    # Join the net1 drains and run net1 through both head rows to the output gates
    n_net1 = layout.contacts("ndc", net1_x, n_lo, n_hi)
    p_net1 = layout.contacts("pdc", net1_x, p_lo, p_hi)
    layout.add("m1", net1_x - half, n_net1[0].y0 - t.m1_endcap, net1_x + half, p_net1[-1].y1 + t.m1_endcap)
    n_strap = layout.add("m1", net1_x - half, n_g.y0 - t.m1_endcap, g_x + half, n_g.y1 + t.m1_endcap)
    p_strap = layout.add("m1", net1_x - half, p_g.y0 - t.m1_endcap, g_x + half, p_g.y1 + t.m1_endcap)

    # Tie the sources to the rails, the inner ones kept M1.b clear of the net1 straps
    n_inner = layout.contacts("ndc", rail_x, n_lo, n_strap.y0 - t.m1_space - t.m1_endcap)
    p_inner = layout.contacts("pdc", rail_x, p_strap.y1 + t.m1_space + t.m1_endcap, p_hi)
    n_outer = layout.contacts("ndc", outer_x, n_lo, n_hi)
    p_outer = layout.contacts("pdc", outer_x, p_lo, p_hi)
    for x, n_source, p_source in ((rail_x, n_inner, p_inner), (outer_x, n_outer, p_outer)):
        layout.add("m1", x - half, 0, x + half, n_source[-1].y1 + t.m1_endcap)
        layout.add("m1", x - half, p_source[0].y0 - t.m1_endcap, x + half, t.height)
    return layout


def ifg_tap(template):
    return frame(Layout("ifg_tap", 2, template, lef_class="CORE WELLTAP"))


def ifg_fill_1(template):
    # Leave the side bars to the neighbours, since two halves in one site would leave a notch under Act.b
    return frame(Layout("ifg_fill_1", 1, template, lef_class="CORE SPACER"), sides=False)


def fill_plate(template, width):
    """Return the p+ plate of ifg_fill_4 as (x0, y0, x1, y1): the bottom and middle p+ bars widened into the open
    NMOS band between them, one Metal2 pitch in from the device edge on either side."""
    t = template
    x0 = snap(t.device_x_min + t.site_width / 4)
    return x0, t.bottom_bar[1], snap(width - x0), t.pbar[0]


def ifg_fill_4(template):
    layout = frame(Layout("ifg_fill_4", 4, template, lef_class="CORE SPACER"))
    t = layout.template

    # Fill the open NMOS band with a p+ plate that joins the two p+ bars, for the Activ that fill alone lacks
    x0, y0, x1, y1 = fill_plate(t, layout.width)
    layout.add("ptap", x0, y0, x1, y1)
    layout.plate = (x0, x1)

    # Strap the rails on the two inner site centres too, so that a block of fill keeps ifg_fill_1's Metal1 density
    for site in (1, 2):
        strap(layout, snap((site + 0.5) * t.site_width - t.contact / 2))

    # Cover the whole p+ band with pSD, and leave the n+ band without the PFET island that it has no use for
    strip = t.strip_half
    for name in ("bottom bar", "middle bar", "left strip", "right strip", "PFET island"):
        layout.psd.pop(name)
    layout.psd["p band"] = Rect(-strip, t.bottom_bar[0] - t.psd_over_ptap, layout.width + strip,
                                t.pbar[1] + t.psd_over_ptap)
    return layout


def tie_device(layout, band, x_drain, x_source, x_gate, width):
    """Paint one device at the band's outer edge and its gate; return its Activ's (y0, y1). The Activ runs from the
    drain contact's far side past the source column's middle, and at least Act.c past the gate, so that two devices
    sharing the source column join in one piece with a step where their widths differ."""
    t = layout.template
    reach = t.contact / 2 + t.contact_in_activ
    y0, y1 = (t.nmos_bottom, t.nmos_bottom + width) if band == "n" else (t.pmos_top - width, t.pmos_top)
    if x_drain < x_source:
        x0, x1 = x_drain - reach, max(x_source, x_gate + t.gate_length + t.source_extension)
    else:
        x0, x1 = min(x_source, x_gate - t.source_extension), x_drain + reach
    layout.add("ndiff" if band == "n" else "pdiff", x0, y0, x1, y1)
    gate(layout, band, x_gate)
    return y0, y1


def tie(template, name):
    """Draw a tie: a chain of four devices on five sites, each band's two devices sharing their rail source.

    Columns from the left: x_a holds the first node (the diode's drain and the heads of both first gates) and the
    other band's first drain; x_s the rail sources; x_b the diode band's second drain, the second node's head and
    the output; x_c the third node's way to the other band's second head.
    """
    spec = TIES[name]
    layout = frame(Layout(name, 5, template))
    t = layout.template
    half = t.contact / 2
    endcap = t.m1_endcap
    diode = spec["diode"]
    other = "p" if diode == "n" else "n"
    widths = spec["widths"]

    # Place the columns one contacted gate pitch apart, and x_c one Metal1 space past the pads on x_b
    x_a = snap(t.device_x_min + t.contact_in_activ + half)
    g0 = snap(x_a + half + t.contact_to_gate)
    x_s = snap(g0 + t.gate_length + t.contact_to_gate + half)
    g1 = snap(x_s + half + t.contact_to_gate)
    x_b = snap(g1 + t.gate_length + t.contact_to_gate + half)
    x_c = snap(x_b + t.contact + t.m1_space)
    if x_c + half + t.m1_space > layout.width - t.strap_x - t.contact:
        raise ValueError(f"{name}: the third node's column does not clear the right strap")

    # Draw each band's two devices around their shared rail source
    drains = {}
    for band, kind in (("n", "ndc"), ("p", "pdc")):
        spans = [tie_device(layout, band, x_a, x_s, g0, widths[f"M{band.upper()}0"]),
                 tie_device(layout, band, x_b, x_s, g1, widths[f"M{band.upper()}1"])]
        drains[band] = [layout.contacts(kind, x, y0 + t.contact_in_activ, y1 - t.contact_in_activ)
                        for x, (y0, y1) in zip((x_a, x_b), spans)]

        # Contact the source over the narrower device, which both devices' Activ covers
        y0, y1 = min(spans, key=lambda span: span[1] - span[0])
        source = layout.contacts(kind, x_s, y0 + t.contact_in_activ, y1 - t.contact_in_activ)
        if band == "n":
            layout.add("m1", x_s - half, 0, x_s + half, source[-1].y1 + endcap)
        else:
            layout.add("m1", x_s - half, source[0].y0 - endcap, x_s + half, t.height)

    cut_rects = [rect for kind, rect in layout.paint if kind in ("ndc", "pdc")]

    # Head the first gates on x_a in both bands, the diode band's second gate on x_b and the other band's on x_c
    heads = {diode: (head(layout, diode, x_a, g0, g0 + t.gate_length),
                     head(layout, diode, x_b, g1, g1 + t.gate_length)),
             other: (head(layout, other, x_a, g0, g0 + t.gate_length),
                     head(layout, other, x_c, g1, g1 + t.gate_length))}
    cut_rects += [rect for pair in heads.values() for rect in pair]

    def wire(x0, x1, a, b):
        """Paint Metal1 from x0 to x1 over two shapes and the span between them, with the endcap past a contact."""
        y0, y1 = min(a, b, key=lambda rect: rect.y0), max(a, b, key=lambda rect: rect.y1)
        return layout.add("m1", x0 - half, y0.y0 - (endcap if y0 in cut_rects else 0), x1 + half,
                          y1.y1 + (endcap if y1 in cut_rects else 0))

    def inner(cuts, band):
        """Return the contact of a column nearest the middle of the cell."""
        return cuts[-1] if band == "n" else cuts[0]

    def outer(cuts, band):
        return cuts[0] if band == "n" else cuts[-1]

    # Run the first node from the diode's drain along x_a through both first heads
    wire(x_a, x_a, outer(drains[diode][0], diode), heads[other][0])

    # Run the second node from the other band's first drain to a jog one Metal1 space past that band's heads,
    # across to x_b, and along x_b to the diode band's second head
    pad = heads[other][0]
    step = endcap + t.m1_space
    if other == "p":
        jog = layout.add("m1", x_a - half, pad.y1 + step, x_b + half, pad.y1 + step + t.contact)
    else:
        jog = layout.add("m1", x_a - half, pad.y0 - step - t.contact, x_b + half, pad.y0 - step)
    wire(x_a, x_a, outer(drains[other][0], other), jog)
    wire(x_b, x_b, heads[diode][1], jog)

    # Run the third node from the diode band's second drain across to x_c and along it to the other band's
    # second head
    cuts = drains[diode][1]
    wire(x_b, x_b, cuts[0], cuts[-1])
    wire(x_b, x_c, inner(cuts, diode), inner(cuts, diode))
    wire(x_c, x_c, inner(cuts, diode), heads[other][1])

    # Join the other band's second drain to an output pin on the nearest Metal2 track
    cuts = drains[other][1]
    wire(x_b, x_b, cuts[0], cuts[-1])
    x_pin = track_x(layout, round((x_b - t.m2_offset) / t.m2_pitch))
    pin = layout.add("m1", x_pin - t.pin_width / 2, cuts[0].y0 - endcap, x_pin + t.pin_width / 2, cuts[-1].y1 + endcap)
    layout.port(spec["output"], "m1", pin, "output")
    return layout


def ifg_tiehi(template):
    return tie(template, "ifg_tiehi")


def ifg_tielo(template):
    return tie(template, "ifg_tielo")


GENERATORS = {
    "ifg_inv_2": ifg_inv_2,
    "ifg_buf_4": ifg_buf_4,
    "ifg_tap": ifg_tap,
    "ifg_fill_1": ifg_fill_1,
    "ifg_fill_4": ifg_fill_4,
    "ifg_tiehi": ifg_tiehi,
    "ifg_tielo": ifg_tielo,
}

# Each DICE cell is drawn from its description by the one generator of the family
GENERATORS.update({name: partial(dice_cell, cell=cell) for name, cell in DICE_CELLS.items()})

# Cells whose wiring is planned by the CP-SAT model and committed beside their generator
PLANNED = tuple(DICE_CELLS)
