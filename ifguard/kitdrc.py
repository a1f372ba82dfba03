"""Kit DRC runs and the tightened rule values"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

DRC_DIR = "ihp-sg13g2/libs.tech/klayout/tech/drc"
DEFAULTS = "rule_decks/sg13g2_tech_default.json"
TIGHTENED = Path("rules/tightened.json")
PENDING = Path("signoff/pending")
TIMEOUT = 300

# Tables that make hardening asks for: the front end, Metal1 and Via1, whose decks name every category literally
TABLES = ("nwell", "pwellblock", "nbulay", "activ", "activfiller", "thickgateox", "gatpoly", "gatpolyfiller", "psd",
          "cont", "contbar", "npnsubstratetie", "schottkydiode", "latchup", "metal1", "via1")

# Lines of the runner that hide a failed deck
BAD_LINES = ("generated an exception", "Skipping", "Traceback")
PASSED = "No DRC violations detected"
VIOLATIONS = "Violations were detected"

OUTPUT = re.compile(r"""\.output\(\s*(['"])(?P<name>.+?)\1\s*(?:,\s*(['"])(?P<text>.*?)\3)?""", re.S)
VALUE_FORMS = (re.compile(r"\bis\s+(-?\d+(?:\.\d+)?)\s*(?:um|µm)"), re.compile(r"=\s*(-?\d+(?:\.\d+)?)\s*$"))


class KitDrcError(RuntimeError):
    pass


@dataclass
class KitRun:
    name: str
    gds: Path
    top: str
    tables: tuple
    counts: dict = field(default_factory=dict)          # category -> items
    descriptions: dict = field(default_factory=dict)    # category -> description
    report: Path = None
    seconds: float = 0.0

    @property
    def violations(self):
        return sum(self.counts.values())


def drc_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitDrcError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(pdk_root) / DRC_DIR


def deck_files(root=None):
    root = Path(root) if root else drc_dir()
    files = sorted(root.glob("rule_decks/*/*.drc")) + sorted(root.glob("rule_decks/*.drc"))
    if not files:
        raise KitDrcError(f"no rule decks under {root}/rule_decks")
    return files


def table_file(table, root=None):
    """Return the deck file of a table, named N_M_TABLE.drc by the kit."""
    found = [path for path in deck_files(root) if path.parent.name != "rule_decks"
             and "_".join(path.stem.split("_")[2:]) == table]
    if len(found) != 1:
        raise KitDrcError(f"table {table}: expected one deck file, found {len(found)}")
    return found[0]


def table_categories(table, root=None):
    """Return the categories that a table's deck writes, failing where one is named by an expression."""
    path = table_file(table, root)
    names = [match.group("name") for match in OUTPUT.finditer(path.read_text())]
    computed = [name for name in names if "#{" in name]
    if computed:
        raise KitDrcError(f"table {table}: {path.name} names categories by expression ({computed[0]}), so they cannot be listed")
    if not names:
        raise KitDrcError(f"table {table}: {path.name} writes no category")
    return tuple(dict.fromkeys(names))


def rule_texts(root=None):
    """Return {rule name in lower case: description} from every .output of the kit's decks."""
    texts = {}
    for path in deck_files(root):
        for match in OUTPUT.finditer(path.read_text()):
            if match.group("text"):
                texts.setdefault(match.group("name").lower(), match.group("text"))
    return texts


def sense(description):
    """Return max, min or exact from a rule's description, or None."""
    if re.search(r"\bMin\.\s+and\s+max\.", description, re.I):
        return "exact"
    if re.search(r"\bMax\.", description):
        return "max"
    if re.search(r"\bMin\.", description):
        return "min"
    return None


def rule_of(key):
    return key.replace("_", ".")


def read_json_rules(path, what):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise KitDrcError(f"{path}: cannot read {what}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise KitDrcError(f"{path}: {what} is not JSON: {error}")
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitDrcError(f"{path}: {what} has no drc_rules object")
    return rules


def check_tightened(tightened=TIGHTENED, root=None):
    """Return [(key, rule, sense, kit value, value)], failing on a key that is unknown, unreadable or looser than the kit's."""
    root = Path(root) if root else drc_dir()
    values = read_json_rules(tightened, "the tightened rule file")
    defaults = read_json_rules(root / DEFAULTS, "the kit's default rule file")
    texts = rule_texts(root)
    checked = []
    for key, value in values.items():
        if key not in defaults:
            raise KitDrcError(f"{tightened}: key {key} is not in the kit's default file {DEFAULTS}")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise KitDrcError(f"{tightened}: {key} must be a number, not {value!r}")
        rule = rule_of(key)
        if rule.lower() not in texts:
            raise KitDrcError(f"{tightened}: {key}: no deck of the kit describes rule {rule}, so its sense is unknown")
        kind = sense(texts[rule.lower()])
        kit = defaults[key]
        if kind is None:
            raise KitDrcError(f"{tightened}: {key}: the description of {rule} says neither Min. nor Max.")
        looser = {"max": value > kit + 1e-9, "min": value < kit - 1e-9, "exact": abs(value - kit) > 1e-9}[kind]
        if looser:
            bound = {"max": "a maximum", "min": "a minimum", "exact": "an exact value"}[kind]
            raise KitDrcError(f"{tightened}: {key} ({rule}, {bound}) is {value} um, looser than the kit's {kit} um")
        checked.append((key, rule, kind, kit, value))
    return checked


def read_report(path, what):
    """Return ({category: items}, {category: description}) of a .lyrdb, failing on one that does not parse."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as error:
        raise KitDrcError(f"{what}: unreadable report {path}: {error}")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise KitDrcError(f"{what}: report {path} has no categories or no items section")
    counts, texts = {}, {}
    for category in categories.iter("category"):
        name = (category.findtext("name") or "").strip("'")
        counts[name], texts[name] = 0, category.findtext("description") or ""
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in counts:
            raise KitDrcError(f"{what}: report {path} has an item of unknown category {name!r}")
        counts[name] += 1
    return counts, texts


def report_name(gds, top, tables):
    return f"{Path(gds).stem}_{top}_{'_'.join(tables)}.lyrdb"


def run_kit_drc(run, work, tightened=TIGHTENED, run_mode="flat", timeout=TIMEOUT, env=None, python=None):
    """Run the kit's run_drc.py on one layout in an emptied folder; fill in the run's counts, or raise."""
    what = f"{run.name} (kit DRC)"
    root = drc_dir()
    runner = root / "run_drc.py"
    if not runner.is_file():
        raise KitDrcError(f"{what}: no run_drc.py at {runner}")
    for path, kind in ((run.gds, "layout"), (tightened, "tightened rule file")):
        if not Path(path).is_file():
            raise KitDrcError(f"{what}: no {kind} at {path}")
    expected = {table: table_categories(table, root) for table in run.tables}

    # Empty the run folder; the runner keeps whatever it finds there
    folder = Path(work) / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Run one KLayout process with one thread, so that every table sits in one report
    python = python or os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(runner), f"--path={Path(run.gds).resolve()}", f"--topcell={run.top}",
               f"--run_dir={folder.resolve()}", f"--run_mode={run_mode}", f"--drc_json={Path(tightened).resolve()}",
               "--density_thr=1", "--mp=1"] + [f"--table={table}" for table in run.tables]
    started = time.time()
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=timeout, env=env)
    except FileNotFoundError as error:
        raise KitDrcError(f"{what}: cannot start {python}: {error}")
    except subprocess.TimeoutExpired:
        raise KitDrcError(f"{what}: run_drc.py did not finish in {timeout} s")
    run.seconds = time.time() - started
    output = result.stdout + result.stderr
    (folder / "run_drc.out").write_text(output)

    # Read every log, and trust no exit status on its own
    logs = [folder / "run_drc.out"] + sorted(folder.glob("*.log"))
    text = "\n".join(path.read_text(errors="replace") for path in logs)
    for line in BAD_LINES:
        if line in text:
            said = next(entry for entry in text.splitlines() if line in entry)
            raise KitDrcError(f"{what}: the runner's log says {said.strip()!r}")
    if result.returncode not in (0, 1):
        raise KitDrcError(f"{what}: run_drc.py exited {result.returncode}")
    if result.returncode == 1 and VIOLATIONS not in text:
        raise KitDrcError(f"{what}: run_drc.py exited 1 and its log does not say that violations were detected")
    if result.returncode == 0 and PASSED not in text:
        raise KitDrcError(f"{what}: run_drc.py exited 0 and its log does not say '{PASSED}'")
    deck_log = folder / report_name(run.gds, run.top, run.tables).replace(".lyrdb", ".log")
    if not deck_log.is_file() or "completed in" not in deck_log.read_text(errors="replace"):
        raise KitDrcError(f"{what}: the deck's log {deck_log.name} does not say that the run completed")

    # Require the one report that these arguments imply, written by this run
    report = folder / report_name(run.gds, run.top, run.tables)
    reports = sorted(folder.glob("*.lyrdb"))
    if reports != [report]:
        raise KitDrcError(f"{what}: expected only {report.name} in {folder}, found {[path.name for path in reports]}")
    if report.stat().st_mtime < started - 1:
        raise KitDrcError(f"{what}: {report} is older than this run")
    counts, texts = read_report(report, what)
    for table, categories in expected.items():
        missing = [name for name in categories if name not in counts]
        if missing:
            raise KitDrcError(f"{what}: table {table} wrote no category {', '.join(missing)} in {report.name}")
    if result.returncode == 1 and not any(counts.values()):
        raise KitDrcError(f"{what}: run_drc.py reported violations, but {report.name} holds no item")
    run.counts, run.descriptions, run.report = counts, texts, report
    return run


def value_in_force(description):
    """Return the value that a category's description shows, in either of the kit's two forms, or None."""
    for form in VALUE_FORMS:
        match = form.search(description.strip())
        if match:
            return float(match.group(1))
    return None


def tightened_states(runs, tightened=TIGHTENED):
    """Return {key: (state, kit value in force or None)} over the runs: applied, not applied or not run."""
    values = read_json_rules(tightened, "the tightened rule file")
    states = {}
    for key, value in values.items():
        rule = rule_of(key).lower()
        shown = [run.descriptions[name] for run in runs for name in run.descriptions if name.lower() == rule]
        if not shown:
            states[key] = ("not run", None)
            continue
        forces = {value_in_force(text) for text in shown}
        if None in forces:
            raise KitDrcError(f"{key}: no value in the description {shown[0]!r}")
        force = max(forces, key=lambda found: abs(found - value))
        states[key] = ("applied" if abs(force - value) < 1e-9 else "not applied", force)
    return states


def listed_misses(pending=PENDING):
    """Return the keys of rules/tightened.json that signoff/pending lists as misses (rows tightened:KEY)."""
    try:
        lines = Path(pending).read_text().splitlines()
    except OSError as error:
        raise KitDrcError(f"{pending}: {error.strerror}")
    return {line.split()[0].split(":", 1)[1] for line in lines if line.startswith("tightened:")}


def judge_states(states, listed):
    """Return the lines to print, failing on a key that is not applied without its row, or a row with nothing under it."""
    lines, unlisted = [], []
    for key, (state, force) in sorted(states.items()):
        shown = f", {force} um in force" if force is not None else ""
        if state == "applied":
            lines.append(f"{key}: applied{shown}")
            if key in listed:
                unlisted.append(f"{key} is applied, so its row tightened:{key} must be removed")
        elif key in listed:
            lines.append(f"{key}: {state}{shown}, a listed miss")
        else:
            unlisted.append(f"{key} is {state}{shown} and signoff/pending has no row tightened:{key}")
    if unlisted:
        raise KitDrcError("; ".join(unlisted))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.kitdrc")
    parser.add_argument("command", choices=("tightened",))
    parser.add_argument("--file", default=str(TIGHTENED))
    args = parser.parse_args(argv)
    try:
        checked = check_tightened(args.file)
    except KitDrcError as error:
        print(f"tightened: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for key, rule, kind, kit, value in checked:
        print(f"tightened: {key} ({rule}, {kind}): {value} um against the kit's {kit} um", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
