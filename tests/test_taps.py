"""Tap check on the kit's LVS"""

import shutil
import time
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from ifguard.cells import GENERATORS
from ifguard.taps import MATCH, MISMATCH, TapCheckError, check_cell, judge, label_pairs, ring_problems, run_lvs

ACTIV, PSD, SUBSTRATE, TEXT = (1, 0), (14, 0), (40, 0), (63, 0)
METAL1, METAL1_TEXT = (8, 0), (8, 25)
DFF = "ifg_dice_dff_1"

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


def labels(layout, top):
    return [shape for shape in top.shapes(layout.layer(*METAL1_TEXT)).each() if shape.is_text()]


def swapped_labels(layout, top):
    # Give the label of M3 the text S1 and that of S1 the text M3
    for shape in labels(layout, top):
        if shape.text_string in ("M3", "S1"):
            shape.text = db.Text({"M3": "S1", "S1": "M3"}[shape.text_string], shape.text.trans)


def second_label(layout, top):
    # Label S1's pad M3 as well
    s1 = next(shape for shape in labels(layout, top) if shape.text_string == "S1")
    top.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text("M3", s1.text.trans))


def floating_label(layout, top):
    # Move the label M3 onto a piece of Metal1 of its own, left of the cell
    texts = top.shapes(layout.layer(*METAL1_TEXT))
    texts.erase(next(shape for shape in labels(layout, top) if shape.text_string == "M3"))
    top.shapes(layout.layer(*METAL1)).insert(db.Box(-3000, 1000, -2000, 1300))
    texts.insert(db.Text("M3", db.Trans(-2500, 1150)))


def wider_keeper(folder):
    """Write the flip-flop's schematic with one keeper wider than drawn, which the kit's LVS must refuse."""
    text = schematic(DFF).read_text()
    old = "MNMK0 M0 M1 VSS sub sg13_lv_nmos w=0.42u"
    assert old in text
    path = folder / f"{DFF}_wider_keeper.cdl"
    path.write_text(text.replace(old, "MNMK0 M0 M1 VSS sub sg13_lv_nmos w=0.5u"))
    return path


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
    dff_gds = built[DFF]["gds"]
    for name, change in (("labels swapped", swapped_labels), ("label twice", second_label),
                         ("floating label", floating_label)):
        jobs[name] = (DFF, edit_gds(dff_gds, folder / f"{name.replace(' ', '_')}.gds", change), schematic(DFF))
    jobs["dff mismatched"] = (DFF, dff_gds, wider_keeper(folder))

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


# Storage labels of the DICE cells against the schematic nets that the kit's LVS pairs them with

def test_labels_on_their_schematic_nets(runs):
    result, _ = runs[DFF]
    print(f"taps: {DFF}: {result.labels}", flush=True)
    assert result.labels == {node: node for node in ["M0", "M1", "M2", "M3", "S0", "S1", "S2", "S3"]}
    assert result.label_problems == {}


def test_swapped_labels_fail(runs):
    result, _ = runs["labels swapped"]
    assert not isinstance(result, Exception), result
    assert result.matched, "the swap must leave the kit's LVS matched"
    assert result.label_problems == {"M3": "label M3 lies on the net that the schematic names S1",
                                     "S1": "label S1 lies on the net that the schematic names M3"}


def test_label_given_twice_fails(runs):
    result, _ = runs["label twice"]
    assert not isinstance(result, Exception), result
    assert result.label_problems.get("M3") == "label M3 is given 2 times", result


def test_label_off_every_device_fails(runs):
    result, _ = runs["floating label"]
    assert not isinstance(result, Exception), result
    print(f"taps: floating label: matched {result.matched}, {result.label_problems}", flush=True)
    assert "M3" in result.label_problems or "labels" in result.label_problems
    assert "M3" not in result.labels


def test_labels_of_a_mismatched_cell_are_not_read(runs):
    result, _ = runs["dff mismatched"]
    assert not isinstance(result, Exception), result
    assert not result.matched and result.labels == {}
    assert result.label_problems == {"labels": "not read, since the kit's LVS did not match"}


class Unpaired:
    """A result database whose cross-reference pairs no net, standing in for the kit's."""

    def __init__(self, lvs):
        self.lvs = lvs

    def xref(self):
        return self

    def other_net_for(self, net):
        return None


def test_label_on_an_unpaired_net_fails(runs, built):
    _, run_dir = runs[DFF]
    lvs = db.LayoutVsSchematic()
    lvs.read(str(run_dir / f"{DFF}.lvsdb"))
    circuit = next(circuit for circuit in lvs.netlist().each_circuit() if circuit.name.lower() == DFF)
    pairs, problems = label_pairs(DFF, Unpaired(lvs), circuit, built[DFF]["gds"], ["M0", "S2"])
    assert pairs == {} and problems == {"M0": "label M0 lies on a net that the schematic has no pair for",
                                        "S2": "label S2 lies on a net that the schematic has no pair for"}


def test_dice_cell_without_its_layout_fails(runs, tmp_path):
    with pytest.raises(TapCheckError, match=f"{DFF}: no layout given to read the storage labels from"):
        judge(DFF, copy_run(runs, DFF, tmp_path))


def test_garbled_lvsdb_of_a_dice_cell_fails(runs, built, tmp_path):
    copy = copy_run(runs, DFF, tmp_path)
    text = (copy / f"{DFF}.lvsdb").read_text()
    (copy / f"{DFF}.lvsdb").write_text(text[: len(text) // 2] + "\nnokit(((\n")
    with pytest.raises(TapCheckError, match=f"{DFF}: unreadable result database"):
        judge(DFF, copy, gds=built[DFF]["gds"])
