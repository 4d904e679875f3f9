"""The cells and variants of the library as built so far, the build of their views, the
fold cases that signoff/folds.toml judges, and the minimum-width twins of signoff/twins.toml."""

import itertools
import math
import multiprocessing
import os
import re
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from odrel import assign, characterize, fold, generate, source
from odrel.fabric import rules
from odrel.fabric.rules import nm
from odrel.views import cdl, lef, liberty, verilog

BUILD = source.ROOT / "build"
FOLDS_BUILD = BUILD / "folds"
TWINS_BUILD = BUILD / "twins"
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


def lef_size(path):
    """Width and height in um from the SIZE line of a macro LEF."""
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), flags=re.M)
    if not match:
        raise characterize.CharacterizeError(f"{path}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


def lef_area(path):
    width, height = lef_size(path)
    return round(width * height, 4)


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


# fold cases: (cell, finger count of each region in placement order); every combination of one
# and two fingers, and each region alone at three and four
FOLDS = [("xor2_1", counts) for counts in itertools.product((1, 2), repeat=4)]
FOLDS += [("xor2_1", tuple(count if index == region else 1 for index in range(4)))
          for region in range(4) for count in (3, 4)]


def fold_name(variant, cell, counts):
    return f"{source.full_name(variant, cell)}_f{''.join(str(count) for count in counts)}"


def fold_sizes(cell, variant, counts):
    """Sizes of a fold case: each region at its count of fingers of its committed width divided
    by the count (rounded up to the 0.01 um grid, never below the minimum), and no wider than the
    limit of its half at these counts in every placement of the cell, which is lower where the
    half's gap staggers its pads"""
    placements = source.read_placements(source.cell_dir(cell) / "placement.toml")
    sizes = source.read_sizes(source.cell_dir(cell) / "sizes.toml", variant, placements)
    regions = placements[0].regions
    if len(counts) != len(regions):
        raise ValueError(f"{cell} has {len(regions)} regions, and {len(counts)} counts were given")
    limits = fold.region_limits(placements, variant,
                                {entry.name: count for entry, count in zip(regions, counts)})
    for entry, count in zip(regions, counts):
        low, high = limits[entry.name]
        size = sizes[entry.name]
        share = math.ceil(round(size.width / count * 100, 6)) / 100
        sizes[entry.name] = replace(size, width=min(round(max(low, share), 2), high), fingers=count)
    return sizes


def build_fold(cell, variant, counts, out=FOLDS_BUILD):
    """GDS, CDL and LEF of one fold case under out/gds, out/cdl and out/lef, and its geometry"""
    name = fold_name(variant, cell, counts)
    gds, netlist, _, geometry = build_sized(cell, variant, fold_sizes(cell, variant, counts), name, out)
    return gds, netlist, geometry


def build_sized(cell, variant, sizes, name, out):
    """GDS, CDL and LEF of a cell at given sizes under its own name, in out/gds, out/cdl and
    out/lef, and its geometry"""
    out = Path(out)
    geometry = generate.build(cell, variant, sizes=sizes)
    geometry.name = name
    gds = generate.write_gds(geometry, out / "gds" / f"{name}.gds")
    netlist = out / "cdl" / f"{name}.cdl"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(cdl.render(cell, variant, sizes=sizes, name=name))
    placement = source.read_placement(source.cell_dir(cell) / "placement.toml")
    macro = lef.write_macro(gds, placement.ports, out / "lef" / f"{name}.lef")
    return gds, netlist, macro, geometry


@dataclass
class FoldOutcome:
    name: str
    variant: str
    counts: tuple
    built: bool
    text: str        # repeated regions where built, the refusal where not
    seconds: float
    sites: int = 0
    nodes: int = 0
    undecided: bool = False
    placement: str = ""


def _fold_case(task):
    cell, variant, counts, out = task
    start = time.perf_counter()
    name = fold_name(variant, cell, counts)
    try:
        _, _, geometry = build_fold(cell, variant, counts, out)
    except generate.PlacementError as error:
        return FoldOutcome(name, variant, counts, False, str(error), time.perf_counter() - start,
                           nodes=error.nodes, undecided=isinstance(error, generate.Undecided))
    repeated = ", ".join(f"{region} repeated" for region in sorted(geometry.orders))
    return FoldOutcome(name, variant, counts, True, repeated or "mirrored",
                       time.perf_counter() - start, geometry.width // nm(rules.PITCH),
                       nodes=geometry.nodes, placement=geometry.placement)


def _one_core(counter):
    """Pin a worker to a core of its own, so that each case's time is that of one core"""
    cores = sorted(os.sched_getaffinity(0))
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    os.sched_setaffinity(0, {cores[index % len(cores)]})


def fold_cases(out=FOLDS_BUILD, jobs=None):
    """Every fold case in both variants, drawn in parallel, in the order of FOLDS"""
    tasks = [(cell, variant, counts, Path(out)) for cell, counts in FOLDS for variant in rules.VARIANTS]
    # Workers are spawned, not forked: a child forked from a process that has run HiGHS inherits
    # its thread pool without the threads and spins in the next solve.
    context = multiprocessing.get_context("spawn")
    workers = min(jobs or len(os.sched_getaffinity(0)), len(os.sched_getaffinity(0)))
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=_one_core,
                             initargs=(context.Value("i", 0),)) as pool:
        return list(pool.map(_fold_case, tasks))


def solver_versions():
    """scipy's version and that of the HiGHS inside it, which decide the node counts"""
    import scipy
    from scipy.optimize._highspy import _core

    highs = ".".join(str(getattr(_core, f"HIGHS_VERSION_{part}"))
                     for part in ("MAJOR", "MINOR", "PATCH"))
    return f"scipy {scipy.__version__}, HiGHS {highs}"


