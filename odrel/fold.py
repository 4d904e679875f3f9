"""Folding of a cell's regions, the shift of what lies to their right, and the finger limits
of each half at given counts."""

import dataclasses
import itertools
import math
from dataclasses import dataclass

from odrel import pads, source
from odrel.fabric import rules


class FoldError(ValueError):
    pass


class SizeError(ValueError):
    """Sizes that do not fit the placement; region names the region at fault, where there is one"""

    def __init__(self, message, region=None):
        super().__init__(message)
        self.region = region


ORDERS = ("mirrored", "repeated")


def fold_chain(chain, count, order="mirrored"):
    """n, B, m, A, VPWR at two fingers is n, B, m, A, VPWR, A, m, B, n when mirrored. A chain
    whose ends are one net may repeat instead: n, B, VGND, A, n, B, VGND, A, n."""
    if not isinstance(count, int) or isinstance(count, bool) or not 1 <= count <= 4:
        raise FoldError(f"finger count {count!r} is not 1 to 4")
    if order not in ORDERS:
        raise FoldError(f"order '{order}' is not mirrored or repeated")
    if order == "repeated" and chain[0] != chain[-1]:
        raise FoldError(f"a chain from {chain[0]} to {chain[-1]} cannot repeat; its copies would "
                        f"share no diffusion column")
    folded = list(chain)
    for copy in range(1, count):
        piece = chain[::-1] if copy % 2 and order == "mirrored" else chain
        folded += piece[1:]
    return folded


def series_nodes(placement):
    """Region -> nodes that occur once, inside its chain and nowhere else in the cell.

    Their copies stay separate diffusion islands when the region folds, and the schematic
    writes one series stack per finger through them."""
    named = set(placement.ports) | set(source.RAILS) | set(placement.pins)
    named |= {pad.net for pad in placement.pads} | {strap.net for strap in placement.straps}
    counts = {}
    for region in placement.regions:
        for net in region.chain:
            counts[net] = counts.get(net, 0) + 1
    result = {}
    for region in placement.regions:
        inner = region.nodes[1:-1]
        result[region.name] = {net for net in inner
                               if counts[net] == 1 and net not in named}
    return result


def copy_name(net, copy):
    """Name of a series node in finger copy `copy` (the first copy keeps the name)."""
    return net if copy == 0 else f"{net}_{copy}"


@dataclass
class Placed:
    """A region after folding, at its shifted first column."""
    name: str
    half: str
    row: str
    column: int
    fingers: int
    width: float
    chain: list
    per_finger: int
    series: set
    order: str = "mirrored"

    @property
    def gates(self):
        return self.chain[1::2]

    @property
    def nodes(self):
        """Node of each column, series nodes named per copy."""
        names = []
        for index, net in enumerate(self.chain[0::2]):
            copy = index // self.per_finger if index % self.per_finger else 0
            names.append(copy_name(net, copy) if net in self.series else net)
        return names

    @property
    def last_line(self):
        return self.column + len(self.gates) - 1

    def gate_copy(self, index):
        """Finger copy and one-finger device index of gate `index`."""
        copy, position = divmod(index, self.per_finger)
        if copy % 2 and self.order == "mirrored":
            return copy, self.per_finger - 1 - position
        return copy, position


@dataclass
class Folded:
    regions: list
    growth: dict
    sites: int

    def shift(self, half, kind, number):
        """Shifted position of a fixed column (c) or line (l) given at one finger."""
        moved = 0
        for row in ("n", "p"):
            gained = 0
            for region, grown in self.growth.values():
                if region.half != half or region.row != row:
                    continue
                last = region.column + len(region.gates) - (0 if kind == "c" else 1)
                first = region.column
                if last < number:
                    gained += grown
                elif first <= number and not (kind == "c" and first == number):
                    raise FoldError(
                        f"place {kind}{number} lies inside region {region.name} in the {half} half; "
                        f"name the region instead")
            moved = max(moved, gained)
        return number + moved

    def region(self, name):
        for placed in self.regions:
            if placed.name == name:
                return placed
        raise FoldError(f"no region {name}")


