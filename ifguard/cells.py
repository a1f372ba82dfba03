"""ifguard cell generators"""

from .layout import Layout, frame, snap


def track_x(layout, index):
    t = layout.template
    return snap(t.m2_offset + index * t.m2_pitch)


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
    head_x0 = a_x - half - t.contact_in_poly
    if activ_x0 < t.device_x_min or gate_x0 < t.gate_x_min:
        raise ValueError("ifg_inv_2: devices too near the left edge")
    if layout.width - activ_x1 < t.device_x_min:
        raise ValueError("ifg_inv_2: devices too near the right edge")

    # NMOS, one finger of the whole band
    layout.add("ndiff", activ_x0, t.nmos_bottom, activ_x1, t.nmos_top)
    layout.add("poly", gate_x0, t.nmos_bottom - t.endcap, gate_x1, t.nhead[1])
    layout.add("poly", head_x0, t.nhead[0], gate_x1, t.nhead[1])
    n_head = layout.add("pc", a_x - half, t.nhead[0] + t.contact_in_poly, a_x + half, t.nhead[0] + t.contact_in_poly + t.contact)

    # PMOS, one finger of the whole band
    layout.add("pdiff", activ_x0, t.pmos_bottom, activ_x1, t.pmos_top)
    layout.add("poly", gate_x0, t.phead[0], gate_x1, t.pmos_top + t.endcap)
    layout.add("poly", head_x0, t.phead[0], gate_x1, t.phead[1])
    p_head = layout.add("pc", a_x - half, t.phead[0] + t.contact_in_poly, a_x + half, t.phead[0] + t.contact_in_poly + t.contact)

    # Input column between the heads
    a_pin = layout.add("m1", a_x - t.pin_width / 2, n_head.y0 - t.m1_endcap, a_x + t.pin_width / 2, p_head.y1 + t.m1_endcap)
    layout.port("A", "m1", a_pin, "input")

    # Drain contacts and the output column
    n_lo, n_hi = t.nmos_bottom + t.contact_in_activ, t.nmos_top - t.contact_in_activ
    p_lo, p_hi = t.pmos_bottom + t.contact_in_activ, t.pmos_top - t.contact_in_activ
    n_drain = layout.contacts("ndc", y_x, n_lo, n_hi)
    p_drain = layout.contacts("pdc", y_x, p_lo, p_hi)
    y_pin = layout.add("m1", y_x - t.pin_width / 2, n_drain[0].y0 - t.m1_endcap, y_x + t.pin_width / 2, p_drain[-1].y1 + t.m1_endcap)
    layout.port("Y", "m1", y_pin, "output")

    # Source contacts, kept M1.b clear of the input column, tied to the rails
    n_source = layout.contacts("ndc", source_x, n_lo, a_pin.y0 - t.m1_space - t.m1_endcap)
    p_source = layout.contacts("pdc", source_x, a_pin.y1 + t.m1_space + t.m1_endcap, p_hi)
    layout.add("m1", source_x - half, 0, source_x + half, n_source[-1].y1 + t.m1_endcap)
    layout.add("m1", source_x - half, p_source[0].y0 - t.m1_endcap, source_x + half, t.height)
    return layout


def ifg_tap(template):
    return frame(Layout("ifg_tap", 2, template, lef_class="CORE WELLTAP"))


def ifg_fill_1(template):
    # Leave the side bars to the neighbours, since two halves in one site would leave a notch under Act.b
    return frame(Layout("ifg_fill_1", 1, template, lef_class="CORE SPACER"), sides=False)


GENERATORS = {
    "ifg_inv_2": ifg_inv_2,
    "ifg_tap": ifg_tap,
    "ifg_fill_1": ifg_fill_1,
}
