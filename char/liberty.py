import pathlib

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWERS = ("rise_power", "fall_power")


def number(value):
    return f"{value:.6g}"


def row_text(values):
    return ", ".join(number(value) for value in values)


def template_name(result):
    return f"delay_{result['grid']}_{len(result['slews'])}x{len(result['loads'])}"


def grid_table(kind, template, first, second, values, indent):
    pad = " " * indent
    rows = [f'{pad}    "{row_text(row)}"' for row in values]
    return [
        f"{pad}{kind} ({template}) {{",
        f'{pad}  index_1 ("{row_text(first)}");',
        f'{pad}  index_2 ("{row_text(second)}");',
        f"{pad}  values ( \\",
        ", \\\n".join(rows) + " \\",
        f"{pad}  );",
        f"{pad}}}",
    ]


def table(kind, template, result, values, indent):
    return grid_table(kind, template, result["slews"], result["loads"], values, indent)


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in sorted(state.items()))


def cell_head(result):
    """name, area, footprint and leakage by state of a cell"""
    powers = [entry["power"] * 1e12 for entry in result["leakage"]]
    # the worst state stands for the cell, so a leakage budget built on it is never short
    lines = [f"  cell ({result['cell']}) {{", f"    area : {number(result['area'])};"]
    if result.get("footprint"):
        lines.append(f'    cell_footprint : "{result["footprint"]}";')
    lines.append(f"    cell_leakage_power : {number(max(powers))};")
    for entry, power in zip(result["leakage"], powers):
        lines += ["    leakage_power () {", f"      value : {number(power)};",
                  f'      when : "{when(entry["state"])}";', "    }"]
    return lines


def input_head(result, pin):
    """an input pin's group up to its timing, with the mean capacitance of its edges"""
    rise = result["capacitance"][pin]["rise"]
    fall = result["capacitance"][pin]["fall"]
    mean_rise, mean_fall = sum(rise) / len(rise), sum(fall) / len(fall)
    return [f"    pin ({pin}) {{", '      direction : "input";',
            f"      max_transition : {number(result['slews'][-1])};",
            f"      capacitance : {number((mean_rise + mean_fall) / 2)};",
            f"      rise_capacitance : {number(mean_rise)};",
            f"      rise_capacitance_range ({number(min(rise))}, {number(max(rise))});",
            f"      fall_capacitance : {number(mean_fall)};",
            f"      fall_capacitance_range ({number(min(fall))}, {number(max(fall))});"]