def expand(placement, sizes, orders=None):
    """Fold every region by its finger count, mirrored unless orders names it, and shift the
    regions to its right in its row."""
    orders = orders or {}
    series = series_nodes(placement)
    growth = {}
    placed = []
    for half in ("lower", "upper"):
        for row in ("n", "p"):
            offset = 0
            row_regions = sorted((r for r in placement.regions if r.half == half and r.row == row),
                                 key=lambda r: r.column)
            for region in row_regions:
                size = sizes[region.name]
                order = orders.get(region.name, "mirrored")
                chain = fold_chain(region.chain, size.fingers, order)
                placed.append(Placed(
                    name=region.name, half=half, row=row, column=region.column + offset,
                    fingers=size.fingers, width=size.width, chain=chain,
                    per_finger=len(region.gates), series=series[region.name], order=order))
                grown = len(region.gates) * (size.fingers - 1)
                growth[region.name] = (region, grown)
                offset += grown
    order = {region.name: index for index, region in enumerate(placement.regions)}
    placed.sort(key=lambda region: order[region.name])
    folded = Folded(regions=placed, growth=growth, sites=0)
    folded.sites = sites_needed(placement, folded)
    return folded


def fixed_place(place):
    """("c" or "l", number) of a column cN or line lN, None for a region or 'pad'"""
    if place[:1] in ("c", "l") and place[1:].isdigit():
        return place[0], int(place[1:])
    return None


def fixed_places(placement):
    """(half, kind, number) of every column or line that the placement names directly."""
    places = []
    for strap in placement.straps:
        for place in strap.at:
            if fixed_place(place):
                places.append((strap.half,) + fixed_place(place))
    for port, place in placement.pins.items():
        if fixed_place(place):
            places.append((pin_half(placement, port),) + fixed_place(place))
    return places


def pin_half(placement, port):
    """Half of a pin: that of its pad, or of the straps that name its column or line."""
    place = placement.pins[port]
    if place == "pad":
        halves = {pad.half for pad in placement.pads if pad.net == port}
    else:
        halves = {strap.half for strap in placement.straps if strap.net == port and place in strap.at}
    if len(halves) != 1:
        raise FoldError(f"pin {port} at {place} needs a pad or straps of {port} naming {place} "
                        f"in exactly one half")
    return halves.pop()


def sites_needed(placement, folded):
    """Sites of the widest row: a region needs an empty position and a dummy after its last
    gate, and a named column or line must lie inside the boundary dummies."""
    needed = 3
    for region in folded.regions:
        needed = max(needed, region.last_line + 3)
    for half, kind, number in fixed_places(placement):
        position = folded.shift(half, kind, number)
        needed = max(needed, position + (1 if kind == "c" else 2))
    return needed


# finger limits of each half

def chain_orders(placement, counts):
    """Chain orders the generator tries: every fold mirrored, then each choice of repeated copies
    for the folded regions whose chain ends are one net"""
    can_repeat = [region.name for region in placement.regions
                  if counts[region.name] > 1 and region.chain[0] == region.chain[-1]]
    for choice in itertools.product(ORDERS, repeat=len(can_repeat)):
        yield {name: order for name, order in zip(can_repeat, choice) if order != "mirrored"}


def check_counts(placement, counts):
    names = [region.name for region in placement.regions]
    for name in counts:
        if name not in names:
            raise SizeError(f"'{name}' is no region of the placement", name)
    for name in names:
        if name not in counts:
            raise SizeError(f"region {name} has no finger count", name)
        count = counts[name]
        if not isinstance(count, int) or isinstance(count, bool) or not 1 <= count <= 4:
            raise SizeError(f"{name}: finger count {count!r} is not 1 to 4", name)


def staggered(placement, counts):
    """Halves whose gap takes pads on two adjacent lines at these finger counts, in every chain
    order the generator may try.

    counts maps each region to its fingers. Only folding and the pad sites are needed, no wiring.
    An order that cannot fold or take its pads is left out, because the generator refuses it
    with its own reason; if none is left, no half counts as staggered."""
    check_counts(placement, counts)
    sizes = {name: source.Size(width=0.0, fingers=count) for name, count in counts.items()}
    pad_half = {pad.net: pad.half for pad in placement.pads}
    result = None
    for orders in chain_orders(placement, counts):
        try:
            folded = expand(placement, sizes, orders)
            gates = {(region.half, region.row, region.column + index): net
                     for region in folded.regions for index, net in enumerate(region.gates)}
            sites = pads.sites_of(pads.segments(gates, folded.sites), pad_half)
        except (FoldError, pads.PadError):
            continue
        halves = {half for half in pads.HALVES
                  if any(len(run) > 1 for run in pads.runs([line for gap, line in sites
                                                            if gap == half]))}
        result = halves if result is None else result & halves
    return result or set()


