"""Behavioural Verilog model of a cell from its placement's function and ports, with a specify
block whose delays are Liberty table values."""

from pathlib import Path

from odrel import characterize, source
from odrel.views import liberty

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
OUTPUTS = ("X", "Y")

# specify delays: the tt library at this input slew (ns) and load (pF)
SPECIFY_CORNER = "tt"
SPECIFY_AT = (0.04, 0.008)
SENSES = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def render(cell, variant, specify=None):
    placement = source.read_placement(source.cell_dir(cell) / "placement.toml")
    if not placement.function or not placement.ports:
        raise source.SourceError(f"{placement.path}: needs function and ports")
    name = source.full_name(variant, cell)
    outputs = [port for port in placement.ports if port in OUTPUTS]
    inputs = [port for port in placement.ports if port not in OUTPUTS and port not in SUPPLIES]
    if len(outputs) != 1:
        raise source.SourceError(f"{placement.path}: expected one output among {placement.ports}")
    lines = [
        f"// {name}, written by odrel.views.verilog",
        "`timescale 1ns / 1ps",
        f"module {name} ({', '.join(placement.ports)});",
    ]
    for port in inputs:
        lines.append(f"  input {port};")
    lines.append(f"  output {outputs[0]};")
    for port in SUPPLIES:
        if port in placement.ports:
            lines.append(f"  inout {port};")
    lines.append(f"  assign {outputs[0]} = {placement.function};")
    if specify:
        lines.append("  specify")
        lines += [f"    {line}" for line in specify]
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(cell, variant, path, specify=None):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(render(cell, variant, specify))
    return path


def specify(lib_path, name):
    """Path delays (rise, fall) in ns from the Liberty tables at SPECIFY_AT, which must be a grid
    point of every table."""
    slew, load = SPECIFY_AT
    lines = []
    for pin, related, sense, when, tables in liberty.read_arcs(lib_path, name):
        if sense not in SENSES:
            raise liberty.LibertyError(f"{lib_path}: {name} {related} to {pin} has sense {sense}")
        delays = []
        for key in ("cell_rise", "cell_fall"):
            if key not in tables:
                raise liberty.LibertyError(f"{lib_path}: {name} {related} to {pin} has no {key}")
            first, second, rows = tables[key]
            if slew not in first or load not in second:
                raise liberty.LibertyError(f"{lib_path}: {name} {key} has no grid point at "
                                           f"{slew} ns and {load} pF")
            delays.append(rows[first.index(slew)][second.index(load)])
        path = f"({related} {SENSES[sense]} {pin}) = ({delays[0]:.3f}, {delays[1]:.3f});"
        lines.append(f"if ({when}) {path}" if when else path)
    return lines


def write_from_liberty(cell, variant, lib_folder, path):
    corner = characterize.CORNERS[SPECIFY_CORNER]
    name = source.full_name(variant, cell)
    lib_path = Path(lib_folder) / f"{liberty.library_name(variant, corner)}.lib"
    return write(cell, variant, path, specify(lib_path, name))
