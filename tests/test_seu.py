"""Strike core, and the flip-flop's function on its schematic"""

import math
from pathlib import Path

import pytest

from ifguard import ngspice, seu, waves
from ifguard.dicecells import DFF
from ifguard.ngspice import Corner, SimulationError, read_corners
from ifguard.seu import StrikeError

CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 27.0, Path("build/lib/ifguard_typ_1p20V_25C.lib"))


def bare_header(folder, title):
    netlist = folder / "empty.spice"
    netlist.write_text("* no cell\n")
    return ngspice.header(title, CORNER, netlist)


def test_pulse_carries_q_by_hand():
    # The integral of Q (exp(-t/tf) - exp(-t/tr)) / (tf - tr) over all time is Q (tf - tr) / (tf - tr)
    assert seu.pulse_charge(float("inf")) == pytest.approx(1.0)
    window = 1e-9
    by_hand = 1 - (200e-12 * math.exp(-window / 200e-12) - 20e-12 * math.exp(-window / 20e-12)) / 180e-12
    assert seu.pulse_charge(window) == pytest.approx(by_hand)
    assert seu.pulse_charge(window) == pytest.approx(0.99251, abs=1e-5)


def test_source_integral_in_ngspice(tmp_path):
    # Drive the pulse into a 0 V source and integrate its current, over 15 tf
    charge, start, stop = 100e-15, 50e-12, 50e-12 + 15 * seu.FALL
    lines = bare_header(tmp_path, "strike source integral")
    lines += [f".param q={charge}", "vammeter node 0 0", seu.strike_source("node", 1, start),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.05p {stop:g} 0 0.2p", "wrdata pulse.txt i(vammeter)", "quit", ".endc", ".end"]
    ngspice.run(lines, tmp_path)
    data = ngspice.read_table(tmp_path / "pulse.txt", ["i(vammeter)"])
    moved = waves.integral(data["time"], data["i(vammeter)"])
    expected = charge * seu.pulse_charge(stop - start)
    print(f"strike source: {moved * 1e15:.4f} fC through the source, {expected * 1e15:.4f} fC from the closed form", flush=True)
    assert moved == pytest.approx(expected, rel=0.005)
    assert moved == pytest.approx(charge, rel=0.005)


def tiny_cell(folder):
    """Return a cell with one node held at 1 through 100 kohm, one held at 0, and Q held at 1."""
    text = (".subckt tiny HIGH LOW Q VDD VSS\nrhigh HIGH VDD 100k\nrlow LOW VSS 100k\nrq Q VDD 100k\n"
            "rinner INNER VSS 1meg\n.ends tiny\n")
    return seu.Cell("tiny", ["HIGH", "LOW", "Q", "VDD", "VSS"], ["INNER"], text, ["HIGH", "LOW", "Q"], [], [],
                    grid="ifg_dice_dff_1")


HELD = {"HIGH": 1, "LOW": 0, "Q": 1}


def held_output(high=1.2, low=0.0, q=1.2, stop=4.6e-9, columns="v(high) v(low) v(q) v(xdut.inner) v(clk)",
                inner=0.0):
    """Return wrdata text of the tiny cell through a hold_clk_high run, its nodes moving to the given ends; the struck
    node INNER moves to inner over the last 100 ps."""
    rows = [f" time {columns}"]
    for when, values in ((0.0, (1.2, 0.0, 1.2, 0.0, 1.2)), (1.6e-9, (1.2, 0.0, 1.2, 0.0, 1.2)),
                         (stop - 0.1e-9, (high, low, q, 0.0, 1.2)), (stop, (high, low, q, inner, 1.2))):
        rows.append(f" {when:.6g} " + " ".join(f"{value:.6g}" for value in values[:len(columns.split())]))
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("node, sense, held", [("HIGH", 1, 1.2), ("LOW", -1, 0.0)])
def test_source_sense(tmp_path, node, sense, held):
    cell = tiny_cell(tmp_path)
    netlist = tmp_path / "tiny.spice"
    netlist.write_text(cell.text)
    lines = ngspice.header("strike sense", CORNER, netlist)
    lines += [".param q=20e-15", "xdut high low q vdd vss tiny", "vvdd vdd 0 1.2", "vvss vss 0 0",
              seu.strike_source(node.lower(), sense, 100e-12), ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "tran 1p 1n 0 2p", f"wrdata sense.txt v({node.lower()})", "quit", ".endc", ".end"]
    ngspice.run(lines, tmp_path)
    values = ngspice.read_table(tmp_path / "sense.txt", [f"v({node.lower()})"])[f"v({node.lower()})"]
    swing = min(values) - held if sense > 0 else max(values) - held
    print(f"strike sense: {node} held at {held} V moves {swing:+.3f} V", flush=True)

    # A node at 1 is pulled down and a node at 0 up, by far more than noise
    assert (swing < -0.3) if sense > 0 else (swing > 0.3)


def test_unknown_sense_fails():
    with pytest.raises(StrikeError, match="sense"):
        seu.strike_source("node", 0, 0.0)


def test_node_not_in_the_netlist_fails(tmp_path):
    cell = tiny_cell(tmp_path)
    with pytest.raises(StrikeError, match=r"node nokit_node is not in the netlist \(charges 20 fC, 1000 fC\)"):
        seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "nokit_node", 1, {}, tmp_path, tmp_path / "n.sp",
                        (20e-15, 1000e-15))


