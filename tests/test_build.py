"""Tcl writer, Magic run and GDS finish"""

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, cli_env
from ifguard.finish import BOUNDARY, PSD, TEXT, finish
from ifguard.magic import BuildError, layout_of, run_magic, tcl

UNKNOWN = "nokit_inv_1"
SUBSTRATE = (40, 0)
NWELL = (31, 0)


def run_stage(*args, cwd):
    """Run `python -m ifguard` in cwd, so that its build/ lands there."""
    print(f"stage: python -m ifguard {' '.join(args)} in {cwd}", flush=True)
    return subprocess.run([sys.executable, "-m", "ifguard", *args], cwd=cwd, env=cli_env(),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)


def test_unknown_cell_has_no_layout():
    with pytest.raises(BuildError, match=UNKNOWN):
        layout_of(UNKNOWN)


def test_generate_unknown_cell_fails(tmp_path):
    result = run_stage("generate", UNKNOWN, cwd=tmp_path)
    assert result.returncode != 0, result.stdout + result.stderr
    assert UNKNOWN in result.stderr
    assert not (tmp_path / "build" / "tcl" / f"{UNKNOWN}.tcl").exists()


# Lines that stop Magic, planted before the GDS write
STOPS = [
    pytest.param("quit -noprompt", id="quit"),
    pytest.param("nokit_command", id="unknown Tcl command"),
    pytest.param("error {nokit}", id="Tcl error"),
]


@pytest.mark.parametrize("line", STOPS)
def test_magic_stopped_early(tmp_path, line):
    script = tcl(layout_of("ifg_inv_2"))
    assert script.count("\ngds write ") == 1
    copy = tmp_path / "ifg_inv_2.tcl"
    copy.write_text(script.replace("\ngds write ", f"\n{line}\ngds write "))

    with pytest.raises(BuildError, match="ifg_inv_2") as caught:
        run_magic("ifg_inv_2", copy, tmp_path / "magic", timeout=60)
    print(f"magic: {caught.value}", flush=True)


def test_magic_refused_paint(tmp_path):
    script = tcl(layout_of("ifg_inv_2"))
    copy = tmp_path / "ifg_inv_2.tcl"
    copy.write_text(script.replace("\npaint nwell\n", "\npaint nokit\n", 1))

    # Expect the refusal to fail the run; otherwise the cell is left without its NWell
    try:
        gds = run_magic("ifg_inv_2", copy, tmp_path / "magic", timeout=60)
    except BuildError as error:
        assert "ifg_inv_2" in str(error)
        return
    raise AssertionError(f"run_magic returned {gds} although Magic did not paint the NWell")


def test_finish_missing_gds(tmp_path):
    with pytest.raises(BuildError, match="ifg_inv_2"):
        finish(layout_of("ifg_inv_2"), tmp_path / "magic" / "ifg_inv_2.gds", tmp_path / "gds" / "ifg_inv_2.gds")
    assert not (tmp_path / "gds" / "ifg_inv_2.gds").exists()


def test_draw_missing_tcl(tmp_path):
    result = run_stage("draw", "ifg_inv_2", cwd=tmp_path)
    assert result.returncode != 0, result.stdout + result.stderr
    assert "ifg_inv_2" in result.stderr and "Tcl" in result.stderr, result.stderr


def test_draw_writes_finished_gds(built):
    layout = built["ifg_inv_2"]["layout"]
    out = built["ifg_inv_2"]["gds"]
    assert out.is_file() and ROOT not in out.parents
    print(f"draw: ifg_inv_2 -> {out}", flush=True)

    # Read it back
    gds = db.Layout()
    gds.read(str(out))
    top = gds.cell("ifg_inv_2")
    assert top is not None, [cell.name for cell in gds.each_cell()]
    scale = 1 / gds.dbu

    # Boundary as the cell's footprint
    boundary = db.Region(top.shapes(gds.layer(*BOUNDARY)))
    assert not boundary.is_empty(), "no prBoundary on 189/4"
    assert boundary.bbox() == db.Box(0, 0, round(layout.width * scale), round(layout.template.height * scale))

    # Texts sub! on the Substrate marker and well on NWell, both on 63/0
    texts = {shape.text_string: shape.text.trans.disp for shape in top.shapes(gds.layer(*TEXT)).each() if shape.is_text()}
    assert {"sub!", "well"} <= set(texts), sorted(texts)
    for string, marker in (("sub!", SUBSTRATE), ("well", NWELL)):
        spot = db.Region(db.Box(texts[string], texts[string]).enlarged(1, 1))
        assert not (db.Region(top.shapes(gds.layer(*marker))) & spot).is_empty(), f"{string} at {texts[string]} is off {marker}"

    # pSD exactly the template's rectangles
    expected = db.Region()
    for rect in layout.psd.values():
        expected.insert(db.Box(round(rect.x0 * scale), round(rect.y0 * scale), round(rect.x1 * scale), round(rect.y1 * scale)))
    psd = db.Region(top.shapes(gds.layer(*PSD)))
    difference = psd ^ expected
    assert difference.is_empty(), f"pSD differs from the template's rectangles at {[str(box) for box in difference.each()]}"
