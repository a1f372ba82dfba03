"""Datasheet bench against a plain deck, its refusals, and the delay plot"""

import pytest

from conftest import CASES, ROOT
from ifguard import ngspice
from ifguard.datasheet import bench, plot
from ifguard.datasheet.bench import BenchError
from ifguard.datasheet.plot import PlotError

KIT_INV = ROOT / "build/extracted/kit/sg13g2_inv_2.spice"
SLEW, LOAD = 0.0966, 0.0234


def typical():
    return ngspice.read_corners(ROOT / "signoff" / "ifguard.limits.toml")[0]


def kit_netlist():
    if not KIT_INV.is_file():
        pytest.fail(f"missing {KIT_INV}; run make extract")
    return KIT_INV


def test_kit_inverter_against_a_plain_deck(tmp_path):
    corner = typical()
    netlist = kit_netlist()
    assert corner.name == "typ_1p20V_25C"

    # Fill the deck with this machine's model and netlist paths
    models = ngspice.kit_root()
    deck = (CASES / "sg13g2_inv_2_delay.sp").read_text().format(
        osdi=models / "osdi", models=models / "models", netlist=netlist.resolve())
    (tmp_path / "hand").mkdir()
    log = ngspice.run(deck.splitlines(), tmp_path / "hand")
    hand = ngspice.read_printed(log, ["rise_delay", "fall_delay"])

    figures = bench.comb_point("sg13g2_inv_2", corner, netlist, ["A"], "Y", "negative_unate", SLEW, LOAD,
                               tmp_path / "bench", workers=2)
    for edge in ("rise", "fall"):
        print(f"sg13g2_inv_2 cell_{edge}: bench {figures[f'cell_{edge}'] * 1e3:.2f} ps, plain deck "
              f"{hand[f'{edge}_delay'] * 1e12:.2f} ps", flush=True)
        assert figures[f"cell_{edge}"] * 1e-9 == pytest.approx(hand[f"{edge}_delay"], rel=0.01)
    assert figures["capacitance"] > 0 and figures["leakage"] > 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="sg13g2_inv_2 typ_1p20V_25C every figure: missing netlist"):
        bench.comb_point("sg13g2_inv_2", typical(), tmp_path / "none.spice", ["A"], "Y", "negative_unate", SLEW,
                         LOAD, tmp_path)


def test_netlist_without_the_port_fails(tmp_path):
    netlist = tmp_path / "sg13g2_inv_2.spice"
    netlist.write_text(".subckt sg13g2_inv_2 Y VDD VSS\n.ends sg13g2_inv_2\n")
    with pytest.raises(BenchError, match="sg13g2_inv_2 typ_1p20V_25C every figure: .* has no port A"):
        bench.comb_point("sg13g2_inv_2", typical(), netlist, ["A"], "Y", "negative_unate", SLEW, LOAD, tmp_path)
    with pytest.raises(BenchError, match="sg13g2_inv_2 typ_1p20V_25C every figure: .* has no port CLK, D, Q"):
        bench.flop_point("sg13g2_inv_2", typical(), netlist, "CLK", "D", "Q", {}, SLEW, LOAD, 0.0186, tmp_path)