def test_run_that_stops_names_node_and_charge(tmp_path, monkeypatch):
    cell = tiny_cell(tmp_path)
    monkeypatch.setattr(ngspice, "run", lambda lines, folder, timeout=0: "ngspice-45 done\n")
    with pytest.raises(StrikeError, match="strike on INNER at 100 fC: .*stopped early"):
        seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, HELD, tmp_path,
                        tmp_path / "n.sp", (100e-15,))


def test_ngspice_error_names_node_and_charges(tmp_path, monkeypatch):
    def failing(lines, folder, timeout=0):
        raise SimulationError("ngspice reported 'Error on line 12'")

    cell = tiny_cell(tmp_path)
    monkeypatch.setattr(ngspice, "run", failing)
    with pytest.raises(StrikeError, match="strike on INNER at 20, 1000 fC: ngspice reported"):
        seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, {}, tmp_path, tmp_path / "n.sp",
                        (20e-15, 1000e-15))


def fake_output(text):
    def run(lines, folder, timeout=0):
        (Path(folder) / "strike_0.txt").write_text(text)
        return "ngspice-45 done\n"
    return run


def test_garbled_output_names_node_and_charge(tmp_path, monkeypatch):
    cell = tiny_cell(tmp_path)
    garbled = held_output().replace(" 4.6e-09 1.2 0 1.2 0 1.2", " 4.6e-09 1.2 0.0O 1.2 0 1.2")
    monkeypatch.setattr(ngspice, "run", fake_output(garbled))
    with pytest.raises(StrikeError, match="strike on INNER at 1000 fC: .*unreadable line"):
        seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, HELD, tmp_path,
                        tmp_path / "n.sp", (1000e-15,))


def test_unreadable_state_names_node_and_charge(tmp_path, monkeypatch):
    cell = tiny_cell(tmp_path)
    monkeypatch.setattr(ngspice, "run", fake_output(held_output(high=0.6)))
    with pytest.raises(StrikeError, match="strike on INNER at 20 fC: HIGH ends at 0.600 V, neither 0 nor 1"):
        seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, HELD, tmp_path,
                        tmp_path / "n.sp", (20e-15,))


def test_output_without_q_names_node_and_charge(tmp_path, monkeypatch):
    cell = tiny_cell(tmp_path)
    monkeypatch.setattr(ngspice, "run", fake_output(held_output(columns="v(high) v(low) v(xdut.inner) v(clk)")))
    with pytest.raises(StrikeError, match=r"strike on INNER at 100 fC: .*header .* is not time v\(high\) v\(low\) v\(q\)"):
        seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, HELD, tmp_path,
                        tmp_path / "n.sp", (100e-15,))