def end_plans(placement, counts, widths=None):
    """The strict end pads of each chain order that takes them, at the least widths or at the
    widths given (region -> um) for the regions named"""
    # generate imports this module, so it is imported here
    from odrel import generate
    check_counts(placement, counts)
    widths = widths or {}
    sizes = {region.name: source.Size(
        width=widths.get(region.name, rules.v("nfet_width_min") if region.row == "n"
                         else rules.v("pfet_width_min")), fingers=counts[region.name])
        for region in placement.regions}
    plans, refusals = [], []
    for orders in chain_orders(placement, counts):
        builder = generate.Builder("", "strict", placement, sizes, checked=False)
        builder.orders = orders
        try:
            builder.expand()
            plans.append(builder.find_end_pads())
        except (generate.PlacementError, pads.PadError) as error:
            refusals.append((orders, error))
    return plans, refusals


def refusal_text(refusals):
    """One line for the refusals of every chain order, as the generator gives them"""
    text = str(refusals[0][1])
    for orders, error in refusals[1:]:
        text += f"; with {' and '.join(sorted(orders))} repeated: {error}"
    return text


_END_COUNTS = {}


def end_counts(placements, choices=(1, 2, 3, 4)):
    """Every tuple of finger counts, in region order, whose end pads some strict placement takes
    at the least widths"""
    key = tuple((str(placement.path), placement.name) for placement in placements)
    if key not in _END_COUNTS:
        names = [region.name for region in placements[0].regions]
        _END_COUNTS[key] = [counts for counts in itertools.product(choices, repeat=len(names))
                            if any(end_plans(placement, dict(zip(names, counts)))[0]
                                   for placement in placements)]
    return _END_COUNTS[key]


def end_limits(placement, counts):
    """Half -> strict finger limits at these counts in every chain order that takes the end
    pads at the least widths, or None where no order takes them"""
    plans, _ = end_plans(placement, counts)
    if not plans:
        return None
    result = {}
    for half in pads.HALVES:
        each = [rules.strict_limits(plan.lines[half]) for plan in plans]
        result[half] = min(each, key=lambda limits: limits.nfet_max)
        pfet = min(each, key=lambda limits: limits.pfet_max)
        result[half] = dataclasses.replace(result[half], pfet_max=pfet.pfet_max,
                                           pdiff_bottom=pfet.pdiff_bottom)
    return result


def least_limits(variant):
    """Limits that leave only the least widths, for counts that no placement takes"""
    least = rules.limits("relaxed")
    return rules.Limits(variant=variant, ndiff_top=least.ndiff_top, pdiff_bottom=least.pdiff_bottom,
                        nfet_max=least.nfet_min, pfet_max=least.pfet_min, nfet_min=least.nfet_min,
                        pfet_min=least.pfet_min)


def pfet_caps(placements, counts, widths):
    """Region -> widest pfet finger that the strict end pads leave beside these nfet widths
    (region -> um), in every placement and chain order that takes them"""
    caps = {}
    for placement in placements:
        plans, _ = end_plans(placement, counts,
                             {region.name: widths[region.name] for region in placement.regions
                              if region.row == "n"})
        for plan in plans:
            for region in placement.regions:
                if region.row != "p":
                    continue
                room = (rules.nm(rules.DIFF_P_TOP) - plan.heights[region.half].pdiff.value) / 1000
                room = math.floor(room * 100 + 1e-6) / 100
                caps[region.name] = min(caps.get(region.name, room), room)
    return caps


def half_limits(placement, variant, counts):
    """Half -> finger limits of that half at these counts"""
    if variant == "strict":
        return end_limits(placement, counts) or {half: least_limits(variant) for half in pads.HALVES}
    stagger = staggered(placement, counts)
    return {half: rules.limits(variant, stagger=half in stagger) for half in pads.HALVES}


