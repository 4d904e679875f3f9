"""Liberty of one variant at one corner from characterisation results, and a reader for the
few attributes that the Verilog writer and the datasheet take back out of it."""

import re
from pathlib import Path

from odrel import characterize

SUPPLY_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
               ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))


class LibertyError(RuntimeError):
    pass


def library_name(variant, corner):
    return f"odrel_{variant}__{corner.label}"


def footprint(name):
    """Variant and function without the drive, so that a resizer never swaps variants."""
    function, _, drive = name.rpartition("_")
    if not function or not drive.isdigit():
        raise LibertyError(f"{name}: no drive suffix to take a footprint from")
    return function


def _value(number):
    return f"{number:.6g}"


def _row(values):
    return '"' + ", ".join(_value(value) for value in values) + '"'


def _table(lines, indent, key, template, rows, slews, loads):
    pad = " " * indent
    lines.append(f"{pad}{key} (\"{template}\") {{")
    lines.append(f"{pad}  index_1 ({_row(slews)});")
    if loads is not None:
        lines.append(f"{pad}  index_2 ({_row(loads)});")
        lines.append(f"{pad}  values ( \\")
        for number, row in enumerate(rows):
            tail = ", \\" if number < len(rows) - 1 else " \\"
            lines.append(f"{pad}    {_row(row)}{tail}")
        lines.append(f"{pad}  );")
    else:
        lines.append(f"{pad}  values ({_row(rows)});")
    lines.append(f"{pad}}}")


def render(variant, corner, results):
    """Text of one library; results are characterize.Result of this variant and corner."""
    slews, loads = characterize.SLEWS, characterize.LOADS
    name = library_name(variant, corner)
    size = len(slews)
    lines = [
        f"/* {name}: written by odrel.characterize from ngspice runs on the netlists of signoff extract */",
        f"library ({name}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        f"  default_max_transition : {_value(characterize.MAX_TRANSITION)};",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_fanout_load : 1;",
        "  default_cell_leakage_power : 0;",
        f"  input_threshold_pct_rise : {characterize.DELAY_AT * 100:g};",
        f"  input_threshold_pct_fall : {characterize.DELAY_AT * 100:g};",
        f"  output_threshold_pct_rise : {characterize.DELAY_AT * 100:g};",
        f"  output_threshold_pct_fall : {characterize.DELAY_AT * 100:g};",
        f"  slew_lower_threshold_pct_rise : {characterize.SLEW_LOW * 100:g};",
        f"  slew_lower_threshold_pct_fall : {characterize.SLEW_LOW * 100:g};",
        f"  slew_upper_threshold_pct_rise : {characterize.SLEW_HIGH * 100:g};",
        f"  slew_upper_threshold_pct_fall : {characterize.SLEW_HIGH * 100:g};",
        "  slew_derate_from_library : 1;",
        f"  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  voltage_map (VPWR, {corner.vdd:g});",
        f"  voltage_map (VPB, {corner.vdd:g});",
        "  voltage_map (VGND, 0);",
        "  voltage_map (VNB, 0);",
        f"  operating_conditions ({corner.label}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.label};",
        f"  lu_table_template (delay_{size}x{size}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(slews)});",
        f"    index_2 ({_row(loads)});",
        "  }",
        f"  power_lut_template (energy_{size}x{size}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(slews)});",
        f"    index_2 ({_row(loads)});",
        "  }",
        f"  power_lut_template (energy_{size}) {{",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({_row(slews)});",
        "  }",
    ]
    for result in sorted(results, key=lambda each: each.name):
        _cell(lines, result, size)
    lines.append("}")
    return "\n".join(lines) + "\n"


def _cell(lines, result, size):
    slews, loads = characterize.SLEWS, characterize.LOADS
    delay, energy, energy_1d = f"delay_{size}x{size}", f"energy_{size}x{size}", f"energy_{size}"
    lines.append(f"  cell ({result.name}) {{")
    lines.append(f"    area : {result.area:.4f};")
    lines.append(f"    cell_footprint : \"{footprint(result.name)}\";")
    total = sum(power for _, power in result.leakage) / len(result.leakage)
    lines.append(f"    cell_leakage_power : {_value(total)};")
    for when, power in result.leakage:
        lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {_value(power)};", "    }"]
    for pin, kind, bias in SUPPLY_PINS:
        lines.append(f"    pg_pin ({pin}) {{")
        lines.append(f"      voltage_name : {pin};")
        lines.append(f"      pg_type : {kind};")
        if bias:
            lines.append(f"      related_bias_pin : {bias};")
        lines.append("    }")
    for pin in result.function.inputs:
        rise, fall = result.capacitance[pin]
        lines.append(f"    pin ({pin}) {{")
        lines.append("      direction : input;")
        lines.append("      related_power_pin : VPWR;")
        lines.append("      related_ground_pin : VGND;")
        lines.append(f"      capacitance : {_value((rise + fall) / 2)};")
        lines.append(f"      rise_capacitance : {_value(rise)};")
        lines.append(f"      fall_capacitance : {_value(fall)};")
        lines.append(f"      max_transition : {_value(slews[-1])};")
        for group in result.input_power:
            if group.pin == pin:
                _power(lines, None, group.when, group.power, energy_1d, None)
        lines.append("    }")
    lines.append(f"    pin ({result.output}) {{")
    lines.append("      direction : output;")
    lines.append("      related_power_pin : VPWR;")
    lines.append("      related_ground_pin : VGND;")
    lines.append(f"      function : \"{result.function.liberty()}\";")
    lines.append(f"      max_capacitance : {_value(result.max_capacitance)};")
    lines.append(f"      max_transition : {_value(characterize.MAX_TRANSITION)};")
    for arc in result.arcs:
        lines.append("      timing () {")
        lines.append(f"        related_pin : \"{arc.related}\";")
        lines.append(f"        timing_sense : {arc.sense};")
        lines.append("        timing_type : combinational;")
        if arc.when:
            lines.append(f"        when : \"{arc.when}\";")
            lines.append(f"        sdf_cond : \"{arc.when}\";")
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            _table(lines, 8, key, delay, arc.tables[key], slews, loads)
        lines.append("      }")
    for arc in result.arcs:
        _power(lines, arc.related, arc.when, arc.power, energy, loads)
    lines.append("    }")
    lines.append("  }")


