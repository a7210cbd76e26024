"""Liberty writer for the level-up shifters, in the kit library's style.

Library header, units, thresholds and table templates follow the kit's
sg13g2_stdcell Liberty; the cell carries the usual Liberty level-shifter
attributes (is_level_shifter, level_shifter_type, input_voltage_range,
input_signal_level, level_shifter_data_pin, related_power_pin /
related_ground_pin, pg_pin with pg_type and voltage_name, library
voltage_map).  Every figure comes from axle.char (ngspice runs).
"""

from __future__ import annotations

from axle import template

TIME_UNIT = "1ns"
CAP_UNIT = "pf"
LEAKAGE_UNIT = "1pW"
NOM_PROCESS = 1
FOOTPRINT = "lsup"


def area_um2(width_um: float) -> float:
    return width_um * template.CELL_HEIGHT


def num(x: float) -> str:
    """Six significant digits, as the kit library writes its figures."""
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def _row(values) -> str:
    return '"' + ", ".join(num(v) for v in values) + '"'


def _table(name, template_name, slews, loads, rows, ind):
    pad = " " * ind
    out = [f"{pad}{name} ({template_name}) {{",
           f'{pad}  index_1 ({_row(slews)});',
           f'{pad}  index_2 ({_row(loads)});',
           f"{pad}  values ( \\"]
    for k, r in enumerate(rows):
        out.append(f"{pad}    {_row(r)}{', ' if k < len(rows) - 1 else ' '}\\")
    out.append(f"{pad}  );")
    out.append(f"{pad}}}")
    return out


def _templates(slews, loads):
    n, m = len(slews), len(loads)
    return (f"TIMING_DELAY_{n}x{m}", f"POWER_{n}x{m}", [
        f"  lu_table_template (TIMING_DELAY_{n}x{m}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(slews)});",
        f"    index_2 ({_row(loads)});",
        "  }",
        f"  power_lut_template (POWER_{n}x{m}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(slews)});",
        f"    index_2 ({_row(loads)});",
        "  }",
    ])


def cell_group(char, area: float, tmpl_delay: str, tmpl_power: str,
               input_voltage_range=None) -> list[str]:
    from axle.char.lsup import worst_state_leakage, mean
    vdd, vddl = char.cond.corner.vdd, char.cond.vddl
    lo, hi = input_voltage_range or (vddl, vddl)
    s, c = char.slews_ns, char.loads_pf
    cap_r, cap_f = char.rise_capacitance_pf, char.fall_capacitance_pf
    out = [
        f"  cell ({char.cell}) {{",
        f"    area : {num(area)};",
        f'    cell_footprint : "{FOOTPRINT}";',
        "    is_level_shifter : true;",
        "    level_shifter_type : LH;",
        f"    input_voltage_range ({num(lo)}, {num(hi)});",
        f"    output_voltage_range ({num(vdd)}, {num(vdd)});",
        # worst input state, so a power budget never comes out low
        f"    cell_leakage_power : {num(worst_state_leakage(char.leakage_pw))};",
    ]
    for when in sorted(char.leakage_pw):
        out += ["    leakage_power () {",
                f"      value : {num(char.leakage_pw[when])};",
                f'      when : "{when}";',
                "    }"]
    out += [
        "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
        "    pg_pin (VDDL) {", "      pg_type : primary_power;", "      voltage_name : VDDL;", "    }",
        "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }",
        "    pin (X) {",
        "      direction : output;",
        '      function : "A";',
        '      power_down_function : "(!VDD + !VDDL + VSS)";',
        "      related_power_pin : VDD;",
        "      related_ground_pin : VSS;",
        f"      min_capacitance : {num(c[0])};",
        f"      max_capacitance : {num(c[-1])};",
        "      timing () {",
        '        related_pin : "A";',
        "        timing_sense : positive_unate;",
        "        timing_type : combinational;",
    ]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        out += _table(name, tmpl_delay, s, c, char.tables[name], 8)
    out += ["      }",
            "      internal_power () {",
            '        related_pin : "A";']
    for name in ("rise_power", "fall_power"):
        out += _table(name, tmpl_power, s, c, char.tables[name], 8)
    out += ["      }",
            "    }",
            "    pin (A) {",
            "      direction : input;",
            f"      max_transition : {num(s[-1])};",
            f"      capacitance : {num(mean([cap_r, cap_f]))};",
            f"      rise_capacitance : {num(cap_r)};",
            f"      fall_capacitance : {num(cap_f)};",
            "      input_signal_level : VDDL;",
            "      level_shifter_data_pin : true;",
            "      related_power_pin : VDDL;",
            "      related_ground_pin : VSS;",
            "    }",
            "  }"]
    return out