def test_output_that_ends_before_the_read_names_corner_node_and_charge(tmp_path, monkeypatch):
    # A hold run reads its state 3 ns after the strike at 1.6 ns
    cell = tiny_cell(tmp_path)
    monkeypatch.setattr(ngspice, "run", fake_output(held_output(stop=4.5e-9)))
    with pytest.raises(StrikeError, match="tiny hold_clk_high_bit1 at typ_1p20V_25C, 27 C, strike on INNER at 1000 fC: "
                                          "the run ends at 4.5 ns, before the read at 4.6 ns"):
        seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, HELD, tmp_path,
                        tmp_path / "n.sp", (1000e-15,))


@pytest.mark.parametrize("inner, fails", [(0.011, False), (0.013, True)])
def test_struck_node_that_has_not_settled_by_the_read_fails(tmp_path, monkeypatch, inner, fails):
    # A struck node may move 1% of the 1.2 V supply, 12 mV, over the last 200 ps
    cell = tiny_cell(tmp_path)
    monkeypatch.setattr(ngspice, "run", fake_output(held_output(inner=inner)))
    strike = lambda: seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, HELD, tmp_path,
                                     tmp_path / "n.sp", (1000e-15,))
    if fails:
        with pytest.raises(StrikeError, match="at typ_1p20V_25C, 27 C, strike on INNER at 1000 fC: INNER has not "
                                              "settled by the read: it moves 13.0 mV in the last 200 ps"):
            strike()
    else:
        [outcome] = strike()
        assert not outcome.flipped


@pytest.mark.parametrize("first, second", [(1, 0), (0, 1)])
def test_flip_is_read_against_the_reference(tmp_path, monkeypatch, first, second):
    cell = tiny_cell(tmp_path)
    monkeypatch.setattr(ngspice, "run", fake_output(held_output(high=first * 1.2, low=second * 1.2)))
    [outcome] = seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, HELD,
                                tmp_path, tmp_path / "n.sp", (20e-15,))
    assert outcome.flipped == ((first, second) != (1, 0))
    assert outcome.wrong == ([] if first == 1 else ["HIGH", "LOW"])


def test_q_held_over_the_window_reads_no_glitch(tmp_path, monkeypatch):
    cell = tiny_cell(tmp_path)
    monkeypatch.setattr(ngspice, "run", fake_output(held_output()))
    [outcome] = seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, HELD,
                                tmp_path, tmp_path / "n.sp", (20e-15,))
    assert (outcome.q_wrong, outcome.q_excursion, outcome.clock_to_q) == (0.0, 0.0, None)


# Q figures against hand values

def trapezoid(rest, peak, middle, width, edge=100e-12, step=7e-12, stop=5e-9):
    """Return times and values of a trapezoid from rest to peak whose crossings of the mid level lie width apart,
    centred on middle, sampled every step with straight edges."""
    corners = [(0.0, rest), (middle - width / 2 - edge / 2, rest), (middle - width / 2 + edge / 2, peak),
               (middle + width / 2 - edge / 2, peak), (middle + width / 2 + edge / 2, rest), (stop, rest)]
    times = [index * step for index in range(int(stop / step) + 1)]
    if times[-1] < stop:
        times.append(stop)
    values = []
    for when in times:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= when <= t1:
                values.append(v0 + (v1 - v0) * (when - t0) / (t1 - t0))
                break
    return times, values


@pytest.mark.parametrize("expected, rest, peak", [(0, 0.0, 1.2), (1, 1.2, 0.0)], ids=["rising", "falling"])
def test_excursion_of_500_ps_measures_500_ps(expected, rest, peak):
    times, values = trapezoid(rest, peak, 2.5e-9, 500e-12)
    wrong, excursion = seu.wrong_time(times, values, 1.2, expected, 1.6e-9, 4.6e-9)
    print(f"wrong time: {wrong * 1e12:.3f} ps against the 500 ps that the waveform was drawn with, "
          f"excursion {100 * excursion:.1f}%", flush=True)
    assert wrong == pytest.approx(500e-12, abs=1e-12)
    assert excursion == pytest.approx(1.0)


