"""Sizing study: schematic variants, wiring, the CLK capacitance and failed points"""

import json
import os
from pathlib import Path

import pytest

from ifguard import ngspice, seu, sizing, upset
from ifguard.characterise import sequential
from ifguard.characterise.sequential import Point
from ifguard.datasheet.bench import CONSTRAINT_LOAD
from ifguard.dicecells import DFF
from ifguard.seu import StrikeError

CASES = Path(__file__).parent / "cases"


def schematic_lines():
    return seu.read_subckt(DFF.cdl, DFF.name)


def changed_lines(before, after):
    assert len(before) == len(after)
    return [(old, new) for old, new in zip(before, after) if old != new]


# Devices whose width each point moves: four of each class, two of MPMD
CHANGED = {"P0": 0, "P1": 12, "P2": 20, "P3": 30, "P4": 38, "P5": 38}


@pytest.mark.parametrize("name, change, widths", sizing.points(), ids=[point[0] for point in sizing.points()])
def test_variant_changes_exactly_the_widths_of_the_named_classes(name, change, widths):
    before = schematic_lines()
    after = sizing.variant(before, widths)
    changed = changed_lines(before, after)
    print(f"{name}: {len(changed)} lines changed, {CHANGED[name]} expected", flush=True)
    assert len(changed) == CHANGED[name]
    for old, new in changed:
        assert sizing.device_class(new.split()[0]) in widths
        assert [word for word in old.split() if not word.startswith("w=")] == \
               [word for word in new.split() if not word.startswith("w=")]
    assert {group: values for group, values in sizing.class_widths(after).items() if group in widths} == \
           {group: [width] for group, width in widths.items()}


def test_variant_refuses_an_unknown_class_and_a_narrow_width():
    with pytest.raises(sizing.SizingError, match="no device of class MXYZ"):
        sizing.variant(schematic_lines(), {"MXYZ": 0.6})
    with pytest.raises(sizing.SizingError, match="MPC at 0.3 um: under the least width"):
        sizing.variant(schematic_lines(), {"MPC": 0.3})
    print("variant: an unknown class and a width under 0.42 um are refused", flush=True)


def test_wiring_lands_on_schematic_nodes_with_the_extracted_totals(tmp_path):
    wire = sizing.wiring()
    own = seu.own_cell(DFF)
    schematic = {name for name in own.ports + own.nodes}
    floating = {line.split()[1] for line in wire.floating}
    nets = {net for _, a, b, _ in wire.capacitors for net in (a, b)}
    assert nets - schematic <= floating, f"nets off the schematic: {sorted(nets - schematic - floating)}"
    assert all(net.startswith("net_") and net.endswith("_m2") for net in floating)

    # Totals by net, each schematic node against its name in the extracted netlist
    extracted = sizing.net_totals(sizing.extracted_capacitors())
    mapped = sizing.net_totals(wire.capacitors)
    aliases = {node.lower(): net.lower() for node, net in seu.extracted_cell(DFF).aliases.items()}
    assert len(wire.capacitors) == len(sizing.extracted_capacitors())
    for net, farads in mapped.items():
        assert farads == pytest.approx(extracted[aliases.get(net, net)], rel=1e-9, abs=1e-21), net
    assert sum(mapped.values()) == pytest.approx(sum(extracted.values()), rel=1e-12)
    print(f"wiring: {len(wire.capacitors)} capacitors on {len(mapped)} nets, CLK {mapped['clk'] * 1e15:.2f} fF, "
          f"D {mapped['d'] * 1e15:.2f} fF", flush=True)

    # Put the capacitors inside the subcircuit of the point's netlist
    target = sizing.point_target("P0", "baseline", {}, wire, tmp_path / "P0")
    lines = target.netlist.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    inside = [line for line in lines[start:end] if line.startswith("Cw")]
    assert len(inside) == len(wire.capacitors)
    assert not [line for line in lines[end:] if line.startswith("Cw")]


