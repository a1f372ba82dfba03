"""Row template rule checks"""

import pytest

from ifguard.template import TEMPLATE, Template, TemplateError

# Field, value at the bound, value one grid step past it, rule that the step breaks
CASES = [
    # Row and tracks
    ("height", 6.30, 6.295, "row is 15 Metal1 tracks"),
    ("m1_pitch", 0.42, 0.415, "row is 15 Metal1 tracks"),
    ("m1_pitch", 0.42, 0.425, "row is 15 Metal1 tracks"),
    ("tracks", 15, 16, "row is 15 Metal1 tracks"),
    ("m2_pitch", 0.48, 0.475, "site is one Metal2 pitch"),
    ("m2_pitch", 0.48, 0.485, "site is one Metal2 pitch"),
    ("site_width", 0.48, 0.485, "site is one Metal2 pitch"),
    ("m2_offset", 0.24, 0.235, "Metal2 tracks on site centres"),
    ("m2_offset", 0.24, 0.245, "Metal2 tracks on site centres"),
    ("site_width", 0.48, 0.475, "Metal2 tracks on site centres"),

    # Layer minimums
    ("contact", 0.16, 0.155, "Cnt.a"),
    ("contact", 0.16, 0.165, "Cnt.a"),
    ("contact_space", 0.18, 0.175, "Cnt.b"),
    ("contact_in_activ", 0.07, 0.065, "Cnt.c"),
    ("contact_in_poly", 0.07, 0.065, "Cnt.d"),
    ("contact_to_gate", 0.11, 0.105, "Cnt.f"),
    ("gate_length", 0.13, 0.125, "Gat.a1"),
    ("poly_space", 0.18, 0.175, "Gat.b"),
    ("endcap", 0.18, 0.175, "Gat.c"),
    ("poly_to_activ", 0.07, 0.065, "Gat.d"),
    ("activ_space", 0.21, 0.205, "Act.b"),
    ("source_extension", 0.23, 0.225, "Act.c"),
    ("m1_width", 0.16, 0.155, "M1.a"),
    ("m1_space", 0.18, 0.175, "M1.b"),
    ("m1_endcap", 0.05, 0.045, "M1.c1"),
    ("pin_width", 0.21, 0.205, "V1.a with V1.c"),

    # Rails
    ("rail_width", 0.16, 0.155, "M1.a rail"),
    ("rail_width", 0.26, 0.255, "M1.c1 rail over bar contacts"),

    # Ring bars
    ("bar", 0.30, 0.295, "Cnt.c bar"),
    ("bar", 0.30, 0.305, "NW.f"),
    ("half_bar", 0.15, 0.145, "Act.a half bar"),
    ("half_bar", 0.15, 0.155, "Act.b device to side bar"),
    ("psd_over_ptap", 0.03, 0.025, "pSD.c1"),
    ("psd_over_ptap", 0.03, 0.035, "pSD.j below NMOS"),

    # NMOS band
    ("nmos_bottom", 0.48, 0.475, "pSD.j below NMOS"),
    ("nmos_bottom", 0.58, 0.585, "NMOS band width"),
    ("endcap", 0.26, 0.265, "Gat.d gate end to bottom bar"),
    ("nmos_top", 2.08, 2.085, "Gat.d NMOS head"),
    ("nmos_top", 2.08, 2.085, "Cnt.e NMOS head to NMOS"),
    ("nmos_top", 1.98, 1.975, "NMOS band width"),
    ("nhead_bottom", 2.15, 2.145, "Gat.d NMOS head"),
    ("nhead_bottom", 2.15, 2.145, "Cnt.e NMOS head to NMOS"),
    ("nhead_bottom", 2.15, 2.155, "Gat.d NMOS head to p+ bar"),
    ("nhead_bottom", 2.15, 2.155, "Cnt.e NMOS head to p+ bar"),
    ("pbar_bottom", 2.52, 2.515, "Gat.d NMOS head to p+ bar"),
    ("pbar_bottom", 2.52, 2.515, "Cnt.e NMOS head to p+ bar"),
    ("pbar_bottom", 2.52, 2.525, "NW.f"),
    ("pbar_bottom", 2.41, 2.405, "pSD.j above NMOS"),

    # Well edge
    ("nwell_edge", 3.06, 3.055, "NW.f"),
    ("nwell_edge", 3.06, 3.065, "NW.e middle"),
    ("nbar_bottom", 3.30, 3.295, "NW.e middle"),
    ("nbar_bottom", 3.30, 3.305, "Gat.d PMOS head to n+ bar"),
    ("nbar_bottom", 3.30, 3.305, "pSD.d1 island to n+ bar"),
    ("nwell_top", 6.69, 6.685, "NW.e top"),
    ("height", 6.30, 6.305, "NW.e top"),
    ("nwell_edge", 3.73, 3.735, "NW.c"),
    ("nwell_edge", 2.39, 2.385, "NW.d"),

    # PMOS band and its pSD island
    ("phead_bottom", 3.67, 3.665, "Gat.d PMOS head to n+ bar"),
    ("phead_bottom", 3.67, 3.665, "Cnt.e PMOS head to n+ bar"),
    ("phead_bottom", 3.67, 3.675, "Gat.d PMOS head"),
    ("phead_bottom", 3.67, 3.675, "Cnt.e PMOS head to PMOS"),
    ("pmos_bottom", 4.04, 4.035, "Gat.d PMOS head"),
    ("pmos_bottom", 4.04, 4.035, "Cnt.e PMOS head to PMOS"),
    ("pmos_bottom", 4.32, 4.325, "PMOS band width"),
    ("island_bottom", 3.63, 3.625, "pSD.d1 island to n+ bar"),
    ("island_bottom", 3.74, 3.745, "pSD.i below PMOS"),
    ("pmos_top", 5.82, 5.825, "pSD.i above PMOS"),
    ("pmos_top", 5.54, 5.535, "PMOS band width"),
    ("island_top", 6.12, 6.115, "pSD.i above PMOS"),
    ("island_top", 6.12, 6.125, "pSD.d1 island to top bar"),
    ("endcap", 0.26, 0.265, "Gat.d gate end to top bar"),

    # Heads
    ("head", 0.30, 0.295, "Cnt.d head"),
    ("head", 0.30, 0.305, "Gat.d PMOS head"),

    # Cell sides
    ("strip_half", 0.18, 0.175, "pSD.c1 strip over half bar"),
    ("strip_half", 0.18, 0.185, "pSD.d device to strip"),
    ("strip_half", 0.18, 0.185, "pSD.j gate to strip"),
    ("strip_half", 0.155, 0.15, "pSD.a strip"),
    ("nwell_overhang", 0.24, 0.235, "NW.e side"),
    ("island_side", 0.18, 0.175, "pSD.d1 island to side bar"),
    ("island_side", 0.18, 0.185, "pSD.c device in island"),
    ("island_side", 0.18, 0.185, "pSD.i gate in island"),
    ("device_x_min", 0.36, 0.355, "Act.b device to side bar"),
    ("device_x_min", 0.36, 0.355, "pSD.d device to strip"),
    ("device_x_min", 0.36, 0.355, "pSD.c device in island"),
    ("gate_x_min", 0.48, 0.475, "pSD.j gate to strip"),
    ("gate_x_min", 0.48, 0.475, "pSD.i gate in island"),
    ("strap_x", 0.09, 0.085, "M1.b straps of neighbours"),
    ("strap_x", 0.07, 0.065, "Cnt.c strap contact at a row end"),
]

