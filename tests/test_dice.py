"""DICE flip-flop placement and its spacing checks"""

import math
import re
from pathlib import Path

import pytest

from ifguard import dice
from ifguard.dice import STEP
from ifguard.dicecells import DFF
from ifguard.layout import Layout, Rect
from ifguard.template import TEMPLATE

CDL = Path(__file__).resolve().parent.parent / "cells/ifg_dice_dff_1/ifg_dice_dff_1.cdl"
SITES = 50


def far_drains():
    """Return drains of every storage node, each a 0.3 um square, all at least 10 um from each other."""
    drains = {}
    for loop_index, loop in enumerate(DFF.loops):
        for index, node in enumerate(loop.nodes):
            for band_index, band in enumerate("np"):
                x = 20.0 * (loop_index * 4 + index)
                y = 40.0 * band_index
                drains[(node, band)] = [Rect(x, y, x + 0.3, y + 0.3)]
    return drains


def put(drains, node, band, near, near_band, gap, side):
    """Place node's drain gap um beside near's drain, to the right (side 1) or the left (side -1)."""
    other = drains[(near, near_band)][0]
    if side > 0:
        drains[(node, band)] = [Rect(other.x1 + gap, other.y0, other.x1 + gap + 0.3, other.y1)]
    else:
        drains[(node, band)] = [Rect(other.x0 - gap - 0.3, other.y0, other.x0 - gap, other.y1)]


def cdl_devices():
    devices = {}
    for line in CDL.read_text().splitlines():
        if line.startswith("M"):
            name, drain, gate, source, _, model, *rest = line.split()
            width = float(re.search(r"w=([\d.]+)u", line).group(1))
            devices[name] = (drain, gate, source, "n" if "nmos" in model else "p", width)
    return devices


@pytest.fixture(scope="module")
def placed():
    print(f"placing ifg_dice_dff_1 on {SITES} sites", flush=True)
    devices, regions, q_x = dice.floorplan(TEMPLATE, DFF, round(SITES * TEMPLATE.site_width, 3))
    dice.shape_regions(devices, regions, TEMPLATE)
    return devices, regions


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("pair", [("M0", "M2", "n"), ("M3", "M1", "p"), ("S2", "S0", "p"), ("S1", "S3", "n")])
def test_same_bit_spacing_limit(pair, side):
    node, near, band = pair
    drains = far_drains()
    put(drains, node, band, near, band, 2.505, side)
    dice.check_spacing(drains, DFF.loops)
    put(drains, node, band, near, band, 2.495, side)
    with pytest.raises(dice.DiceError, match=rf"HR\.dice\.a: .*drain of ({node}|{near}) and .*drain of ({node}|{near}) are 2\.495 um"):
        dice.check_spacing(drains, DFF.loops)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("pair", [("M1", "M0"), ("M0", "M3"), ("S2", "S1"), ("S0", "S3")])
def test_np_pair_spacing_limit(pair, side):
    node, before = pair
    drains = far_drains()
    put(drains, node, "n", before, "p", 2.505, side)
    dice.check_spacing(drains, DFF.loops)
    put(drains, node, "n", before, "p", 2.495, side)
    with pytest.raises(dice.DiceError, match=rf"HR\.dice\.b: N drain of {node} and P drain of {before} are 2\.495 um"):
        dice.check_spacing(drains, DFF.loops)


def test_np_pair_rule_names_only_the_previous_node():
    # The P drain of X(i+1) always recovers, so it may sit close
    drains = far_drains()
    put(drains, "M1", "n", "M2", "p", 0.5, 1)
    dice.check_spacing(drains, DFF.loops)


def test_missing_storage_drain_fails(placed):
    _, regions = placed
    kept = [region for region in regions if not (region.net == "S3" and region.band == "p")]
    with pytest.raises(dice.DiceError, match="storage node S3 has no P drain"):
        dice.storage_regions(kept, DFF.loops)


@pytest.mark.parametrize("labels, message", [
    ([node for node in DFF.storage if node != "M2"], "storage node M2 has no label"),
    (DFF.storage + ["S1"], "storage node S1 is labelled 2 times"),
])
def test_bad_labels_fail(labels, message):
    layout = Layout("ifg_dice_dff_1", SITES, TEMPLATE)
    layout.labels = [(text, "m1", Rect(0, 0, 0.16, 0.16)) for text in labels]
    with pytest.raises(dice.DiceError, match=message):
        dice.check_labels(layout, DFF.loops)


def test_placement_meets_both_spacings(placed):
    _, regions = placed
    measured = dice.check_spacing(dice.storage_regions(regions, DFF.loops), DFF.loops)
    print("placement spacings:", ", ".join(f"{a} to {b} {d:.2f} um" for _, a, b, d in measured))
    assert len(measured) == 16


def test_placement_follows_the_schematic(placed):
    # Every transistor of the CDL is placed once, with its gate, width and the two nets either side
    devices, regions = placed
    schematic = cdl_devices()
    assert sorted(d.name for d in devices) == sorted(schematic)
    for device in devices:
        drain, gate, source, band, width = schematic[device.name]
        left = [r.net for r in regions if r.band == device.band and abs(r.x1 - device.x0) < 1e-6]
        right = [r.net for r in regions if r.band == device.band and abs(r.x0 - device.x0 - TEMPLATE.gate_length) < 1e-6]
        assert (device.band, device.gate, device.width) == (band, gate, width), device.name
        assert sorted(left + right) == sorted([drain, source]), device.name


def test_placed_contacts_and_heads_sit_on_the_routing_grid(placed):
    devices, regions = placed
    for region in regions:
        if region.net not in ("VSS", "VDD", "Q") and region.net not in DFF.stacks:
            x = dice.contact_x(devices, region, TEMPLATE)
            assert abs(x / STEP - round(x / STEP)) < 1e-6, (region.net, x)
    for device in devices:
        assert abs(device.head_x / STEP - round(device.head_x / STEP)) < 1e-6, device.name