def test_excursion_that_never_crosses_reads_zero():
    # A dip from 1.2 V to 0.9 V is a quarter of VDD and never reaches 0.6 V
    times, values = trapezoid(1.2, 0.9, 2.5e-9, 500e-12)
    wrong, excursion = seu.wrong_time(times, values, 1.2, 1, 1.6e-9, 4.6e-9)
    assert wrong == 0.0
    assert excursion == pytest.approx(0.25)


def test_excursion_outside_the_window_is_not_counted():
    times, values = trapezoid(0.0, 1.2, 1.0e-9, 500e-12)
    assert seu.wrong_time(times, values, 1.2, 0, 1.6e-9, 4.6e-9) == (0.0, 0.0)


@pytest.mark.parametrize("change, message", [
    (lambda times, values: (times, values[:-1]), "not two or more of each"),
    (lambda times, values: (times[:1], values[:1]), "not two or more of each"),
    (lambda times, values: (times, values[:100] + [float("nan")] + values[101:]), "not a finite number"),
    (lambda times, values: (times[:100] + [times[98]] + times[101:], values), "times do not rise"),
    (lambda times, values: ([t for t in times if t < 4.5e-9], [v for t, v in zip(times, values) if t < 4.5e-9]),
     "not the window"),
    (lambda times, values: ([t for t in times if t > 1.7e-9], [v for t, v in zip(times, values) if t > 1.7e-9]),
     "not the window"),
], ids=["unequal", "one sample", "nan", "times fall", "ends early", "starts late"])
def test_garbled_or_short_waveform_fails(change, message):
    times, values = change(*trapezoid(0.0, 1.2, 2.5e-9, 500e-12))
    with pytest.raises(waves.MeasureError, match=message):
        seu.wrong_time(times, values, 1.2, 0, 1.6e-9, 4.6e-9)


def ramp_at(times, middle, rising, edge=50e-12, vdd=1.2):
    """Return a straight edge that crosses vdd/2 at middle."""
    values = []
    for when in times:
        share = min(1.0, max(0.0, (when - middle) / edge + 0.5))
        values.append(vdd * (share if rising else 1 - share))
    return values


@pytest.mark.parametrize("new", [0, 1])
def test_clock_to_q_against_hand_value(new):
    times = [index * 5e-12 for index in range(1001)]
    clk = ramp_at(times, 2.575e-9, True)
    q = ramp_at(times, 2.575e-9 + 147e-12, bool(new))
    assert seu.clock_to_q(times, clk, q, 1.2, 2.5e-9, 5e-9, new) == pytest.approx(147e-12, abs=1e-13)


def test_clock_to_q_takes_the_last_edge_of_q():
    times = [index * 5e-12 for index in range(1001)]
    clk = ramp_at(times, 2.575e-9, True)
    first, second = ramp_at(times, 2.7e-9, True), ramp_at(times, 3.6e-9, True)
    dip = ramp_at(times, 3.0e-9, False)
    q = [a if t < 2.9e-9 else (d if t < 3.3e-9 else b) for t, a, d, b in zip(times, first, dip, second)]
    assert seu.clock_to_q(times, clk, q, 1.2, 2.5e-9, 5e-9, 1) == pytest.approx(1.025e-9, abs=1e-13)


def test_clock_to_q_of_a_q_that_moves_before_clk_is_negative():
    times = [index * 5e-12 for index in range(1001)]
    clk = ramp_at(times, 2.575e-9, True)
    q = ramp_at(times, 2.525e-9, False)
    assert seu.clock_to_q(times, clk, q, 1.2, 2.5e-9, 5e-9, 0) == pytest.approx(-50e-12, abs=1e-13)


def test_clock_to_q_with_q_moving_the_wrong_way_fails():
    times = [index * 5e-12 for index in range(1001)]
    clk = ramp_at(times, 2.575e-9, True)
    q = ramp_at(times, 2.7e-9, False)
    with pytest.raises(waves.MeasureError, match="Q does not cross to 1"):
        seu.clock_to_q(times, clk, q, 1.2, 2.5e-9, 5e-9, 1)


