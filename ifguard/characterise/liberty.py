"""Liberty writer"""

# Reader names that the characteriser, its command line and some tests take from here
from ..liberty import LibertyError, Table, read  # noqa: F401


def number(value):
    return f"{value:.6g}"


def index_text(values):
    return ", ".join(number(value) for value in values)


def table_lines(kind, template, index_1, index_2, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{index_text(index_1)}");',
             f'{pad}  index_2 ("{index_text(index_2)}");',
             f"{pad}  values ( \\"]
    for number_, row in enumerate(rows):
        end = ", \\" if number_ < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{index_text(row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def library_text(name, corner, cells, slews, loads, generator):
    """Return the Liberty text of a library at one corner; cells are dicts as the characteriser builds them."""
    lines = [
        f"/* {name}: written by {generator}; do not edit */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(slews[-1])};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_text(slews)}");',
        f'    index_2 ("{index_text(loads)}");',
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_text(slews)}");',
        f'    index_2 ("{index_text(loads)}");',
        "  }",
    ]
    flops = [cell for cell in cells if cell.get("flop")]
    if flops:
        constraint = flops[0]["constraint_slews"]
        lines += [
            "  lu_table_template (constraint_3x3) {",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{index_text(constraint)}");',
            f'    index_2 ("{index_text(constraint)}");',
            "  }",
            "  lu_table_template (pulse_3) {",
            "    variable_1 : related_pin_transition;",
            f'    index_1 ("{index_text(constraint)}");',
            "  }",
            "  power_lut_template (passive_7) {",
            "    variable_1 : input_transition_time;",
            f'    index_1 ("{index_text(slews)}");',
            "  }",
        ]
    for cell in cells:
        lines += flop_lines(cell) if cell.get("flop") else cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_lines(cell):
    lines = [f"  cell ({cell['name']}) {{",
             f"    area : {number(cell['area'])};",
             f"    cell_leakage_power : {number(sum(v for _, v in cell['leakage']) / len(cell['leakage']))};"]
    # Give a cell of one state its cell_leakage_power alone
    for when, value in cell["leakage"]:
        if when:
            lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]
    for pin, output in cell["outputs"].items():
        lines += [f"    pin ({pin}) {{", '      direction : "output";', f'      function : "{output["function"]}";',
                  f"      max_capacitance : {number(output['max_capacitance'])};"]
        for arc in output["arcs"]:
            lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            if arc["when"]:
                lines += [f'        when : "{arc["when"]}";']
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table_lines(kind, "delay_7x7", arc["slews"], arc["loads"], arc[kind], 8)
            lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
            if arc["when"]:
                lines += [f'        when : "{arc["when"]}";']
            for kind in ("rise_power", "fall_power"):
                lines += table_lines(kind, "energy_7x7", arc["slews"], arc["loads"], arc[kind], 8)
            lines.append("      }")
        lines.append("    }")
    for pin, data in cell["inputs"].items():
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      max_transition : {number(data['max_transition'])};",
                  f"      capacitance : {number(data['capacitance'])};",
                  f"      rise_capacitance : {number(data['rise_capacitance'])};",
                  f"      rise_capacitance_range ({number(data['rise_range'][0])}, {number(data['rise_range'][1])});",
                  f"      fall_capacitance : {number(data['fall_capacitance'])};",
                  f"      fall_capacitance_range ({number(data['fall_range'][0])}, {number(data['fall_range'][1])});",
                  "    }"]
    lines.append("  }")
    return lines


def row_lines(kind, template, index_1, values, indent):
    pad = " " * indent
    return [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{index_text(index_1)}");',
            f'{pad}  values ("{index_text(values)}");', f"{pad}}}"]


def pin_capacitance(capacitance, ranges, max_transition):
    rise, fall = capacitance["rise"], capacitance["fall"]
    return [f"      max_transition : {number(max_transition)};",
            f"      capacitance : {number((rise + fall) / 2)};",
            f"      rise_capacitance : {number(rise)};",
            f"      rise_capacitance_range ({number(ranges['rise'][0])}, {number(ranges['rise'][1])});",
            f"      fall_capacitance : {number(fall)};",
            f"      fall_capacitance_range ({number(ranges['fall'][0])}, {number(ranges['fall'][1])});"]


def flop_lines(cell):
    """Return the Liberty lines of a rising-edge D flip-flop."""
    clock, data, output = cell["clock"], cell["data"], cell["output"]
    slews, loads, constraint = cell["slews"], cell["loads"], cell["constraint_slews"]
    lines = [f"  cell ({cell['name']}) {{",
             f"    area : {number(cell['area'])};",
             f"    cell_leakage_power : {number(sum(v for _, v in cell['leakage']) / len(cell['leakage']))};"]
    # Give a cell of one state its cell_leakage_power alone
    for when, value in cell["leakage"]:
        if when:
            lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]
    lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{clock}";', f'      next_state : "{data}";', "    }"]

    # Output: clock to Q and its energy
    lines += [f"    pin ({output}) {{", '      direction : "output";', '      function : "IQ";',
              f"      max_capacitance : {number(loads[-1])};",
              "      timing () {", f'        related_pin : "{clock}";', "        timing_sense : non_unate;",
              "        timing_type : rising_edge;"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table_lines(kind, "delay_7x7", slews, loads, cell[kind], 8)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{clock}";']
    for kind in ("rise_power", "fall_power"):
        lines += table_lines(kind, "energy_7x7", slews, loads, cell[kind], 8)
    lines += ["      }", "    }"]

    # Clock: capacitance, pulse widths, and the energy of edges that move no output
    clock_caps = {"rise": cell["clock_capacitance"], "fall": cell["clock_capacitance"]}
    clock_ranges = {"rise": cell["clock_range"], "fall": cell["clock_range"]}
    lines += [f"    pin ({clock}) {{", '      direction : "input";', "      clock : true;"]
    lines += pin_capacitance(clock_caps, clock_ranges, slews[-1])
    lines += ["      timing () {", f'        related_pin : "{clock}";', "        timing_type : min_pulse_width;"]
    lines += row_lines("rise_constraint", "pulse_3", constraint, cell["pulse_high"], 8)
    lines += row_lines("fall_constraint", "pulse_3", constraint, cell["pulse_low"], 8)
    lines += ["      }", "      internal_power () {"]
    lines += row_lines("rise_power", "passive_7", slews, cell["clock_passive"]["rise"], 8)
    lines += row_lines("fall_power", "passive_7", slews, cell["clock_passive"]["fall"], 8)
    lines += ["      }", "    }"]

    # Data: capacitance, setup and hold, and the energy of its edges in each clock level
    lines += [f"    pin ({data}) {{", '      direction : "input";', '      nextstate_type : "data";']
    lines += pin_capacitance(cell["data_capacitance"], cell["data_range"], slews[-1])
    for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
        lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {timing_type};"]
        lines += table_lines("rise_constraint", "constraint_3x3", constraint, constraint, cell[f"{kind}_rise"], 8)
        lines += table_lines("fall_constraint", "constraint_3x3", constraint, constraint, cell[f"{kind}_fall"], 8)
        lines.append("      }")
    for level in (0, 1):
        lines += ["      internal_power () {", f'        when : "{"" if level else "!"}{clock}";']
        lines += row_lines("rise_power", "passive_7", slews, cell["data_energy"][(level, "rise")], 8)
        lines += row_lines("fall_power", "passive_7", slews, cell["data_energy"][(level, "fall")], 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines
