"""The Liberty file of one corner."""

import re


TEMPLATES = '''  lu_table_template ("delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("constraint_template") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template ("energy_template") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("pin_energy_template") {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3");
  }
'''

MAX_OUTPUT_TRANSITION = 1.5

PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
           ("VPWR", "primary_power", "VPB"))


def number(value, digits=6):
    text = f"{value:.{digits}g}"
    return "0" if text in ("-0", "0") else text


def row(values, scale):
    return ", ".join(number(value * scale) for value in values)


def table(name, template, index_1, index_2, values, scale, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{', f'{pad}  index_1 ("{row(index_1, 1)}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{row(index_2, 1)}");')
        rows = [f'"{row(line, scale)}"' for line in values]
        joint = ", \\\n" + pad + "          "
        lines.append(f"{pad}  values ({joint.join(rows)});")
    else:
        lines.append(f'{pad}  values ("{row(values, scale)}");')
    lines.append(f"{pad}}}")
    return lines


def library_name(corner):
    return f"at_sc_{corner.name}"


def conditions_name(corner):
    volts = f"{corner.vdd:.2f}".replace(".", "v")
    return f"{corner.process}_{int(corner.temp):03d}C_{volts}"


def header(corner, source):
    name = conditions_name(corner)
    thresholds = "\n".join(f"  {kind}_threshold_pct_{edge} : 50;" for kind in ("input", "output")
                           for edge in ("rise", "fall"))
    slews = "\n".join(f"  slew_{side}_threshold_pct_{edge} : {value};" for side, value in (("lower", 20), ("upper", 80))
                      for edge in ("rise", "fall"))
    return f'''/* {library_name(corner)}: written by char from {source} at the {corner.name} corner, do not edit */
library ("{library_name(corner)}") {{
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
{thresholds}
{slews}
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : {number(corner.vdd)};
  nom_temperature : {number(corner.temp)};
  operating_conditions ("{name}") {{
    process : 1;
    voltage : {number(corner.vdd)};
    temperature : {number(corner.temp)};
  }}
  default_operating_conditions : "{name}";
  voltage_map (VPWR, {number(corner.vdd)});
  voltage_map (VGND, 0);
  voltage_map (VPB, {number(corner.vdd)});
  voltage_map (VNB, 0);
  default_max_transition : 1.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_leakage_power_density : 0;
{TEMPLATES}'''


def pg_pins():
    lines = []
    for name, kind, bias in PG_PINS:
        lines += [f'    pg_pin ("{name}") {{', f'      pg_type : {kind};', f'      voltage_name : "{name}";']
        if bias:
            lines.append(f'      related_bias_pin : "{bias}";')
        else:
            lines.append("      physical_connection : device_layer;")
        lines.append("    }")
    return lines


def pin_energy(pin):
    lines = []
    for when, energy in pin.energy or ():
        lines.append("      internal_power () {")
        if when:
            lines.append(f'        when : "{when}";')
        for out in ("rise", "fall"):
            lines += table(f"{out}_power", "pin_energy_template", pin.slews, None, energy[out], 1e12, 8)
        lines.append("      }")
    return lines


def input_pin(cell, name, figures, constraints):
    rise, fall = figures.rise_capacitance * 1e12, figures.fall_capacitance * 1e12
    lines = [f'    pin ("{name}") {{', "      direction : input;"]
    if name == cell.clock:
        lines.append("      clock : true;")
    lines += [f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
              f"      fall_capacitance : {number(fall)};", f"      max_transition : {number(cell.max_transition(name))};",
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
    lines += pin_energy(figures)
    for kind in ("setup", "hold"):
        found = [item for item in constraints if item.kind == kind]
        if not found:
            continue
        lines += ["      timing () {", f'        related_pin : "{cell.clock}";', f"        timing_type : {kind}_rising;"]
        for item in sorted(found, key=lambda item: item.edge != "rise"):
            lines += table(f"{item.edge}_constraint", "constraint_template", item.data_slews, item.clock_slews,
                           item.values, 1e9, 8)
        lines.append("      }")
    lines.append("    }")
    return lines


def arc_lines(related, timing_type, sense, slews, loads, tables):
    lines = ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};",
             f"        timing_type : {timing_type};"]
    for kind, out in (("delay", "rise"), ("delay", "fall"), ("slew", "rise"), ("slew", "fall")):
        name = f"cell_{out}" if kind == "delay" else f"{out}_transition"
        if (kind, out) not in tables:
            # a disable arc ends in the off state, which has no transition
            lines += [f'        {name} (scalar) {{', '          values ("0");', "        }"]
            continue
        lines += table(name, "delay_template", slews, loads, tables[(kind, out)], 1e9, 8)
    lines.append("      }")
    return lines


def energy_lines(related, slews, loads, tables):
    lines = ["      internal_power () {", f'        related_pin : "{related}";']
    for out in ("rise", "fall"):
        lines += table(f"{out}_power", "energy_template", slews, loads, tables[("energy", out)], 1e12, 8)
    lines.append("      }")
    return lines


def max_capacitance(loads, tables, limit=MAX_OUTPUT_TRANSITION):
    """The greatest load at which no output transition of any arc and input slew exceeds limit (ns), by
    linear interpolation between load points; the top load where none does."""
    best = loads[-1]
    for table_rows in tables:
        for row in table_rows:
            for column in range(1, len(loads)):
                low, high = row[column - 1] * 1e9, row[column] * 1e9
                if high > limit:
                    if low > limit:
                        raise ValueError(f"a transition of {low:.3f} ns passes {limit} ns at the lightest loads")
                    share = (limit - low) / (high - low)
                    best = min(best, loads[column - 1] + share * (loads[column] - loads[column - 1]))
                    break
    return best


def output_pin(cell, arcs, clock, pin_figures):
    lines = [f'    pin ("{cell.output}") {{', "      direction : output;"]
    if cell.flop:
        lines.append('      function : "IQ";')
    else:
        lines.append(f'      function : "{cell.function}";')
    if cell.three_state:
        lines.append(f'      three_state : "{cell.three_state}";')
        figures = pin_figures[cell.output]
        rise, fall = figures.rise_capacitance * 1e12, figures.fall_capacitance * 1e12
        lines += [f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};"]
    slews = [arc.tables[(kind, out)] for arc in list(arcs) + ([clock] if clock else [])
             for kind, out in (("slew", "rise"), ("slew", "fall")) if (kind, out) in arc.tables]
    lines += [f"      max_capacitance : {number(max_capacitance(cell.loads, slews), 4)};",
              f"      max_transition : {number(MAX_OUTPUT_TRANSITION)};",
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
    if clock is not None:
        lines += energy_lines(cell.clock, clock.slews, clock.loads, clock.tables)
        lines += arc_lines(cell.clock, "rising_edge", "non_unate", clock.slews, clock.loads, clock.tables)
    for arc in arcs:
        if ("energy", "rise") in arc.tables:
            lines += energy_lines(arc.pin, arc.slews, arc.loads, arc.tables)
        lines += arc_lines(arc.pin, arc.timing_type, arc.sense, arc.slews, arc.loads, arc.tables)
    lines.append("    }")
    return lines


def cell_group(cell, area, arcs, clock, constraints, pin_figures, leakage):
    lines = [f'  cell ("{cell.name}") {{', f"    area : {number(area, 8)};"]
    mean = sum(power for _, power in leakage) / len(leakage)
    lines.append(f"    cell_leakage_power : {number(mean * 1e9)};")
    for when, power in leakage:
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(power * 1e9)};", "    }"]
    lines += pg_pins()
    if cell.flop:
        lines += ['    ff ("IQ", "IQ_N") {', f'      clocked_on : "{cell.clock}";',
                  f'      next_state : "{cell.next_state}";', "    }"]
    for name in cell.inputs:
        lines += input_pin(cell, name, pin_figures[name], constraints if name == cell.next_state else [])
    lines += output_pin(cell, arcs, clock, pin_figures)
    lines.append("  }")
    return lines


def write(corner, source, cells):
    """cells: (cell, area, arcs, clock, constraints, pin figures, leakage) for each cell, in order."""
    lines = [header(corner, source)]
    for item in cells:
        lines += cell_group(*item)
    lines += ["}", ""]
    return "\n".join(lines)


def area_from_lef(path, cell):
    text = path.read_text()
    match = re.search(rf"MACRO\s+{cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.DOTALL)
    if match is None:
        raise ValueError(f"{path}: no SIZE for MACRO {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 6)