def test_cdl_rings_become_ties():
    lines = [".SUBCKT tiny A Y VDD VSS", "MN0 Y A VSS sub sg13_lv_nmos w=1u l=0.13u ng=1",
             "RPRING VSS sub ptap1 A=1p P=4u", ".ENDS tiny"]
    text, ports, nodes = seu.spice_of_cdl(lines, "tiny")
    assert "XMN0 Y A VSS sub sg13_lv_nmos w=1u l=0.13u ng=1" in text
    assert "VRPRING sub VSS 0" in text
    assert ports == ["A", "Y", "VDD", "VSS"] and nodes == []


def test_unexpected_cdl_line_fails():
    with pytest.raises(StrikeError, match="unexpected netlist line"):
        seu.spice_of_cdl([".SUBCKT tiny A VDD VSS", "C1 A VSS 1f", ".ENDS tiny"], "tiny")


def test_every_node_of_the_flip_flop_is_planned():
    cell = seu.own_cell(DFF)
    planned = {node for _, nodes in seu.plan(cell) for node in nodes}
    assert planned == set(cell.nodes) | {"Q"}
    assert {f"M{i}" for i in range(4)} | {f"S{i}" for i in range(4)} <= planned


@pytest.mark.parametrize("corner", read_corners(), ids=lambda corner: corner.name)
def test_flip_flop_takes_d_at_rising_clk(tmp_path, corner):
    cell = seu.own_cell(DFF)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(cell.text)
    delays = seu.capture(cell, corner, tmp_path, netlist)
    print(f"capture: {cell.name} {corner.name}: clock to Q "
          f"{', '.join(f'{edge} {delay * 1e12:.1f} ps' for edge, delay in delays)}", flush=True)
    assert [edge for edge, _ in delays] == ["rise", "fall", "rise"]
    assert all(0 < delay < 0.5e-9 for _, delay in delays)


# The flip-flop read from an extracted netlist

def extracted_copy(tmp_path, edit):
    """Write the schematic as a flat netlist of the kind that signoff extract writes, changed by edit."""
    cell = seu.own_cell(DFF)
    lines = [line for line in cell.text.splitlines() if not line.startswith("V")]
    lines = [line.replace(" sub ", " VSS ").replace(" well ", " VDD ") for line in lines]
    path = tmp_path / "ifg_dice_dff_1.spice"
    path.write_text("* ifg_dice_dff_1, a test copy\n" + "\n".join(edit(lines)) + "\n")
    return path


def test_extracted_node_named_by_place_is_found_by_its_devices(tmp_path):
    path = extracted_copy(tmp_path, lambda lines: [line.replace(" QPA ", " net_1_2_3_4 ") for line in lines])
    cell = seu.extracted_cell(DFF, path)
    assert cell.aliases == {"QPA": "net_1_2_3_4"}
    assert cell.node_ref("QPA") == "xdut.net_1_2_3_4"


def test_extracted_netlist_without_a_struck_node_fails_naming_it(tmp_path):
    path = extracted_copy(tmp_path, lambda lines: [line for line in lines if " CKB2 " not in line + " "])
    with pytest.raises(StrikeError, match="lacks the node CKB2, which the strike runs name"):
        seu.extracted_cell(DFF, path)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(StrikeError, match="missing extracted netlist"):
        seu.extracted_cell(DFF, tmp_path / "none.spice")


# Strike senses from the diffusions of the netlist

def stacked_cell():
    path = Path(__file__).parent / "cases" / "stacked_inverter.cdl"
    text, ports, nodes = seu.spice_of_cdl(seu.read_subckt(path, "stacked_inverter"), "stacked_inverter")
    return seu.Cell("stacked_inverter", ports, nodes, text, ["Y"], [], [], grid="ifg_dice_dff_1")