# Rules that sit inside a tighter one: at their own bound the table still breaks the tighter rule.
HELD = {
    ("rail_width", 0.16): ["M1.c1 rail over bar contacts"],
    ("pbar_bottom", 2.41): ["Gat.d NMOS head to p+ bar", "Cnt.e NMOS head to p+ bar"],
    ("nwell_edge", 3.73): ["NW.e middle"],
    ("nwell_edge", 2.39): ["NW.f"],
    ("strip_half", 0.155): ["pSD.c1 strip over half bar"],
    ("strap_x", 0.07): ["M1.b straps of neighbours"],
}


def broken_rules(template):
    """Return the rules that check() names, in its order; empty when the table passes."""
    try:
        template.check()
    except TemplateError as error:
        text = str(error)
        assert text.startswith("row template breaks: "), text
        return [entry.split(":")[0] for entry in text[len("row template breaks: "):].split("; ")]
    return []


def case_id(case):
    field, _, past, rule = case
    return f"{field}={past}-{rule}"


def test_default_template_passes():
    assert TEMPLATE.check() is TEMPLATE
    assert broken_rules(Template()) == []


def test_table_covers_every_rule():
    yielded = {rule for rule, *_ in TEMPLATE.rules()}
    covered = {rule for *_, rule in CASES}
    assert yielded - covered == set(), "rules with no case"
    assert covered - yielded == set(), "cases of rules that rules() does not yield"


@pytest.mark.parametrize("field, bound, past, rule", CASES, ids=[case_id(case) for case in CASES])
def test_step_past_bound_fails(field, bound, past, rule):
    template = TEMPLATE.with_values(**{field: past})
    with pytest.raises(TemplateError) as caught:
        template.check()
    assert rule in broken_rules(template), f"{field} = {past} should break {rule}: {caught.value}"


@pytest.mark.parametrize("field, bound, past, rule", CASES, ids=[case_id(case) for case in CASES])
def test_value_at_bound_passes(field, bound, past, rule):
    template = TEMPLATE.with_values(**{field: bound})

    # Confirm that the value sits on the rule's bound
    measured, limit = next((round(m, 4), round(b, 4)) for r, m, b, _ in template.rules() if r == rule)
    assert measured == limit, f"{field} = {bound} leaves {rule} at {measured} um, not its bound {limit} um"

    # Require a pass, or only the tighter rule that holds this one
    assert broken_rules(template) == HELD.get((field, bound), [])


def test_off_grid_value_fails():
    template = TEMPLATE.with_values(nmos_bottom=0.4825)
    with pytest.raises(TemplateError, match=r"nmos_bottom = 0\.4825 is off the 0\.005 um grid"):
        template.check()


def test_plated_ring_area_and_perimeter_from_its_holes():
    # The p+ ring of ifg_fill_4: 1.92 by 2.97 um, less two holes of 0.33 by 2.37 um beside a plate 0.96 um wide
    area, perimeter = TEMPLATE.ring("p", 1.92, True, (0.48, 1.44))
    assert area == pytest.approx(1.92 * 2.97 - 2 * 0.33 * 2.37)
    assert perimeter == pytest.approx(2 * (1.92 + 2.97) + 2 * 2 * (0.33 + 2.37))


@pytest.mark.parametrize("plate, sides, message", [((0.10, 1.44), True, "leaves no hole"),
                                                   ((0.48, 1.80), True, "leaves no hole"),
                                                   ((0.48, 1.44), False, "needs a closed ring")])
def test_plate_that_leaves_no_hole_fails(plate, sides, message):
    with pytest.raises(TemplateError, match=message):
        TEMPLATE.ring("p", 1.92, sides, plate)