def test_untied_port_fails(tmp_path):
    netlist = tmp_path / "sg13g2_dfrbpq_1.spice"
    netlist.write_text(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends sg13g2_dfrbpq_1\n")
    with pytest.raises(BenchError, match="port RESET_B of sg13g2_dfrbpq_1 is neither a pin nor tied"):
        bench.flop_point("sg13g2_dfrbpq_1", typical(), netlist, "CLK", "D", "Q", {}, SLEW, LOAD, 0.0186, tmp_path)


def test_constraint_slew_off_the_index_fails(tmp_path):
    with pytest.raises(BenchError, match="setup, hold and pulse widths: constraint slew 0.05 ns is none"):
        bench.flop_point("sg13g2_dfrbpq_1", typical(), ROOT / "build/extracted/kit/sg13g2_dfrbpq_1.spice", "CLK",
                         "D", "Q", {"RESET_B": 1}, SLEW, LOAD, 0.05, tmp_path)


def test_measurement_that_cannot_be_made_names_its_figures(tmp_path):
    # An inverter measured as a buffer never reaches the level that its edge is waited for
    with pytest.raises(BenchError, match=r"sg13g2_inv_2 typ_1p20V_25C cell_rise, cell_fall, .*: input rise, load "
                                         r"0.0234 pF: output ends at"):
        bench.comb_point("sg13g2_inv_2", typical(), kit_netlist(), ["A"], "Y", "positive_unate", SLEW, LOAD,
                         tmp_path)


# Delay plot

def curves():
    loads = [0.001, 0.0068, 0.0468, 0.078]
    found = []
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        for cell, scale in (("ifg_inv_2", 1.0), ("sg13g2_inv_2", 1.1)):
            for edge, offset in (("rise", 0.02), ("fall", 0.015)):
                delays = [scale * (offset + 2.0 * load) for load in loads]
                found.append({"cell": cell, "corner": corner, "edge": edge, "source": "simulated",
                              "loads_pf": loads, "delays_ns": delays})
                found.append({"cell": cell, "corner": corner, "edge": edge, "source": "liberty",
                              "loads_pf": loads[::2], "delays_ns": delays[::2]})
    return found


def test_plot_is_the_same_bytes_twice(tmp_path):
    first = plot.write_plot(tmp_path / "first.svg", "ifg_inv_2", curves()).read_bytes()
    second = plot.write_plot(tmp_path / "second.svg", "ifg_inv_2", curves()).read_bytes()
    print(f"plot: {len(first)} bytes", flush=True)
    assert first == second
    assert b"<dc:date>" not in first and b"load, fF" in first and b"delay, ps" in first


def test_plot_of_nothing_fails(tmp_path):
    with pytest.raises(PlotError, match="ifg_inv_2: delay plot: no curve to draw"):
        plot.write_plot(tmp_path / "empty.svg", "ifg_inv_2", [])
    broken = curves()[:1]
    broken[0]["delays_ns"] = broken[0]["delays_ns"][:-1]
    with pytest.raises(PlotError, match="4 loads and 3 delays"):
        plot.write_plot(tmp_path / "broken.svg", "ifg_inv_2", broken)
    assert not (tmp_path / "empty.svg").exists()


KIT_TIEHI = ROOT / "build/extracted/kit/sg13g2_tiehi.spice"


def test_kit_tie_current_against_a_plain_deck(tmp_path):
    corner = typical()
    if not KIT_TIEHI.is_file():
        pytest.fail(f"missing {KIT_TIEHI}; run make extract")

    # Sweep the output in a plain deck, and read the bench's one point against it
    models = ngspice.kit_root()
    deck = (CASES / "tie_output_current.sp").read_text().format(
        osdi=models / "osdi", models=models / "models", netlist=KIT_TIEHI.resolve())
    (tmp_path / "hand").mkdir()
    hand = ngspice.read_printed(ngspice.run(deck.splitlines(), tmp_path / "hand"), ["held"])["held"]
    figures = bench.tie_point("sg13g2_tiehi", corner, KIT_TIEHI, "L_HI", 1, tmp_path / "bench")
    print(f"sg13g2_tiehi at 90% of VDD: bench {figures['current']:.3f} uA, plain deck {hand * 1e6:.3f} uA; "
          f"leakage {figures['leakage']:.2f} pW", flush=True)
    assert figures["current"] == pytest.approx(hand * 1e6, rel=0.01)
    assert figures["leakage"] > 0


def test_tie_of_the_wrong_value_fails(tmp_path):
    if not KIT_TIEHI.is_file():
        pytest.fail(f"missing {KIT_TIEHI}; run make extract")
    with pytest.raises(BenchError, match="sg13g2_tiehi typ_1p20V_25C current: .* is not above zero"):
        bench.tie_point("sg13g2_tiehi", typical(), KIT_TIEHI, "L_HI", 0, tmp_path)


def test_tie_value_that_is_no_level_fails(tmp_path):
    with pytest.raises(BenchError, match="a tie's value is 0 or 1, not 2"):
        bench.tie_point("sg13g2_tiehi", typical(), KIT_TIEHI, "L_HI", 2, tmp_path)
