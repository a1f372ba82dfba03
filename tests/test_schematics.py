"""CDL schematics against the row template"""

import re

import pytest

from conftest import ROOT
from ifguard.cells import GENERATORS
from ifguard.template import TEMPLATE, TemplateError

SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "": 1.0}
TAPS = {"ptap1": ("p", "VSS", "sg13_lv_nmos"), "ntap1": ("n", "VDD", "sg13_lv_pmos")}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([pun]?)", text)
    assert match, f"unreadable value {text!r}"
    return float(match.group(1)) * SCALE[match.group(2)]


def read_cdl(cell):
    """Return the device lines of a cell's CDL as lists of words, continuation lines joined."""
    path = ROOT / "cells" / cell / f"{cell}.cdl"
    assert path.is_file(), f"{cell}: no schematic at {path}"
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += raw[1:].split()
        elif raw.strip() and raw[0] in "MmRrXx":
            lines.append(raw.split())
    return lines


def test_inverter_ring_by_hand():
    # p ring of 4 sites: 1.92 by 2.97 outline, less a 1.62 by 2.37 hole
    assert TEMPLATE.ring("p", 1.92) == (pytest.approx(1.92 * 2.97 - 1.62 * 2.37), pytest.approx(2 * (1.92 + 2.97) + 2 * (1.62 + 2.37)))
    assert TEMPLATE.ring("p", 1.92) == (pytest.approx(1.863), pytest.approx(17.76))

    # n ring: 1.92 by 3.15 outline, less a 1.62 by 2.55 hole
    assert TEMPLATE.ring("n", 1.92) == (pytest.approx(1.917), pytest.approx(18.48))

    # Open bars of one site: two 0.48 by 0.30 bars
    assert TEMPLATE.ring("p", 0.48, sides=False) == (pytest.approx(0.288), pytest.approx(3.12))


def test_buffer_ring_by_hand():
    # p ring of 7 sites: 3.36 by 2.97 outline, less a 3.06 by 2.37 hole
    assert TEMPLATE.ring("p", 3.36) == (pytest.approx(2.727), pytest.approx(23.52))

    # n ring: 3.36 by 3.15 outline, less a 3.06 by 2.55 hole
    assert TEMPLATE.ring("n", 3.36) == (pytest.approx(2.781), pytest.approx(24.24))


def test_ring_of_unknown_band():
    with pytest.raises(TemplateError, match="nokit"):
        TEMPLATE.ring("nokit", 1.92)


# Cells whose schematic comes before their layout, with the width in sites that the schematic's rings assume
PLANNED_SITES = {}
SCHEMATICS = sorted(GENERATORS) + sorted(set(PLANNED_SITES) - set(GENERATORS))


def ring_width(cell):
    """Return the width and the closed-ring flag of the cell's layout, or of its plan before it is drawn."""
    if cell in GENERATORS:
        layout = GENERATORS[cell](TEMPLATE)
        return layout.width, layout.closed_rings, layout.plate
    return PLANNED_SITES[cell] * TEMPLATE.site_width, True, None


@pytest.mark.parametrize("cell", SCHEMATICS)
def test_rings_are_tap_devices(cell):
    width, closed, plate = ring_width(cell)
    lines = read_cdl(cell)
    print(f"schematic: {cell}, {len(lines)} device lines", flush=True)

    # Forbid the subcircuit form, which the kit's LVS does not take as a device
    calls = [" ".join(words) for words in lines if words[0][0] in "Xx" and any(word in TAPS for word in words)]
    assert calls == [], f"{cell}: rings written as subcircuit calls: {calls}"

    for model, (band, rail, mos) in TAPS.items():
        taps = [words for words in lines if words[0][0] in "Rr" and len(words) > 3 and words[3] == model]
        assert len(taps) == 1, f"{cell}: {len(taps)} {model} lines, expected one"
        name, tie, body, _, *params = taps[0]
        assert tie == rail and body not in ("VDD", "VSS"), f"{cell}: {name} between {tie} and {body}"

        # Take area and perimeter from the row template
        given = dict(param.split("=", 1) for param in params)
        area, perimeter = TEMPLATE.ring(band, width, closed, plate if band == "p" else None)
        assert value(given["A"]) == pytest.approx(area * 1e-12, rel=1e-9), f"{cell}: {name} A={given['A']}, template {area} um2"
        assert value(given["P"]) == pytest.approx(perimeter * 1e-6, rel=1e-9), f"{cell}: {name} P={given['P']}, template {perimeter} um"

        # Put every transistor's body on its ring's net
        bodies = {words[0]: words[4] for words in lines if words[0][0] in "Mm" and words[5] == mos}
        wrong = {device: net for device, net in bodies.items() if net != body}
        assert not wrong, f"{cell}: bodies off the {model} net {body}: {wrong}"


@pytest.mark.parametrize("cell", SCHEMATICS)
def test_fingers_written_one_a_line(cell):
    # Keep each finger on its own line, since the kit's LVS and sign-off merge parallel devices themselves
    lines = read_cdl(cell)
    multiplied = [" ".join(words) for words in lines
                  if any(word.lower().startswith("m=") or (word.lower().startswith("ng=") and word[3:] != "1") for word in words)]
    print(f"schematic: {cell}, {sum(words[0][0] in 'Mm' for words in lines)} transistors", flush=True)
    assert multiplied == [], f"{cell}: lines with m= or ng over 1: {multiplied}"
