"""The cells and variants of the library as built so far, the build of their views, and the
fold cases that signoff/folds.toml judges."""

import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from odrel import characterize, generate, source
from odrel.fabric import rules
from odrel.views import cdl, lef, liberty, verilog

BUILD = source.ROOT / "build"
FOLDS_BUILD = BUILD / "folds"
EXTRACTED = BUILD / "extracted"
LIB = BUILD / "lib"
RUNS = BUILD / "characterize"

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
    ]
    return written


def build_verilog(cell, variant, lib_folder=LIB, out=BUILD):
    name = source.full_name(variant, cell)
    return verilog.write_from_liberty(cell, variant, lib_folder, Path(out) / "verilog" / f"{name}.v")


def lef_area(path):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), flags=re.M)
    if not match:
        raise characterize.CharacterizeError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def _session(task):
    cell, variant, corner_name = task
    name = source.full_name(variant, cell)
    netlist = EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        raise characterize.CharacterizeError(f"{netlist}: file not found; signoff extract writes it")
    corner = characterize.CORNERS[corner_name]
    area = lef_area(BUILD / "lef" / f"{name}.lef")
    return characterize.characterize(cell, variant, corner, netlist, area, RUNS / name / corner_name)


def characterize_all(pairs, corners, jobs=None, out=LIB, progress=print):
    """One ngspice session per cell and corner, in parallel, then one library per variant and
    corner. Returns the written paths and the results."""
    tasks = [(cell, variant, corner) for cell, variant in pairs for corner in corners]
    jobs = jobs or os.cpu_count() or 1
    results = []
    with ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        for number, result in enumerate(pool.map(_session, tasks), start=1):
            progress(f"[{number}/{len(tasks)}] {result.name} {result.corner.label}: {result.seconds:.1f} s")
            results.append(result)
    written = []
    for variant in sorted({variant for _, variant in pairs}):
        for corner in corners:
            chosen = [result for result, (_, each, name) in zip(results, tasks) if each == variant and name == corner]
            written.append(liberty.write(variant, characterize.CORNERS[corner], chosen, out))
    return written, results


def build_site(out=BUILD):
    return lef.write_site(Path(out) / "lef" / f"{lef.SITE}.lef")


# fold cases: (cell, region, finger count); count 1 of every region is the committed cell
FOLDS = [
    ("xor2_1", region, count)
    for region, counts in (("nor_n", (2, 3, 4)), ("nor_p", (2,)), ("aoi_n", (2,)), ("aoi_p", (2,)))
    for count in counts
]


def fold_name(variant, cell, region, count):
    return f"{source.full_name(variant, cell)}_{region}{count}"


def fold_sizes(cell, variant, region, count):
    """Sizes of a fold case: the region at count fingers of its committed width divided by the
    count (rounded up to the 0.01 um grid, never below the minimum), and every region of its half
    inside the limits of a gap with staggered pads, which a fold of xor2_1 always needs."""
    placement = source.read_placement(source.cell_dir(cell) / "placement.toml")
    sizes = source.read_sizes(source.cell_dir(cell) / "sizes.toml", variant, placement)
    folded = next(entry for entry in placement.regions if entry.name == region)
    lim = rules.limits(variant, stagger=True)
    for entry in placement.regions:
        if entry.half != folded.half:
            continue
        low, high = (lim.nfet_min, lim.nfet_max) if entry.row == "n" else (lim.pfet_min, lim.pfet_max)
        size = sizes[entry.name]
        if entry.name == region:
            share = math.ceil(round(size.width / count * 100, 6)) / 100
            size = replace(size, width=round(max(low, share), 2), fingers=count)
        sizes[entry.name] = replace(size, width=min(size.width, high))
    return sizes


def build_fold(cell, variant, region, count, out=FOLDS_BUILD):
    """GDS, CDL and LEF of one fold case under out/gds, out/cdl and out/lef"""
    out = Path(out)
    name = fold_name(variant, cell, region, count)
    sizes = fold_sizes(cell, variant, region, count)
    geometry = generate.build(cell, variant, sizes=sizes)
    geometry.name = name
    gds = generate.write_gds(geometry, out / "gds" / f"{name}.gds")
    netlist = out / "cdl" / f"{name}.cdl"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(cdl.render(cell, variant, sizes=sizes, name=name))
    placement = source.read_placement(source.cell_dir(cell) / "placement.toml")
    lef.write_macro(gds, placement.ports, out / "lef" / f"{name}.lef")
    return gds, netlist
