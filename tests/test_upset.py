"""Upset study: bisection, the strike source on a capacitor, and flips of an unhardened flip-flop"""

import json
from pathlib import Path

import pytest

from ifguard import ngspice, seu, upset
from ifguard.dicecells import DFF
from ifguard.seu import Cell, Run, StrikeError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("threshold", [30.0, 70.0])
def test_bisection_finds_the_threshold_whichever_way_the_first_step_goes(threshold):
    probes = []

    def flips(charge):
        probes.append(charge)
        return charge >= threshold

    found = upset.bisect(flips, 0.0, 100.0)
    assert threshold <= found <= threshold * 1.02
    assert (probes[0] >= threshold) == (threshold == 30.0)


@pytest.mark.parametrize("steps, closes", [(6, True), (5, False)])
def test_bisection_fails_where_it_does_not_close_in_its_count(steps, closes):
    # From 0 to 100 with the threshold at 99, 2% takes 6 halvings: 100 / 2**6 is 1.6, under 2% of 99.2
    flips = lambda charge: charge >= 99.0
    if closes:
        assert upset.bisect(flips, 0.0, 100.0, steps=steps) <= 99.0 * 1.02
    else:
        with pytest.raises(StrikeError, match="bisection did not close to 2% in 5 steps"):
            upset.bisect(flips, 0.0, 100.0, steps=steps)


def test_bisection_refuses_an_empty_bracket():
    with pytest.raises(StrikeError, match="needs a kept charge under a flipping one"):
        upset.bisect(lambda charge: True, 5.0, 5.0)


def test_charges_span_the_range_evenly_in_log():
    assert len(upset.CHARGES) == 8
    assert upset.CHARGES[0] == pytest.approx(1e-15) and upset.CHARGES[-1] == pytest.approx(1e-12)
    steps = [b / a for a, b in zip(upset.CHARGES, upset.CHARGES[1:])]
    assert max(steps) == pytest.approx(min(steps), rel=1e-4)


def test_strike_source_moves_a_bare_capacitor_by_half_the_supply(tmp_path):
    # A charge of C times VDD/2 takes a capacitor with no restoring drive from VDD to VDD/2
    capacitance, vdd = 10e-15, 1.2
    start = 0.1e-9
    end = start + 7 * seu.FALL + 0.2e-9
    lines = ["* strike source on a bare capacitor", ".param q=0", f"c1 n 0 {capacitance:g}",
             seu.strike_source("n", 1, start), ".end"]
    session = ngspice.Session(lines, tmp_path)
    try:
        def flips(charge):
            session.command(f"alterparam q = {charge:.9g}")
            session.command("reset")
            session.command(f"tran 1p {end:.6g} 0 2p uic")
            value = session.printed(f"meas tran vend find v(n) at={end * 0.9999:.6g}", ["vend"])["vend"]
            session.command("destroy all")
            return value <= -vdd / 2
        found = upset.bisect(flips, 0.0, 2 * capacitance * vdd, share=0.002, steps=12)
    finally:
        session.close()
    hand = capacitance * vdd / 2
    print(f"capacitor: {found * 1e15:.4f} fC moves 10 fF by 0.6 V; C times VDD/2 is {hand * 1e15:.4f} fC", flush=True)
    assert abs(found - hand) <= 0.02 * hand


def weak_cell():
    text, ports, nodes = seu.spice_of_cdl(seu.read_subckt(CASES / "weak_dff.cdl", "weak_dff"), "weak_dff")
    return Cell("weak_dff", ports, nodes, text, ["MA", "SA", "Q"], ["MA"], ["SA"], grid="ifg_dice_dff_1")


@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("node, kind", [("MA", "hold_clk_high"), ("SA", "hold_clk_low")])
def test_unhardened_flip_flop_flips_in_each_value_and_clock_phase(tmp_path, node, kind, bit):
    cell = weak_cell()
    corner = seu.typical_corner()
    netlist = tmp_path / "weak_dff.spice"
    netlist.write_text(cell.text)
    head = ngspice.header("weak_dff strike", corner, netlist)
    run = Run(kind, bit)
    at_strike, state, initial = upset.reference(cell, corner, run, tmp_path / "reference", head)
    sense = seu.sense_of(cell, corner, run, node, at_strike, state)
    series = upset.strike_series(cell, corner, run, [node], [sense], state, tmp_path / node, head,
                                 (100e-15, 1000e-15), "storage holding", initial=initial)
    print(f"weak_dff {run.name} {node}: critical charge {series.qcrit}", flush=True)
    assert series.flipped
    assert series.qcrit <= 100e-15


