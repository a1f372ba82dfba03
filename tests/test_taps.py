"""Tap check on the kit's LVS"""

import shutil
import time
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from ifguard.cells import GENERATORS
from ifguard.taps import MATCH, MISMATCH, TapCheckError, check_cell, judge, ring_problems, run_lvs

ACTIV, PSD, SUBSTRATE, TEXT = (1, 0), (14, 0), (40, 0), (63, 0)

# Keep the module on one xdist worker, so that the LVS runs of its module fixture are made once
pytestmark = pytest.mark.xdist_group("taps")


def schematic(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


def edit_gds(source, target, change):
    """Copy a built GDS with one change made to its top cell."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def second_ptap(layout, top):
    # Add an uncontacted p+ island inside the p ring, its Substrate marker joined to the ring's
    top.shapes(layout.layer(*ACTIV)).insert(db.Box(400, 1000, 560, 1300))
    top.shapes(layout.layer(*PSD)).insert(db.Box(370, 970, 590, 1330))
    top.shapes(layout.layer(*SUBSTRATE)).insert(db.Box(400, 100, 560, 1300))


def no_sub_text(layout, top):
    texts = top.shapes(layout.layer(*TEXT))
    for shape in [shape for shape in texts.each() if shape.is_text() and shape.text_string == "sub!"]:
        texts.erase(shape)


def renamed_top(layout, top):
    top.name = "nokit_cell"


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """Run the kit's LVS once on every case, in parallel, each in its own folder."""
    folder = tmp_path_factory.mktemp("taps")
    tap_gds = built["ifg_tap"]["gds"]
    jobs = {cell: (cell, built[cell]["gds"], schematic(cell)) for cell in sorted(GENERATORS)}
    jobs["subckt rings"] = ("ifg_inv_2", built["ifg_inv_2"]["gds"], CASES / "ifg_inv_2_subckt_rings.cdl")
    jobs["two ptap1"] = ("ifg_tap", edit_gds(tap_gds, folder / "two_ptap1.gds", second_ptap), schematic("ifg_tap"))
    jobs["no ptap1"] = ("ifg_tap", edit_gds(tap_gds, folder / "no_ptap1.gds", no_sub_text), schematic("ifg_tap"))
    jobs["no top cell"] = ("ifg_tap", edit_gds(tap_gds, folder / "no_top.gds", renamed_top), schematic("ifg_tap"))

    def one(name):
        cell, gds, cdl = jobs[name]
        run_dir = folder / name.replace(" ", "_")
        started = time.time()
        try:
            outcome = check_cell(cell, gds, cdl, run_dir)
        except TapCheckError as error:
            outcome = error
        print(f"taps: {name}: {outcome} ({time.time() - started:.1f} s)", flush=True)
        return name, (outcome, run_dir)

    with ThreadPoolExecutor(max_workers=4) as pool:
        return dict(pool.map(one, jobs))


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_matched(runs, cell):
    result, _ = runs[cell]
    assert not isinstance(result, Exception), result
    assert result.matched and result.problems == {}, result


def test_mismatched(runs):
    result, _ = runs["subckt rings"]
    assert not isinstance(result, Exception), result
    assert not result.matched
    # The layout still gives its two taps; only the comparison fails
    assert result.problems == {}, result


def test_two_ptap1(runs):
    result, _ = runs["two ptap1"]
    assert not isinstance(result, Exception), result
    assert not result.matched
    assert list(result.problems) == ["ptap1"] and "2 ptap1" in result.problems["ptap1"], result


def test_no_ptap1(runs):
    result, _ = runs["no ptap1"]
    assert not isinstance(result, Exception), result
    assert not result.matched
    assert list(result.problems) == ["ptap1"] and "0 ptap1" in result.problems["ptap1"], result


def test_cell_not_extracted(runs):
    outcome, _ = runs["no top cell"]
    assert isinstance(outcome, TapCheckError), outcome
    assert "ifg_tap" in str(outcome)


def copy_run(runs, name, tmp_path):
    _, run_dir = runs[name]
    copy = tmp_path / run_dir.name
    shutil.copytree(run_dir, copy)
    return copy


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} has no {old!r}"
    path.write_text(text.replace(old, new))


def test_copied_run_judged_alike(runs, tmp_path):
    assert judge("ifg_inv_2", copy_run(runs, "ifg_inv_2", tmp_path)).matched
    assert not judge("ifg_inv_2", copy_run(runs, "subckt rings", tmp_path)).matched


def test_log_without_verdict(runs, tmp_path):
    copy = copy_run(runs, "ifg_inv_2", tmp_path)
    rewrite(copy / "ifg_inv_2.log", MATCH, "")
    with pytest.raises(TapCheckError, match="ifg_inv_2: .*does not say"):
        judge("ifg_inv_2", copy)


def test_log_with_both_verdicts(runs, tmp_path):
    copy = copy_run(runs, "ifg_inv_2", tmp_path)
    rewrite(copy / "ifg_inv_2.log", MATCH, f"{MATCH}\n{MISMATCH}")
    with pytest.raises(TapCheckError, match="ifg_inv_2: .*does not say"):
        judge("ifg_inv_2", copy)


