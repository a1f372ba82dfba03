"""Tap and storage label check with the kit's LVS"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .dicecells import CELLS as DICE_CELLS
from .ngspice import cores

RUN_LVS = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
TIMEOUT = 300

# Text datatype of the metal layers in the kit's layer map, on which the storage labels sit
LABEL_DATATYPE = 25

# Each ring: the tap device, the rail it ties, and the transistors whose bodies sit behind it
RINGS = (("ptap1", "VSS", "sg13_lv_nmos"), ("ntap1", "VDD", "sg13_lv_pmos"))


class TapCheckError(RuntimeError):
    pass


@dataclass
class Result:
    cell: str
    matched: bool
    problems: dict = field(default_factory=dict)   # tap model -> what is wrong with its ring
    labels: dict = field(default_factory=dict)     # storage label -> the schematic net of its layout net
    label_problems: dict = field(default_factory=dict)  # storage label -> what is wrong with it

    @property
    def missing(self):
        return len(self.problems)


def run_lvs(cell, gds, cdl, run_dir, timeout=TIMEOUT):
    """Run the kit's run_lvs.py on one cell in an emptied run_dir; return the time it started."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TapCheckError(f"{cell}: PDK_ROOT is not set")
    script = Path(pdk_root) / RUN_LVS
    if not script.is_file():
        raise TapCheckError(f"{cell}: no kit LVS at {script}")
    for path, what in ((gds, "layout"), (cdl, "schematic")):
        if not Path(path).is_file():
            raise TapCheckError(f"{cell}: missing {what} {path}")

    # Empty the run folder, since the kit's runner never does
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(script), f"--layout={Path(gds).resolve()}", f"--netlist={Path(cdl).resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", "--run_mode=flat"]
    started = time.time()
    try:
        result = subprocess.run(command, cwd=run_dir, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise TapCheckError(f"{cell}: the kit's LVS did not finish in {timeout} s")
    # Keep the runner's output; its exit status says nothing about the comparison
    (run_dir / "run_lvs.out").write_text(result.stdout + result.stderr)
    return started


def fresh(path, started):
    return path.is_file() and (started is None or path.stat().st_mtime >= started - 1)


def verdict(cell, log, started):
    """Return True or False from the kit's own log line, or raise where it says neither or both."""
    if not fresh(log, started):
        raise TapCheckError(f"{cell}: no log {log.name} from this run")
    text = log.read_text(errors="replace")
    matches, mismatches = text.count(MATCH), text.count(MISMATCH)
    if matches + mismatches != 1:
        raise TapCheckError(f"{cell}: {log.name} does not say once how the comparison ended "
                            f"({matches} match and {mismatches} mismatch lines)")
    return matches == 1


def read_lvsdb(cell, path, started):
    if not fresh(path, started):
        raise TapCheckError(f"{cell}: no result database {path.name} from this run")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise TapCheckError(f"{cell}: unreadable result database {path.name}: {error}")
    return lvs


def find_circuit(netlist, cell):
    found = [circuit for circuit in netlist.each_circuit() if circuit.name.lower() == cell.lower()]
    return found[0] if len(found) == 1 else None


def net_name(device, terminal):
    net = device.net_for_terminal(terminal)
    return net.expanded_name() if net is not None else None


def ring_problems(circuit):
    """Return {tap model: problem} for each ring that does not give exactly one tap between its body net and rail."""
    pins = {circuit.net_for_pin(pin.id()).expanded_name() for pin in circuit.each_pin() if circuit.net_for_pin(pin.id())}
    devices = list(circuit.each_device())
    problems = {}
    for model, rail, mos in RINGS:
        taps = [device for device in devices if device.device_class().name.lower() == model]
        if len(taps) != 1:
            problems[model] = f"{len(taps)} {model} devices, expected one"
            continue
        classes = taps[0].device_class()
        tie = net_name(taps[0], classes.terminal_id("TIE"))
        body = net_name(taps[0], classes.terminal_id("WELL"))
        if tie != rail or body is None or body in pins:
            problems[model] = f"{model} between {tie} and {body}, expected {rail} and an inner body net"
            continue

        # Require every transistor of the band to have its body behind this tap
        strays = [f"{device.expanded_name()} on {net_name(device, device.device_class().terminal_id('B'))}"
                  for device in devices if device.device_class().name.lower() == mos
                  and net_name(device, device.device_class().terminal_id("B")) != body]
        if strays:
            problems[model] = f"{mos} bodies off the {model} body net {body}: {', '.join(strays)}"
    return problems


def label_counts(gds, cell, names):
    """Return how many texts of each name the layout's top cell holds on the metal text layers."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise TapCheckError(f"{cell}: unreadable layout {gds}: {error}")
    top = layout.cell(cell)
    if top is None:
        raise TapCheckError(f"{cell}: {gds} holds no cell {cell}")
    counts = {name: 0 for name in names}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string in counts:
                counts[shape.text_string] += 1
    return counts


def label_pairs(cell, lvs, circuit, gds, storage):
    """Return {label: schematic net} of every storage label that lies on the net of its own name in the schematic,
    and {label: problem} of every other one."""
    pairs, problems = {}, {}
    xref = lvs.xref()
    for label, count in label_counts(gds, cell, storage).items():
        if count != 1:
            problems[label] = f"label {label} is given {count} times" if count else f"storage node {label} has no label"
            continue
        net = circuit.net_by_name(label)
        if net is None:
            problems[label] = f"label {label} names no net of the extracted layout"
            continue
        other = xref.other_net_for(net)
        if other is None:
            problems[label] = f"label {label} lies on a net that the schematic has no pair for"
        elif other.name != label:
            problems[label] = f"label {label} lies on the net that the schematic names {other.name}"
        else:
            pairs[label] = other.name
    return pairs, problems


def judge(cell, run_dir, started=None, stem=None, gds=None):
    """Judge one finished run of the kit's LVS from its log and result database, which it names after the layout file.
    The storage labels of a DICE cell are read from gds and held to the schematic nets that the run pairs them with."""
    run_dir = Path(run_dir)
    stem = stem or cell
    matched = verdict(cell, run_dir / f"{stem}.log", started)
    lvs = read_lvsdb(cell, run_dir / f"{stem}.lvsdb", started)

    layout = lvs.netlist()
    circuit = find_circuit(layout, cell) if layout is not None else None
    if circuit is None:
        raise TapCheckError(f"{cell}: the result database holds no extracted circuit {cell}")

    # Hold the log's verdict against the cross-reference, and refuse a disagreement
    if matched:
        pairs = [pair for pair in lvs.xref().each_circuit_pair()
                 if pair.first() is not None and pair.first().name.lower() == cell.lower()]
        if len(pairs) != 1 or pairs[0].status() != db.NetlistCrossReference.Match:
            status = pairs[0].status() if len(pairs) == 1 else "no circuit pair"
            raise TapCheckError(f"{cell}: the log says the netlists match, but the cross-reference says {status}")
    result = Result(cell, matched, ring_problems(circuit))

    # Read the storage labels only on a matched netlist, whose nets the cross-reference pairs
    if cell in DICE_CELLS:
        if not matched:
            result.label_problems["labels"] = "not read, since the kit's LVS did not match"
        elif gds is None:
            raise TapCheckError(f"{cell}: no layout given to read the storage labels from")
        else:
            result.labels, result.label_problems = label_pairs(cell, lvs, circuit, gds, DICE_CELLS[cell].storage)
    return result


def check_cell(cell, gds, cdl, run_dir):
    started = run_lvs(cell, gds, cdl, run_dir)
    return judge(cell, run_dir, started, Path(gds).stem, gds)


def check(cells, gds="build/gds/{cell}.gds", cdl="cells/{cell}/{cell}.cdl", work="build/taps", jobs=None):
    """Run every cell in parallel; return the results, or raise naming each cell that could not be judged."""
    jobs = jobs or cores()
    results, errors = [], []

    def one(cell):
        started = time.time()
        try:
            result = check_cell(cell, gds.format(cell=cell), cdl.format(cell=cell), Path(work) / cell)
        except TapCheckError as error:
            print(f"taps: {cell}: FAILED: {error}", flush=True)
            return error
        state = "match" if result.matched else "NO MATCH"
        rings = "; ".join(f"{model}: {problem}" for model, problem in result.problems.items()) or "one tap per ring"
        print(f"taps: {cell}: {state}, {rings} ({time.time() - started:.1f} s)", flush=True)
        if result.labels:
            print(f"taps: {cell}: labels on their schematic nets: "
                  f"{', '.join(f'{label} on {net}' for label, net in result.labels.items())}", flush=True)
        for label, problem in result.label_problems.items():
            print(f"taps: {cell}: {problem}", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for outcome in pool.map(one, cells):
            (errors if isinstance(outcome, TapCheckError) else results).append(outcome)
    if errors:
        raise TapCheckError("; ".join(str(error) for error in errors))
    return results


def main(argv=None):
    from .cells import GENERATORS

    parser = argparse.ArgumentParser(prog="python -m ifguard.taps")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--work", default="build/taps")
    args = parser.parse_args(argv)
    cells = args.cells or sorted(GENERATORS)

    print(f"taps: kit LVS of {len(cells)} cells in {args.work}", flush=True)
    try:
        results = check(cells, work=args.work)
    except TapCheckError as error:
        print(f"taps: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    unmatched = [result.cell for result in results if not result.matched]
    missing = [f"{result.cell} {model}" for result in results for model in result.problems]
    labels = [f"{result.cell}: {problem}" for result in results for problem in result.label_problems.values()]
    print(f"unmatched_cells = {len(unmatched)}")
    print(f"missing_taps = {len(missing)}")
    print(f"label_faults = {len(labels)}")

    # Fail on any count
    if unmatched or missing or labels:
        print(f"taps: FAILED: unmatched cells: {', '.join(unmatched) or 'none'}; "
              f"rings without exactly one tap: {', '.join(missing) or 'none'}; "
              f"storage labels: {'; '.join(labels) or 'none off their nets'}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
