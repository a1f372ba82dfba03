"""Hardening deck over the built cells and an abutted row"""

import argparse
import json
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .dicecells import CELLS as DICE_CELLS
from .kitdrc import (TABLES, TIGHTENED, KitDrcError, KitRun, check_tightened, judge_states, listed_misses, read_json_rules,
                     read_report, run_kit_drc, tightened_states)
from .ngspice import cores
from .rows import RowError, place_rows
from .sources import SourceError, commit
from .template import TEMPLATE

DECK = Path("rules/hardening.drc")
RULES = Path("rules/hardening.json")
WORK = Path("build/hardening")
TIMEOUT = 300
CATEGORIES = ("HR.dice.a", "HR.dice.b", "HR.ring.a", "HR.ring.b", "HR.lu.a", "HR.lu.b")
ROW_TOP = "ifg_hardening_row"

# The fault of each DICE cell that plants HR.dice.a
PLANTED = {"ifg_dice_dff_1": "tests/faults/dff_same_bit_spacing.patch"}

# Storage loops of each DICE cell, by the prefix of their node labels
DICE_LOOPS = {name: tuple(loop.nodes[0][:-1] for loop in cell.loops) for name, cell in DICE_CELLS.items()}


class HardeningError(RuntimeError):
    pass


@dataclass
class Run:
    name: str                   # a cell, or the row
    gds: Path
    top: str
    dice: dict                  # DICE cell -> loop prefixes
    counts: dict = field(default_factory=dict)
    pairs: list = field(default_factory=list)
    items: dict = field(default_factory=dict)
    seconds: float = 0.0

    @property
    def violations(self):
        return sum(self.counts.values())


def dice_argument(loops):
    return ";".join(f"{cell}:{','.join(prefixes)}" for cell, prefixes in sorted(loops.items()))


def dice_loops(cells):
    """Return the loops of every DICE cell among cells, failing on a DICE cell whose loops are not known."""
    unknown = [cell for cell in cells if cell.startswith("ifg_dice_") and cell not in DICE_LOOPS]
    if unknown:
        raise HardeningError(f"no storage loops known for {', '.join(unknown)}; describe them in ifguard/dicecells.py")
    return {cell: DICE_LOOPS[cell] for cell in cells if cell in DICE_LOOPS}


def fresh(path, started, what):
    if not path.is_file():
        raise HardeningError(f"{what}: no {path.name} in {path.parent}")
    if path.stat().st_mtime < started - 1:
        raise HardeningError(f"{what}: {path} is older than this run")


def read_items(path, what):
    """Return {category: item count} of a .lyrdb, failing on a file that does not parse."""
    try:
        return read_report(path, what)[0]
    except KitDrcError as error:
        raise HardeningError(str(error))


def run_deck(run, work, deck=DECK, rules=RULES, klayout="klayout", timeout=TIMEOUT):
    """Run the deck on one layout in an emptied folder; fill in the run's counts and pairs, or raise."""
    what = f"{run.name} ({deck}, {rules})"
    if shutil.which(klayout) is None:
        raise HardeningError(f"{what}: {klayout} is not on PATH")
    for path, kind in ((deck, "deck"), (rules, "rule file"), (run.gds, "layout")):
        if not Path(path).is_file():
            raise HardeningError(f"{what}: no {kind} at {path}")

    # Empty the run folder, then run
    folder = Path(work) / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    report, summary = folder / f"{run.name}.lyrdb", folder / f"{run.name}.json"
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={run.gds}", "-rd", f"top={run.top}",
               "-rd", f"rules={rules}", "-rd", f"report={report}", "-rd", f"summary={summary}",
               "-rd", f"dice={dice_argument(run.dice)}"]
    started = time.time()
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise HardeningError(f"{what}: the deck did not finish in {timeout} s")
    run.seconds = time.time() - started
    output = result.stdout + result.stderr
    (folder / f"{run.name}.log").write_text(output)
    if result.returncode != 0:
        errors = [line for line in output.splitlines() if line.startswith("ERROR:")]
        said = errors[0] if errors else " | ".join(output.strip().splitlines()[-3:])
        raise HardeningError(f"{what}: klayout exited {result.returncode}: {said}")

    # Require the summary that the deck writes last, and a report that agrees with it
    fresh(summary, started, what)
    fresh(report, started, what)
    try:
        written = json.loads(summary.read_text())
    except json.JSONDecodeError as error:
        raise HardeningError(f"{what}: unreadable summary {summary}: {error}")
    if written.get("complete") is not True:
        raise HardeningError(f"{what}: the deck did not run to its end ({summary} is not complete)")
    counts = written.get("counts", {})
    missing = [rule for rule in CATEGORIES if not isinstance(counts.get(rule), int)]
    if missing:
        raise HardeningError(f"{what}: {summary} has no count of {', '.join(missing)}")
    items = read_items(report, what)
    missing = [rule for rule in CATEGORIES if rule not in items]
    if missing:
        raise HardeningError(f"{what}: report {report} has no category {', '.join(missing)}")
    differ = [rule for rule in CATEGORIES if items[rule] != counts[rule]]
    if differ:
        raise HardeningError(f"{what}: report and summary disagree on {', '.join(differ)}")
    run.counts = {rule: counts[rule] for rule in CATEGORIES}
    run.items = items
    run.pairs = written.get("pairs", [])

    # Require every pair of every DICE cell
    for cell, prefixes in run.dice.items():
        nodes = [f"{prefix}{i}" for prefix in prefixes for i in range(4)]
        expected = len(nodes) * (len(nodes) - 1) // 2 * 4
        found = sum(1 for pair in run.pairs if pair.get("cell") == cell)
        if found != expected:
            raise HardeningError(f"{what}: {cell} has {found} measured node pairs, expected {expected}")
    return run