def test_clk_capacitance_of_the_drawn_cell_matches_a_plain_deck(tmp_path):
    typ = sizing.corners()["typ"]
    assert sizing.datasheet_point(typ) == (0.0966, 0.0234), "the plain deck's clock slew and load are stale"
    study = sizing.clock_figures(sizing.drawn_target(), typ, tmp_path / "study")["clk_capacitance"]

    netlist = sizing.EXTRACTED.resolve()
    deck = (CASES / "sizing_clk_capacitance.sp").read_text()
    deck = deck.replace("@PDK_ROOT@", os.environ["PDK_ROOT"]).replace("@NETLIST@", str(netlist))
    folder = tmp_path / "plain"
    folder.mkdir()
    printed = ngspice.read_printed(ngspice.run(deck.splitlines(), folder), ["clk_capacitance", "q_high", "q_low"])
    assert printed["q_high"] > 0.9 * typ.vdd and printed["q_low"] < 0.1 * typ.vdd, "the plain deck's Q did not move"
    plain = printed["clk_capacitance"]
    print(f"CLK capacitance: study {study * 1e15:.3f} fF, plain deck {plain * 1e15:.3f} fF", flush=True)
    assert study == pytest.approx(plain, rel=0.02)


def test_capture_times_the_edges_that_move_q(tmp_path):
    typ = sizing.corners()["typ"]
    target = sizing.point_target("P0", "baseline", {}, sizing.wiring(), tmp_path / "P0")
    delays = sizing.capture(target, typ, tmp_path / "capture")
    print(f"capture: P0 with wiring at typ: {', '.join(f'{edge} {delay * 1e12:.1f} ps' for edge, delay in delays)}",
          flush=True)
    assert [edge for edge, _ in delays] == ["fall", "rise"]
    assert all(0 < delay < 0.9e-9 for _, delay in delays)


@pytest.mark.xfail(strict=True, reason="seu.capture times the first CLK edge as well, so it fails with 'Q does not "
                   "move' where the operating point already holds the bit that the edge takes, as on P0 with its "
                   "wiring at typ, although Q is right at every read", raises=StrikeError)
def test_strike_core_capture_passes_where_q_is_right_at_every_read(tmp_path):
    typ = sizing.corners()["typ"]
    target = sizing.point_target("P0", "baseline", {}, sizing.wiring(), tmp_path / "P0")
    print("capture: the strike core's run on P0 with wiring at typ", flush=True)
    seu.capture(target.strike, typ, tmp_path / "core", target.netlist)


@pytest.mark.xfail(strict=True, reason="the characteriser's pulse run reads only Q at its end; on P4 at slow its first "
                   "CLK pulse of 331 ps does not store 0, Q keeps the operating point's 1, and a CLK-high pulse of "
                   "40 ps passes", raises=AssertionError)
def test_characteriser_pulse_run_fails_a_pulse_that_the_cell_cannot_take(tmp_path):
    slow = sizing.corners()["slow"]
    name, change, widths = sizing.points()[4]
    target = sizing.point_target(name, change, widths, sizing.wiring(), tmp_path / name)
    point = Point("high", "high", 0, 0)
    passed = sizing.session(target, slow, tmp_path / "pulse", CONSTRAINT_LOAD,
                            lambda bench: sequential.pulse_run(bench, point, 40e-12))
    print(f"pulse run: {name} at slow, CLK high for 40 ps: {'passes' if passed else 'fails'}", flush=True)
    assert not passed


def test_preset_check_finds_a_first_pulse_too_short(tmp_path):
    slow = sizing.corners()["slow"]
    name, change, widths = sizing.points()[4]
    target = sizing.point_target(name, change, widths, sizing.wiring(), tmp_path / name)
    with pytest.raises(sizing.SizingError, match="first CLK pulse of 331 ps does not store"):
        sizing.preset_check(target, slow, tmp_path / "preset")
    print(f"preset check: {name} at slow refused", flush=True)


# Stubbed benches, so that the sweep's bookkeeping runs without ngspice

def series_of(target, corner, job, flips):
    kind, run, nodes, charges, counted = job
    series = upset.Series(DFF.name, list(nodes), run.name, kind, run.bit, corner.temp, corner.name, counted=counted)
    series.outcomes = [seu.Outcome(DFF.name, nodes[0], run.name, run.bit, charge, False, [],
                                   clock_to_q=2.5e-10 if run.kind == "edge" else None,
                                   q_wrong=None if run.kind == "edge" else 0.0) for charge in charges]
    if flips:
        series.outcomes[-1].flipped, series.qcrit = True, charges[-1]
    return series


