"""CDL of a cell from its schematic template and one variant's sizes."""

import re
from pathlib import Path

from odrel import fold, source
from odrel.fabric import rules

DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(nfet|pfet)\s+w=\{(\w+)\}\s+l=([\d.]+)\s*$")


def render(cell, variant, sizes=None, name=None):
    """The schematic at one variant's sizes. A device of a folded region is written once with
    m = fingers, unless it touches a series node of that region (a node inside its chain and
    nowhere else): then each finger gets its own series stack, with the node named per copy
    as the layout has it, because the copies are separate diffusion islands."""
    folder = source.cell_dir(cell)
    template = folder / f"{cell}.spice"
    if not template.is_file():
        raise source.SourceError(f"{template}: file not found")
    placement = source.read_placement(folder / "placement.toml")
    sizes = sizes or source.read_sizes(folder / "sizes.toml", variant, placement)
    series = fold.series_nodes(placement)
    name = name or source.full_name(variant, cell)
    out = [f"* {name}, written by odrel.views.cdl from cells/{cell}/{cell}.spice"]
    for number, line in enumerate(template.read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower().startswith(".subckt"):
            words = stripped.split()
            if words[1] != cell:
                raise source.SourceError(f"{template}:{number}: subckt is {words[1]}, not {cell}")
            out.append(" ".join([".subckt", name] + words[2:]))
            continue
        if stripped.lower().startswith(".ends"):
            out.append(".ends")
            continue
        match = DEVICE.match(stripped)
        if not match:
            raise source.SourceError(f"{template}:{number}: cannot read '{stripped}'")
        device, drain, gate, src, bulk, kind, region, length = match.groups()
        if region not in sizes:
            raise source.SourceError(f"{template}:{number}: no region '{region}' in sizes.toml")
        width = sizes[region].width
        fingers = sizes[region].fingers
        model = rules.nfet_model(width) if kind == "nfet" else rules.PFET_MODEL
        inner = series.get(region, set())
        if fingers > 1 and inner & {drain, src}:
            for copy in range(fingers):
                d, s = (fold.copy_name(net, copy) if net in inner else net for net in (drain, src))
                out.append(f"X{device}_{copy} {d} {gate} {s} {bulk} {model} w={width:g} l={length}")
            continue
        extra = f" m={fingers}" if fingers > 1 else ""
        out.append(f"X{device} {drain} {gate} {src} {bulk} {model} w={width:g} l={length}{extra}")
    return "\n".join(out) + "\n"


def write(cell, variant, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(render(cell, variant))
    return path
