"""LEF abstracts"""

import re

import pytest

from conftest import CASES
from ifguard.abstract import read_magic_lef, write_cell_lef, write_site_lef
from ifguard.magic import BuildError, layout_of


def pin_blocks(text):
    """Return {pin: its lines} and the pins in the order the LEF lists them."""
    blocks = {name: body for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S)}
    order = re.findall(r"^  PIN (\S+)$", text, re.M)
    return blocks, order


def test_missing_magic_lef(tmp_path):
    with pytest.raises(BuildError, match="ifg_inv_2: missing Magic LEF"):
        write_cell_lef(layout_of("ifg_inv_2"), tmp_path / "ifg_inv_2.lef", tmp_path / "out" / "ifg_inv_2.lef")
    assert not (tmp_path / "out").exists()


def test_garbled_rect(tmp_path):
    case = CASES / "ifg_inv_2_garbled_rect.lef"
    with pytest.raises(BuildError, match=r"ifg_inv_2: .*unreadable RECT") as caught:
        write_cell_lef(layout_of("ifg_inv_2"), case, tmp_path / "ifg_inv_2.lef")
    assert f"{case.name}:24:" in str(caught.value)
    assert not (tmp_path / "ifg_inv_2.lef").exists()


def test_short_rect(tmp_path):
    case = CASES / "ifg_inv_2_short_rect.lef"
    with pytest.raises(BuildError, match=r"ifg_inv_2: .*unreadable RECT"):
        write_cell_lef(layout_of("ifg_inv_2"), case, tmp_path / "ifg_inv_2.lef")


def test_missing_pin(tmp_path):
    case = CASES / "ifg_inv_2_no_pin_y.lef"
    with pytest.raises(BuildError, match="ifg_inv_2: Magic's LEF has no pin Y"):
        write_cell_lef(layout_of("ifg_inv_2"), case, tmp_path / "ifg_inv_2.lef")
    assert not (tmp_path / "ifg_inv_2.lef").exists()


def test_magic_lef_read(built):
    pins, _ = read_magic_lef(built["ifg_inv_2"]["magic_lef"], "ifg_inv_2")
    assert sorted(pins) == ["A", "VDD", "VSS", "Y"]
    assert all(len(rect) == 4 for pin in pins.values() for rects in pin["layers"].values() for rect in rects)


def test_cell_lef(built, tmp_path):
    out = write_cell_lef(built["ifg_inv_2"]["layout"], built["ifg_inv_2"]["magic_lef"], tmp_path / "ifg_inv_2.lef")
    text = out.read_text()
    print(f"abstract: ifg_inv_2 -> {out}", flush=True)

    # Check the macro header
    macro = re.search(r"^MACRO ifg_inv_2\n(.*?)^END ifg_inv_2$", text, re.M | re.S)
    assert macro, text
    header = macro.group(1).split("  PIN ")[0]
    for line in ("CLASS CORE ;", "SITE IfgSite ;", "SYMMETRY X Y ;", "SIZE 1.92 BY 6.3 ;"):
        assert f"\n  {line}\n" in f"\n{header}", f"no `{line}` in\n{header}"

    # Check the pins and their order
    blocks, order = pin_blocks(text)
    assert order == ["A", "Y", "VDD", "VSS"]
    for name in ("VDD", "VSS"):
        assert "    SHAPE ABUTMENT ;\n" in blocks[name], blocks[name]
    for name in ("A", "Y"):
        assert "SHAPE" not in blocks[name], blocks[name]

    # Keep only routing layers
    assert "GatPoly" not in text
    assert set(re.findall(r"LAYER (\S+) ;", text)) <= {"Metal1", "Metal2", "Via1"}


def test_site_lef(tmp_path):
    text = write_site_lef(tmp_path / "ifguard_site.lef").read_text()
    site = re.search(r"^SITE IfgSite\n(.*?)^END IfgSite$", text, re.M | re.S)
    assert site, text
    assert "  SIZE 0.48 BY 6.3 ;\n" in site.group(1)
    assert "  CLASS CORE ;\n" in site.group(1)


# The class a flow reads to place taps and fill apart from the netlist
CLASSES = [("ifg_inv_2", "CORE"), ("ifg_buf_4", "CORE"), ("ifg_tap", "CORE WELLTAP"), ("ifg_fill_1", "CORE SPACER"),
           ("ifg_fill_4", "CORE SPACER")]


@pytest.mark.parametrize("cell, lef_class", CLASSES)
def test_cell_class(built, tmp_path, cell, lef_class):
    out = write_cell_lef(layout_of(cell), built[cell]["magic_lef"], tmp_path / f"{cell}.lef")
    classes = re.findall(r"^  CLASS (.+) ;$", out.read_text(), re.M)
    print(f"abstract: {cell} CLASS {classes}", flush=True)
    assert classes == [lef_class]


def test_dff_pins_are_their_metal2_columns(built, tmp_path):
    layout = built["ifg_dice_dff_1"]["layout"]
    out = write_cell_lef(layout, built["ifg_dice_dff_1"]["magic_lef"], tmp_path / "ifg_dice_dff_1.lef")
    text = out.read_text()
    blocks, _ = pin_blocks(text)
    pins, _ = read_magic_lef(built["ifg_dice_dff_1"]["magic_lef"], "ifg_dice_dff_1")
    obs = text.split("\n  OBS\n")[1]
    for name in ("CLK", "D"):
        port = next(port for port in layout.ports if port.name == name)
        rects = [tuple(float(v) for v in rect) for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", blocks[name])]
        print(f"abstract: {name} pin {rects}, port {port.rect}", flush=True)
        assert re.findall(r"LAYER (\S+) ;", blocks[name]) == ["Metal2"]
        assert rects and all(r[0] < port.rect.x1 and port.rect.x0 < r[2] and r[1] < port.rect.y1
                             and port.rect.y0 < r[3] for r in rects)

        # Keep the rest of the net, which Magic lists under the pin, as obstruction
        metal1 = pins[name]["layers"]["Metal1"]
        assert metal1 and all(f"RECT {' '.join(f'{v:.3f}'.rstrip('0').rstrip('.') for v in rect)} ;" in obs
                              for rect in metal1)


def test_pin_with_no_shape_over_its_port(built, tmp_path):
    layout = layout_of("ifg_inv_2")
    port = next(port for port in layout.ports if port.name == "A")
    port.rect.x0, port.rect.x1 = port.rect.x0 + 5.0, port.rect.x1 + 5.0
    with pytest.raises(BuildError, match="ifg_inv_2: pin A: Magic's LEF has no Metal1 shape over the port"):
        write_cell_lef(layout, built["ifg_inv_2"]["magic_lef"], tmp_path / "ifg_inv_2.lef")
    assert not (tmp_path / "ifg_inv_2.lef").exists()
