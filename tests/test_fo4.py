"""FO4: Liberty interpolation against OpenSTA, and the self-consistent slew"""

import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from ifguard.liberty import Table
from ifguard.datasheet import fo4
from ifguard.datasheet.fo4 import Fo4Error

LIBERTY = ROOT / "build/lib/ifguard_typ_1p20V_25C.lib"


def inverter_tables():
    if not LIBERTY.is_file():
        pytest.fail(f"missing {LIBERTY}; run make characterise")
    return fo4.read_tables(LIBERTY, "ifg_inv_2", "A", "Y")[1]


def sta_delays(slew, load):
    """Return OpenSTA's table values of ifg_inv_2's delays at one slew and load, as {cell_rise, cell_fall}."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    env = dict(os.environ, LIBERTY=str(LIBERTY), SLEW=str(slew), LOAD=str(load))
    result = subprocess.run(["sta", "-no_init", "-exit", str(CASES / "fo4_inv.tcl")], env=env, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for arc, kind in (("A v -> Y ^", "cell_rise"), ("A ^ -> Y v", "cell_fall")):
        section = result.stdout.split(arc, 1)
        assert len(section) == 2, f"sta printed no arc {arc}:\n{result.stdout}"
        value = re.search(r"^Delay = (\S+)$", section[1], re.MULTILINE)
        assert value, f"sta printed no delay of {arc}:\n{result.stdout}"
        found[kind] = float(value.group(1))
    return found


def test_interpolation_equals_opensta():
    tables = inverter_tables()
    slew, load = 0.05, 0.03
    sta = sta_delays(slew, load)
    for kind in ("cell_rise", "cell_fall"):
        ours = fo4.interpolate(tables[kind], slew, load)
        print(f"ifg_inv_2 {kind} at {slew} ns, {load} pF: {ours * 1e3:.4f} ps, OpenSTA {sta[kind] * 1e3:.4f} ps",
              flush=True)
        assert ours == pytest.approx(sta[kind], abs=1e-4)


def test_grid_point_is_the_table_value():
    table = inverter_tables()["cell_rise"]
    for row, column in ((1, 1), (0, 0), (6, 6), (3, 0)):
        slew, load = table.index_1[row], table.index_2[column]
        assert fo4.interpolate(table, slew, load) == table.values[row][column]


@pytest.mark.parametrize("slew, load", [(3.0, 0.03), (0.05, 0.0005), (0.01, 0.03), (0.05, 0.7)])
def test_point_outside_the_grid_fails(slew, load):
    with pytest.raises(Fo4Error, match="lies outside the grid"):
        fo4.interpolate(inverter_tables()["cell_rise"], slew, load)


def linear_tables(rise_slope, fall_slope):
    """Return 2 by 2 tables whose output slews are 10 ps plus a share of the input slew, at every load."""
    slews, loads = [0.0, 0.2], [0.0, 0.1]

    def table(slope, base):
        return Table(slews, loads, [[base + slope * slew for _ in loads] for slew in slews])
    return {"cell_rise": table(0.5, 0.02), "cell_fall": table(0.5, 0.03),
            "rise_transition": table(rise_slope, 0.01), "fall_transition": table(fall_slope, 0.01)}


def test_inverter_chain_settles_on_both_slews():
    # An inverter's rise slew r and fall slew f meet r = 0.01 + 0.5 f and f = 0.01 + 0.25 r
    tables = linear_tables(0.5, 0.25)
    found = fo4.settle(fo4.table_stage(tables, 0.05, "linear"), (0.1, 0.1), "negative_unate", 30)
    rise = (0.01 + 0.5 * 0.01) / (1 - 0.125)
    fall = 0.01 + 0.25 * rise
    print(f"linear chain: input slews {found['slews'][0] * 1e3:.3f} and {found['slews'][1] * 1e3:.3f} ps", flush=True)

    # The rising output's input falls, so its slew is the fall slew
    assert found["slews"] == pytest.approx((fall, rise), abs=1e-12)
    assert found["rise"] == pytest.approx(0.02 + 0.5 * fall)
    assert found["slew_change"] < 1e-12


def test_refined_index_keeps_its_points():
    assert fo4.refined([0.0186, 0.0966, 0.174], 4)[::4] == [0.0186, 0.0966, 0.174]
    assert len(fo4.refined([0.001, 0.0468], 8)) == 9