def test_log_against_cross_reference(runs, tmp_path):
    copy = copy_run(runs, "subckt rings", tmp_path)
    rewrite(copy / "ifg_inv_2.log", MISMATCH, MATCH)
    with pytest.raises(TapCheckError, match="ifg_inv_2: .*cross-reference"):
        judge("ifg_inv_2", copy)


@pytest.mark.parametrize("report", ["ifg_inv_2.log", "ifg_inv_2.lvsdb"])
def test_missing_report(runs, tmp_path, report):
    copy = copy_run(runs, "ifg_inv_2", tmp_path)
    (copy / report).unlink()
    with pytest.raises(TapCheckError, match=f"ifg_inv_2: no .*{report}"):
        judge("ifg_inv_2", copy)


def test_garbled_lvsdb(runs, tmp_path):
    copy = copy_run(runs, "ifg_inv_2", tmp_path)
    text = (copy / "ifg_inv_2.lvsdb").read_text()
    (copy / "ifg_inv_2.lvsdb").write_text(text[: len(text) // 2] + "\nnokit(((\n")
    with pytest.raises(TapCheckError, match="ifg_inv_2: unreadable result database"):
        judge("ifg_inv_2", copy)


def test_stale_reports(runs, tmp_path):
    copy = copy_run(runs, "ifg_inv_2", tmp_path)
    with pytest.raises(TapCheckError, match="ifg_inv_2: no log .* from this run"):
        judge("ifg_inv_2", copy, started=time.time() + 60)


def test_missing_layout(tmp_path):
    with pytest.raises(TapCheckError, match="ifg_inv_2: missing layout"):
        run_lvs("ifg_inv_2", tmp_path / "ifg_inv_2.gds", schematic("ifg_inv_2"), tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_missing_schematic(built, tmp_path):
    with pytest.raises(TapCheckError, match="ifg_inv_2: missing schematic"):
        run_lvs("ifg_inv_2", built["ifg_inv_2"]["gds"], tmp_path / "ifg_inv_2.cdl", tmp_path / "run")


def extracted(taps, bodies):
    """Build an extracted netlist with pins A, VDD and VSS from (model, tie, well) taps and {mos model: body net}."""
    netlist = db.Netlist()
    circuit = db.Circuit()
    circuit.name = "ifg_inv_2"
    netlist.add(circuit)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
            if name in ("A", "VDD", "VSS"):
                circuit.connect_pin(circuit.create_pin(name), nets[name])
        return nets[name]

    for name in ("A", "VDD", "VSS"):
        net(name)
    classes = {}
    for model in ("ptap1", "ntap1"):
        classes[model] = db.DeviceClass()
        classes[model].name = model
        classes[model].add_terminal(db.DeviceTerminalDefinition("TIE"))
        classes[model].add_terminal(db.DeviceTerminalDefinition("WELL"))
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        classes[model] = db.DeviceClassMOS4Transistor()
        classes[model].name = model
    for device_class in classes.values():
        netlist.add(device_class)

    for index, (model, tie, well) in enumerate(taps):
        device = circuit.create_device(classes[model], f"R{index}")
        device.connect_terminal("TIE", net(tie))
        device.connect_terminal("WELL", net(well))
    for model, body in bodies.items():
        device = circuit.create_device(classes[model], f"M{model}")
        for terminal, name in (("G", "A"), ("B", body)):
            device.connect_terminal(terminal, net(name))

    # Return the netlist too, since the circuit is destroyed with it
    return netlist, circuit


GOOD_TAPS = [("ptap1", "VSS", "sub"), ("ntap1", "VDD", "well")]
GOOD_BODIES = {"sg13_lv_nmos": "sub", "sg13_lv_pmos": "well"}

# Extracted rings and the ring each must fault, or None
RINGS = [
    pytest.param(GOOD_TAPS, GOOD_BODIES, None, None, id="one tap per ring"),
    pytest.param([("ptap1", "VDD", "sub"), GOOD_TAPS[1]], GOOD_BODIES, "ptap1", "between VDD and sub", id="ptap1 tied to VDD"),
    pytest.param([GOOD_TAPS[0], ("ntap1", "VDD", "A")], {"sg13_lv_nmos": "sub", "sg13_lv_pmos": "A"}, "ntap1",
                 "between VDD and A", id="ntap1 body on a pin"),
    pytest.param(GOOD_TAPS, {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "well"}, "ptap1", "bodies off", id="NMOS body on VSS"),
    pytest.param(GOOD_TAPS + [("ntap1", "VDD", "well")], GOOD_BODIES, "ntap1", "2 ntap1", id="two ntap1 on one net"),
]


@pytest.mark.parametrize("taps, bodies, ring, words", RINGS)
def test_ring_problems(taps, bodies, ring, words):
    netlist, circuit = extracted(taps, bodies)
    problems = ring_problems(circuit)
    print(f"taps: {problems}", flush=True)
    if ring is None:
        assert problems == {}
    else:
        assert list(problems) == [ring] and words in problems[ring], problems
