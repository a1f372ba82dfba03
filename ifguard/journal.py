"""Run journal of ngspice and the solver"""

import argparse
import os
import sys
from pathlib import Path

FIELDS = ("stage", "tool", "transients", "operating_points", "seconds", "cpu_seconds", "detail")


class JournalError(RuntimeError):
    pass


def record(tool, seconds, transients=0, operating_points=0, cpu=None, detail=""):
    """Append one process or solve to the journal that IFGUARD_JOURNAL names, under the stage IFGUARD_STAGE:
    its wall time and, where it is known, its own CPU time."""
    path = os.environ.get("IFGUARD_JOURNAL")
    if not path:
        return
    stage = os.environ.get("IFGUARD_STAGE", "other")
    words = [stage, tool, str(transients), str(operating_points), f"{seconds:.3f}",
             "none" if cpu is None else f"{cpu:.3f}", " ".join(str(detail).split())]
    # One short write in append mode, so that lines of processes running side by side stay whole
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as out:
        out.write("\t".join(words) + "\n")


def analyses(lines):
    """Return the transients and operating points that a deck or command runs."""
    transients = operating_points = 0
    for line in lines:
        word = line.strip().split(maxsplit=1)[0].lower() if line.strip() else ""
        if word in ("tran", ".tran"):
            transients += 1
        elif word in ("op", ".op"):
            operating_points += 1
    return transients, operating_points


def read(path):
    """Return the journal's records; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise JournalError(f"no run journal {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("\t")
        try:
            if len(words) != len(FIELDS):
                raise ValueError
            stage, tool, transients, points, seconds, cpu, detail = words
            records.append({"stage": stage, "tool": tool, "transients": int(transients),
                            "operating_points": int(points), "seconds": float(seconds),
                            "cpu_seconds": None if cpu == "none" else float(cpu), "detail": detail})
        except ValueError:
            raise JournalError(f"{path}:{number}: unreadable line: {line.strip()}")
        if records[-1]["seconds"] < 0 or records[-1]["transients"] < 0 or records[-1]["operating_points"] < 0 \
                or (records[-1]["cpu_seconds"] or 0) < 0:
            raise JournalError(f"{path}:{number}: a count or time below zero: {line.strip()}")
    return records


def summary(records):
    """Return per stage: ngspice processes, transients, operating points, their time, and the solver's time."""
    stages = {}
    for one in records:
        stage = stages.setdefault(one["stage"], {"processes": 0, "transients": 0, "operating_points": 0,
                                                 "ngspice_s": 0.0, "cpu_s": 0.0, "cpu_runs": 0, "solver_s": 0.0,
                                                 "solves": 0})
        if one["tool"] == "ngspice":
            stage["processes"] += 1
            stage["transients"] += one["transients"]
            stage["operating_points"] += one["operating_points"]
            stage["ngspice_s"] += one["seconds"]
            if one["cpu_seconds"] is not None:
                stage["cpu_s"] += one["cpu_seconds"]
                stage["cpu_runs"] += one["transients"] + one["operating_points"]
        elif one["tool"] == "cp-sat":
            stage["solves"] += 1
            stage["solver_s"] += one["seconds"]
        else:
            raise JournalError(f"unknown tool {one['tool']!r} in stage {one['stage']}")
    return stages


def lines(stages):
    """Return the journal's table. The CPU time of a run is that of its own single-threaded process, so it is its
    time on one core whatever else shared the machine; the wall time includes the wait for a core."""
    out = ["| stage | ngspice processes | transients | operating points | mean CPU time per run (s) | "
           "mean wall time per run (s) | ngspice CPU time (s) | solver time (s) |",
           "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, stage in stages.items():
        runs = stage["transients"] + stage["operating_points"]
        wall = f"{stage['ngspice_s'] / runs:.2f}" if runs else "none"
        cpu = f"{stage['cpu_s'] / stage['cpu_runs']:.2f}" if stage["cpu_runs"] else "none"
        solver = f"{stage['solver_s']:.1f}" if stage["solves"] else "none"
        out.append(f"| {name} | {stage['processes']} | {stage['transients']} | {stage['operating_points']} | {cpu} | "
                   f"{wall} | {stage['cpu_s']:.1f} | {solver} |")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.journal")
    parser.add_argument("path", nargs="?", default="build/journal.tsv")
    args = parser.parse_args(argv)
    try:
        stages = summary(read(args.path))
    except JournalError as error:
        print(f"journal: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print("\n".join(lines(stages)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
