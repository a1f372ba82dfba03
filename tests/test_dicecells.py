"""DICE cell descriptions and the family's generator on a small made-up cell"""

import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import CASES
from ifguard import dice, plans, trunks
from ifguard.dicecells import CELLS, DFF, DescriptionError, Loop, Strip, check
from ifguard.finish import finish
from ifguard.kitdrc import TABLES, TIGHTENED, KitRun, run_kit_drc
from ifguard.magic import run_magic, tcl
from ifguard.template import TEMPLATE

sys.path.insert(0, str(CASES))
from dice_small import SMALL  # noqa: E402


def test_every_described_cell_reads():
    for name, cell in CELLS.items():
        assert check(cell) is cell and name == cell.name
    assert DFF.storage == ["M0", "M1", "M2", "M3", "S0", "S1", "S2", "S3"]
    assert DFF.stage_nodes == ["Q", "QNA", "QNB", "QPA", "QPB"]
    check(SMALL)


def test_levels_of_the_flip_flop():
    # CLK low: the master follows D, M0 inverted; the slave holds Q, S0 true
    levels = DFF.levels(0, 1, 0)
    assert (levels["M0"], levels["M1"], levels["S0"], levels["S1"]) == (0, 1, 0, 1)
    assert (levels["CKB2"], levels["MD3"]) == (1, 0)

    # CLK high: the master holds Q's bit
    levels = DFF.levels(1, 0, 1)
    assert (levels["M0"], levels["M1"], levels["S0"], levels["S1"]) == (0, 1, 1, 0)


def test_small_cell_places_plans_checks_and_draws(tmp_path, monkeypatch):
    # Solve the plan from scratch in a folder of its own, with a short improvement, since the plan must only pass
    # the generator's own check here
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(trunks, "IMPROVE_LIMIT", 1.0)
    print(f"drawing {SMALL.name} on {SMALL.sites} sites from its description", flush=True)
    with plans.mode(plans.SOLVE):
        layout = dice.dice_cell(TEMPLATE, SMALL, log=lambda line: None)
    assert (tmp_path / "cells" / SMALL.name / f"{SMALL.name}.plan.json").is_file()
    assert [text for text, _, _ in layout.labels] == ["X0", "X1", "X2", "X3"]
    assert [port.name for port in layout.port_order] == ["G", "D", "Q", "VDD", "VSS"]
    measured = dice.check_spacing(layout.drains, SMALL.loops)
    print("spacings:", ", ".join(f"{a} to {b} {um:.2f} um" for _, a, b, um in measured), flush=True)
    assert len(measured) == 8

    # Draw it in Magic, finish its GDS and run the kit's DRC tables on it
    script = tmp_path / f"{SMALL.name}.tcl"
    script.write_text(tcl(layout))
    gds = finish(layout, run_magic(SMALL.name, script, tmp_path / "magic"), tmp_path / f"{SMALL.name}.gds")
    run = KitRun(SMALL.name, gds, SMALL.name, tuple(TABLES))
    run_kit_drc(run, tmp_path / "kit", Path(__file__).resolve().parents[1] / TIGHTENED)
    found = {name: count for name, count in run.counts.items() if count}
    print(f"kit DRC of {SMALL.name}: {len(run.counts)} categories, violations {found or 'none'}", flush=True)
    assert not found


