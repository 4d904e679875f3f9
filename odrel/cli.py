"""Command line: python -m odrel VERB."""

import argparse
import sys
from pathlib import Path

from odrel import block, characterize, endpads, kit, library, licon9, logic, pads, source, tune
from odrel.fabric import rules
from odrel.generate import PlacementError
from odrel.source import SourceError
from odrel.study import compare
from odrel.study.errors import StudyError
from odrel.views import datasheet
from odrel.views.lef import LefError
from odrel.views.liberty import LibertyError

ERRORS = (SourceError, PlacementError, kit.KitError, LefError, licon9.Licon9Error,
          characterize.CharacterizeError, LibertyError, logic.FunctionError, block.BlockError,
          tune.TuneError, StudyError, datasheet.DatasheetError, pads.PadError)


def targets(cells, variant):
    pairs = []
    for cell in cells or library.CELLS:
        if variant:
            pairs.append((cell, variant))
        elif cell in library.CELLS:
            pairs.extend((cell, each) for each in library.CELLS[cell])
        else:
            raise SourceError(f"{cell} has no variant in the library yet; name one with --variant")
    return pairs


def build(args):
    kit.root()
    for cell, variant in targets(args.cells, args.variant):
        print(library.build_cell(cell, variant))


def views(args):
    for cell, variant in targets(args.cells, args.variant):
        for path in library.build_views(cell, variant, args.out):
            print(path)
    print(library.build_site(args.out))


def characterize_cells(args):
    written, _ = library.characterize_all(targets(args.cells, args.variant), args.corner, args.jobs, args.out)
    for path in written:
        print(path)


def verilog(args):
    for cell, variant in targets(args.cells, args.variant):
        print(library.build_verilog(cell, variant, args.lib, args.out))


def folds(args):
    """Every fold case in both variants; a refused case is printed with its reason. The cases
    that build must be those that signoff/folds.toml lists."""
    versions = library.solver_versions()
    print(versions)
    outcomes = library.fold_cases(args.out, args.jobs)
    for outcome in outcomes:
        verdict = "built" if outcome.built else "undecided" if outcome.undecided else "refused"
        where = f", placement {outcome.placement}" if outcome.built else ""
        print(f"{verdict} {outcome.name} ({outcome.seconds:.1f} s, {outcome.nodes} nodes{where}): "
              f"{outcome.text}")
    print(library.build_site(args.out))
    if args.table:
        command = f"python -m odrel folds --table {args.table}"
        Path(args.table).write_text(library.fold_table(outcomes, command, versions))
        print(args.table)
    unlisted, missing = library.fold_list_differences(outcomes, library.listed_folds())
    for name in unlisted:
        print(f"odrel: {name} builds, and signoff/folds.toml does not list it", file=sys.stderr)
    for name in missing:
        print(f"odrel: signoff/folds.toml lists {name}, which does not build", file=sys.stderr)
    # an undecided case proves nothing, so the table cannot stand
    undecided = [outcome.name for outcome in outcomes if outcome.undecided]
    for name in undecided:
        print(f"odrel: {name} is undecided within its node budget", file=sys.stderr)
    return 1 if unlisted or missing or undecided else 0


def twins(args):
    """The minimum-width twins of every cell and variant. The twins that build must be those that
    signoff/twins.toml lists."""
    written, refused, site = library.build_twins(args.out)
    for paths in written.values():
        for path in paths:
            print(path)
    print(site)
    for name, reason in refused.items():
        print(f"odrel: {name} is refused: {reason}", file=sys.stderr)
    unlisted, missing = library.twin_list_differences(written, library.listed_twins())
    for name in unlisted:
        print(f"odrel: {name} builds, and signoff/twins.toml does not list it", file=sys.stderr)
    for name in missing:
        print(f"odrel: signoff/twins.toml lists {name}, which does not build", file=sys.stderr)
    return 1 if unlisted or missing else 0


def tune_cells(args):
    """The loop on each cell and variant. A full run writes cells/CELL/pareto_VARIANT.csv and the
    chosen sizes; a grid run writes only under --out."""
    for cell, variant in targets(args.cells, args.variant):
        name = source.full_name(variant, cell)
        folder = Path(args.out) / name
        loop = tune.Loop(cell, variant, jobs=args.jobs, folder=folder, limit=args.candidates)
        grid = tune.ci_grid(cell, variant, loop.placements) if args.grid else None
        if grid:
            loop.limit = len(grid)
        results, twin, chosen, met = loop.run(folder / "candidates.csv", grid)
        scored = sum(result.scored for result in results)
        print(f"{name}: {len(results)} candidates, {scored} scored; twin {twin.candidate.key}")
        verdict = "below the twin at tt and ss" if met else "NOT below the twin at tt and ss"
        print(f"{name}: chose {chosen.candidate.key} ({chosen.placement}, {chosen.sites} sites), "
              f"sigma {verdict}")
        if args.grid:
            continue
        header = (f"Generated by python -m odrel tune {cell} --variant {variant}; bench seeds "
                  f"tt {tune.SEEDS['tt']}, ss {tune.SEEDS['ss']}; search seed {tune.SEED}; "
                  f"{library.solver_versions()}; the first row is the minimum-width version")
        front = source.cell_dir(cell) / f"pareto_{variant}.csv"
        tune.write_front(front, results, twin, header)
        print(front)
        print(tune.write_sizes(cell, variant, chosen.candidate))


