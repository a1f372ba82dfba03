"""Hardening deck on its own cases"""

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hardening_cases as cases  # noqa: E402

from ifguard.hardening import (CATEGORIES, DECK, RULES, HardeningError, Run, dice_loops, least_pairs, read_items, report,
                               run_deck)

LOOP = {cases.TOP: ("X",)}


def deck(tmp_path, case, dice=None, rules=RULES, deck_file=DECK, name="case"):
    """Write a case, run the deck on it and return the run."""
    gds = case.write(tmp_path / f"{name}.gds")
    run = Run(name, gds, cases.TOP, LOOP if dice is None else dice)
    run_deck(run, tmp_path / "work", deck_file, rules)
    print(f"{name}: " + ", ".join(f"{rule} {count}" for rule, count in run.counts.items() if count), flush=True)
    return run


def only(run, rule=None, count=0):
    expected = {name: (count if name == rule else 0) for name in CATEGORIES}
    assert run.counts == expected


def pair(run, a, band_a, b, band_b):
    found = [p["um"] for p in run.pairs if {(p["a"], p["band_a"]), (p["b"], p["band_b"])} == {(a, band_a), (b, band_b)}]
    assert len(found) == 1, f"{band_a} {a} to {band_b} {b}: {found}"
    return found[0]


def test_clean_loop_passes(tmp_path):
    run = deck(tmp_path, cases.loop())
    only(run)
    assert len(run.pairs) == 6 * 4
    assert pair(run, "X0", "n", "X2", "n") == pytest.approx(2 * cases.PITCH - cases.DRAIN, abs=1e-4)


@pytest.mark.parametrize("order", ["right", "left"])
@pytest.mark.parametrize("distance, count", [(2.495, 1), (2.505, 0)])
@pytest.mark.parametrize("rule, draw, nodes", [
    ("HR.dice.a", cases.same_bit, ("X0", "n", "X2", "n")),
    ("HR.dice.b", cases.np_pair, ("X1", "n", "X0", "p")),
])
def test_dice_spacing(tmp_path, rule, draw, nodes, distance, count, order):
    run = deck(tmp_path, draw(distance, order))
    only(run, rule, count)
    assert pair(run, *nodes) == pytest.approx(distance, abs=1e-4)


def test_spacing_against_a_hand_value(tmp_path):
    # 0.9 um across and 1.2 um up make 1.5 um between the nearest corners
    run = deck(tmp_path, cases.hand_pair())
    assert pair(run, "X0", "n", "X2", "n") == pytest.approx(1.5, abs=1e-4)
    assert run.counts["HR.dice.a"] == 1


@pytest.mark.parametrize("order", ["right", "left"])
@pytest.mark.parametrize("rule", ["HR.lu.a", "HR.lu.b"])
@pytest.mark.parametrize("far, count", [(1.995, 0), (2.005, 1)])
def test_latch_up_tie_distance(tmp_path, rule, far, count, order):
    run = deck(tmp_path, cases.latch_up(rule, far, order), dice={})
    only(run, rule, count)


@pytest.mark.parametrize("kind, rule", [("n", "HR.ring.a"), ("p", "HR.ring.b")])
@pytest.mark.parametrize("state, count", [("closed", 0), ("gap", 1), ("untied", 1)])
def test_guard_ring(tmp_path, kind, rule, state, count):
    run = deck(tmp_path, cases.ring(kind, state), dice={})
    only(run, rule, count)


def test_layout_with_no_channel_passes_the_rings(tmp_path):
    case = cases.Case()
    case.box("Activ", 0.0, 0.0, 1.0, 0.3)
    case.box("pSD", -0.1, -0.1, 1.1, 0.4)
    only(deck(tmp_path, case, dice={}))


def test_missing_labels_fail(tmp_path):
    with pytest.raises(HardeningError, match="no Metal1 label X0"):
        deck(tmp_path, cases.loop(labels=False))


def test_label_without_a_p_drain_fails(tmp_path):
    with pytest.raises(HardeningError, match="X1 in case has no P drain"):
        deck(tmp_path, cases.loop(skip=[("X1", "p")]))


