"""Faster simulation settings against the slower ones"""

import time

import pytest

from conftest import ROOT
from ifguard import ngspice, seu, upset
from ifguard.dicecells import DFF
from ifguard.characterise import netlist_of, ports_of, sequential
from ifguard.libtables import kit_index
from ifguard.seu import Run

CELL = "ifg_dice_dff_1"
LIBERTY_TOLERANCE = (0.005, 0.5e-12)    # share of the value, or seconds, whichever is larger


def within(old, new):
    return abs(new - old) <= max(LIBERTY_TOLERANCE[0] * abs(old), LIBERTY_TOLERANCE[1])


def typical(temp=None):
    corner = next(corner for corner in ngspice.read_corners() if corner.process == "tt")
    return corner if temp is None else ngspice.Corner(corner.name, corner.process, corner.vdd, temp, corner.lib)


def flop_bench(folder):
    corner = typical()
    netlist = netlist_of(CELL)
    _, loads = kit_index(CELL, corner)
    return sequential.Bench(CELL, corner, netlist, ports_of(netlist, CELL), sequential.FLOPS[CELL], folder,
                            loads[0] * 1e-12, f"{CELL} settings")


@pytest.mark.parametrize("old, new", [(1.0, 1.0049), (1.0, 0.9951), (100e-12, 100.49e-12), (10e-12, 9.51e-12)])
def test_tolerance_holds_just_inside(old, new):
    assert within(old, new)


@pytest.mark.parametrize("old, new", [(1.0, 1.0051), (1.0, 0.9949), (100e-12, 100.51e-12), (10e-12, 9.49e-12)])
def test_tolerance_fails_just_outside(old, new):
    assert not within(old, new)


def test_setup_bisection_from_the_committed_value_matches_the_plain_one(tmp_path):
    # Bisect the setup time of D rising at the fastest slews both ways, on one bench
    point = sequential.Point("setup", "rise", 0, 0)
    low, high, steps = sequential.bracket(None, point)
    committed = sequential.hints(CELL, typical(), ROOT / "lib").get(("setup", "rise"))
    assert committed, "the committed Liberty holds no setup table of the flip-flop"
    bench = flop_bench(tmp_path)
    try:
        started = time.time()
        plain = sequential.bisect_point(bench, point, sequential.constraint_run, low, high, steps)
        plain_runs, plain_seconds = bench.runs, time.time() - started
        started = time.time()
        near = sequential.bisect_point(bench, point, sequential.constraint_run, low, high, steps,
                                       committed=committed[0][0])
        near_runs, near_seconds = bench.runs - plain_runs, time.time() - started
    finally:
        bench.close()
    print(f"setup bisection: {plain * 1e12:.3f} ps in {plain_runs} runs ({plain_seconds:.1f} s), from the committed "
          f"{committed[0][0] * 1e12:.3f} ps {near * 1e12:.3f} ps in {near_runs} runs ({near_seconds:.1f} s)", flush=True)
    assert within(plain, near)
    assert near_runs < plain_runs


def kit_flop():
    return next(cell for cell in upset.kit_cells("ifg_dice_dff_1") if cell.name == "sg13g2_dfrbpq_1")


@pytest.mark.parametrize("which, node, run, charges", [
    ("kit", "net6", Run("hold_clk_high", 0), upset.CHARGES),
    ("dice", "M0", Run("hold_clk_high", 1), upset.PAIR_CHARGES)],
    ids=["kit flip-flop that flips", "DICE flip-flop that keeps"])
def test_strike_series_from_the_reference_state_matches_the_full_run(tmp_path, which, node, run, charges):
    # Strike one node through charges of the study at the slower and the faster settings
    if which == "kit":
        cell, corner = kit_flop(), typical()
        netlists = [upset.KIT_EXTRACTED / f"{cell.name}.spice"]
    else:
        cell, corner = seu.extracted_cell(DFF), typical(upset.ROOM)
        netlists = [seu.extracted_path(DFF)]
    head = ngspice.header(f"{cell.name} settings", corner, netlists[0])
    found = {}
    for name, steps in (("slow", seu.SLOW_STEPS), ("fast", seu.STEPS)):
        started = time.time()
        at_strike, state, initial = upset.reference(cell, corner, run, tmp_path / name / "reference", head, steps)
        sense = seu.sense_of(cell, corner, run, node, at_strike, state)
        found[name] = upset.strike_series(cell, corner, run, [node], [sense], state, tmp_path / name / node, head,
                                          charges, "storage holding", initial=initial, steps=steps)
        series = found[name]
        print(f"{cell.name} {run.name} {node} at the {name} settings: {len(series.outcomes)} strikes, critical charge "
              f"{series.qcrit}, {time.time() - started:.1f} s", flush=True)
    slow, fast = found["slow"], found["fast"]
    assert [(o.charge, o.flipped, o.wrong) for o in slow.outcomes] == [(o.charge, o.flipped, o.wrong) for o in fast.outcomes]
    assert slow.qcrit == fast.qcrit
    assert (slow.qcrit is not None) == (which == "kit")

    # Hold the time that Q spends wrong to the tolerance of a Liberty value
    for before, after in zip(slow.outcomes, fast.outcomes):
        assert within(before.q_wrong or 0.0, after.q_wrong or 0.0), (before.charge, before.q_wrong, after.q_wrong)