def cell_lines(result):
    template = template_name(result)
    lines = cell_head(result)

    output = result["output"]
    lines += [f"    pin ({output}) {{", '      direction : "output";',
              f'      function : "{result["function"]}";',
              f"      min_capacitance : {number(result['loads'][0])};",
              f"      max_capacitance : {number(result['loads'][-1])};"]
    for pin in result["inputs"]:
        arc = result["arcs"][pin]
        lines += ["      timing () {", f'        related_pin : "{pin}";',
                  f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
        for kind in TABLES:
            lines += table(kind, template, result, arc[kind], 8)
        lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        for kind in POWERS:
            lines += table(kind, f"power_{template}", result, arc[kind], 8)
        lines.append("      }")
    lines.append("    }")

    for pin in result["inputs"]:
        lines += input_head(result, pin) + ["    }"]
    lines.append("  }")
    return lines


def constraint_name(result):
    count = len(result["constraint_slews"])
    return f"constraint_{count}x{count}", f"pulse_{count}", f"passive_{result['grid']}_{len(result['slews'])}"


def one_row(kind, template, index, values, indent):
    pad = " " * indent
    return [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{row_text(index)}");',
            f'{pad}  values ("{row_text(values)}");', f"{pad}}}"]


def latch_lines(result):
    """an RS latch: set and clear pins, reset winning, Q the stored value"""
    set_pin, clear_pin, output = result["set"], result["clear"], result["output"]
    template = template_name(result)
    constraint, pulse, passive = constraint_name(result)
    index = result["constraint_slews"]
    lines = cell_head(result)
    # set is the enable and the data both, so the latch takes a 1 while set is high; Yosys
    # refuses a latch group without enable and data_in, and a plain preset would leave the
    # state with set and clear both active undefined
    lines += ["    latch (IQ, IQN) {", f'      enable : "{set_pin}";', f'      data_in : "{set_pin}";',
              f'      clear : "!{clear_pin}";', "    }"]

    arcs = result["arcs"]
    lines += [f"    pin ({output}) {{", '      direction : "output";', '      function : "IQ";',
              f"      min_capacitance : {number(result['loads'][0])};",
              f"      max_capacitance : {number(result['loads'][-1])};"]
    for related, kind, arc, edge in ((set_pin, "preset", "preset_set", "rise"), (clear_pin, "clear", "clear", "fall"),
                                     (clear_pin, "preset", "preset_clear", "rise")):
        lines += ["      timing () {", f'        related_pin : "{related}";', "        timing_sense : positive_unate;",
                  f"        timing_type : {kind};"]
        for table_kind in (f"cell_{edge}", f"{edge}_transition"):
            lines += table(table_kind, template, result, arcs[arc][table_kind], 8)
        lines.append("      }")
    lines += ["      internal_power () {", f'        related_pin : "{set_pin}";']
    lines += table("rise_power", f"power_{template}", result, arcs["preset_set"]["rise_power"], 8)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{clear_pin}";']
    lines += table("rise_power", f"power_{template}", result, arcs["preset_clear"]["rise_power"], 8)
    lines += table("fall_power", f"power_{template}", result, arcs["clear"]["fall_power"], 8)
    lines += ["      }", "    }"]

    constraints = result["constraints"]
    for pin in (clear_pin, set_pin):
        lines += input_head(result, pin)
        if pin == clear_pin:
            for kind, values in (("recovery_falling", constraints["recovery"]), ("removal_falling", constraints["removal"])):
                lines += ["      timing () {", f'        related_pin : "{set_pin}";', f"        timing_type : {kind};"]
                lines += grid_table("rise_constraint", constraint, index, index, values, 8)
                lines.append("      }")
        width, edge = (constraints["pulse_clear"], "fall") if pin == clear_pin else (constraints["pulse_set"], "rise")
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        lines += one_row(f"{edge}_constraint", pulse, index, width, 8)
        lines += ["      }", "      internal_power () {"]
        for kind in ("rise_power", "fall_power"):
            lines += one_row(kind, passive, result["slews"], result["input_power"][pin][kind], 8)
        lines += ["      }", "    }"]
    lines.append("  }")
    return lines


def write(path, corner, results, ngspice):
    name = f"psmon_{corner.name}"
    lines = [
        f"/* generated by char/characterise.py from the netlists of signoff extract; do not edit */",
        f"library ({name}) {{",
        f'  comment : "characterised by char/characterise.py, {ngspice}, on the netlists of signoff extract";',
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
        "  default_max_transition : 2.5074;",
        "  in_place_swap_mode : match_footprint;",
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
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    templates = {}
    for result in results:
        templates.setdefault(template_name(result), result)
    for template, result in templates.items():
        for kind, group in ((template, "lu_table_template"), (f"power_{template}", "power_lut_template")):
            first, second = ("input_net_transition", "total_output_net_capacitance") \
                if group == "lu_table_template" else ("input_transition_time", "total_output_net_capacitance")
            lines += [f"  {group} ({kind}) {{", f"    variable_1 : {first};",
                      f"    variable_2 : {second};",
                      f'    index_1 ("{row_text(result["slews"])}");',
                      f'    index_2 ("{row_text(result["loads"])}");', "  }"]
    for result in results:
        if result.get("kind") != "latch":
            continue
        constraint, pulse, passive = constraint_name(result)
        if constraint in templates:
            continue
        templates[constraint] = result
        lines += [f"  lu_table_template ({constraint}) {{", "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f'    index_1 ("{row_text(result["constraint_slews"])}");',
                  f'    index_2 ("{row_text(result["constraint_slews"])}");', "  }",
                  f"  lu_table_template ({pulse}) {{", "    variable_1 : constrained_pin_transition;",
                  f'    index_1 ("{row_text(result["constraint_slews"])}");', "  }",
                  f"  power_lut_template ({passive}) {{", "    variable_1 : input_transition_time;",
                  f'    index_1 ("{row_text(result["slews"])}");', "  }"]
    for result in results:
        lines += latch_lines(result) if result.get("kind") == "latch" else cell_lines(result)
    lines.append("}")
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
