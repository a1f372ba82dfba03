"""Flip-flop characterisation: bisection, its refusals, and two figures against a plain ngspice deck"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT
import ifguard.characterise as characterise
from ifguard import ngspice
from ifguard.characterise import sequential
from ifguard.liberty import Table, read
from ifguard.characterise.sequential import Point, SequentialError

CELL = "ifg_dice_dff_1"
NETLIST = ROOT / "build/extracted/ifg_dice_dff_1.spice"
LIBERTY = ROOT / "build/lib/ifguard_typ_1p20V_25C.lib"


def fake_bench(boundary):
    """Return a bench and a run that passes exactly from boundary upwards, counting its runs."""
    bench = SimpleNamespace(corner=SimpleNamespace(name="nokit_corner"), runs=0)

    def run(bench, point, value):
        bench.runs += 1
        return value >= boundary
    return bench, run


@pytest.mark.parametrize("low, high", [(0.0, 300e-12), (300e-12, 0.0)], ids=["rising bracket", "falling bracket"])
def test_bisection_brackets_its_answer_from_both_sides(low, high):
    bench, run = fake_bench(123.4e-12)
    point = Point("setup", "rise", 0, 1)
    found = sequential.bisect_point(bench, point, run, low, high, sequential.steps_for(300e-12))
    print(f"bisection: {found * 1e12:.2f} ps in {bench.runs} runs, boundary 123.40 ps plus a guard of "
          f"{sequential.GUARD * 1e12:g} ps", flush=True)
    assert found - sequential.GUARD == pytest.approx(123.4e-12, abs=sequential.RESOLUTION)
    assert found - sequential.GUARD >= 123.4e-12


def test_bisection_that_cannot_bracket_fails_naming_corner_and_point():
    # The bracket grows to 400 and then 1,600 ps about 50 ps, which still misses 2 ns
    bench, run = fake_bench(2e-9)
    with pytest.raises(SequentialError, match=r"nokit_corner: hold fall at data slew 2\.5074 ns, clock slew "
                                              r"0\.0186 ns: both ends .* fail; .* after 2 widenings"):
        sequential.bisect_point(bench, Point("hold", "fall", 2, 0), run, 0.0, 100e-12, 7)


def test_bracket_that_misses_grows_and_finds_its_answer():
    bench, run = fake_bench(230e-12)
    found = sequential.bisect_point(bench, Point("setup", "rise", 1, 1), run, 0.0, 100e-12, 7)
    assert found - sequential.GUARD == pytest.approx(230e-12, abs=sequential.RESOLUTION)


def test_bisection_with_too_few_steps_fails():
    bench, run = fake_bench(50e-12)
    with pytest.raises(SequentialError, match="wider than 1 ps after 3 steps"):
        sequential.bisect_point(bench, Point("setup", "fall", 1, 1), run, 0.0, 100e-12, 3)


def test_neighbour_bracket_follows_the_slews():
    previous = Point("setup", "rise", 0, 0, value=120e-12)
    low, high, steps = sequential.bracket(previous, Point("setup", "rise", 0, 1))
    change = sequential.ramp(sequential.CONSTRAINT_SLEWS[1]) - sequential.ramp(sequential.CONSTRAINT_SLEWS[0])
    assert (low + high) / 2 == pytest.approx(120e-12)
    assert high - low == pytest.approx(2 * sequential.NEAR + change)
    assert 2 ** steps * sequential.RESOLUTION >= high - low


def test_garbled_waveform_fails(tmp_path):
    columns = ["v(clk)", "v(q)", "i(vclk)", "i(vvdd)"]
    (tmp_path / "row0_rise_0.txt").write_text(" time v(clk) v(q) i(vclk) i(vvdd)\n 0 0 0 0 0\n 1e-9 1.2 0.6x 0 0\n")
    session = SimpleNamespace(folder=tmp_path, command=lambda text: [])
    bench = SimpleNamespace(session=session, runs=0, drive=lambda clock, data: None)
    with pytest.raises(SequentialError, match="row0_rise_0: .*unreadable line"):
        sequential.run_table(bench, [(0.0, 0)], [(0.0, 0)], 1e-9, columns, "row0_rise_0")


def test_unresolved_q_is_no_pass():
    session = SimpleNamespace(command=lambda text: [], printed=lambda text, names: {"qend": 0.6})
    bench = sequential.Bench.__new__(sequential.Bench)
    bench.session, bench.corner, bench.pins, bench.runs = session, SimpleNamespace(vdd=1.2), ("CLK", "D", "Q"), 0
    assert bench.q_at_end(1e-9) is None


def test_netlist_without_the_data_pin_fails_before_any_run(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{CELL}.spice").write_text(f".subckt {CELL} CLK Q VDD VSS\n.ends {CELL}\n")
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    corner = ngspice.read_corners(ROOT / "signoff" / "ifguard.limits.toml")[0]
    with pytest.raises(characterise.CharacteriseError, match=f"{CELL}: .* has no port D"):
        characterise.plan([CELL], [corner])


def test_waveform_with_times_out_of_order_fails():
    with pytest.raises(SequentialError, match="waveform times do not rise"):
        sequential.padded([(0.0, 0), (2e-9, 1), (1e-9, 0)], 6)


# A plain deck, apart from the characteriser: PULSE sources and a sweep of the data edge in 5 ps steps

def built_figures():
    if not NETLIST.is_file() or not LIBERTY.is_file():
        pytest.fail(f"missing {NETLIST} or {LIBERTY}; run make first")
    cell = read(LIBERTY).cell(CELL)
    if cell is None:
        pytest.fail(f"{LIBERTY} holds no {CELL}")
    return cell


def plain_deck(corner, lines):
    return ngspice.header(f"{CELL} plain check", corner, NETLIST) + [
        f"xdut clk d q vdd vss {CELL}", f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0", "cq q 0 1f"] + lines


def test_setup_against_a_sweep_of_the_data_edge(tmp_path):
    corner = ngspice.read_corners(ROOT / "signoff" / "ifguard.limits.toml")[0]
    cell = built_figures()
    pin = next(p for p in cell.children("pin") if p.name == "D")
    timing = next(t for t in pin.children("timing") if t.attributes.get("timing_type") == "setup_rising")
    table = Table.of(timing.child("rise_constraint"))
    setup = table.values[0][0] * 1e-9

    # CLK rises at 0.3 ns to store 0 and again 1.7 ns later; D rises 31 ps long, its 50% point setup s before CLK's
    vdd, edge = corner.vdd, 0.0186e-9 / 0.6
    clock_50 = 0.3e-9 + 1.7e-9 + edge / 2
    steps = [round(setup - 40e-12 + 5e-12 * k, 15) for k in range(17)]
    lines = [".param s=0", f"vclk clk 0 pulse(0 {vdd} 0.3n {edge:g} {edge:g} 0.5n 1.7n)",
             f"vd d 0 pwl(0 0 {{{clock_50:g} - s - {edge / 2:g}}} 0 {{{clock_50:g} - s + {edge / 2:g}}} {vdd})",
             ".control", "set num_threads=1", "foreach value " + " ".join(f"{s:.6g}" for s in steps),
             "  alterparam s = $value", "  reset", "  tran 0.5p 2.8n 0 2p", "  meas tran qend find v(q) at=2.79n",
             "end", "quit", ".endc", ".end"]
    log = ngspice.run(plain_deck(corner, lines), tmp_path)
    ends = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("qend")]
    assert len(ends) == len(steps), f"the sweep printed {len(ends)} values for {len(steps)} steps"
    taken = [s for s, q in zip(steps, ends) if q > vdd / 2]
    assert taken, "no step of the sweep took the new bit"
    first = min(taken)
    print(f"setup: the sweep takes D from {first * 1e12:.1f} ps, the Liberty says {setup * 1e12:.1f} ps", flush=True)
    assert all(s in taken for s in steps if s >= first), "the sweep passes and then fails again"
    assert abs(first - setup) <= 5e-12 + sequential.GUARD + sequential.RESOLUTION


def test_clock_to_q_against_a_plain_measure(tmp_path):
    corner = ngspice.read_corners(ROOT / "signoff" / "ifguard.limits.toml")[0]
    cell = built_figures()
    pin = next(p for p in cell.children("pin") if p.name == "Q")
    table = Table.of(pin.child("timing").child("cell_rise"))
    expected = table.values[0][0] * 1e-9

    # D rises at 0.6 ns, after a first edge stored 0, and CLK rises again at 1.5 ns
    vdd, edge = corner.vdd, 0.0186e-9 / 0.6
    lines = [f"vclk clk 0 pulse(0 {vdd} 0.3n {edge:g} {edge:g} 0.5n 1.2n)", f"vd d 0 pwl(0 0 0.6n 0 {0.6e-9 + edge:g} {vdd})",
             ".control", "set num_threads=1", "tran 0.5p 2.3n 0 2p",
             f"meas tran clock_to_q trig v(clk) val={vdd / 2} rise=2 targ v(q) val={vdd / 2} rise=1", "quit", ".endc", ".end"]
    measured = ngspice.read_printed(ngspice.run(plain_deck(corner, lines), tmp_path), ["clock_to_q"])["clock_to_q"]
    print(f"clock to Q: plain measure {measured * 1e12:.1f} ps, Liberty {expected * 1e12:.1f} ps", flush=True)
    assert measured == pytest.approx(expected, rel=0.02, abs=2e-12)


# Bisections that start from the committed Liberty's value

# Without a value the bisection runs both ends and 8 halvings; a value that holds needs the ends of the last
# bracket only, and one that has moved costs at most two runs for each of the 8 levels it climbs
@pytest.mark.parametrize("committed, most", [(None, 10), (125e-12, 2), (160e-12, 18), (90e-12, 18)],
                         ids=["no value", "value that holds", "value 35 ps high", "value 35 ps low"])
def test_bisection_from_a_committed_value_finds_the_same_result(committed, most):
    plain_bench, run = fake_bench(123.4e-12)
    point = Point("setup", "rise", 0, 1)
    plain = sequential.bisect_point(plain_bench, point, run, 0.0, 100e-12 + 100e-12, 8)
    bench, run = fake_bench(123.4e-12)
    value = plain if committed == 125e-12 else committed
    found = sequential.bisect_point(bench, point, run, 0.0, 200e-12, 8, committed=value)
    print(f"bisection from {value}: {found * 1e12:.3f} ps in {bench.runs} runs, {plain_bench.runs} without it",
          flush=True)
    assert found == plain
    assert bench.runs <= most


def test_bisection_from_a_committed_value_outside_the_bracket_widens_as_before():
    plain_bench, run = fake_bench(230e-12)
    plain = sequential.bisect_point(plain_bench, Point("setup", "rise", 1, 1), run, 0.0, 100e-12, 7)
    bench, run = fake_bench(230e-12)
    found = sequential.bisect_point(bench, Point("setup", "rise", 1, 1), run, 0.0, 100e-12, 7, committed=plain)
    print(f"widened bisection: {bench.runs} runs from the committed value, {plain_bench.runs} without", flush=True)
    assert found == plain and bench.runs < plain_bench.runs


def test_bisection_from_a_committed_value_with_too_few_steps_fails():
    bench, run = fake_bench(50e-12)
    with pytest.raises(SequentialError, match="wider than 1 ps after 3 steps"):
        sequential.bisect_point(bench, Point("setup", "fall", 1, 1), run, 0.0, 100e-12, 3, committed=52e-12)


TYPICAL = SimpleNamespace(name="typ_1p20V_25C")


def test_hints_read_the_committed_tables():
    found = sequential.hints(CELL, TYPICAL, ROOT / "lib")
    print(f"hints: {sorted(found)}", flush=True)
    assert sorted(found) == [("high", "high"), ("hold", "fall"), ("hold", "rise"), ("low", "low"),
                             ("setup", "fall"), ("setup", "rise")]
    assert all(len(row) == 3 for row in found[("setup", "rise")]) and len(found[("high", "high")]) == 3
    assert 10e-12 < found[("setup", "rise")][0][0] < 1e-9


def test_missing_committed_liberty_gives_no_hints(tmp_path):
    assert sequential.hints(CELL, TYPICAL, tmp_path) == {}


def test_garbled_committed_liberty_fails(tmp_path):
    text = (ROOT / "lib" / "ifguard_typ_1p20V_25C.lib").read_text()
    (tmp_path / "ifguard_typ_1p20V_25C.lib").write_text(text[: len(text) // 2])
    with pytest.raises(SequentialError, match="ifg_dice_dff_1 typ_1p20V_25C: committed Liberty"):
        sequential.hints(CELL, TYPICAL, tmp_path)


def test_committed_table_of_the_wrong_width_fails(tmp_path):
    # Cut the first setup table to two rows of its three
    text = (ROOT / "lib" / "ifguard_typ_1p20V_25C.lib").read_text()
    start = text.index("values (", text.index("timing_type : setup_rising;"))
    stop = text.index(");", start)
    rows = text[start:stop].split("\n")
    cut = "\n".join(rows[:2] + [rows[2].replace(", \\", " \\")] + rows[4:])
    (tmp_path / "ifguard_typ_1p20V_25C.lib").write_text(text[:start] + cut + text[stop:])
    with pytest.raises(SequentialError, match="rows do not fit its index|is not 3 wide"):
        sequential.hints(CELL, TYPICAL, tmp_path)
