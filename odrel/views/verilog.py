"""Behavioural Verilog model of a cell from its placement's function and ports."""

from pathlib import Path

from odrel import source

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
OUTPUTS = ("X", "Y")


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