def end_pads(args):
    for line in endpads.report(args.cell):
        print(line)
    if args.search:
        for line in endpads.search(args.cell):
            print(line)


def block_report(args):
    out, _ = block.report(args.results, args.out)
    print(out)


def compare_report(args):
    print(compare.write(args.study, args.out))


def datasheets(args):
    for name in library.names():
        print(datasheet.write(name, args.out, args.lib, args.lef, args.study, args.sigma))


def show(args):
    for name in library.names():
        print(name)


def check(args):
    paths = args.gds or [library.gds_path(name) for name in library.names()]
    failed = False
    for path in paths:
        result = licon9.check(path)
        print(licon9.report(result))
        failed = failed or not result.passed
    return 1 if failed else 0


def study(args):
    """The re-measure bench on every subject, its tables and the comparison report; with
    --pending, every miss must stand in that file on its own row, and every study row there
    must still be missed"""
    from odrel.study import pending, remeasure

    kinds = tuple(args.kinds.split(",")) if args.kinds else remeasure.KINDS
    command = f"python -m odrel study --copies {args.copies}"
    command += f" --kinds {args.kinds}" if args.kinds else ""
    result = remeasure.run(args.copies, args.out, args.jobs, kinds=kinds)
    written, misses = remeasure.write(result, command)
    # the report sets each cell beside hd, so a run without them writes the tables only
    if set(kinds) == set(remeasure.KINDS):
        written.append(compare.write(result.folder, result.folder / "compare.md"))
    for path in written:
        print(path)
    for key, text in sorted(misses.items()):
        print(f"miss {key}  {text}")
    if not args.pending:
        return 0
    unlisted, stale = pending.reconcile(misses, pending.read_rows(args.pending))
    for key in unlisted:
        print(f"odrel: {key} is missed and has no row in {args.pending}", file=sys.stderr)
    for key in stale:
        print(f"odrel: {args.pending} lists {key}, which this run does not miss", file=sys.stderr)
    return 1 if unlisted or stale else 0