def test_node_missing_from_the_netlist_fails(tmp_path):
    cell = weak_cell()
    with pytest.raises(StrikeError, match="node NOSUCH is not in the netlist \\(charges 1 to 1000 fC\\)"):
        upset.strike_series(cell, seu.typical_corner(), Run("hold_clk_high", 0), ["NOSUCH"], [1], {}, tmp_path,
                            [], upset.CHARGES, "storage holding")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StrikeError, match="missing extracted netlist"):
        seu.extracted_cell(DFF, tmp_path / "none.spice")


def test_garbled_simulator_output_fails(tmp_path, monkeypatch):
    cell = weak_cell()
    corner = seu.typical_corner()
    netlist = tmp_path / "weak_dff.spice"
    netlist.write_text(cell.text)
    head = ngspice.header("weak_dff strike", corner, netlist)
    run = Run("hold_clk_high", 1)
    at_strike, state, initial = upset.reference(cell, corner, run, tmp_path / "reference", head)

    # Read a garbled table in place of the one that ngspice writes
    original = ngspice.read_table
    monkeypatch.setattr(ngspice, "read_table", lambda path, columns: original(CASES / "garbled_wrdata.txt", columns))
    with pytest.raises(StrikeError, match="strike on MA at 20 fC"):
        upset.strike_series(cell, corner, run, ["MA"], [1], state, tmp_path / "MA", head, (20e-15,), "storage holding",
                            initial=initial)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert upset.main(["bench"]) == 1


def test_report_of_a_small_study(tmp_path):
    # Write one call of each kind, as the bench does, and one grid run
    outcome = {"cell": "ifg_dice_dff_1", "node": "M0", "run": "hold_clk_high_bit0", "bit": 0, "charge": 1e-15,
               "flipped": False, "wrong": [], "q_wrong": 0.0, "q_excursion": 0.01, "clock_to_q": None}
    storage = {"cell": "ifg_dice_dff_1", "nodes": ["M0"], "run": "hold_clk_high_bit0", "kind": "storage holding",
               "bit": 0, "temp": 27.0, "corner": "typ_1p20V_25C", "outcomes": [outcome], "qcrit": None,
               "counted": True, "undecided": None}
    spacing = [{"cell": "ifg_dice_dff_1", "a": "M0", "band_a": "n", "b": "M2", "band_b": "n", "um": 9.735,
                "rule": "HR.dice.a"}]
    figures = {"single_node_flips": 0, "qcrit_single_min_fC": 1000.0, "q_glitch_storage_ps": 0.0}
    barred = dict(storage, nodes=["MWN0"], kind="other node, D opposite, holding", run="hold_clk_high_bit1", bit=1,
                  outcomes=[], counted=False, impossible="MWN0 has no p+ diffusion to be pulled up")
    dice = {"corner": "typ_1p20V_25C", "temp": 27.0, "command": "python -m ifguard.upset bench", "seconds": 1.0,
            "series": [storage, barred], "figures": figures, "spacing": spacing, "close_pairs": []}
    kit_series = dict(storage, cell="sg13g2_dlhq_1", nodes=["qint"], run="latch_hold_bit0", qcrit=2.7e-14)
    kit = {"corner": "typ_1p20V_25C", "temp": 25.0, "command": "python -m ifguard.upset bench", "seconds": 1.0,
           "kit_series": [kit_series], "figures": {"kit_reference_misses": 0}}
    grid = dict(dice, command="python -m ifguard.upset grid --process tt --temps 27",
                figures=dict(figures, undecided=1), series=[dict(storage, undecided="M2 ends at 0.227 V")])
    for folder, name, data in (("signoff/a", "study.json", dice), ("signoff/b", "study.json", kit),
                               ("grid", "typ_27C.json", grid)):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / name).write_text(json.dumps(data))
    out = tmp_path / "seu.md"
    assert upset.main(["report", "ifg_dice_dff_1", "--signoff", str(tmp_path / "signoff"), "--grid", str(tmp_path / "grid"),
                       "--out", str(out)]) == 0
    text = out.read_text()
    assert "| M0 | hold_clk_high | 0 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | none | 0 |" in text
    assert "| sg13g2_dlhq_1 | storage holding | qint | latch_hold_bit0 | 27 fC |" in text
    assert "undecided: M2 ends at 0.227 V" in text
    assert "| typ_1p20V_25C | 27 | 1 | 1 | 1 | 0 | 1000 fC | 0 | 1 |" in text
    assert "| MWN0 | hold_clk_high | 1 | no | not struck: MWN0 has no p+ diffusion to be pulled up |" in text


