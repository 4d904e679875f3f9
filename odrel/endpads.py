"""Whether a cell's placements take the strict variant's end pads, and at which levels."""

import copy
import itertools

from odrel import fold, generate, pads, source
from odrel.fabric import rules


def least_sizes(placement):
    return {region.name: source.Size(width=rules.v("nfet_width_min") if region.row == "n"
                                     else rules.v("pfet_width_min"), fingers=1)
            for region in placement.regions}


def plan_of(cell, placement, sizes):
    """The end-pad levels of one placement at these sizes, or the PadError that refuses them"""
    # the report shows the end pads of every placement, so the size check is left to them
    builder = generate.Builder(cell, "strict", placement, sizes, checked=False)
    builder.expand()
    builder.check_rows()
    return builder, builder.find_end_pads()


def describe(builder, plan):
    levels = " ".join(f"{half[0]}{line}:{level}" for (half, line), level in sorted(plan.levels.items()))
    gaps = " ".join(f"{net}@{half[0]}{line}" for (half, line), net in sorted(plan.p_pads.items()))
    heights = "; ".join(
        f"{half} N1 {h.n1.value / 1000:.3f} N2 {h.n2.value / 1000:.3f} P {h.p.value / 1000:.3f} "
        f"p-diffusion from {h.pdiff.value / 1000:.3f} ({h.pdiff.rule}), slack "
        f"{plan.slack[half] / 1000:.3f}" for half, h in plan.heights.items())
    return f"{builder.sites} sites; nfet pads {levels}; pfet pads {gaps}; {heights}"


def report(cell):
    """One line per placement at the committed strict sizes and at the least widths"""
    placements = source.read_placements(source.cell_dir(cell) / "placement.toml")
    committed = source.read_sizes(source.cell_dir(cell) / "sizes.toml", "strict", placements)
    lines = []
    for placement in placements:
        for label, sizes in (("committed strict sizes", committed),
                             ("least widths", least_sizes(placement))):
            try:
                builder, plan = plan_of(cell, placement, sizes)
                text = "fits: " + describe(builder, plan)
            except (pads.PadError, generate.PlacementError) as error:
                text = f"refused: {error}"
            lines.append(f"{cell} placement '{placement.name}' at {label}: {text}")
    return lines


def search(cell, columns=range(2, 7)):
    """Every placement that moves each region of the cell's placements to another first column
    or reverses its chain, at the least widths; the narrowest that take the end pads, with the
    most slack first"""
    found = []
    for base in source.read_placements(source.cell_dir(cell) / "placement.toml"):
        count = len(base.regions)
        for starts in itertools.product(columns, repeat=count):
            for flips in itertools.product((False, True), repeat=count):
                placement = copy.deepcopy(base)
                for region, start, flip in zip(placement.regions, starts, flips):
                    region.column = start
                    if flip:
                        region.chain = list(reversed(region.chain))
                try:
                    builder, plan = plan_of(cell, placement, least_sizes(placement))
                except (pads.PadError, generate.PlacementError, fold.FoldError):
                    continue
                found.append((builder.sites, -min(plan.slack.values()), base.name, starts, flips,
                              describe(builder, plan)))
    found.sort()
    narrowest = [entry for entry in found if entry[0] == found[0][0]] if found else []
    lines = [f"{cell}: {len(found)} moved placements take the end pads at the least widths"]
    for sites, _, name, starts, flips, text in narrowest:
        moves = ", ".join(f"{region.name} at c{start}{' reversed' if flip else ''}"
                          for region, start, flip in zip(
                              source.read_placements(source.cell_dir(cell) / "placement.toml")[0].regions,
                              starts, flips))
        lines.append(f"from '{name}' with {moves}: {text}")
    return lines
