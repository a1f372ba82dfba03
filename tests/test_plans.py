"""Committed wiring plans"""

import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT, cli_env
from ifguard import __main__ as stages
from ifguard import plans, trunks

CELL = "ifg_dice_dff_1"
COMMITTED = ROOT / "cells" / CELL / f"{CELL}.plan.json"
FAULTS = ROOT / "tests" / "faults"


def committed():
    return json.loads(COMMITTED.read_text())


def generate_in(folder, plan_text, capsys):
    """Run the generate stage of the flip-flop with folder as the project's root and plan_text as its committed
    plan; return the exit status, what it printed and the time it took."""
    path = Path(folder) / "cells" / CELL / f"{CELL}.plan.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    if plan_text is not None:
        path.write_text(plan_text)
    started = time.time()
    status = stages.main(["generate", CELL])
    seconds = time.time() - started
    out = capsys.readouterr()
    print(f"plans: generate exited {status} after {seconds:.1f} s: {out.err.strip()}", flush=True)
    return status, out.err, seconds


def test_stale_placement_fails_at_once(tmp_path):
    # Copy the project's sources, move the placement by the patch and run the generate stage there
    copy = tmp_path / "copy"
    for folder in ("ifguard", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "placement_moved.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    started = time.time()
    result = subprocess.run([sys.executable, "-m", "ifguard", "generate", CELL], cwd=copy, env=cli_env(),
                            capture_output=True, text=True, timeout=120)
    seconds = time.time() - started
    print(f"plans: generate on the moved placement exited {result.returncode} after {seconds:.1f} s: "
          f"{result.stderr.strip()}", flush=True)
    assert result.returncode == 1
    assert CELL in result.stderr and "make plans" in result.stderr and "placement" in result.stderr
    assert seconds < 30
    assert not (copy / "build" / "tcl" / f"{CELL}.tcl").exists()
    assert not (copy / "build" / "plans" / f"{CELL}.plan.json").exists()


def test_committed_plan_is_confirmed_without_a_search(tmp_path, monkeypatch, capsys):
    # A search from scratch would call Model.solve
    def no_search(self, log=None):
        raise AssertionError("the generate stage started a search from scratch")

    monkeypatch.setattr(trunks.Model, "solve", no_search)
    monkeypatch.chdir(tmp_path)
    status, err, seconds = generate_in(tmp_path, COMMITTED.read_text(), capsys)
    assert status == 0, err
    built = tmp_path / "build" / "plans" / f"{CELL}.plan.json"
    assert built.read_text() == COMMITTED.read_text()
    assert (tmp_path / "build" / "tcl" / f"{CELL}.tcl").read_text() == \
        (ROOT / "cells" / CELL / f"{CELL}.tcl").read_text()


def test_hint_with_a_column_off_its_reach_is_refused_naming_the_net(tmp_path, monkeypatch, capsys):
    data = committed()
    columns = sorted({column for *_, column in data["drops"]})
    drop = next(drop for drop in data["drops"] if drop[1] == "M2")
    far = max(columns, key=lambda column: abs(column - drop[5]))
    print(f"plans: moving the drop of {drop[0]} ({drop[1]}) from the column at {drop[6]} um to {far} um", flush=True)
    drop[6] = far
    monkeypatch.chdir(tmp_path)
    status, err, _ = generate_in(tmp_path, json.dumps(data, indent=1) + "\n", capsys)
    assert status == 1
    assert f"{CELL}:" in err and "M2: terminal" in err and "off its reach" in err
    assert not (tmp_path / "build" / "tcl" / f"{CELL}.tcl").exists()
    assert not (tmp_path / "build" / "plans" / f"{CELL}.plan.json").exists()


def other_cell():
    data = committed()
    data["cell"] = "ifg_dice_lat_1"
    return json.dumps(data)


def other_placement():
    data = committed()
    data["placement"] = "0" * 16
    return json.dumps(data)


def other_model():
    data = committed()
    data["model"] = "0" * 16
    return json.dumps(data)


@pytest.mark.parametrize("name, text, reason", [
    ("missing", lambda: None, "no wiring plan"),
    ("truncated", lambda: COMMITTED.read_text()[:5000], "is not a whole plan"),
    ("empty", lambda: "", "is not a whole plan"),
    ("a list", lambda: "[]\n", "is not a plan"),
    ("another cell", other_cell, "is the plan of 'ifg_dice_lat_1'"),
    ("another placement", other_placement, "solves the placement '0000000000000000'"),
    ("another model", other_model, "solves the model '0000000000000000'"),
])
def test_bad_plan_fails_naming_the_cell_and_reason(tmp_path, monkeypatch, capsys, name, text, reason):
    monkeypatch.chdir(tmp_path)
    status, err, _ = generate_in(tmp_path, text(), capsys)
    assert status == 1
    assert f"{CELL}:" in err and reason in err and "make plans" in err
    assert not (tmp_path / "build" / "plans" / f"{CELL}.plan.json").exists()


def test_plan_without_a_place_is_refused(tmp_path, monkeypatch, capsys):
    data = committed()
    name = sorted(data["places"])[0]
    del data["places"][name]
    monkeypatch.chdir(tmp_path)
    status, err, _ = generate_in(tmp_path, json.dumps(data), capsys)
    assert status == 1
    assert f"terminal {name} no contact place" in err


def test_committed_plan_says_what_made_it():
    lines = COMMITTED.read_text().splitlines()
    print(f"plans: {lines[1].strip()}", flush=True)
    assert lines[0] == "{"
    assert '"generated"' in lines[1] and plans.COMMAND in lines[1]
    assert lines[2].strip() == f'"cell": "{CELL}",'
    assert lines[3].strip().startswith('"placement"') and lines[4].strip().startswith('"model"')
