"""Figures quoted from committed reports"""

import re
from pathlib import Path

from .fo4 import LABELS, REPORT as FO4_REPORT

SEU_REPORT = Path("reports/seu.md")
FO4_SOURCES = tuple((key, LABELS[key]) for key in ("simulated", "liberty", "dense"))


class QuoteError(RuntimeError):
    pass


def sections(path, what):
    """Return the report's first line and {heading: [table rows as dicts]} of every table under a heading."""
    path = Path(path)
    if not path.is_file():
        raise QuoteError(f"every quoted {what} figure: missing report {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise QuoteError(f"every quoted {what} figure: {path} is empty")
    found, heading, header = {}, None, None
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            heading, header = line.lstrip("#").strip(), None
            continue
        if not line.startswith("|"):
            header = None
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if all(set(cell) <= set("-: ") for cell in cells):
            continue
        if len(cells) != len(header):
            raise QuoteError(f"{path}:{number}: a table row of {len(cells)} cells under {len(header)} headings: "
                             f"{line.strip()}")
        found.setdefault(heading, []).append(dict(zip(header, cells)))
    return lines[0], found


def run_of(first_line, path):
    """Return the commit that a report names in its first line."""
    match = re.search(r"on commit ([0-9a-f]{7,40}( plus uncommitted changes)?)", first_line)
    if not match:
        raise QuoteError(f"{path}: its first line names no commit: {first_line.strip()}")
    return match.group(1)


def charge_of(text, where):
    """Return a critical charge in fC, or None for one that no charge in the range reached."""
    if text.startswith("none up to"):
        return None
    match = re.fullmatch(r"([0-9.eE+-]+) fC", text)
    if not match:
        raise QuoteError(f"{where}: unreadable critical charge {text!r}")
    return float(match.group(1))


def upset(cell, nodes, kit, kit_nodes, temp, path=SEU_REPORT):
    """Return the storage node figures of a DICE cell at one temperature and of its kit neighbour from the upset
    report, with the run that made them. Fail naming the cell and figure that the report lacks."""
    first, tables = sections(path, "upset")
    run = run_of(first, path)
    rows = tables.get("Storage nodes")
    if not rows:
        raise QuoteError(f"{cell}: critical charge: {path} has no table of storage nodes")
    found = []
    for node in nodes:
        mine = [row for row in rows if row.get("node") == node and row.get("temperature (C)") == f"{temp:g}"]
        bits = sorted(row.get("stored value") for row in mine)
        if bits != ["0", "1"]:
            raise QuoteError(f"{cell}: critical charge of {node} at {temp:g} C: {path} holds the stored values "
                             f"{', '.join(bits) or 'none'}, not 0 and 1")
        where = f"{cell}: critical charge of {node}"
        charges = [charge_of(row["critical charge"], where) for row in mine]
        try:
            glitch = max(float(row["Q glitch (ps)"]) for row in mine)
        except (KeyError, ValueError):
            raise QuoteError(f"{cell}: Q glitch of {node}: {path} has no readable Q glitch")
        flipped = [charge for charge in charges if charge is not None]
        found.append((cell, node, min(flipped) if flipped else None, glitch))
    corner = {row.get("corner") for row in rows if row.get("temperature (C)") == f"{temp:g}"}

    kit_rows = tables.get("Kit reference")
    if not kit_rows:
        raise QuoteError(f"{kit}: critical charge: {path} has no kit reference table")
    for node in kit_nodes:
        mine = [row for row in kit_rows if row.get("cell") == kit and row.get("node") == node
                and row.get("kind") == "storage holding"]
        bits = sorted(row.get("run", "")[-1:] for row in mine)
        if bits != ["0", "1"]:
            raise QuoteError(f"{kit}: critical charge of {node}: {path} holds no storage run of each stored value")
        charges = [charge_of(row["critical charge"], f"{kit}: critical charge of {node}") for row in mine]
        flipped = [charge for charge in charges if charge is not None]
        found.append((kit, node, min(flipped) if flipped else None, None))
    kit_run = re.search(r"^kit_reference_misses = \d+ at ([^,\s]+), (-?[0-9.]+) C", Path(path).read_text(), re.M)
    if not kit_run:
        raise QuoteError(f"{kit}: critical charge: {path} names no corner and temperature of the kit reference")
    return {"run": run, "corner": ", ".join(sorted(corner)), "temp": temp, "kit_corner": kit_run.group(1),
            "kit_temp": float(kit_run.group(2)), "nodes": found}


def fo4(cell, corners, path=FO4_REPORT):
    """Return {corner: [(source label, rise, fall, mean, error)]} of a cell from the FO4 report, as its text, with
    the run that made them. Fail naming the cell and figure that the report lacks."""
    first, tables = sections(path, "FO4")
    run = run_of(first, path)
    rows = tables.get("FO4 delay")
    if not rows:
        raise QuoteError(f"{cell}: FO4 delay: {path} has no FO4 table")
    found = {}
    for corner in corners:
        found[corner] = []
        for key, label in FO4_SOURCES:
            row = next((row for row in rows if row.get("cell") == cell and row.get("corner") == corner
                        and row.get("source") == label), None)
            if row is None:
                raise QuoteError(f"{cell}: FO4 delay, {label}, at {corner}: {path} has no such row")
            values = [row.get(name) for name in ("rise, ps", "fall, ps", "mean, ps", "error of the mean, %")]
            numbers = values[:3] + ([] if key == "simulated" else values[3:])
            for value in numbers:
                try:
                    float(value)
                except (TypeError, ValueError):
                    raise QuoteError(f"{cell}: FO4 delay, {label}, at {corner}: unreadable figure {value!r} in {path}")
            found[corner].append((label, *values))
    return {"run": run, "corners": found}
