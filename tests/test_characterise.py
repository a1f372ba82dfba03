"""Characteriser measurements and its refusals"""

import math
from pathlib import Path

import pytest

from conftest import CASES, ROOT
import ifguard.characterise as characterise
from ifguard import ngspice, waves
from ifguard.characterise import Arc, CharacteriseError, Job, liberty
from ifguard.liberty import parse
from ifguard.waves import MeasureError
from ifguard.ngspice import Corner, CornerError, SimulationError

VDD = 1.2
RC = 50e-12
CORNER = Corner("typ_1p20V_25C", "tt", VDD, 25.0, Path("build/lib/ifguard_typ_1p20V_25C.lib"))


def rc_step(rising, samples=20000, start=100e-12, span=12 * RC):
    """Return time, an ideal input step at start, and the RC response of the output to it."""
    times = [index * (start + span) / samples for index in range(samples + 1)]
    step = [(VDD if rising else 0.0) if time >= start else (0.0 if rising else VDD) for time in times]
    response = []
    for time in times:
        settled = 1 - math.exp(-(time - start) / RC) if time > start else 0.0
        response.append(VDD * settled if rising else VDD * (1 - settled))
    return times, step, response


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_rc_step_delay_and_slew_by_hand(rising):
    times, step, response = rc_step(rising)
    sense = 1 if rising else -1
    delay = waves.delay(times, step, response, VDD, sense, sense)
    slew = waves.slew(times, response, VDD, sense)
    print(f"rc step {'rise' if rising else 'fall'}: delay {delay / RC:.4f} RC, slew {slew / RC:.4f} RC", flush=True)

    # 50% at ln 2 RC, 20% to 80% over ln 4 RC
    assert delay == pytest.approx(math.log(2) * RC, rel=0.01)
    assert slew == pytest.approx(math.log(4) * RC, rel=0.01)
    assert delay == pytest.approx(0.693 * RC, rel=0.01)
    assert slew == pytest.approx(1.386 * RC, rel=0.01)


def test_edge_of_the_wrong_sense_is_refused():
    times, step, response = rc_step(True)
    with pytest.raises(MeasureError, match="never crosses .* falling"):
        waves.slew(times, response, VDD, -1)
    with pytest.raises(MeasureError, match="output never crosses"):
        waves.delay(times, step, response, VDD, 1, -1)


@pytest.mark.parametrize("glitch_first", [True, False])
def test_last_crossing_is_the_later_edge(glitch_first):
    # Two rising crossings of 0.6 V, 100 ps apart, with the output dipping between them
    times = [0, 100e-12, 200e-12, 300e-12, 400e-12]
    values = [0.0, 1.2, 0.0, 1.2, 1.2] if glitch_first else [0.0, 0.0, 0.0, 1.2, 1.2]
    crossing = waves.last_crossing(times, values, 0.6, 1, "output")
    print(f"last crossing: {crossing * 1e12:.1f} ps", flush=True)
    assert crossing == pytest.approx(250e-12)


def test_integral_by_hand():
    times = [0.0, 1.0, 3.0]
    assert waves.integral(times, [2.0, 2.0, 4.0]) == pytest.approx(2.0 + 6.0)
    assert waves.integral(times, [2.0, 2.0, 4.0], start=1.0) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        waves.integral(times, [1.0, 2.0])


@pytest.mark.parametrize("passes_high", [True, False], ids=["fails-then-passes", "passes-then-fails"])
def test_bisection_in_both_orders(passes_high):
    boundary = 3.7
    calls = []

    def passes(value):
        calls.append(value)
        return value >= boundary if passes_high else value <= boundary

    pass_side, fail_side = waves.bisect(passes, 0.0, 10.0, steps=14)
    print(f"bisect: pass at {pass_side:.5f}, fail at {fail_side:.5f}, {len(calls)} evaluations", flush=True)
    assert len(calls) == 16
    assert abs(pass_side - fail_side) == pytest.approx(10.0 / 2 ** 14)
    assert passes(pass_side) and not passes(fail_side)
    assert min(pass_side, fail_side) <= boundary <= max(pass_side, fail_side)


@pytest.mark.parametrize("outcome", [True, False])
def test_bisection_without_a_boundary_fails(outcome):
    with pytest.raises(MeasureError, match="no boundary"):
        waves.bisect(lambda value: outcome, 0.0, 1.0, steps=4)


