"""Strike bench of the tie cells"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT, cli_env
from ifguard import ngspice, seu, tiestrike
from ifguard.ngspice import Corner
from ifguard.seu import StrikeError
from ifguard.tiestrike import Strike

CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 27.0, Path("build/lib/ifguard_typ_1p20V_25C.lib"))
EXTRACTED = {name: Path(f"build/extracted/{name}.spice") for name in ("ifg_tiehi", "ifg_tielo")}
OUTPUTS = {"ifg_tiehi": "L_HI", "ifg_tielo": "L_LO"}
FIGURES = ["wrong_ps_min_load", "wrong_ps_max_load", "excursion_pct_min_load", "excursion_pct_max_load", "runs"]


def extracted(name):
    if not EXTRACTED[name].is_file():
        pytest.fail(f"missing {EXTRACTED[name]}; run make extract first")
    return EXTRACTED[name]


def edited_copy(tmp_path, name, edit):
    """Write the extracted netlist of a tie under tmp_path, its lines changed by edit."""
    lines = extracted(name).read_text().splitlines()
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# The bench against a plain deck

def test_excursion_against_a_plain_deck(tmp_path):
    # Strike n3 of ifg_tiehi down with 1000 fC and 1 fF on L_HI, the strike that moves L_HI most
    netlist = extracted("ifg_tiehi")
    text = (CASES / "tie_plain_strike.sp").read_text()
    text = text.replace("KITROOT", str(ngspice.kit_root())).replace("NETLISTPATH", str(netlist.resolve()))
    (tmp_path / "hand").mkdir()
    (tmp_path / "hand" / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path / "hand", capture_output=True, text=True,
                            timeout=300)
    found = re.findall(r"(?m)^least\s*=\s*(\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    hand = 100 * (1.2 - float(found[-1])) / 1.2

    cell = tiestrike.tie_cell("ifg_tiehi", netlist)
    [strike] = tiestrike.strike(cell, CORNER, lambda title: ngspice.header(title, CORNER, netlist), "n3", 1, 0.001,
                                tmp_path / "bench", charges=(1000e-15,))
    print(f"plain deck: L_HI moves {hand:.3f}% of VDD; bench: {strike.excursion_pct:.3f}%", flush=True)

    # Compare two figures that are well clear of zero, so that agreement means something
    assert hand > 2.0
    assert strike.excursion_pct == pytest.approx(hand, abs=1.0)


# Judging a run

def dip(value, level, start, width):
    """Return times every 1 ps over 3.2 ns and values resting at the tie's value, moving in a straight line to
    level over 1 ps from start, holding there for width and coming back over 1 ps."""
    rest = 1.2 * value
    times = [index * 1e-12 for index in range(3201)]
    corners = [(0.0, rest), (start, rest), (start + 1e-12, level), (start + 1e-12 + width, level),
               (start + 2e-12 + width, rest), (times[-1], rest)]
    values = []
    for when in times:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= when <= t1 and t1 > t0:
                values.append(v0 + (v1 - v0) * (when - t0) / (t1 - t0))
                break
    return times, values


@pytest.mark.parametrize("value", [1, 0], ids=["tiehi", "tielo"])
def test_output_just_short_of_half_spends_no_time_past_it(value):
    times, values = dip(value, 0.6 + (1e-3 if value else -1e-3), 1e-9, 100e-12)
    wrong, excursion = tiestrike.judge(times, values, 1.2, value, 100e-12, "case")
    print(f"short of half: {wrong * 1e12:.4f} ps past VDD/2, {100 * excursion:.2f}% of VDD", flush=True)
    assert wrong == 0.0
    assert excursion == pytest.approx(0.599 / 1.2, abs=1e-9)


@pytest.mark.parametrize("value", [1, 0], ids=["tiehi", "tielo"])
def test_output_past_half_for_1_ps_reads_1_ps(value):
    # Go to the far rail over 1 ps and straight back: half of each edge lies past VDD/2
    times, values = dip(value, 1.2 * (1 - value), 1e-9, 0.0)
    wrong, excursion = tiestrike.judge(times, values, 1.2, value, 100e-12, "case")
    print(f"1 ps past half: {wrong * 1e12:.4f} ps past VDD/2, {100 * excursion:.2f}% of VDD", flush=True)
    assert wrong == pytest.approx(1e-12, abs=0.01e-12)
    assert excursion == pytest.approx(1.0)


def test_waveform_short_of_the_window_fails():
    times, values = dip(1, 1.2, 1e-9, 0.0)
    with pytest.raises(StrikeError, match="case: the waveform covers 0 to 3 ns, not the window 0.1 to 3.1 ns"):
        tiestrike.judge(times[:3001], values[:3001], 1.2, 1, 100e-12, "case")


@pytest.mark.parametrize("order", [(3.0, 5.0), (5.0, 3.0)], ids=["rising", "falling"])
def test_figures_take_the_worst_run_at_each_load(order):
    strikes = [Strike("n1", 1, 0.001, 1000.0, 2 * wrong, wrong) for wrong in order]
    strikes += [Strike("n2", -1, 1.2, 20.0, 0.5 * wrong, 0.1 * wrong) for wrong in order]
    values = tiestrike.figures(strikes, (0.001, 1.2), 2)
    print(f"worst of {order}: {values}", flush=True)
    assert values == {"wrong_ps_min_load": 5.0, "wrong_ps_max_load": 0.5, "excursion_pct_min_load": 10.0,
                      "excursion_pct_max_load": 2.5, "runs": 2}


# Strike senses from the diffusions

def senses_cell():
    path = CASES / "tie_senses.cdl"
    text, ports, nodes = seu.spice_of_cdl(seu.read_subckt(path, "tie_senses"), "tie_senses")
    return seu.Cell("tie_senses", ports, nodes, text, ["Y"], [], [])


@pytest.mark.parametrize("node, expected", [("NLOW", [1]), ("PHIGH", [-1]), ("Y", [1, -1])])
def test_senses_follow_the_diffusions(node, expected):
    found = tiestrike.senses(senses_cell(), node)
    print(f"senses: {node} is struck {found}", flush=True)
    assert found == expected


def test_node_on_gates_only_fails():
    with pytest.raises(StrikeError, match="tie_senses: node A has no drain or source diffusion"):
        tiestrike.senses(senses_cell(), "A")


@pytest.mark.parametrize("name, expected", [
    ("ifg_tiehi", {"n1": [1], "n2": [-1], "n3": [1], "L_HI": [-1]}),
    ("ifg_tielo", {"n1": [-1], "n2": [1], "n3": [-1], "L_LO": [1]})])
def test_extracted_tie_nodes_push_the_way_they_rest(name, expected):
    cell = tiestrike.tie_cell(name, extracted(name))
    found = {node: tiestrike.senses(cell, node) for node in cell.nodes + [OUTPUTS[name]]}
    print(f"senses: {name} {found}", flush=True)
    assert found == expected


# Netlists that the bench refuses

def run_failing(capsys, *args):
    code = tiestrike.main(["run", *args])
    err = capsys.readouterr().err
    print(f"refused: {err.strip()}", flush=True)
    assert code == 1
    return err


@pytest.mark.parametrize("name", ["ifg_tiehi", "ifg_tielo"])
def test_netlist_without_a_node_fails_naming_cell_and_node(tmp_path, capsys, name):
    path = edited_copy(tmp_path, name, lambda lines: [re.sub(r"\bn2\b", "nx", line) for line in lines])
    err = run_failing(capsys, name, "--netlist", str(path), "--folder", str(tmp_path / "run"))
    assert f"tiestrike: FAILED: {name}: {path} lacks node n2, which the strike runs name" in err


@pytest.mark.parametrize("name", ["ifg_tiehi", "ifg_tielo"])
def test_output_without_a_driver_fails_naming_cell_and_output(tmp_path, capsys, name):
    output = OUTPUTS[name]
    path = edited_copy(tmp_path, name, lambda lines: [line for line in lines
                                                      if not (line.startswith("X") and f" {output} " in line)])
    err = run_failing(capsys, name, "--netlist", str(path), "--folder", str(tmp_path / "run"))
    assert f"tiestrike: FAILED: {name}: output {output} has no driver in {path}" in err


def test_netlist_whose_nodes_trade_names_fails(tmp_path):
    swap = {"n1": "n3", "n3": "n1"}
    path = edited_copy(tmp_path, "ifg_tiehi",
                       lambda lines: [re.sub(r"\bn[13]\b", lambda match: swap[match[0]], line) for line in lines])
    with pytest.raises(StrikeError, match="ifg_tiehi: node n1 of .* meets other devices than in"):
        tiestrike.tie_cell("ifg_tiehi", path)


def test_ports_other_than_the_schematics_fail(tmp_path, capsys):
    path = edited_copy(tmp_path, "ifg_tiehi",
                       lambda lines: [line.replace("L_HI VDD VSS", "VDD L_HI VSS") for line in lines])
    err = run_failing(capsys, "ifg_tiehi", "--netlist", str(path), "--folder", str(tmp_path / "run"))
    assert f"ifg_tiehi: {path} has ports VDD L_HI VSS, the schematic L_HI VDD VSS" in err


def test_ngspice_error_fails_naming_cell_and_node(tmp_path, capsys):
    path = edited_copy(tmp_path, "ifg_tiehi", lambda lines: [re.sub(r"^(Cw0 \S+ \S+) ", r"\1 nokit_cap ", line)
                                                             for line in lines])
    err = run_failing(capsys, "ifg_tiehi", "--netlist", str(path), "--folder", str(tmp_path / "run"), "--jobs", "1")
    assert re.search(r"FAILED: ifg_tiehi n\d pull-(up|down) [\d.]+ pF: ngspice", err)


def test_missing_netlist_fails(tmp_path, capsys):
    err = run_failing(capsys, "ifg_tiehi", "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path))
    assert f"ifg_tiehi: missing netlist {tmp_path / 'none.spice'}" in err


def test_cell_that_is_no_tie_fails(capsys, tmp_path):
    err = run_failing(capsys, "ifg_inv_2", "--folder", str(tmp_path))
    assert "ifg_inv_2 is not a tie cell" in err


# The load grid

def grid_corner(tmp_path, edit=lambda text: text):
    path = tmp_path / "case.lib"
    path.write_text(edit((CASES / "tie_template.lib").read_text()))
    return Corner("typ_1p20V_25C", "tt", 1.2, 27.0, path)


def test_load_grid_is_the_templates_least_and_greatest_load(tmp_path):
    assert tiestrike.loads_of(grid_corner(tmp_path)) == (0.001, 1.2)


def test_load_grid_of_the_built_liberty():
    if not CORNER.lib.is_file():
        pytest.fail(f"missing {CORNER.lib}; run make first")
    loads = tiestrike.loads_of(CORNER)
    print(f"load grid: {loads} pF in {CORNER.lib}", flush=True)
    assert loads == (0.001, 1.2)


def test_missing_liberty_fails(tmp_path):
    corner = Corner("typ_1p20V_25C", "tt", 1.2, 27.0, tmp_path / "none.lib")
    with pytest.raises(StrikeError, match=f"missing Liberty file {re.escape(str(tmp_path / 'none.lib'))}"):
        tiestrike.loads_of(corner)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"0.001, 0.0936, 1.2"', '"0.001, 0.0936, 1.2x"'), "unreadable numbers"),
    (lambda text: text.replace('index_2 ("0.001, 0.0936, 1.2");', ""), "not one quoted list"),
    (lambda text: text.replace('"0.001, 0.0936, 1.2"', '"0.001", "1.2"'), "not one quoted list"),
    (lambda text: text.replace('"0.001, 0.0936, 1.2"', '"0, 0.0936, 1.2"'), "not a list of positive loads"),
    (lambda text: text.replace("delay_7x7", "delay_5x5"), "holds 0 lu_table_template \\(delay_7x7\\)"),
    (lambda text: text.replace("(1,pf)", "(1,ff)"), "capacitive_load_unit is not \\(1,pf\\)"),
    (lambda text: text.replace("variable_2 :", "variable_2"), "expected")],
    ids=["garbled index", "no index", "two lists", "zero load", "no template", "femtofarads", "garbled text"])
def test_garbled_template_fails_naming_the_file(tmp_path, edit, message):
    corner = grid_corner(tmp_path, edit)
    with pytest.raises(StrikeError, match=f"{re.escape(str(corner.lib))}.*{message}"):
        tiestrike.loads_of(corner)


# Whole bench

def test_both_ties_through_the_bench(tmp_path, capsys):
    for name in ("ifg_tiehi", "ifg_tielo"):
        extracted(name)
        folder = tmp_path / name
        code = tiestrike.main(["run", name, "--folder", str(folder), "--jobs", "1"])
        out = capsys.readouterr().out
        with capsys.disabled():
            print(out, end="", flush=True)
        assert code == 0
        values = printed(out)
        record = json.loads((folder / "ties.json").read_text())

        # Every node and the output once, in its one sense, at both loads and both charges
        assert list(values) == FIGURES and values["runs"] == 8
        assert record["figures"] == pytest.approx(values, rel=1e-5)
        assert len(record["strikes"]) == 16
        assert {strike["node"] for strike in record["strikes"]} == {"n1", "n2", "n3", OUTPUTS[name]}
        assert {strike["charge_fc"] for strike in record["strikes"]} == {20.0, 1000.0}
        assert len([path for path in folder.iterdir() if path.is_dir()]) == 8

        # The large load holds the output closer than the small one
        assert 0 <= values["excursion_pct_max_load"] < values["excursion_pct_min_load"] <= 100


def signoff_folder(tmp_path, netlist):
    """Write the netlist and model header that signoff run gives a command bench; return its environment."""
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "cells.spice").write_text("* The cells of bench seu_ties\n" + Path(netlist).read_text())
    (folder / "header.spice").write_text(
        f"* typ_1p20V_25C temp=27\n.lib {ngspice.kit_root() / 'models' / 'cornerMOSlv.lib'} mos_tt\n"
        ".temp 27\n.param vdd=1.2\n")
    return dict(cli_env(), SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="typ_1p20V_25C", SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2",
                PYTHON_EXE=sys.executable)


def test_signoff_bench_prints_its_figures(tmp_path):
    env = signoff_folder(tmp_path, extracted("ifg_tielo"))
    result = subprocess.run(["sh", "benches/seu_ties.sh"], cwd=ROOT, env=env, capture_output=True, text=True,
                            timeout=300)
    print(result.stdout + result.stderr, end="", flush=True)
    assert result.returncode == 0
    assert list(printed(result.stdout)) == FIGURES
    assert json.loads((tmp_path / "signoff" / "ties.json").read_text())["cell"] == "ifg_tielo"


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_CORNER": "nokit_typ"}, "corner nokit_typ is not in the limits file"),
    ({"SIGNOFF_VDD": "1.08"}, "SIGNOFF_VDD=1.08 V, but corner typ_1p20V_25C is at 1.2 V"),
    ({"SIGNOFF_TEMP": "warm"}, "SIGNOFF_TEMP=warm is not a number"),
    ({"SIGNOFF_TEMP": "125"}, "ngspice ran 2 analyses at 27, 27 C, not 2 at 125 C"),
    ({"SIGNOFF_HEADER": None}, "which sets SIGNOFF_HEADER"),
    ({"netlist": "build/extracted/ifg_inv_2.spice"}, "its first subcircuit ifg_inv_2 is not a tie")],
    ids=["corner", "supply", "temperature", "header temperature", "header", "not a tie"])
def test_signoff_bench_refuses_what_it_cannot_run(tmp_path, monkeypatch, capsys, change, message):
    env = signoff_folder(tmp_path, change.get("netlist", extracted("ifg_tiehi")))
    for name, value in env.items():
        if name.startswith("SIGNOFF"):
            monkeypatch.setenv(name, value)
    for name, value in change.items():
        if name.startswith("SIGNOFF") and value is None:
            monkeypatch.delenv(name)
        elif name.startswith("SIGNOFF"):
            monkeypatch.setenv(name, value)
    code = tiestrike.main(["bench"])
    err = capsys.readouterr().err
    print(f"refused: {err.strip()}", flush=True)
    assert code == 1 and message in err


def test_output_away_from_its_value_before_the_strike_fails(tmp_path, capsys):
    # Pull L_HI down with a resistor, which leaves every transistor as the schematic has it
    path = edited_copy(tmp_path, "ifg_tiehi", lambda lines: lines[:-1] + ["Rleak L_HI VSS 1k", lines[-1]])
    err = run_failing(capsys, "ifg_tiehi", "--netlist", str(path), "--folder", str(tmp_path / "run"), "--jobs", "1")
    assert re.search(r"FAILED: ifg_tiehi \S+ pull-(up|down) [\d.]+ pF, \d+ fC: L_HI is [\d.]+ V before the strike", err)