def hardening_row(cells):
    """Return every cell upright and mirrored, with a tap at both ends."""
    row = [("ifg_tap", False)]
    for cell in cells:
        row += [(cell, False), (cell, True)]
    return row + [("ifg_tap", False)]


def check(cells, gds="build/gds/{cell}.gds", work=WORK, deck=DECK, rules=RULES, jobs=None, klayout="klayout",
          tables=TABLES, tightened=TIGHTENED):
    """Run the kit's DRC and the deck on every cell and on the row; return (deck runs, kit runs), or raise naming each
    run that could not be judged."""
    work = Path(work)
    loops = dice_loops(cells)
    runs = [Run(cell, Path(gds.format(cell=cell)), cell, {cell: loops[cell]} if cell in loops else {}) for cell in cells]

    # Abut every cell in both flips
    work.mkdir(parents=True, exist_ok=True)
    row = hardening_row(cells)
    row_gds = work / f"{ROW_TOP}.gds"
    try:
        place_rows({cell: gds.format(cell=cell) for cell, _ in row}, row, row_gds, ROW_TOP)
    except RowError as error:
        raise HardeningError(f"row: {error}")
    print(f"hardening: row of {len(row)} cells, three rows high -> {row_gds}", flush=True)
    runs.append(Run("row", row_gds, ROW_TOP, loops))
    kit_runs = [KitRun(run.name, run.gds, run.top, tuple(tables)) for run in runs]

    def one(run):
        try:
            if isinstance(run, KitRun):
                run_kit_drc(run, work / "kit", tightened)
            else:
                run_deck(run, work, deck, rules, klayout)
        except (HardeningError, KitDrcError) as error:
            print(f"hardening: {run.name}: FAILED: {error}", flush=True)
            return HardeningError(str(error))
        if isinstance(run, KitRun):
            found = ", ".join(f"{name} {count}" for name, count in run.counts.items() if count) or "none"
            print(f"hardening: {run.name}: kit DRC of {len(run.tables)} tables, {len(run.counts)} categories, "
                  f"violations: {found} ({run.seconds:.1f} s)", flush=True)
        else:
            counted = ", ".join(f"{rule} {count}" for rule, count in run.counts.items())
            print(f"hardening: {run.name}: {counted} ({run.seconds:.1f} s)", flush=True)
        return run

    # Run one process per core
    jobs = jobs or cores()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one, kit_runs + runs))
    errors = [outcome for outcome in outcomes if isinstance(outcome, HardeningError)]
    if errors:
        raise HardeningError("; ".join(str(error) for error in errors))
    return runs, kit_runs


def least_pairs(runs):
    """Return {(cell, rule, pair): least um} over every rule pair of every run."""
    least = {}
    for run in runs:
        for pair in run.pairs:
            if not pair.get("rule"):
                continue
            key = (pair["cell"], pair["rule"], f"{pair['band_a'].upper()} drain of {pair['a']} to "
                   f"{pair['band_b'].upper()} drain of {pair['b']}")
            least[key] = min(least.get(key, pair["um"]), pair["um"])
    return least


