"""Metal3 trunk assignment and its check"""

import pytest

from ifguard import dice, trunks
from ifguard.dicecells import DFF
from ifguard.template import TEMPLATE
from ifguard.trunks import Channel, Plan, Terminal, TrunkError

ROWS = {"dn": 0.68, "dp": 5.61}
TRACKS = [1.68, 2.94, 4.20]


def crossing_nets(columns):
    """Return a channel in which net A drops from the top at 2.0 um and from the bottom at 4.0 um, and net B the
    other way round, so that each must lie above the other at one of the two columns."""
    terminals = [Terminal("A", "dp", 2.0, "a_top"), Terminal("A", "dn", 4.0, "a_bottom"),
                 Terminal("B", "dn", 2.0, "b_bottom"), Terminal("B", "dp", 4.0, "b_top")]
    return Channel(5.0, dict(ROWS), columns, list(TRACKS), terminals, reach=0.1)


def test_crossing_nets_take_a_dogleg():
    channel = crossing_nets([1.0, 2.0, 3.0, 4.0])
    plan = trunks.assign(channel, log=print)
    print(f"trunks: {plan.doglegs} doglegs, pieces {plan.trunks}", flush=True)
    assert plan.doglegs >= 1
    assert len({y for net, y, _, _ in plan.trunks if net in ("A", "B")}) >= 2
    assert trunks.check(channel, plan) == []


def test_cycle_with_no_column_for_a_dogleg_fails_naming_its_nets():
    channel = crossing_nets([2.0, 4.0])
    with pytest.raises(TrunkError, match="no assignment exists for nets A, B"):
        trunks.assign(channel, log=print)


def two_drops(gap):
    """Return a channel and a plan with Metal2 drops of nets A and B side by side, gap um apart centre to centre."""
    terminals = [Terminal("A", "dn", 1.0, "a"), Terminal("B", "dn", round(1.0 + gap, 3), "b")]
    channel = Channel(3.0, {"dn": 0.68}, [1.0, round(1.0 + gap, 3)], [1.68], terminals, reach=0.1)
    plan = Plan(places={terminals[0]: 1.0, terminals[1]: round(1.0 + gap, 3)},
                drops={terminals[0]: ("dn", 1.0, 1.0), terminals[1]: ("dn", round(1.0 + gap, 3), round(1.0 + gap, 3))},
                risers=[], trunks=[], columns=[("A", 1.0, 0.68, 1.68), ("B", round(1.0 + gap, 3), 0.68, 1.68)],
                via1=[("A", 1.0, 0.68), ("B", round(1.0 + gap, 3), 0.68)], via2=[], pins={})
    return channel, plan


@pytest.mark.parametrize("gap, fails", [(0.405, True), (0.41, False)])
def test_check_holds_drops_to_m2_space(gap, fails):
    channel, plan = two_drops(gap)
    faults = [fault for fault in trunks.check(channel, plan) if fault.startswith("m2:")]
    print(f"check at {gap} um: {faults}", flush=True)
    assert bool(faults) == fails
    if fails:
        assert "m2: A and B closer than 0.21 um" in faults[0]


def test_check_finds_a_net_in_two_pieces():
    channel, plan = two_drops(0.48)
    terminals = channel.terminals + [Terminal("A", "dn", 2.5, "a_far")]
    channel = Channel(3.0, {"dn": 0.68}, channel.columns, channel.tracks, terminals, reach=0.1)
    plan.places[terminals[-1]] = 2.5
    assert "A: its terminals lie on 2 separate pieces" in trunks.check(channel, plan)