@pytest.mark.parametrize("boundary", [0.0004, 1.37, 3.7, 5.0, 9.9996])
@pytest.mark.parametrize("guess", [0.5, 3.6, 3.8, 9.5])
def test_bisection_near_a_guess_gives_what_bisection_gives(boundary, guess):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= boundary

    plain = waves.bisect(passes, 0.0, 10.0, steps=14)
    plain_calls, calls[:] = len(calls), []
    near = waves.bisect_near(passes, 0.0, 10.0, 14, guess, depth=8)
    print(f"bisect near {guess}: boundary {boundary}, {len(calls)} evaluations against {plain_calls}", flush=True)
    assert near == plain
    assert len(set(calls)) == len(calls)


def test_bisection_near_a_good_guess_runs_less():
    calls = []
    near = waves.bisect_near(lambda value: calls.append(value) or value >= 3.7, 0.0, 10.0, 14, 3.71, depth=8)
    print(f"bisect near 3.71: {len(calls)} evaluations against 16", flush=True)
    assert near == waves.bisect(lambda value: value >= 3.7, 0.0, 10.0, 14)
    assert len(calls) == 2 + 14 - 8


@pytest.mark.parametrize("outcome", [True, False])
def test_bisection_near_a_guess_without_a_boundary_fails(outcome):
    with pytest.raises(MeasureError, match="no boundary"):
        waves.bisect_near(lambda value: outcome, 0.0, 1.0, 4, 0.5, depth=2)


def test_bisection_near_a_guess_in_the_other_order_gives_what_bisection_gives():
    near = waves.bisect_near(lambda value: value <= 3.7, 0.0, 10.0, 14, 3.7, depth=8)
    assert near == waves.bisect(lambda value: value <= 3.7, 0.0, 10.0, 14)


def synthetic_edge(rising_output, load, leakage_amps=1e-9, cin=5e-15):
    """Return wrdata columns of an inverter edge whose supply only charges the load, plus a steady leakage."""
    times, step, response = rc_step(not rising_output)
    _, _, output = rc_step(rising_output)
    slope = [0.0] + [(output[i] - output[i - 1]) / (times[i] - times[i - 1]) for i in range(1, len(times))]
    slope_in = [0.0] + [(response[i] - response[i - 1]) / (times[i] - times[i - 1]) for i in range(1, len(times))]
    # Supply current into the source's plus node is negative while it delivers charge
    supply = [-(load * rate if rising_output else 0.0) - leakage_amps for rate in slope]
    source = [-cin * rate for rate in slope_in]
    return {"time": times, "v(a)": response, "v(y)": output, "i(vin)": source, "i(vvdd)": supply}


@pytest.mark.parametrize("rising_output", [True, False], ids=["output-rise", "output-fall"])
def test_energy_and_capacitance_by_hand(rising_output):
    load = 10e-15
    data = synthetic_edge(rising_output, load)
    arc = Arc("ifg_inv_2", "A", "Y", {}, "negative_unate")
    point = characterise.measure_edge(data, arc, CORNER, load * 1e12, not rising_output)
    print(f"synthetic edge: energy {point['energy'] * 1e15:.4f} fJ, capacitance {point['capacitance'] * 1e15:.3f} fF",
          flush=True)

    # The supply charges only the load, which the energy leaves out, and the leakage is steady
    assert abs(point["energy"]) < 0.01 * load * VDD ** 2
    assert point["capacitance"] == pytest.approx(5e-15, rel=0.01)
    assert point["out_sense"] == (1 if rising_output else -1)


def test_energy_counts_charge_beyond_the_load():
    load = 10e-15
    data = synthetic_edge(True, load)
    # Add 2 fF of internal charge drawn with the load
    extra = synthetic_edge(True, 2e-15, leakage_amps=0.0)
    data["i(vvdd)"] = [a + b for a, b in zip(data["i(vvdd)"], extra["i(vvdd)"])]
    point = characterise.measure_edge(data, Arc("ifg_inv_2", "A", "Y", {}, "negative_unate"), CORNER, 0.01, False)
    assert point["energy"] == pytest.approx(2e-15 * VDD ** 2, rel=0.01)


def test_unsettled_output_fails():
    data = synthetic_edge(True, 10e-15)
    cut = len(data["time"]) // 40
    short = {name: values[:cut] for name, values in data.items()}
    with pytest.raises(MeasureError, match="stopped before it settled"):
        characterise.measure_edge(short, Arc("ifg_inv_2", "A", "Y", {}, "negative_unate"), CORNER, 0.01, False)


