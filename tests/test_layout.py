"""Cell layout geometry"""

import pytest

from ifguard.cells import GENERATORS
from ifguard.layout import Layout
from ifguard.template import GRID, TEMPLATE

CUT = TEMPLATE.contact
SPACE = TEMPLATE.contact_space
ACTIV_PAINT = ("ndiff", "pdiff", "ptap", "nsd", "ndc", "pdc", "ptapc", "nsc")
CNT_E = 0.14

# y_lo, y_hi, cuts expected (0: no room, must raise)
SPANS = [
    pytest.param(0.55, 2.01, 4, id="ifg_inv_2 NMOS drain"),
    pytest.param(4.11, 5.75, 5, id="ifg_inv_2 PMOS drain"),
    pytest.param(0.55, 1.94, 4, id="ifg_buf_4 inner NMOS source"),
    pytest.param(4.18, 5.75, 5, id="ifg_buf_4 inner PMOS source"),
    pytest.param(0.0, 0.84, 3, id="three cuts exactly"),
    pytest.param(0.0, 0.50, 2, id="two cuts exactly"),
    pytest.param(0.0, 0.495, 1, id="just short of two cuts"),
    pytest.param(0.0, 0.16, 1, id="one cut exactly"),
    pytest.param(0.0, 0.155, 0, id="short of one cut"),
    pytest.param(1.51, 2.01, 2, id="two cuts exactly below the NMOS top"),
    pytest.param(0.165, 1.005, 3, id="three cuts exactly off the origin"),
    pytest.param(0.405, 0.565, 1, id="one cut exactly off the origin"),
]


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def most_cuts(span):
    """Count the cuts of Cnt.a at Cnt.b pitch that fit in span, in whole grid steps."""
    steps, cut, pitch = round(span / GRID), round(CUT / GRID), round((CUT + SPACE) / GRID)
    return (steps - cut) // pitch + 1 if steps >= cut else 0


@pytest.mark.parametrize("y_lo, y_hi, count", SPANS)
def test_contacts_fill_span(y_lo, y_hi, count):
    layout = Layout("ifg_contacts", 2)
    assert most_cuts(y_hi - y_lo) == count

    # Expect a refusal where not even one cut fits
    if count == 0:
        with pytest.raises(ValueError, match="no room"):
            layout.contacts("ndc", 0.48, y_lo, y_hi)
        return

    cuts = layout.contacts("ndc", 0.48, y_lo, y_hi)
    assert len(cuts) == count

    # Check the cut size, the span and the gaps
    for cut in cuts:
        assert (cut.width, cut.height) == (CUT, CUT)
        assert y_lo - 1e-9 <= cut.y0 and cut.y1 <= y_hi + 1e-9
    gaps = [round(upper.y0 - lower.y1, 3) for lower, upper in zip(cuts, cuts[1:])]
    assert all(gap >= SPACE for gap in gaps), f"gaps under Cnt.b {SPACE} um: {gaps}"


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_shapes_on_grid(cell):
    layout = GENERATORS[cell](TEMPLATE)
    rects = [(kind, rect) for kind, rect in layout.paint]
    rects += [(f"port {port.name}", port.rect) for port in layout.ports]
    rects += [(f"pSD {name}", rect) for name, rect in layout.psd.items()]
    off = [(kind, rect) for kind, rect in rects if not all(on_grid(v) for v in (rect.x0, rect.y0, rect.x1, rect.y1))]
    off += [(f"text {text}", (x, y)) for text, x, y in layout.texts if not (on_grid(x) and on_grid(y))]
    assert off == [], f"{cell}: off the {GRID} um grid: {off}"


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_activ_inside_side_edges(cell):
    layout = GENERATORS[cell](TEMPLATE)
    outside = [(kind, rect) for kind, rect in layout.paint
               if kind in ACTIV_PAINT and (rect.x0 < 0 or rect.x1 > layout.width)]
    assert outside == [], f"{cell}: Activ paint past a side edge (0 to {layout.width} um): {outside}"


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_tap_texts(cell):
    layout = GENERATORS[cell](TEMPLATE)
    texts = [(text, x, y) for text, x, y in layout.texts]
    assert {text for text, _, _ in texts} >= {"sub!", "well"}, f"{cell}: texts {texts}"

    # Keep one of each on its rail
    assert ("sub!", layout.width / 2, 0.0) in texts, f"{cell}: no sub! on the VSS rail: {texts}"
    assert ("well", layout.width / 2, TEMPLATE.height) in texts, f"{cell}: no well on the VDD rail: {texts}"

    # Keep every sub! on a p+ bar and every well on an n+ bar, inside the cell
    bars = {"sub!": (TEMPLATE.bottom_bar, TEMPLATE.pbar), "well": (TEMPLATE.nbar, TEMPLATE.top_bar)}
    for text, x, y in texts:
        assert 0 < x < layout.width, f"{cell}: {text} at x {x} is outside the cell"
        assert any(low <= y <= high for low, high in bars[text]), f"{cell}: {text} at y {y} is on no bar of its ring"


def space(a, b):
    """Return the Euclidean space between two rectangles, 0 where they touch or overlap."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return round((dx * dx + dy * dy) ** 0.5, 4)


M2_PIN_WIDTH = 0.19 + 2 * 0.005


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_signal_pins_on_metal2_tracks(cell):
    layout = GENERATORS[cell](TEMPLATE)
    for port in (port for port in layout.ports if port.use == "signal"):
        centre = (port.rect.x0 + port.rect.x1) / 2
        track = (centre - TEMPLATE.m2_offset) / TEMPLATE.m2_pitch
        print(f"layout: {cell} pin {port.name} at x {centre:.3f} um, Metal2 track {track:.2f}", flush=True)
        assert abs(track - round(track)) < 1e-6, f"{cell}: pin {port.name} centred at x {centre} um, off the Metal2 tracks"
        # A Metal1 pin takes a Via1 from above (V1.a with V1.c), a Metal2 pin a Via2 from above (V2.a with V2.c)
        least = TEMPLATE.pin_width if port.layer == "m1" else M2_PIN_WIDTH
        assert port.rect.width >= least, f"{cell}: pin {port.name} on {port.layer} is {port.rect.width} um wide"


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_gates_straight_across_activ(cell):
    layout = GENERATORS[cell](TEMPLATE)
    devices = [rect for kind, rect in layout.paint if kind in ("ndiff", "pdiff")]
    activ = [rect for kind, rect in layout.paint if kind in ACTIV_PAINT + ("ndiff", "pdiff")]

    # Require L and both endcaps on every poly rectangle over a device
    for kind, rect in layout.paint:
        if kind != "poly":
            continue
        for device in (device for device in devices if space(rect, device) == 0):
            assert rect.width == TEMPLATE.gate_length, f"{cell}: gate {rect} is not {TEMPLATE.gate_length} um long"
            assert rect.y0 <= device.y0 - TEMPLATE.endcap + 1e-9 and rect.y1 >= device.y1 + TEMPLATE.endcap - 1e-9, \
                f"{cell}: gate {rect} does not cross {device} with its endcaps"

    # Keep every head contact Cnt.e clear of Activ
    heads = [rect for kind, rect in layout.paint if kind == "pc"]
    near = [(head, other) for head in heads for other in activ if space(head, other) < CNT_E]
    assert near == [], f"{cell}: head contacts under {CNT_E} um from Activ: {near}"
