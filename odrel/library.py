"""The cells and variants of the library as built so far, and the build of their views."""

from pathlib import Path

from odrel import generate, source
from odrel.views import cdl, lef, verilog

BUILD = source.ROOT / "build"

# cell -> variants drawn so far
CELLS = {
    "xor2_1": ("strict", "relaxed"),
}


def names():
    return [source.full_name(variant, cell) for cell, variants in CELLS.items() for variant in variants]


def gds_path(name):
    return BUILD / "gds" / f"{name}.gds"


def build_cell(cell, variant):
    geometry = generate.build(cell, variant)
    return generate.write_gds(geometry, gds_path(geometry.name))


def build_views(cell, variant, out=BUILD):
    out = Path(out)
    name = source.full_name(variant, cell)
    placement = source.read_placement(source.cell_dir(cell) / "placement.toml")
    written = [
        lef.write_macro(gds_path(name), placement.ports, out / "lef" / f"{name}.lef"),
        cdl.write(cell, variant, out / "cdl" / f"{name}.cdl"),
        verilog.write(cell, variant, out / "verilog" / f"{name}.v"),
    ]
    return written


def build_site(out=BUILD):
    return lef.write_site(Path(out) / "lef" / f"{lef.SITE}.lef")