def write_library(chars, library_name: str, areas: dict, input_voltage_range=None) -> str:
    """Liberty text for characterisations that share corner, VDDL and table grid."""
    from axle.char import lsup
    if not chars:
        raise ValueError("no cells")
    first = chars[0]
    for ch in chars[1:]:
        if (ch.cond, ch.slews_ns, ch.loads_pf) != (first.cond, first.slews_ns, first.loads_pf):
            raise ValueError("cells of one library must share corner, VDDL and grid")
    corner, vddl = first.cond.corner, first.cond.vddl
    pct = lambda f: num(100 * f)  # noqa: E731
    tmpl_delay, tmpl_power, tmpl_lines = _templates(first.slews_ns, first.loads_pf)
    out = [
        f"library ({library_name}) {{",
        '  comment : "Axle level-up shifters; figures from ngspice runs of the project";',
        f'  revision : "{corner.models} VDD {num(corner.vdd)} V VDDL {num(vddl)} V '
        f'{num(corner.temp_c)} C";',
        "  delay_model : table_lookup;",
        f"  capacitive_load_unit (1,{CAP_UNIT});",
        '  current_unit : "1uA";',
        f'  leakage_power_unit : "{LEAKAGE_UNIT}";',
        '  pulling_resistance_unit : "1kohm";',
        f'  time_unit : "{TIME_UNIT}";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {num(first.loads_pf[-1])};",
        "  default_max_fanout : 8;",
        f"  default_max_transition : {num(first.slews_ns[-1])};",
        "  default_output_pin_cap : 0;",
        "  in_place_swap_mode : match_footprint;",
        f"  input_threshold_pct_fall : {pct(lsup.INPUT_THRESHOLD)};",
        f"  input_threshold_pct_rise : {pct(lsup.INPUT_THRESHOLD)};",
        f"  nom_process : {NOM_PROCESS};",
        f"  nom_temperature : {num(corner.temp_c)};",
        f"  nom_voltage : {num(corner.vdd)};",
        f"  output_threshold_pct_fall : {pct(lsup.OUTPUT_THRESHOLD)};",
        f"  output_threshold_pct_rise : {pct(lsup.OUTPUT_THRESHOLD)};",
        f"  slew_derate_from_library : {num(lsup.SLEW_DERATE)};",
        f"  slew_lower_threshold_pct_fall : {pct(lsup.SLEW_LOWER)};",
        f"  slew_lower_threshold_pct_rise : {pct(lsup.SLEW_LOWER)};",
        f"  slew_upper_threshold_pct_fall : {pct(lsup.SLEW_UPPER)};",
        f"  slew_upper_threshold_pct_rise : {pct(lsup.SLEW_UPPER)};",
        f"  voltage_map (VDD, {num(corner.vdd)});",
        f"  voltage_map (VDDL, {num(vddl)});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({library_name}) {{",
        f"    process : {NOM_PROCESS};",
        f"    temperature : {num(corner.temp_c)};",
        f"    voltage : {num(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {library_name};",
    ] + tmpl_lines
    for ch in chars:
        out += cell_group(ch, areas[ch.cell], tmpl_delay, tmpl_power, input_voltage_range)
    out.append("}")
    return "\n".join(out) + "\n"
