"""Cost of one simulation run: ngspice's usage report and the session's phases"""

import re
from pathlib import Path

import pytest

from ifguard import cost, ngspice

CASES = Path(__file__).parent / "cases"


def test_usage_reads_the_counts_of_a_real_report():
    found = cost.usage((CASES / "ngspice_rusage.txt").read_text().splitlines(), "case")
    print(f"usage: {found}", flush=True)
    assert found["Transient timepoints"] == 756 and found["Rejected timepoints"] == 38
    assert found["Total analysis time (seconds)"] == pytest.approx(1.11071)
    assert found["Transient analysis time"] <= found["Total analysis time (seconds)"]


@pytest.mark.parametrize("dropped", ["Transient timepoints", "Total analysis time (seconds)"])
def test_usage_without_a_count_fails(dropped):
    lines = [line for line in (CASES / "ngspice_rusage.txt").read_text().splitlines() if not line.startswith(dropped)]
    with pytest.raises(cost.CostError, match=f"case: rusage printed no {re.escape(dropped)}"):
        cost.usage(lines, "case")


def test_usage_with_a_garbled_count_fails():
    lines = [line.replace("= 756", "= 7x6") for line in (CASES / "ngspice_rusage.txt").read_text().splitlines()]
    with pytest.raises(cost.CostError, match="rusage printed no Transient timepoints"):
        cost.usage(lines, "case")


@pytest.mark.parametrize("text, phase", [("tran 1p 1n", "transient"), ("op", "operating point"),
                                         ("wrdata out.txt v(q)", "output"), ("meas tran x find v(q) at=1n", "output"),
                                         ("alterparam q = 1", "setting"), ("reset", "setting"), ("", "setting")])
def test_each_command_has_its_phase(text, phase):
    assert ngspice.phase_of(text) == phase


def test_session_phases_add_up_to_its_cpu_time(tmp_path):
    # Run an RC ladder long enough to take measurable CPU time, then compare the phases with /proc
    lines = ["* rc ladder", "v1 n0 0 pwl(0 0 1n 1)"]
    lines += [f"r{i} n{i} n{i + 1} 1k\nc{i} n{i + 1} 0 10f" for i in range(200)]
    lines.append(".end")
    session = ngspice.Session(lines, tmp_path)
    try:
        session.command("tran 1p 30n 0 1p")
        session.command("wrdata out.txt v(n200)")
        total = session.cpu()
        phases = dict(session.phases)
    finally:
        session.close()
    print(f"phases: {phases}, CPU {total} s", flush=True)
    assert phases["transient"] > 0.1
    assert sum(phases.values()) == pytest.approx(total, abs=0.05)