@pytest.fixture
def stubbed(monkeypatch):
    def stub(failing, how):
        monkeypatch.setattr(sizing, "constraint", lambda target, corner, kind, edge, where: 1.0e-10)
        monkeypatch.setattr(sizing, "clock_figures", lambda target, corner, where: {
            "clock_to_q_rise": 2.5e-10, "clock_to_q_fall": 2.6e-10, "clk_capacitance": 3e-14, "energy": 6e-14,
            "energy_held": 2e-14, "slew_ns": 0.0966, "load_pf": 0.0234})
        monkeypatch.setattr(sizing, "data_figures", lambda target, corner, where: {"d_capacitance": 2e-14})
        monkeypatch.setattr(sizing, "preset_check", lambda target, corner, where: {0: 0, 1: 1})

        def capture(target, corner, where):
            if how == "capture" and target.name == failing and corner.process == "ss":
                raise StrikeError(f"{DFF.name} capture at {corner.name}: Q is 0 at 1.9 ns, not 1")
            return [("rise", 2e-10), ("fall", 2.1e-10), ("rise", 2e-10)]

        monkeypatch.setattr(sizing, "capture", capture)
        monkeypatch.setattr(sizing, "strike_reference", lambda target, corner, run, head, where: {
            "at_strike": {}, "state": {}, "initial": [], "figures": {"clock_to_q": 2.4e-10} if run.kind == "edge"
            else {}})
        monkeypatch.setattr(sizing, "strike_series", lambda target, corner, job, reference, head, where: series_of(
            target, corner, job, how == "flip" and target.name == failing and job[1].name == "hold_clk_high_bit0"
            and job[2] == ["M0"]))
    return stub


@pytest.mark.parametrize("how, reason", [("flip", "1 single-node series flip"),
                                         ("capture", "capture_slow: ifg_dice_dff_1 capture at slow")])
def test_a_failed_point_stays_in_the_table_with_its_sizes(tmp_path, stubbed, how, reason):
    stubbed("P1", how)
    page = tmp_path / "dice_sizing.rst"
    assert sizing.main(["sweep", "--points", "P0", "P1", "--jobs", "2", "--folder", str(tmp_path),
                        "--page", str(page)]) == 0
    records = json.loads((tmp_path / "sizing.json").read_text())["records"]
    assert list(records) == ["P0", "P1", "kit"]
    assert records["P0"]["status"] == "ran" and not records["P0"]["reasons"]
    failed = records["P1"]
    assert failed["status"] == "failed"
    assert any(text.startswith(reason) for text in failed["reasons"]), failed["reasons"]
    assert failed["changed"] == {"MPC": 0.42, "MPME": 0.6, "MNSE": 0.42}
    assert failed["widths"]["MPME"] == 0.6 and failed["widths"]["MNME"] == 0.84
    assert failed["figures"]["clk_fF"] == pytest.approx(30.0)

    # The page keeps the failed point in every table, with its reason and its widths
    text = page.read_text()
    assert text.startswith(".. Generated by python -m ifguard.sizing sweep")
    rows = text.split("Figures of each point")[1]
    assert "   * - P1\n     - failed" in rows and "   * - sg13g2_dfrbpq_1" in rows
    assert "     - " + reason.split(":")[0] in text.split("What each point changes")[1]
    widths = text.split("Widths of each point")[1].split("Points\n")[0]
    assert "   * - MPME\n     - master write, P enable\n     - 1.2\n     - **0.6**" in widths
    print(f"failed point ({how}): P1 stays in the tables, reasons {failed['reasons']}", flush=True)


@pytest.mark.xfail(strict=True, reason="the wiring of the drawn cell alone puts about 20.5 fF on CLK, over the "
                   "15 fF goal, so no sizing of the devices meets it without new wiring", raises=AssertionError)
def test_wiring_alone_leaves_room_for_the_clk_goal():
    totals = sizing.net_totals(sizing.wiring().capacitors)
    print(f"wiring: CLK {totals['clk'] * 1e15:.2f} fF against the goal of {sizing.CLK_LIMIT:g} fF", flush=True)
    assert totals["clk"] * 1e15 < sizing.CLK_LIMIT