def _power(lines, related, when, power, template, loads):
    lines.append("      internal_power () {")
    if related:
        lines.append(f"        related_pin : \"{related}\";")
    if when:
        lines.append(f"        when : \"{when}\";")
    for key in ("rise_power", "fall_power"):
        _table(lines, 8, key, template, power[key], characterize.SLEWS, loads)
    lines.append("      }")


def write(variant, corner, results, folder):
    path = Path(folder) / f"{library_name(variant, corner)}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(variant, corner, results))
    return path


# reading back

GROUP = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")
ATTRIBUTE = re.compile(r"(\w+)\s*:\s*\"?([^\";]*)\"?\s*;")


def _groups(text):
    """A tree of (kind, name, attributes, children) from Liberty text. Tables keep their
    index_1 and values as lists of floats."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    root = ("root", "", {}, [])
    stack = [root]
    position = 0
    while position < len(text):
        opening = GROUP.match(text, position)
        if opening:
            node = (opening.group(1), opening.group(2).strip().strip('"'), {}, [])
            stack[-1][3].append(node)
            stack.append(node)
            position = opening.end()
            continue
        char = text[position]
        if char == "}":
            stack.pop()
            if not stack:
                raise LibertyError("a '}' closes nothing")
            position += 1
            continue
        if char.isspace():
            position += 1
            continue
        attribute = ATTRIBUTE.match(text, position)
        if attribute:
            stack[-1][2][attribute.group(1)] = attribute.group(2).strip()
            position = attribute.end()
            continue
        complex_ = re.match(r"(\w+)\s*\((.*?)\)\s*;", text[position:], flags=re.S)
        if complex_:
            numbers = re.findall(r"[-+0-9.eE]+", complex_.group(2))
            stack[-1][2][complex_.group(1)] = [float(number) for number in numbers] \
                if complex_.group(1) in ("index_1", "index_2", "values") else complex_.group(2)
            position += complex_.end()
            continue
        raise LibertyError(f"cannot read Liberty at '{text[position:position + 40].strip()}'")
    if len(stack) != 1:
        raise LibertyError("a group is not closed")
    return root


def read_library(path):
    """The library group of a Liberty file: (kind, name, attributes, children)."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: file not found")
    root = _groups(path.read_text())
    libraries = [node for node in root[3] if node[0] == "library"]
    if len(libraries) != 1:
        raise LibertyError(f"{path}: expected one library group")
    return libraries[0]


def cell_of(library, cell, path):
    cells = [node for node in library[3] if node[0] == "cell" and node[1] == cell]
    if not cells:
        raise LibertyError(f"{path}: no cell {cell}")
    return cells[0]


def read_cell(path, cell):
    """The group tree of one cell: (kind, name, attributes, children)."""
    return cell_of(read_library(path), cell, path)


def tables(group, path=""):
    """The 2-D tables of a timing or internal_power group as (index_1, index_2, rows)."""
    found = {}
    for table in group[3]:
        values = table[2].get("values", [])
        first, second = table[2].get("index_1", []), table[2].get("index_2", [])
        if not values or len(values) != len(first) * len(second):
            raise LibertyError(f"{path}: {table[0]} has {len(values)} values for a "
                               f"{len(first)} x {len(second)} table")
        found[table[0]] = (first, second, [values[row * len(second):(row + 1) * len(second)]
                                           for row in range(len(first))])
    return found


def _groups_under_pins(cell, kind, where, direction=None):
    """(pin, related pin, attributes, tables) of every group of one kind under the pins of a cell,
    or under the pins of one direction only."""
    found = []
    for pin in cell[3]:
        if pin[0] != "pin" or direction and pin[2].get("direction") != direction:
            continue
        for group in pin[3]:
            if group[0] == kind:
                found.append((pin[1], group[2].get("related_pin"), group[2], tables(group, where)))
    return found


def arcs_of(cell, where):
    """Timing groups of a cell: (pin, related pin, sense, when, {table: (index_1, index_2, rows)})."""
    arcs = [(pin, related, attributes.get("timing_sense"), attributes.get("when"), found)
            for pin, related, attributes, found in _groups_under_pins(cell, "timing", where)]
    if not arcs:
        raise LibertyError(f"{where} has no timing group")
    return arcs


def read_arcs(path, cell):
    return arcs_of(read_cell(path, cell), f"{path}: {cell}")


def power_of(cell, where):
    """Internal power groups of the arcs of a cell: (pin, related pin, when, {table: ...})."""
    groups = [(pin, related, attributes.get("when"), found)
              for pin, related, attributes, found in _groups_under_pins(cell, "internal_power", where, "output")]
    if not groups:
        raise LibertyError(f"{where} has no internal_power group on an output")
    return groups