@pytest.mark.parametrize("order", [(4.0, 6.0), (6.0, 4.0)])
def test_capacitance_range_in_both_orders(order):
    first, second = order
    points = [((1, 0), first), ((2, 3), second), ((1, 0), second)]
    quoted, (least, greatest) = characterise.input_capacitance(points)
    assert quoted == pytest.approx(5.0)
    assert (least, greatest) == (4.0, 6.0)


def test_capacitance_without_the_quoted_point_fails():
    with pytest.raises(CharacteriseError, match="table point"):
        characterise.input_capacitance([((0, 0), 4.0)])


def test_arcs_and_senses():
    inverter = characterise.arcs_of("ifg_inv_2", ["A"], ["Y"])
    buffer = characterise.arcs_of("ifg_buf_4", ["A"], ["X"])
    assert [(arc.pin, arc.output, arc.sense) for arc in inverter] == [("A", "Y", "negative_unate")]
    assert [(arc.pin, arc.output, arc.sense) for arc in buffer] == [("A", "X", "positive_unate")]
    with pytest.raises(CharacteriseError, match="outputs"):
        characterise.arcs_of("ifg_inv_2", ["A"], ["Z"])


def test_function_naming_no_input_fails():
    with pytest.raises(CharacteriseError, match="nokit"):
        characterise.evaluate("!nokit", {"A": 1})


# Refusals of inputs

def test_corners_come_from_the_limits_file():
    corners = ngspice.read_corners(ROOT / "signoff" / "ifguard.limits.toml")
    assert [(c.name, c.process, c.vdd, c.temp) for c in corners] == [
        ("typ_1p20V_25C", "tt", 1.2, 25.0), ("slow_1p08V_125C", "ss", 1.08, 125.0)]
    assert [c.lib.as_posix() for c in corners] == ["build/lib/ifguard_typ_1p20V_25C.lib",
                                                  "build/lib/ifguard_slow_1p08V_125C.lib"]


def test_corner_missing_from_the_limits_file_fails():
    with pytest.raises(CharacteriseError, match="nokit_1p20V_25C is not in"):
        characterise.pick_corners(["nokit_1p20V_25C"], ROOT / "signoff" / "ifguard.limits.toml")


def test_corner_without_its_temperature_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\nlib = ["lib/a.lib"]\n')
    with pytest.raises(CornerError, match="a corner has no temp"):
        ngspice.read_corners(limits)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CornerError, match="missing limits file"):
        ngspice.read_corners(tmp_path / "none.toml")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    with pytest.raises(CharacteriseError, match="ifg_inv_2, every corner and arc: missing extracted netlist"):
        characterise.plan(["ifg_inv_2"], [CORNER])


def test_cell_of_unknown_kind_fails(tmp_path, monkeypatch):
    with pytest.raises(CharacteriseError, match="nokit_inv_1: neither"):
        characterise.plan(["nokit_inv_1"], [CORNER])


def deck_of(folder, body):
    netlist = folder / "cell.spice"
    netlist.write_text(".subckt ifg_inv_2 A Y VDD VSS\nR1 A Y 1k\n.ends ifg_inv_2\n")
    return ngspice.header("probe", CORNER, netlist) + body


def test_ngspice_error_fails(tmp_path):
    deck = deck_of(tmp_path, ["xdut a y vdd vss nokit_inv_1", "vvdd vdd 0 1.2", ".control", "op", "quit", ".endc", ".end"])
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path)
    print(f"ngspice error: {ngspice.first_fatal((tmp_path / 'ngspice.log').read_text())}", flush=True)


def test_run_that_stops_early_fails(tmp_path):
    # The deck quits before its transient writes any data
    deck = deck_of(tmp_path, ["xdut a y vdd vss ifg_inv_2", "va a 0 0", "vvdd vdd 0 1.2", ".control", "quit",
                              "tran 1p 1n", "wrdata out.txt v(y)", ".endc", ".end"])
    ngspice.run(deck, tmp_path)
    with pytest.raises(SimulationError, match="stopped early"):
        ngspice.read_table(tmp_path / "out.txt", ["v(y)"])


def test_row_that_stops_early_names_cell_corner_and_arc(tmp_path, monkeypatch):
    # Let ngspice "run" without writing any data, as a deck that quits early would
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, timeout=0: "ngspice-45 done\n")
    arc = Arc("ifg_inv_2", "A", "Y", {}, "negative_unate")
    job = characterise.Job("ifg_inv_2", CORNER, "row", "arc0_slew0", arc=arc, slew_index=0)
    setup = {"netlist": tmp_path / "none.spice", "ports": ["A", "Y", "VDD", "VSS"], "slews": [0.0186], "loads": [0.001]}
    characterise.execute(job, setup)
    assert job.error.startswith("ifg_inv_2 typ_1p20V_25C A->Y: ")
    assert "stopped early" in job.error