def items(text, old, new):
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change, message", [
    (lambda cell: replace(cell, loops=(Loop("latch", ("X0", "X1", "X2", "X3", "X4")),)),
     "ifg_dice_small: loop X0, X1, X2, X3, X4 has 5 nodes, not four"),
    (lambda cell: replace(cell, loops=(Loop("latch", ("X0", "X1", "X2")),)),
     "ifg_dice_small: loop X0, X1, X2 has 3 nodes, not four"),
    (lambda cell: replace(cell, loops=(Loop("latch", ("X0", "X1", "X2", "Y3")),)),
     "ifg_dice_small: loop X0, X1, X2, Y3 is not named X0 to X3"),
    (lambda cell: replace(cell, loops=(Loop("latch", ("Z0", "Z1", "Z2", "Z3")),)),
     "ifg_dice_small: storage node Z0 has no N or P drain in any strip"),
    (lambda cell: replace(cell, inputs=("G", "D", "X2")),
     "ifg_dice_small: X2 is both a storage node and a pin"),
    (lambda cell: replace(cell, groups=(replace(cell.groups[0], n=items(cell.groups[0].n, "MNK3", "MNK0")),
                                        cell.groups[1])),
     "ifg_dice_small: two devices are named MNK0, in strips group a and group a"),
    (lambda cell: replace(cell, groups=(cell.groups[0], replace(cell.groups[1], p=items(cell.groups[1].p, "MPK2",
                                                                                        "MPK0")))),
     "ifg_dice_small: two devices are named MPK0, in strips group a and group b"),
    (lambda cell: replace(cell, groups=(replace(cell.groups[0], n=items(cell.groups[0].n, "0.84 MNW0", "1.65 MNW0")),
                                        cell.groups[1])),
     r"ifg_dice_small: strip group a: MNW0 is 1.65 um wide, outside the N band's 1.6 um"),
    (lambda cell: replace(cell, groups=(replace(cell.groups[0], p=items(cell.groups[0].p, "1.2 MPW0", "1.785 MPW0")),
                                        cell.groups[1])),
     r"ifg_dice_small: strip group a: MPW0 is 1.785 um wide, outside the P band's 1.78 um"),
    (lambda cell: replace(cell, groups=(replace(cell.groups[0], n=cell.groups[0].n + " | X2", p=cell.groups[0].p + " | X2"),
                                        cell.groups[1])),
     "ifg_dice_small: strip group a: drains and gates must alternate"),
    (lambda cell: replace(cell, groups=(cell.groups[0], Strip("group b", cell.groups[1].n, "X2 | X1 0.42 MPK2 | X1"))),
     "ifg_dice_small: strip group b: its N and P bands differ in shape"),
    (lambda cell: replace(cell, groups=(cell.groups[0], replace(cell.groups[1], n=items(cell.groups[1].n, "VSS", "VDD")))),
     "ifg_dice_small: strip group b: VDD in the N band"),
    (lambda cell: replace(cell, groups=(replace(cell.groups[0], n=items(cell.groups[0].n, "0.84 MNW0", "wide MNW0")),
                                        cell.groups[1])),
     "ifg_dice_small: strip group a: width 'wide' of MNW0 is not a number"),
    (lambda cell: replace(cell, clock="CLK"), "ifg_dice_small: pin CLK is not among the inputs G, D"),
    (lambda cell: replace(cell, output="R"), "ifg_dice_small: the output stage output does not drive R"),
])
def test_description_that_cannot_be_drawn_fails_naming_cell_and_item(change, message):
    with pytest.raises(DescriptionError, match=message):
        check(change(SMALL))


def test_flip_flop_with_a_band_too_narrow_for_its_writes_fails():
    narrow = TEMPLATE.with_values(nmos_top=TEMPLATE.nmos_bottom + 0.80)
    with pytest.raises(DescriptionError, match="ifg_dice_dff_1: strip group 0: MNMW0 is 0.84 um wide, outside the "
                                               "N band's 0.8 um"):
        check(DFF, narrow)


def test_cell_names_and_nodes_live_in_the_descriptions():
    # Find the flip-flop's node names only in its description, and its name only there and in tables of cells
    root = Path(__file__).resolve().parents[1] / "ifguard"
    # Leave out the kit's rule names (M1.b) and KLayout's mirror (Trans.M0)
    nodes = re.compile(r"(?<!Trans\.)\b(M[0-3]|S[0-3]|CKB[0-3])\b(?!\.)")
    tables = {"sources.py", "block.py", "hardening.py", "__init__.py"}
    found = []
    for path in sorted(root.rglob("*.py")):
        if path.name == "dicecells.py":
            continue
        for number, line in enumerate(path.read_text().splitlines(), 1):
            code = line.split("#")[0]
            if nodes.search(code):
                found.append(f"{path.relative_to(root)}:{number}: {line.strip()}")
            if "ifg_dice_dff_1" in code and path.name not in tables:
                found.append(f"{path.relative_to(root)}:{number}: {line.strip()}")
    print("\n".join(found) or "no node or cell name outside the descriptions", flush=True)
    assert not found


def test_characteriser_takes_its_benches_from_the_kind(monkeypatch):
    import ifguard.characterise as characterise
    from ifguard.characterise import CharacteriseError
    monkeypatch.setitem(characterise.DICE_CELLS, SMALL.name, SMALL)
    with pytest.raises(CharacteriseError, match="ifg_dice_small: a DICE cell of kind latch, for which the "
                                                "characteriser has no benches"):
        characterise.plan([SMALL.name], [])


def test_resized_description_changes_only_the_named_classes():
    from ifguard.dicecells import device_class, resized
    smaller = resized(DFF, {"MPME": 0.6, "MNSE": 0.42})
    before = {item[3]: item[2] for strip in DFF.strips for band in "np" for item in strip.items(band) if item[0] == "g"}
    after = {item[3]: item[2] for strip in smaller.strips for band in "np" for item in strip.items(band)
             if item[0] == "g"}
    changed = {name for name in before if before[name] != after[name]}
    assert changed == {f"MPME{i}" for i in range(4)} | {f"MNSE{i}" for i in range(4)}
    assert all(after[name] == {"MPME": 0.6, "MNSE": 0.42}[device_class(name)] for name in changed)
    check(smaller)
    with pytest.raises(DescriptionError, match="ifg_dice_dff_1: no device of class MNXX"):
        resized(DFF, {"MNXX": 0.5})