def test_missing_dice_cell_fails(tmp_path):
    with pytest.raises(HardeningError, match="no DICE cell nocell"):
        deck(tmp_path, cases.loop(), dice={"nocell": ("X",)})


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("HR.lu.b"), "missing rule HR.lu.b"),
    (lambda values: values.update({"HR.lu.B": values.pop("HR.lu.b")}), "missing rule HR.lu.b"),
    (lambda values: values.update({"HR.dice.c": 2.5}), "unknown rule HR.dice.c"),
    (lambda values: values.update({"HR.dice.a": "2.50"}), "HR.dice.a must be a positive number"),
])
def test_bad_rule_file_fails(tmp_path, change, message):
    values = json.loads(RULES.read_text())
    change(values)
    rules = tmp_path / "hardening.json"
    rules.write_text(json.dumps(values))
    with pytest.raises(HardeningError, match=message):
        deck(tmp_path, cases.loop(), rules=rules)


def test_garbled_rule_file_fails(tmp_path):
    rules = tmp_path / "hardening.json"
    rules.write_text('{"HR.dice.a": 2.50,')
    with pytest.raises(HardeningError, match="not JSON"):
        deck(tmp_path, cases.loop(), rules=rules)


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(HardeningError, match="no rule file"):
        deck(tmp_path, cases.loop(), rules=tmp_path / "none.json")


def test_deck_that_stops_early_fails(tmp_path):
    # Cut the deck before it writes its report and summary
    text = DECK.read_text()
    cut = tmp_path / "hardening.drc"
    cut.write_text(text[:text.index("# Write the report")])
    with pytest.raises(HardeningError, match="no case.json"):
        deck(tmp_path, cases.loop(), deck_file=cut)


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(HardeningError, match="klayout is not on PATH"):
        deck(tmp_path, cases.loop())


def test_least_pair_is_taken_in_either_order():
    def run(value):
        pair = {"cell": "c", "rule": "HR.dice.a", "a": "X0", "band_a": "n", "b": "X2", "band_b": "n", "um": value}
        return Run("r", Path("r.gds"), "c", {}, pairs=[pair])
    key = ("c", "HR.dice.a", "N drain of X0 to N drain of X2")
    assert least_pairs([run(2.6), run(3.1)])[key] == 2.6
    assert least_pairs([run(3.1), run(2.6)])[key] == 2.6


def test_dice_cell_without_loops_fails():
    with pytest.raises(HardeningError, match="no storage loops known for ifg_dice_nocell_1"):
        dice_loops(["ifg_inv_2", "ifg_dice_nocell_1"])


def test_truncated_report_fails(tmp_path):
    report = tmp_path / "case.lyrdb"
    report.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories>\n')
    with pytest.raises(HardeningError, match="unreadable report"):
        read_items(report, "case")


def test_report_that_disagrees_with_the_summary_fails(tmp_path, monkeypatch):
    # Count one item more in the report than the deck wrote into its summary
    import ifguard.hardening as hardening
    counted = hardening.read_items
    monkeypatch.setattr(hardening, "read_items", lambda path, what: {**counted(path, what), "HR.lu.b": 1})
    with pytest.raises(HardeningError, match="disagree on HR.lu.b"):
        deck(tmp_path, cases.loop())


@pytest.mark.parametrize("section", ["kit_runs", "tightened"])
def test_report_from_a_summary_without_a_section_fails(tmp_path, section):
    summary = {"runs": [{"name": "case", "gds": "case.gds", "counts": {}, "pairs": [], "seconds": 1.0}],
               "kit_runs": [{"name": "case", "tables": ["latchup"], "categories": 1, "counts": {}, "seconds": 1.0}],
               "tightened": {"LU_b": {"state": "not applied", "in_force": 20.0}}}
    del summary[section]
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(summary))
    with pytest.raises(HardeningError, match=f"has no {section}"):
        report(path, tmp_path / "hardening.md")