def test_garbled_data_line_fails():
    with pytest.raises(SimulationError, match="garbled_wrdata.txt:4: unreadable line"):
        ngspice.read_table(CASES / "garbled_wrdata.txt", ["v(a)", "v(y)"])


def test_wrong_columns_fail():
    with pytest.raises(SimulationError, match="header"):
        ngspice.read_table(CASES / "garbled_wrdata.txt", ["v(y)", "v(a)"])


def test_garbled_printed_value_fails():
    log = "leakage_0 = 8.2e-11\nleakage_1 = 1.4e-1O\n"
    with pytest.raises(SimulationError, match="unreadable value of leakage_1"):
        ngspice.read_printed(log, ["leakage_0", "leakage_1"])


def test_missing_printed_value_fails():
    with pytest.raises(SimulationError, match="printed no leakage_1"):
        ngspice.read_printed("leakage_0 = 8.2e-11\n", ["leakage_0", "leakage_1"])


def test_fatal_log_lines():
    assert ngspice.first_fatal("Error on line 4 or its substitute:\n") != ""
    assert ngspice.first_fatal("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n") != ""
    assert ngspice.first_fatal("Note: No compatibility mode selected!\nngspice-45 done\n") == ""


def test_tie_liberty_holds_its_constant_area_and_one_leakage(monkeypatch):
    monkeypatch.setattr(characterise, "cell_area", lambda cell: 15.12)
    job = Job("ifg_tiehi", CORNER, "leakage", "leakage", result={(): 2.5e-12})
    cell = characterise.assemble_constant("ifg_tiehi", CORNER, [job], 1.2)
    text = "\n".join(liberty.cell_lines(cell))
    print(text, flush=True)
    group = parse("library (case) {\n" + text + "\n}\n").cell("ifg_tiehi")
    pin = group.child("pin", "L_HI")
    assert pin.attributes["function"].strip('"') == "1" and pin.attributes["direction"].strip('"') == "output"
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx(2.5)
    assert float(group.attributes["area"]) == pytest.approx(15.12)
    assert not group.children("leakage_power") and not pin.children("timing")


def test_tie_without_its_leakage_run_fails():
    with pytest.raises(CharacteriseError, match="ifg_tielo typ_1p20V_25C: 0 leakage runs"):
        characterise.assemble_constant("ifg_tielo", CORNER, [], 1.2)


def test_tie_with_an_input_fails(tmp_path, monkeypatch):
    folder = tmp_path / "cells" / "ifg_tiehi"
    folder.mkdir(parents=True)
    (folder / "ifg_tiehi.cdl").write_text(".SUBCKT ifg_tiehi A L_HI VDD VSS\n*.PININFO A:I L_HI:O VDD:B VSS:B\n"
                                          ".ENDS\n")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "ifg_tiehi.spice").write_text(".subckt ifg_tiehi A L_HI VDD VSS\n.ends\n")
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(CharacteriseError, match="ifg_tiehi: schematic pins .* are not the tie's one output L_HI"):
        characterise.plan(["ifg_tiehi"], [CORNER])


def test_tie_leakage_against_the_datasheet_bench(tmp_path):
    # Sign-off simulates no arc of a tie, so its Liberty leakage is held to a second deck here
    from ifguard.datasheet import bench
    netlist = ROOT / "build" / "extracted" / "ifg_tiehi.spice"
    if not netlist.is_file():
        pytest.fail(f"missing {netlist}; run make extract")
    job = Job("ifg_tiehi", CORNER, "leakage", "leakage")
    ports = characterise.ports_of(netlist, "ifg_tiehi")
    (tmp_path / "liberty").mkdir()
    watts = characterise.run_leakage(job, tmp_path / "liberty", netlist, ports, [])[()]
    figures = bench.tie_point("ifg_tiehi", CORNER, netlist, "L_HI", 1, tmp_path / "bench")
    print(f"ifg_tiehi leakage: characteriser {watts * 1e12:.3f} pW, datasheet bench {figures['leakage']:.3f} pW",
          flush=True)
    assert watts * 1e12 == pytest.approx(figures["leakage"], rel=0.01)