def test_report_without_a_signoff_run_fails(tmp_path):
    assert upset.main(["report", "ifg_dice_dff_1", "--signoff", str(tmp_path), "--grid", str(tmp_path), "--out",
                       str(tmp_path / "seu.md")]) == 1


def test_sweep_leaves_out_the_strikes_that_the_diffusions_cannot_collect(tmp_path):
    # Strike the stack nodes of a clocked-inverter write in both stored values: each holds one level in one of them
    path = CASES / "weak_dff_stacked.cdl"
    text, ports, nodes = seu.spice_of_cdl(seu.read_subckt(path, "weak_dff_stacked"), "weak_dff_stacked")
    cell = Cell("weak_dff_stacked", ports, nodes, text, ["MA", "SA", "Q"], ["MA"], ["SA"], grid="ifg_dice_dff_1")
    corner = seu.typical_corner()
    netlist = tmp_path / "weak_dff_stacked.spice"
    netlist.write_text(cell.text)
    head = ngspice.header("weak_dff_stacked strike", corner, netlist)
    jobs = [("other node", cell, Run("hold_clk_low", bit), [node], (20e-15,), True) for bit in (0, 1)
            for node in ("NM", "PM")]
    found = upset.sweep(jobs, corner, head, tmp_path, 2, "senses")
    for series in found:
        print(f"senses: {series.nodes[0]} {series.run}: {series.impossible or f'{len(series.outcomes)} strikes'}",
              flush=True)

    # A node at 0 with n+ only, or at 1 with p+ only, is never struck
    barred = {(s.nodes[0], s.bit) for s in found if s.impossible}
    struck = {(s.nodes[0], s.bit) for s in found if s.outcomes}
    assert barred and struck and not barred & struck and len(barred | struck) == 4
    for series in found:
        if series.impossible:
            assert not series.outcomes and not series.counted
            assert "has no n+ diffusion to be pulled down" in series.impossible or \
                   "has no p+ diffusion to be pulled up" in series.impossible
    assert upset.figures(found, None)["single_node_flips"] == sum(1 for s in found if s.flipped)


@pytest.mark.parametrize("order", [(0.9e-9, 0.3e-9), (0.3e-9, 0.9e-9)])
def test_edge_window_is_the_longest_clock_to_q_after_a_master_strike(order):
    from ifguard.seu import Outcome
    series = []
    for delay in order:
        s = upset.Series("c", ["M0"], "edge_bit0", upset.EDGE_WINDOW, 0, 27.0, "typ")
        s.outcomes = [Outcome("c", "M0", "edge_bit0", 0, 20e-15, False, [], clock_to_q=delay),
                      Outcome("c", "M0", "edge_bit0", 0, 1e-12, False, [], clock_to_q=None)]
        series.append(s)

    # A clock to Q of another kind of run is not part of the window
    other = upset.Series("c", ["CKB0"], "edge_bit0", "other node, D opposite, across CLK rising", 0, 27.0, "typ")
    other.outcomes = [Outcome("c", "CKB0", "edge_bit0", 0, 20e-15, False, [], clock_to_q=5e-9)]
    values = upset.figures(series + [other], None)
    print(f"edge window of {order}: {values['edge_window_ps']:.0f} ps", flush=True)
    assert values["edge_window_ps"] == pytest.approx(900.0)
    assert "edge_window_ps" not in upset.figures([other], None)