def parser():
    top = argparse.ArgumentParser(prog="odrel", description="Odrel double-height SKY130 cells.")
    verbs = top.add_subparsers(dest="verb", required=True, metavar="VERB")

    verb = verbs.add_parser("build", help="draw each cell's GDS into build/gds")
    verb.add_argument("cells", nargs="*", metavar="CELL")
    verb.add_argument("--variant", choices=rules.VARIANTS)
    verb.set_defaults(run=build)

    verb = verbs.add_parser("views", help="write LEF and CDL from the built GDS")
    verb.add_argument("cells", nargs="*", metavar="CELL")
    verb.add_argument("--variant", choices=rules.VARIANTS)
    verb.add_argument("--out", default=library.BUILD, metavar="DIR",
                      help="folder that receives lef/ and cdl/ (default build/)")
    verb.set_defaults(run=views)

    verb = verbs.add_parser("characterize", help="Liberty at each corner from the netlists of signoff extract")
    verb.add_argument("cells", nargs="*", metavar="CELL")
    verb.add_argument("--variant", choices=rules.VARIANTS)
    verb.add_argument("--corner", nargs="+", choices=list(characterize.CORNERS), default=list(characterize.CORNERS))
    verb.add_argument("--jobs", type=int, metavar="N", help="ngspice sessions at once (default: one per core)")
    verb.add_argument("--out", default=library.LIB, metavar="DIR", help="folder of the libraries (default build/lib/)")
    verb.set_defaults(run=characterize_cells)

    verb = verbs.add_parser("verilog", help="write Verilog with specify delays from the tt Liberty")
    verb.add_argument("cells", nargs="*", metavar="CELL")
    verb.add_argument("--variant", choices=rules.VARIANTS)
    verb.add_argument("--lib", default=library.LIB, metavar="DIR", help="folder of the libraries (default build/lib/)")
    verb.add_argument("--out", default=library.BUILD, metavar="DIR",
                      help="folder that receives verilog/ (default build/)")
    verb.set_defaults(run=verilog)

    verb = verbs.add_parser("folds", help="draw the fold cases of signoff/folds.toml with their CDL")
    verb.add_argument("--out", default=library.FOLDS_BUILD, metavar="DIR",
                      help="folder that receives gds/, cdl/ and lef/ (default build/folds/)")
    verb.add_argument("--jobs", type=int, metavar="N", help="cases drawn at once (default: one per core)")
    verb.add_argument("--table", metavar="FILE", help="also write the outcome table to FILE")
    verb.set_defaults(run=folds)

    verb = verbs.add_parser("twins", help="draw the minimum-width twins of signoff/twins.toml with their views")
    verb.add_argument("--out", default=library.TWINS_BUILD, metavar="DIR",
                      help="folder that receives gds/, cdl/ and lef/ (default build/twins/)")
    verb.set_defaults(run=twins)

    verb = verbs.add_parser("tune", help="search finger counts and widths on extracted netlists")
    verb.add_argument("cells", nargs="*", metavar="CELL")
    verb.add_argument("--variant", choices=rules.VARIANTS)
    verb.add_argument("--jobs", type=int, metavar="N", help="candidates at once (default: one per core)")
    verb.add_argument("--candidates", type=int, default=tune.CANDIDATES, metavar="N",
                      help=f"candidates besides the minimum-width version (default {tune.CANDIDATES})")
    verb.add_argument("--grid", choices=["ci"], help="score the four CI candidates instead of searching")
    verb.add_argument("--out", default=tune.TUNE, metavar="DIR",
                      help="folder of the run folders and tables (default build/tune/)")
    verb.set_defaults(run=tune_cells)

    verb = verbs.add_parser("endpads", help="fit the strict variant's end pads to a cell's placements")
    verb.add_argument("cell")
    verb.add_argument("--search", action="store_true",
                      help="also move each region's first column and chain direction")
    verb.set_defaults(run=end_pads)

    verb = verbs.add_parser("block-report", help="write doc/block.rst from the routed block of make block")
    verb.add_argument("--results", default=block.RESULTS, metavar="DIR",
                      help="the flow's results folder with 6_final.odb, .sdc and .spef "
                           "(default build/block/results/sky130hd/odrel_check/base/)")
    verb.add_argument("--out", default=block.PAGE, metavar="FILE", help="page to write (default doc/block.rst)")
    verb.set_defaults(run=block_report)

    verb = verbs.add_parser("compare", help="write the comparison with hd from the study bench's files")
    verb.add_argument("--study", default=compare.FOLDER, metavar="DIR",
                      help="folder of study.csv, sigma.csv and remeasure.csv (default build/study/)")
    verb.add_argument("--out", default=compare.REPORT, metavar="FILE",
                      help="report to write (default reports/compare.md)")
    verb.set_defaults(run=compare_report)

    verb = verbs.add_parser("datasheets", help="write one Markdown datasheet per cell")
    verb.add_argument("--out", default=datasheet.OUT, metavar="DIR",
                      help="folder of the pages (default build/datasheets/; datasheets/ is the committed copy)")
    verb.add_argument("--lib", default=datasheet.LIB, metavar="DIR", help="folder of the Liberty files (default lib/)")
    verb.add_argument("--lef", default=datasheet.LEF, metavar="DIR", help="folder of the cell LEFs (default lef/)")
    verb.add_argument("--study", default=datasheet.STUDY, metavar="FILE",
                      help="the study bench's figures (default reports/study.csv)")
    verb.add_argument("--sigma", default=datasheet.SIGMA, metavar="FILE",
                      help="the sigma target table (default reports/sigma.csv)")
    verb.set_defaults(run=datasheets)

    verb = verbs.add_parser("list", help="print the full name of every cell built so far")
    verb.set_defaults(run=show)

    verb = verbs.add_parser("check", help="measure poly licon to psdm (licon.9) on each built GDS")
    verb.add_argument("gds", nargs="*", metavar="GDS",
                      help="GDS files to check (default: every cell's GDS in build/gds)")
    verb.set_defaults(run=check)

    verb = verbs.add_parser("study", help="re-measure each cell, its twins and the hd neighbours")
    verb.add_argument("--copies", type=int, default=64, metavar="N",
                      help="mismatch copies per corner (default 64)")
    verb.add_argument("--out", default=library.BUILD / "study", metavar="DIR",
                      help="folder of the run (default build/study/)")
    verb.add_argument("--jobs", type=int, metavar="N", help="ngspice sessions at once (default: one per core)")
    verb.add_argument("--kinds", metavar="KIND,...",
                      help="measure only these kinds of subject (tuned, twin, twin42, hd, hd_pfet; "
                           "default all); the comparison report needs all")
    verb.add_argument("--pending", metavar="FILE",
                      help="fail unless the misses are exactly the study rows of FILE")
    verb.set_defaults(run=study)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        status = args.run(args)
    except ERRORS as error:
        print(f"odrel: {error}", file=sys.stderr)
        return 2
    return status or 0
