"""Strike core, and the flip-flop's function on its schematic"""

import math
from pathlib import Path

import pytest

from ifguard import ngspice, seu
from ifguard.characterise import measure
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
    moved = measure.integral(data["time"], data["i(vammeter)"])
    expected = charge * seu.pulse_charge(stop - start)
    print(f"strike source: {moved * 1e15:.4f} fC through the source, {expected * 1e15:.4f} fC from the closed form", flush=True)
    assert moved == pytest.approx(expected, rel=0.005)
    assert moved == pytest.approx(charge, rel=0.005)


def tiny_cell(folder):
    """Return a cell with one node held at 1 through 100 kohm and one held at 0."""
    text = (".subckt tiny HIGH LOW VDD VSS\nrhigh HIGH VDD 100k\nrlow LOW VSS 100k\n"
            "rinner INNER VSS 1meg\n.ends tiny\n")
    return seu.Cell("tiny", ["HIGH", "LOW", "VDD", "VSS"], ["INNER"], text, ["HIGH", "LOW"], [], [])


@pytest.mark.parametrize("node, sense, held", [("HIGH", 1, 1.2), ("LOW", -1, 0.0)])
def test_source_sense(tmp_path, node, sense, held):
    cell = tiny_cell(tmp_path)
    netlist = tmp_path / "tiny.spice"
    netlist.write_text(cell.text)
    lines = ngspice.header("strike sense", CORNER, netlist)
    lines += [".param q=20e-15", "xdut high low vdd vss tiny", "vvdd vdd 0 1.2", "vvss vss 0 0",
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
        seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, {"HIGH": 1, "LOW": 0}, tmp_path,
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
    garbled = " time v(high) v(low)\n 0 1.2 0\n 1e-9 1.2 0.0O\n"
    monkeypatch.setattr(ngspice, "run", fake_output(garbled))
    with pytest.raises(StrikeError, match="strike on INNER at 1000 fC: .*unreadable line"):
        seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, {"HIGH": 1, "LOW": 0}, tmp_path,
                        tmp_path / "n.sp", (1000e-15,))


def test_unreadable_state_names_node_and_charge(tmp_path, monkeypatch):
    cell = tiny_cell(tmp_path)
    monkeypatch.setattr(ngspice, "run", fake_output(" time v(high) v(low)\n 0 1.2 0\n 1e-9 0.6 0\n"))
    with pytest.raises(StrikeError, match="strike on INNER at 20 fC: HIGH ends at 0.600 V, neither 0 nor 1"):
        seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, {"HIGH": 1, "LOW": 0}, tmp_path,
                        tmp_path / "n.sp", (20e-15,))


@pytest.mark.parametrize("first, second", [(1, 0), (0, 1)])
def test_flip_is_read_against_the_reference(tmp_path, monkeypatch, first, second):
    cell = tiny_cell(tmp_path)
    text = f" time v(high) v(low)\n 0 1.2 0\n 1e-9 {first * 1.2} {second * 1.2}\n"
    monkeypatch.setattr(ngspice, "run", fake_output(text))
    [outcome] = seu.strike_node(cell, CORNER, seu.Run("hold_clk_high", 1), "INNER", 1, {"HIGH": 1, "LOW": 0},
                                tmp_path, tmp_path / "n.sp", (20e-15,))
    assert outcome.flipped == ((first, second) != (1, 0))
    assert outcome.wrong == ([] if first == 1 else ["HIGH", "LOW"])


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
    cell = seu.own_cell()
    planned = {node for _, nodes in seu.plan(cell) for node in nodes}
    assert planned == set(cell.nodes) | {"Q"}
    assert {f"M{i}" for i in range(4)} | {f"S{i}" for i in range(4)} <= planned


@pytest.mark.parametrize("corner", read_corners(), ids=lambda corner: corner.name)
def test_flip_flop_takes_d_at_rising_clk(tmp_path, corner):
    cell = seu.own_cell()
    netlist = tmp_path / "cell.spice"
    netlist.write_text(cell.text)
    delays = seu.capture(cell, corner, tmp_path, netlist)
    print(f"capture: {cell.name} {corner.name}: clock to Q "
          f"{', '.join(f'{edge} {delay * 1e12:.1f} ps' for edge, delay in delays)}", flush=True)
    assert [edge for edge, _ in delays] == ["rise", "fall", "rise"]
    assert all(0 < delay < 0.5e-9 for _, delay in delays)