def listed_folds(path=source.ROOT / "signoff" / "folds.toml"):
    return tomllib.loads(Path(path).read_text())["library"]["cells"]


def fold_list_differences(outcomes, listed):
    """Cases that build and are not listed, and listed cases that do not build"""
    built = {outcome.name for outcome in outcomes if outcome.built}
    return sorted(built - set(listed)), sorted(set(listed) - built)


def slowest(outcomes, built):
    """The slowest case that builds (built True) or the slowest refusal, or None"""
    chosen = [outcome for outcome in outcomes if outcome.built == built]
    return max(chosen, key=lambda outcome: outcome.seconds, default=None)


def fold_table(outcomes, command, versions):
    """reStructuredText table of the fold cases, one row per combination of counts"""
    cell, _ = FOLDS[0]
    regions = [region.name for region in
               source.read_placement(source.cell_dir(cell) / "placement.toml").regions]
    lines = [f".. Generated by {command}; do not edit.", "",
             f"Drawn with {versions}, each case in a worker pinned to one core, with a budget of "
             f"{assign.NODES} branch-and-bound nodes per case.", ""]
    for built, what in ((True, "case that builds"), (False, "refusal")):
        outcome = slowest(outcomes, built)
        if outcome:
            nodes = "1 node" if outcome.nodes == 1 else f"{outcome.nodes} nodes"
            lines.append(f"The slowest {what} is {outcome.name}, {outcome.seconds:.1f} s and "
                         f"{nodes}.")
        elif not built:
            lines.append("No case is refused.")
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - " + "\n     - ".join(regions + list(rules.VARIANTS)
                                         + ["time (s)", "nodes"])]
    rows = {}
    for outcome in outcomes:
        rows.setdefault(outcome.counts, {})[outcome.variant] = outcome
    for counts, by_variant in rows.items():
        cells = [str(count) for count in counts]
        for variant in rules.VARIANTS:
            outcome = by_variant[variant]
            if outcome.built:
                cells.append(f"built, {outcome.placement}, {outcome.sites} sites, {outcome.text}")
            elif outcome.undecided:
                cells.append("undecided: " + outcome.text)
            else:
                cells.append("refused: " + outcome.text.replace(assign.NO_WIRING, ""))
        cells.append(" / ".join(f"{by_variant[variant].seconds:.1f}" for variant in rules.VARIANTS))
        cells.append(" / ".join(str(by_variant[variant].nodes) for variant in rules.VARIANTS))
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines) + "\n"


# minimum-width twins: every region at one finger of its least width (mw), or with the nfets at
# the least width that is an nfet_01v8 rather than a special_nfet_01v8 (mw42)
TWIN_KINDS = ("mw", "mw42")


def _check_twin(cell, variant, kind):
    if cell not in CELLS:
        raise source.SourceError(f"no cell {cell} in the library, so it has no twin")
    if variant not in CELLS[cell]:
        raise source.SourceError(f"{cell} has no variant {variant} in the library")
    if kind not in TWIN_KINDS:
        raise source.SourceError(f"twin kind '{kind}' is not one of {', '.join(TWIN_KINDS)}")


def twin_name(variant, cell, kind):
    _check_twin(cell, variant, kind)
    return f"{source.full_name(variant, cell)}_{kind}"


def twin_names():
    return [twin_name(variant, cell, kind)
            for cell, variants in CELLS.items() for variant in variants for kind in TWIN_KINDS]


def twin_sizes(cell, variant, kind):
    """Sizes of a twin: every region at one finger of the least width of its row that every
    placement of the cell takes, with the nfets raised to the least nfet_01v8 width in mw42"""
    _check_twin(cell, variant, kind)
    placements = source.read_placements(source.cell_dir(cell) / "placement.toml")
    regions = placements[0].regions
    limits = fold.region_limits(placements, variant, {region.name: 1 for region in regions})
    sizes = {}
    for region in regions:
        low, high = limits[region.name]
        width = low
        if kind == "mw42" and region.row == "n":
            width = max(low, rules.v("special_nfet_below"))
        if width > high + 1e-9:
            raise source.SourceError(f"{region.name}: the {kind} twin's {width} um is above the "
                                     f"{high} um limit of its half in {variant}")
        sizes[region.name] = source.Size(width=round(width, 2), fingers=1)
    return sizes


def build_twin(cell, variant, kind, out=TWINS_BUILD):
    """GDS, CDL and LEF of one twin under out/gds, out/cdl and out/lef"""
    name = twin_name(variant, cell, kind)
    return list(build_sized(cell, variant, twin_sizes(cell, variant, kind), name, out)[:3])


def build_twins(out=TWINS_BUILD):
    """Every twin of every cell and variant, and the site LEF. Returns the written paths of each
    twin that builds, the refusal of each that does not, and the site LEF."""
    written, refused = {}, {}
    for cell, variants in CELLS.items():
        for variant in variants:
            for kind in TWIN_KINDS:
                name = twin_name(variant, cell, kind)
                try:
                    written[name] = build_twin(cell, variant, kind, out)
                except generate.PlacementError as error:
                    refused[name] = str(error)
    return written, refused, build_site(out)


def listed_twins(path=source.ROOT / "signoff" / "twins.toml"):
    return tomllib.loads(Path(path).read_text())["library"]["cells"]


def twin_list_differences(built, listed):
    """Twins that build and are not listed, and listed twins that do not build"""
    return sorted(set(built) - set(listed)), sorted(set(listed) - set(built))