def write_summary(runs, kit_runs, states, path):
    data = {"runs": [{"name": run.name, "gds": str(run.gds), "counts": run.counts, "pairs": run.pairs,
                      "seconds": round(run.seconds, 1)} for run in runs],
            "kit_runs": [{"name": run.name, "tables": list(run.tables), "categories": len(run.counts),
                          "counts": {name: count for name, count in run.counts.items() if count},
                          "seconds": round(run.seconds, 1)} for run in kit_runs],
            "tightened": {key: {"state": state, "in_force": force} for key, (state, force) in states.items()}}
    path.write_text(json.dumps(data, indent=1) + "\n")


def rule_values(rules=RULES):
    try:
        return json.loads(Path(rules).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise HardeningError(f"{rules}: {error}")


def report(summary=WORK / "summary.json", out=Path("reports/hardening.md"), rules=RULES):
    """Write reports/hardening.md from the last run of make hardening."""
    try:
        data = json.loads(Path(summary).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise HardeningError(f"{summary}: {error}; run make hardening first")
    missing = [key for key in ("runs", "kit_runs", "tightened") if not data.get(key)]
    if missing:
        raise HardeningError(f"{summary} has no {', '.join(missing)}; run make hardening again")
    runs = [Run(item["name"], Path(item["gds"]), "", {}, item["counts"], item["pairs"], seconds=item["seconds"])
            for item in data["runs"]]
    values = rule_values(rules)
    kit_runs = data["kit_runs"]
    try:
        tightened_file = read_json_rules(TIGHTENED, "the tightened rule file")
    except KitDrcError as error:
        raise HardeningError(str(error))
    try:
        revision = commit()
    except SourceError as error:
        raise HardeningError(str(error))

    bounds = {"HR.dice.a": "at least", "HR.dice.b": "at least", "HR.lu.a": "at most", "HR.lu.b": "at most"}
    lines = [
        f"Generated by `make reports` from the last `make hardening` run on commit {revision}. Do not edit.",
        "",
        "# Hardening rules",
        "",
        "`rules/hardening.drc` checks the project's own hardening rules on every built cell and on a row",
        "of every cell abutted upright and mirrored, three rows high with the middle row flipped. Its values",
        "come from the locked `rules/hardening.json`. `make hardening` runs it and fails on any violation,",
        "on a missing or doubled storage node label, on a rule file with a missing or unknown key, and on a",
        "run that did not write its summary at the end. It runs the kit's DRC on the same layouts first.",
        "",
        "| rule | value | violations | runs |",
        "| --- | --- | --- | --- |",
    ]
    for rule in CATEGORIES:
        value = f"{bounds[rule]} {values[rule]:.2f} um" if rule in values else "closed"
        total = sum(run.counts.get(rule, 0) for run in runs)
        lines.append(f"| {rule} | {value} | {total} | {len(runs)} |")
    lines += ["", "| run | layout | violations | time (s) |", "| --- | --- | --- | --- |"]
    for run in runs:
        lines.append(f"| {run.name} | {run.gds.name} | {run.violations} | {run.seconds:.1f} |")

    lines += [
        "",
        "## The kit's DRC",
        "",
        "`make hardening` also runs the kit's `run_drc.py` on the same layouts, with `--run_mode=flat`,",
        "`--mp=1`, `--density_thr=1` (the runner passes it to every deck as the thread count) and",
        f"`--drc_json={TIGHTENED}`, on the tables {', '.join(TABLES)}. Each deck of these",
        "tables names its categories literally, and the run fails unless every one of them is in the",
        "report. The density deck, the metal tables above Metal1 and Via1 and the extra-rules deck",
        "are not run here, because the runner starts no density or extra-rules deck when tables are",
        "given, and a single cell fails the global density rules by its size alone. `tests/test_row_ends.py`",
        "runs the kit's `run_drc.py` with no table and density off on abutted rows of every cell.",
        "",
        "| run | tables | categories | violations | time (s) |",
        "| --- | --- | --- | --- | --- |",
    ]
    for run in kit_runs:
        lines.append(f"| {run['name']} | {len(run['tables'])} | {run['categories']} | {sum(run['counts'].values())} | "
                     f"{run['seconds']:.1f} |")
    lines += [
        "",
        f"## Tightened values of `{TIGHTENED}`",
        "",
        "For each key, the value that the kit's deck had in force is read from the description of the",
        "matching category in the report (\"is 20.0 um\" or \"= 20.00\").",
        "",
        "| key | tightened (um) | state | in force (um) |",
        "| --- | --- | --- | --- |",
    ]
    tightened_values = data["tightened"]
    for key, entry in sorted(tightened_values.items()):
        force = "none" if entry["in_force"] is None else f"{entry['in_force']}"
        lines.append(f"| {key} | {tightened_file[key]} | {entry['state']} | {force} |")
    lines += [
        "",
        "The kit's deck merges its own default values over the `--drc_json` file, so LU_b is never",
        "applied, and LU.a runs only in the extra-rules deck, which the runner does not start when",
        "tables are given. Each key that is not applied or not run stands in `signoff/pending` as a",
        "row `tightened:KEY`, and `make hardening` fails on such a key without its row. HR.lu.a and",
        "HR.lu.b of the project's deck carry the tightened values meanwhile.",
        "",
        "## Storage node spacing",
        "",
        "The least distance between the drain diffusions of each pair that a rule names, measured on the",
        "drawn cell. A drain diffusion is Activ outside GatPoly on the net of the node's Metal1 label, with",
        "nets formed through Cont, Metal1, Via1, Metal2, Via2 and Metal3.",
        "",
        "| cell | rule | pair | least spacing (um) |",
        "| --- | --- | --- | --- |",
    ]
    for (cell, rule, pair), value in sorted(least_pairs(runs).items(), key=lambda item: (item[0][0], item[0][1], item[1])):
        lines.append(f"| {cell} | {rule} | {pair} | {value:.3f} |")
    for name, cell in sorted(DICE_CELLS.items()):
        widths = {band: max(item[2] for strip in cell.strips for item in strip.items(band) if item[0] == "g")
                  for band in "np"}
        n_top, p_bottom = TEMPLATE.nmos_bottom + widths["n"], TEMPLATE.pmos_top - widths["p"]
        lines += [""] + textwrap.wrap(
            f"The drains of {name} lie in two bands, N from y = {TEMPLATE.nmos_bottom:.2f} to {n_top:.2f} um and P "
            f"from {p_bottom:.2f} to {TEMPLATE.pmos_top:.2f} um, so no N drain comes within {p_bottom - n_top:.2f} um "
            "of a P drain. HR.dice.b therefore cannot be broken by moving drains of this cell, and no fault plants "
            "it. The deck's own cases at 2.495 and 2.505 um in `tests/test_hardening.py` cover the rule.", 100,
            break_on_hyphens=False)
        if name in PLANTED:
            first, _, third, _ = cell.loops[0].nodes
            lines += [""] + textwrap.wrap(
                f"HR.dice.a is planted in {name} by `{PLANTED[name]}`, which sign-off's faults check runs. Its "
                "same-bit partners sit in groups 9.735 um apart. Six placements that put groups 0 and 2 side by side "
                "were tried, and the wiring model found no plan for any of them, so the patch joins an N+ Activ strip "
                f"below the gate ends to {third}'s N drain, with a finger 2.495 um from {first}'s N drain.", 100,
                break_on_hyphens=False)
    lines += [
        "",
        "The full table of every node pair of both kinds, for the upset study, is in",
        "build/hardening/summary.json after `make hardening`.",
        "",
    ]
    Path(out).write_text("\n".join(lines))
    print(f"hardening: report -> {out}", flush=True)


def main(argv=None):
    from .cells import GENERATORS

    parser = argparse.ArgumentParser(prog="python -m ifguard.hardening")
    parser.add_argument("command", nargs="?", choices=("check", "report"), default="check")
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)
    work = Path(args.work)

    try:
        if args.command == "report":
            report(work / "summary.json")
            return 0

        # Check the tightened values before any run
        for key, rule, kind, kit, value in check_tightened(TIGHTENED):
            print(f"hardening: {TIGHTENED}: {key} ({rule}, {kind}) {value} um, the kit's {kit} um", flush=True)
        cells = sorted(GENERATORS)
        print(f"hardening: the kit's run_drc.py and {DECK} with {RULES} on {len(cells)} cells and their row, "
              f"in {work}", flush=True)
        runs, kit_runs = check(cells, work=work)

        # Read which tightened values the kit's deck had in force
        states = tightened_states(kit_runs, TIGHTENED)
        write_summary(runs, kit_runs, states, work / "summary.json")
        for line in judge_states(states, listed_misses()):
            print(f"hardening: {TIGHTENED}: {line}", flush=True)
    except (HardeningError, KitDrcError) as error:
        print(f"hardening: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    # Fail on any violation
    failed = [f"{run.name} {rule} ({count})" for run in runs for rule, count in run.counts.items() if count]
    failed += [f"{run.name} kit {name} ({count})" for run in kit_runs for name, count in run.counts.items() if count]
    print(f"hardening_violations = {sum(run.violations for run in runs)}")
    print(f"kit_violations = {sum(run.violations for run in kit_runs)}")
    if failed:
        print(f"hardening: FAILED: violations in {', '.join(failed)}; see {work}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