@pytest.mark.parametrize("node, down, up", [("Y", True, True), ("NMID", True, False), ("PMID", False, True)])
def test_strike_senses_follow_the_diffusions(node, down, up):
    # A pull-down needs n+ diffusion in the substrate, a pull-up p+ diffusion in NWell
    cell = stacked_cell()
    print(f"senses: {node} has {sorted(cell.diffusions(node))}", flush=True)
    assert (seu.possible(cell, node, 1), seu.possible(cell, node, -1)) == (down, up)


def test_gate_only_net_takes_no_strike():
    cell = stacked_cell()
    assert cell.diffusions("A") == set()
    assert not seu.possible(cell, "A", 1) and not seu.possible(cell, "A", -1)


def test_node_that_no_transistor_reaches_fails():
    with pytest.raises(StrikeError, match="no transistor of the netlist reaches node NOSUCH"):
        seu.possible(stacked_cell(), "NOSUCH", 1)


def test_transistor_of_neither_kind_fails():
    cell = stacked_cell()
    cell.text = cell.text.replace("sg13_lv_nmos", "nokit_mosvar", 1)
    with pytest.raises(StrikeError, match="transistor model nokit_mosvar on Y is neither nmos nor pmos"):
        cell.diffusions("Y")


def test_extracted_write_stack_nodes_have_one_diffusion():
    # Read the extracted flip-flop: storage nodes have both kinds, a write stack node one
    cell = seu.extracted_cell(DFF)
    for node in cell.master + cell.slave:
        assert cell.diffusions(node) == {"n", "p"}, node
    assert cell.diffusions("MWN0") == {"n"} and cell.diffusions("MWP0") == {"p"}


# Runs that start from the reference's state

def test_shifted_waveform_starts_at_its_level_there():
    points = [(0.0, 0), (1.0e-9, 1), (2.5e-9 + 50e-12, 0)]
    assert seu.shifted(points, 2.48e-9, "CLK") == [(0.0, 1), (pytest.approx(70e-12), 0)]


def test_shifted_waveform_refuses_an_edge_under_way():
    with pytest.raises(StrikeError, match="CLK: an edge at 1 ns is under way at 1.02 ns"):
        seu.shifted([(0.0, 0), (1.0e-9, 1)], 1.02e-9, "CLK")


def write_initial(folder, lines):
    path = folder / "initial.txt"
    path.write_text("* Intermediate Transient Solution\n" + "\n".join(lines) + "\n")
    return path


def test_initial_state_keeps_the_cell_and_q(tmp_path):
    # Leave the driven ports and the supplies to their sources
    cell = seu.Cell("tiny", ["HIGH", "LOW", "Q", "VDD", "VSS"], ["INNER"], "", ["INNER", "Q"], [], [])
    lines = [".ic v(high) = 1.2", ".ic v(low) = 0", ".ic v(q) = 1.19", ".ic v(xdut.inner) = 0.01", ".ic v(vdd) = 1.2"]
    found = seu.initial_state(write_initial(tmp_path, lines), cell, "case")
    assert found == [".ic v(q)=1.19", ".ic v(xdut.inner)=0.01"]


@pytest.mark.parametrize("lines, message", [
    ([".ic v(q) = 1.1x"], "unreadable line: .ic v\\(q\\) = 1.1x"),
    ([".ic q = 1.1"], "unreadable line"),
    ([".ic v(xdut.inner) = 0.0"], "holds no voltage of Q"),
    ([".ic v(q) = nan"], "q is not a finite voltage")])
def test_garbled_initial_state_fails(tmp_path, lines, message):
    cell = seu.Cell("tiny", ["Q"], ["INNER"], "", ["Q"], [], [])
    with pytest.raises(StrikeError, match=f"case: .*{message}"):
        seu.initial_state(write_initial(tmp_path, lines), cell, "case")


def test_missing_initial_state_fails(tmp_path):
    with pytest.raises(StrikeError, match="case: ngspice wrote no node voltages"):
        seu.initial_state(tmp_path / "initial.txt", seu.Cell("tiny", ["Q"], [], "", ["Q"], [], []), "case")
