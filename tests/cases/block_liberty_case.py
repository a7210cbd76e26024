"""A small dual-rail Liberty and an OpenSTA report_lib_cell log for the
block's per-cell verdicts, written here (not from a cell description): each
named cell is a level-up shifter X = A, A on VDDL, X on VDD, ground VSS.

`liberty(path, names, damage=(cell, pattern, repl))` applies one regular
expression substitution inside that cell's group only;
`sta_log(names, drop=(cell, line))` leaves that line out of that cell's
report_lib_cell block (drop=(cell, None) leaves the whole block out).
"""
import re

HEAD = """library (block_case) {
  delay_model : table_lookup;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VDDL, 0.6);
  voltage_map (VSS, 0);
"""

CELL = """  cell ({name}) {{
    area : 83.4624;
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin (VDD) {{
      pg_type : primary_power;
      voltage_name : VDD;
    }}
    pg_pin (VDDL) {{
      pg_type : primary_power;
      voltage_name : VDDL;
    }}
    pg_pin (VSS) {{
      pg_type : primary_ground;
      voltage_name : VSS;
    }}
    pin (X) {{
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }}
    pin (A) {{
      direction : input;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
    }}
  }}
"""


def liberty(path, names, damage=None):
    groups = []
    for name in names:
        text = CELL.format(name=name)
        if damage and damage[0] == name:
            text, n = re.subn(damage[1], damage[2], text, count=1)
            assert n == 1, damage
        groups.append(text)
    path.write_text(HEAD + "".join(groups) + "}\n")
    return path


def sta_log(names, drop=None, wns="0.00"):
    out = ["OpenSTA (made-up log for a test)"]
    for name in names:
        if drop and drop[0] == name and drop[1] is None:
            continue
        lines = [f"Cell {name}", "Library block_case", "File block_case.lib",
                 " VDD power", " VDDL power", " VSS ground", " X output function=A",
                 " A input 0.00-0.00"]
        if drop and drop[0] == name:
            assert drop[1] in lines, drop
            lines.remove(drop[1])
        out += lines + ["", "Timing arcs", " A -> X", "  combinational", ""]
    out += [f"wns max {wns}", "tns max 0.00", "AXLE_STA_DONE", ""]
    return "\n".join(out)