def region_limits(placements, variant, counts):
    """Region -> (least, greatest) finger width at these counts that every placement takes"""
    placements = source.for_variant(placements, variant)
    limits = [half_limits(placement, variant, counts) for placement in placements]
    result = {}
    for region in placements[0].regions:
        low = [each[region.half].nfet_min if region.row == "n" else each[region.half].pfet_min
               for each in limits]
        high = [each[region.half].nfet_max if region.row == "n" else each[region.half].pfet_max
                for each in limits]
        result[region.name] = (max(low), min(high))
    return result


def check_sizes(placement, variant, sizes):
    """Refuse sizes that miss a region, or put a finger off the grid or outside the limits of
    its half at the asked counts. Returns the staggered halves."""
    check_counts(placement, {name: getattr(size, "fingers", None) for name, size in sizes.items()})
    for region in placement.regions:
        width = sizes[region.name].width
        if not isinstance(width, (int, float)) or isinstance(width, bool) or not math.isfinite(width):
            raise SizeError(f"{region.name}: width {width!r} is not a number of um", region.name)
        try:
            rules.check_width(variant, region.row, width)
        except ValueError as error:
            raise SizeError(f"{region.name} in the {region.half} half: {error}", region.name) from None

    if variant == "strict":
        return check_end_sizes(placement, sizes)
    stagger = staggered(placement, {name: size.fingers for name, size in sizes.items()})
    limits = rules.limits(variant, stagger=True)
    for region in placement.regions:
        if region.half not in stagger:
            continue
        top = limits.nfet_max if region.row == "n" else limits.pfet_max
        width = round(sizes[region.name].width, 3)
        if width > top + 1e-9:
            message = (f"{region.name}: a {region.row}fet finger of {width} um is wider than the "
                       f"{top} um limit of the {region.half} half in {variant}, whose gap staggers "
                       f"its pads at these counts")
            if region.row == "p":
                cause = f"staggered pads at {rules.PAD_HIGH} um move psdm up by licon.9 with psd.5a"
                if variant == "strict":
                    cause += ", and the band free of diffusion under the pad tracks with it"
                message += f" ({cause})"
            raise SizeError(message, region.name)
    return stagger


def check_end_sizes(placement, sizes):
    """Refuse strict counts that no chain order takes the end pads at, widths past the limits of
    their half, or an nfet and pfet pair that the end pads of their half leave no room for"""
    counts = {name: size.fingers for name, size in sizes.items()}
    least, refusals = end_plans(placement, counts)
    if not least:
        # blame the region of the binding gap with the most fingers
        half = getattr(refusals[0][1], "half", None)
        regions = [region for region in placement.regions if half in (None, region.half)]
        folded = max(regions, key=lambda region: counts[region.name])
        raise SizeError(f"{folded.name}: no chain order takes the strict end pads at these "
                        f"counts: {refusal_text(refusals)}", folded.name)
    limits = end_limits(placement, counts)
    frame = rules.limits("strict")
    for region in placement.regions:
        width = round(sizes[region.name].width, 3)
        half = limits[region.half]
        top = half.nfet_max if region.row == "n" else half.pfet_max
        if width > top + 1e-9:
            if region.row == "n" and top >= frame.nfet_max:
                rule = "nsdm.5a at the hd nsdm edge"
            else:
                rule = min((plan.heights[region.half].pdiff for plan in least),
                           key=lambda bound: -bound.value).rule
            raise SizeError(f"{region.name}: a {region.row}fet finger of {width} um is wider than "
                            f"the {top} um limit of the {region.half} half in strict, whose end "
                            f"pads take the rest of the gap ({rule})", region.name)
    widths = {name: size.width for name, size in sizes.items()}
    plans, refusals = end_plans(placement, counts, widths)
    if not plans:
        # blame the widest pfet of the gap that binds
        half = getattr(refusals[0][1], "half", None)
        pfets = [region for region in placement.regions
                 if region.row == "p" and half in (None, region.half)]
        widest = max(pfets, key=lambda region: sizes[region.name].width)
        raise SizeError(f"{widest.name}: these widths leave the end pads no room: "
                        f"{refusal_text(refusals)}", widest.name)
    return set()
