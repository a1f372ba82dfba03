"""Kit DRC wrapper and the tightened rule values"""

import json
import os
import shutil
import sys
from pathlib import Path

import pytest

from ifguard.kitdrc import (DEFAULTS, TABLES, KitDrcError, KitRun, check_tightened, drc_dir, judge_states,
                            read_report, run_kit_drc, tightened_states, value_in_force)

CASES = Path(__file__).parent / "cases"
TIGHTENED = Path("rules/tightened.json")


def stand_in(tmp_path, mode):
    """Return an environment whose klayout is the stand-in in the given mode."""
    real = shutil.which("klayout")
    assert real, "klayout is not on PATH"
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "klayout"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    script.write_text(f'#!/bin/sh\nexec "{python}" "{CASES / "klayout_stand_in.py"}" "$@"\n')
    script.chmod(0o755)
    return {**os.environ, "PATH": f"{folder}:{os.environ['PATH']}", "IFG_REAL_KLAYOUT": real, "IFG_STAND_IN": mode}


def kit(built, tmp_path, tables=("latchup",), env=None, tightened=TIGHTENED):
    run = KitRun("ifg_inv_2", Path(built["ifg_inv_2"]["gds"]), "ifg_inv_2", tuple(tables))
    run_kit_drc(run, tmp_path / "work", tightened, env=env)
    print(f"kit DRC: {len(run.counts)} categories, {run.violations} violations, {run.seconds:.1f} s", flush=True)
    return run


def test_clean_cell_and_the_values_in_force(built, tmp_path):
    run = kit(built, tmp_path, TABLES)
    assert run.violations == 0
    assert len(run.counts) >= len(TABLES)

    # Compare the value in force with the kit's default file, a second source
    defaults = json.loads((drc_dir() / DEFAULTS).read_text())["drc_rules"]
    states = tightened_states([run], TIGHTENED)
    assert states["LU_b"] == ("not applied", defaults["LU_b"])
    assert states["LU_a"] == ("not run", None)


def test_klayout_that_exits_one_for_one_table_fails(built, tmp_path):
    with pytest.raises(KitDrcError, match="Traceback|exception"):
        kit(built, tmp_path, ("cont", "latchup"), env=stand_in(tmp_path, "exit_one_for_latchup"))


def test_truncated_report_fails(built, tmp_path):
    with pytest.raises(KitDrcError):
        kit(built, tmp_path, env=stand_in(tmp_path, "truncate"))
    truncated = tmp_path / "half.lyrdb"
    truncated.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories>\n')
    with pytest.raises(KitDrcError, match="unreadable report"):
        read_report(truncated, "half")


def test_stale_report_in_the_run_folder_fails(built, tmp_path):
    # Leave a clean report of an earlier run where this run's report belongs, then write none
    first = kit(built, tmp_path)
    stale = first.report.read_text()
    folder = tmp_path / "work" / "ifg_inv_2"
    shutil.rmtree(folder)
    folder.mkdir()
    (folder / first.report.name).write_text(stale)
    with pytest.raises(KitDrcError):
        kit(built, tmp_path, env=stand_in(tmp_path, "silent"))


def test_report_without_an_expected_category_fails(built, tmp_path):
    with pytest.raises(KitDrcError, match="table latchup wrote no category LU.b"):
        kit(built, tmp_path, env=stand_in(tmp_path, "drop_lu_b"))


def test_missing_runner_fails(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitDrcError, match="no run_drc.py"):
        kit(built, tmp_path)


@pytest.mark.parametrize("states, listed, message", [
    ({"LU_a": ("not run", None)}, set(), "LU_a is not run and signoff/pending has no row tightened:LU_a"),
    ({"LU_b": ("not applied", 20.0)}, set(), "LU_b is not applied"),
    ({"LU_b": ("applied", 2.0)}, {"LU_b"}, "its row tightened:LU_b must be removed"),
])
def test_unlisted_gap_or_stale_row_fails(states, listed, message):
    with pytest.raises(KitDrcError, match=message):
        judge_states(states, listed)


def test_listed_gaps_pass():
    lines = judge_states({"LU_a": ("not run", None), "LU_b": ("not applied", 20.0)}, {"LU_a", "LU_b"})
    assert lines == ["LU_a: not run, a listed miss", "LU_b: not applied, 20.0 um in force, a listed miss"]


@pytest.mark.parametrize("description, state", [
    ("7.2. LU.b : Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 2.0 um", "applied"),
    ("7.2. LU.b : Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.0 um", "not applied"),
    ("Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 2.00", "applied"),
    ("Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00", "not applied"),
])
def test_value_in_either_form(tmp_path, description, state):
    rule = "LU.b" if "LU.b" in description else "LU.a"
    tightened = tmp_path / "tightened.json"
    tightened.write_text(json.dumps({"drc_rules": {rule.replace(".", "_"): 2.0}}))
    run = KitRun("case", Path("case.gds"), "case", ("latchup",), descriptions={rule: description})
    assert tightened_states([run], tightened)[rule.replace(".", "_")][0] == state
    assert value_in_force(description) in (2.0, 20.0)


@pytest.mark.parametrize("values, message", [
    ({"LU_b": 20.005}, "LU_b \\(LU.b, a maximum\\) is 20.005 um, looser than the kit's 20.0 um"),
    ({"Cnt_b": 0.175}, "Cnt_b \\(Cnt.b, a minimum\\) is 0.175 um, looser than the kit's 0.18 um"),
    ({"nokit_rule": 1.0}, "key nokit_rule is not in the kit's default file"),
    ({"LU_b": "2.0"}, "LU_b must be a number"),
])
def test_static_check_fails(tmp_path, values, message):
    path = tmp_path / "tightened.json"
    path.write_text(json.dumps({"drc_rules": values}))
    with pytest.raises(KitDrcError, match=message):
        check_tightened(path)


@pytest.mark.parametrize("values", [{"LU_b": 20.0}, {"LU_b": 19.995}, {"Cnt_b": 0.18}, {"Cnt_b": 0.185}])
def test_static_check_passes_at_or_inside_the_kit_value(tmp_path, values):
    path = tmp_path / "tightened.json"
    path.write_text(json.dumps({"drc_rules": values}))
    assert len(check_tightened(path)) == 1


@pytest.mark.parametrize("text, message", [
    ('{"drc_rules": {"LU_b": 2.0}', "is not JSON"),
    ('{"rules": {"LU_b": 2.0}}', "has no drc_rules object"),
])
def test_garbled_tightened_file_fails(tmp_path, text, message):
    path = tmp_path / "tightened.json"
    path.write_text(text)
    with pytest.raises(KitDrcError, match=message):
        check_tightened(path)


def test_missing_tightened_file_fails(tmp_path):
    with pytest.raises(KitDrcError, match="cannot read the tightened rule file"):
        check_tightened(tmp_path / "none.json")


def test_locked_file_passes_the_static_check():
    assert [key for key, *_ in check_tightened(TIGHTENED)] == ["LU_a", "LU_b"]