def drop_to(level):
    """Return a channel with a keep band over the bottom rail, and a plan whose Metal2 drop of net A runs from the
    drain row at 0.68 um to a Via2 on a track at level um."""
    terminal = Terminal("A", "dn", 1.0, "a")
    keep = ((-trunks.RAIL_KEEP, trunks.RAIL_KEEP),)
    channel = Channel(3.0, {"dn": 0.68}, [1.0], [level], [terminal], reach=0.1, keep=keep)
    plan = Plan(places={terminal: 1.0}, drops={terminal: ("dn", 1.0, 1.0)}, risers=[], trunks=[("A", level, 1.0, 1.48)],
                columns=[("A", 1.0, level, 0.68)], via1=[("A", 1.0, 0.68)], via2=[("A", 1.0, level)], pins={})
    return channel, plan


@pytest.mark.parametrize("level, fails", [(0.50, True), (0.51, False)])
def test_check_keeps_metal2_out_of_the_rail_band(level, fails):
    channel, plan = drop_to(level)
    faults = [fault for fault in trunks.check(channel, plan) if "keep band" in fault]
    print(f"check with a Via2 at {level} um, Metal2 end at {level - trunks.END:.2f} um: {faults}", flush=True)
    assert trunks.RAIL_KEEP == pytest.approx(0.355)
    assert bool(faults) == fails


def test_model_keeps_via2_off_the_tracks_in_both_rail_bands():
    keep = ((-trunks.RAIL_KEEP, trunks.RAIL_KEEP), (6.3 - trunks.RAIL_KEEP, 6.3 + trunks.RAIL_KEEP))
    for row, y, tracks, expected in (("dn", 0.68, [0.42, 1.68], 1.68), ("dp", 5.61, [4.62, 5.88], 4.62)):
        terminals = [Terminal("A", row, 1.0, "a_left"), Terminal("A", row, 2.92, "a_right")]
        channel = Channel(4.0, {row: y}, [1.0, 2.92], tracks, terminals, reach=0.1, keep=keep)
        plan = trunks.assign(channel, log=print)
        print(f"{row}, tracks {tracks}: trunks {plan.trunks}, via2 {plan.via2}", flush=True)
        assert {level for _, _, level in plan.via2} == {expected}
        assert trunks.check(channel, plan) == []

    # Leave only the track in the band, which no assignment may use
    terminals = [Terminal("A", "dn", 1.0, "a_left"), Terminal("A", "dn", 2.92, "a_right")]
    channel = Channel(4.0, {"dn": 0.68}, [1.0, 2.92], [0.42], terminals, reach=0.1, keep=keep)
    with pytest.raises(TrunkError, match="no assignment exists for nets A"):
        trunks.assign(channel, log=print)


def test_demand_of_the_placement_at_one_cut():
    sites = 50
    width = round(sites * TEMPLATE.site_width, 3)
    devices, regions, q_x = dice.floorplan(TEMPLATE, DFF, width)
    channel = dice.channel_of(devices, regions, q_x, TEMPLATE, width, DFF)
    lines, _ = trunks.demand(channel)

    # Between group 1 and group 2 the crossing nets were counted from the CDL and the group order: CLK and D reach
    # every group; Mi reaches groups i-1, i and i+1 through its keeper and slave-write gates, and the slave node
    # that it writes lies in group i; S0 to S3 lie in groups 0, 3, 2 and 1 and reach their loop neighbours'
    # groups; MD1 and CKB1 stay in group 1 and CKB2 in group 2
    end_of_group_1 = max(t.x for t in channel.terminals if t.net in ("CKB1", "MD1"))
    start_of_group_2 = min(t.x for t in channel.terminals if t.net == "CKB2")
    cut = (end_of_group_1 + start_of_group_2) / 2
    row = min((line for line in lines if line[:8].strip().replace(".", "", 1).isdigit()),
              key=lambda line: abs(float(line.split()[0]) - cut))
    print(f"demand at {cut:.2f} um: {row}", flush=True)
    assert end_of_group_1 < float(row.split()[0]) < start_of_group_2
    assert row.split()[2:-1] == ["CLK", "D", "M0", "M1", "M2", "M3", "S0", "S1", "S2", "S3"]
