"""Run journal"""

import os

import pytest

from ifguard import journal, ngspice
from ifguard.journal import JournalError


def test_analyses_of_a_deck():
    deck = ["* title", ".tran 1p 1n", ".control", "op", "tran 1p 2n", "alter r1 2k", "  tran 1p 2n", "print v(a)",
            ".endc", "* tran in a comment", "operating"]
    assert journal.analyses(deck) == (3, 1)


def test_record_and_summary(tmp_path, monkeypatch):
    path = tmp_path / "journal.tsv"
    monkeypatch.setenv("IFGUARD_JOURNAL", str(path))
    monkeypatch.setenv("IFGUARD_STAGE", "characterise")
    journal.record("ngspice", 3.0, 2, 1, cpu=2.0, detail="a\tfolder")
    journal.record("ngspice", 1.5, 1, 0, cpu=1.0)
    journal.record("ngspice", 0.5, 0, 1)
    monkeypatch.setenv("IFGUARD_STAGE", "generate")
    journal.record("cp-sat", 0.8, detail="confirm")
    stages = journal.summary(journal.read(path))
    print(f"journal: {stages}", flush=True)
    assert stages["characterise"]["transients"] == 3 and stages["characterise"]["operating_points"] == 2
    assert stages["characterise"]["ngspice_s"] == pytest.approx(5.0)
    assert stages["characterise"]["cpu_s"] == pytest.approx(3.0) and stages["characterise"]["cpu_runs"] == 4
    assert stages["generate"]["solver_s"] == pytest.approx(0.8) and stages["generate"]["processes"] == 0
    lines = journal.lines(stages)
    # CPU time over the runs whose CPU time is known, wall time over every run
    assert "| characterise | 3 | 3 | 2 | 0.75 | 1.00 | 3.0 | none |" in lines
    assert "| generate | 0 | 0 | 0 | none | none | 0.0 | 0.8 |" in lines


def test_ngspice_run_is_counted(tmp_path, monkeypatch):
    # Two transients and one operating point of a resistor divider, run by ngspice itself
    path = tmp_path / "journal.tsv"
    monkeypatch.setenv("IFGUARD_JOURNAL", str(path))
    monkeypatch.setenv("IFGUARD_STAGE", "pytest")
    deck = ["* divider", "v1 a 0 1.2", "r1 a b 1k", "r2 b 0 1k", ".control", "op", "print v(b)", "tran 1n 10n",
            "tran 1n 20n", ".endc", ".end"]
    log = ngspice.run(deck, tmp_path)
    assert "v(b) = 6.000000e-01" in log
    (one,) = journal.read(path)
    print(f"journal: {one}", flush=True)
    assert (one["stage"], one["tool"], one["transients"], one["operating_points"]) == ("pytest", "ngspice", 2, 1)
    assert 0 < one["cpu_seconds"] <= one["seconds"] + 0.05


def test_nothing_is_written_without_a_journal(tmp_path, monkeypatch):
    monkeypatch.delenv("IFGUARD_JOURNAL", raising=False)
    monkeypatch.chdir(tmp_path)
    journal.record("ngspice", 1.0, 1, 0)
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("text, message", [
    ("generate\tcp-sat\t0\t0\tfast\tnone\tconfirm\n", "unreadable line"),
    ("generate\tcp-sat\t0\t0\t1.0\tconfirm\n", "unreadable line"),
    ("pytest\tngspice\t-1\t0\t1.0\t1.0\t\n", "below zero"),
    ("pytest\tngspice\t1\t0\t1.0\t-0.5\t\n", "below zero"),
])
def test_garbled_journal_fails(tmp_path, text, message):
    path = tmp_path / "journal.tsv"
    path.write_text(text)
    with pytest.raises(JournalError, match=message):
        journal.read(path)


def test_unknown_tool_fails(tmp_path):
    path = tmp_path / "journal.tsv"
    path.write_text("pytest\tnotool\t1\t0\t1.0\tnone\t\n")
    with pytest.raises(JournalError, match="unknown tool 'notool'"):
        journal.summary(journal.read(path))


def test_missing_journal_fails(tmp_path):
    assert journal.main([str(tmp_path / "journal.tsv")]) == 1
