"""One cell's layout from its placement and sizes, in one variant."""

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from odrel import assign, fold, pads as padding, source, wiring
from odrel.fabric import rules
from odrel.fabric.rules import nm
from odrel.wiring import apart, col_x, flip, line_x

H = nm(rules.HEIGHT)
HALF = nm(rules.HALF)
P = nm(rules.PITCH)


class PlacementError(ValueError):
    def __init__(self, message, nodes=0, refusals=()):
        super().__init__(message)
        self.nodes = nodes
        self.refusals = list(refusals)   # (chain orders, error) whose binding groups may wait

    def explained(self):
        """The full refusal, with the binding groups of every chain order searched"""
        if self.refusals:
            self.args = (refusal_text(self.refusals),)
            self.refusals = []
        return str(self)


class Undecided(PlacementError):
    """The case's node budget ran out; nothing about its wiring is proven"""


def span(a, b):
    return (min(a, b), max(a, b))


def tracks(low, high):
    """hd met1 tracks whose mcon fits on li1 from low to high"""
    offset, pitch = nm(rules.v("track_offset")), nm(rules.v("track_pitch"))
    half = nm(rules.MCON) // 2
    first = -(-(low + half - offset) // pitch)
    last = (high - half - offset) // pitch
    return [offset + k * pitch for k in range(first, last + 1)]


def blockers(x, y, net, metal):
    """Nets whose met1 comes within m1.2 of a landing at x, y. The pin's own met1 counts too,
    because the abstract makes every met1 that is not a pin shape an obstruction."""
    reach_x, reach_y = nm(rules.LANDING_X), nm(rules.LANDING_Y)
    landing = (x - reach_x, y - reach_y, x + reach_x, y + reach_y)
    space = nm(rules.v("m1_space"))
    return sorted({other for box, other in metal if not apart(landing, box, space)})


def strips(spans, gaps, space):
    """li1 pieces of one net on one column or line: spans merge unless a gap centre lies
    between them, and pieces closer than li.3 merge even across a gap"""
    merged = []
    for low, high in sorted(spans):
        if merged and (low < merged[-1][1] + space
                       or not any(merged[-1][1] < gap < low for gap in gaps)):
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(piece) for piece in merged]


def access_points(x, net, low, high, metal):
    """Tracks where the router can land an mcon on a pin's li1 and keep m1.2 to all other met1"""
    return [y for y in tracks(low, high) if not blockers(x, y, net, metal)]


@dataclass
class Device:
    name: str
    kind: str
    gate: str
    left: str
    right: str
    width: float
    region: str
    half: str
    line: int


@dataclass
class Contact:
    net: str
    half: str
    row: str
    column: int
    bottom: int
    top: int
    licons: list = field(default_factory=list)


@dataclass
class Geometry:
    name: str
    variant: str
    width: int
    elements: list
    devices: list
    orders: dict = field(default_factory=dict)   # region -> "repeated" where a fold repeats
    nodes: int = 0                               # branch-and-bound nodes of the wiring decision
    placement: str = ""                          # name of the placement that built


def budget_of(nodes):
    try:
        return assign.Budget(nodes)
    except ValueError as error:
        raise PlacementError(str(error)) from None


class Builder:
    """One placement of a cell at given sizes. Every chain order it tries draws on one node
    budget, which build() shares between the placements of a case."""

    def __init__(self, cell, variant, placement=None, sizes=None, nodes=assign.NODES, budget=None,
                 checked=True):
        self.cell = cell
        self.end = None
        self.end_levels = {}
        self.budget = budget or budget_of(nodes)
        self.variant = variant
        folder = source.CELLS / cell
        self.placement = placement or source.for_variant(
            source.read_placements(folder / "placement.toml"), variant)[0]
        if sizes is None:
            self.sizes = source.read_sizes(folder / "sizes.toml", variant, self.placement)
        else:
            try:
                if checked:
                    fold.check_sizes(self.placement, variant, sizes)
            except fold.SizeError as error:
                raise PlacementError(str(error)) from None
            self.sizes = sizes
        self.elements = []
        self.orders = {}

    # geometry of one region's diffusion in its half, in lower-half y
    def diff_span(self, region):
        width = nm(region.width)
        if region.row == "n":
            bottom = nm(rules.DIFF_N_BOTTOM)
            return bottom, bottom + width
        top = nm(rules.DIFF_P_TOP)
        return top - width, top

    def expand(self):
        """Fold every region, then its gates, columns, dummies and empty positions."""
        try:
            self.folded = fold.expand(self.placement, self.sizes, self.orders)
        except fold.FoldError as error:
            raise PlacementError(str(error)) from None
        self.sites = self.folded.sites
        self.gates = {}
        self.columns = {}
        self.devices = []
        self.dummies = {}
        self.empties = {}
        for region in self.folded.regions:
            if region.column < 2:
                raise PlacementError(
                    f"region {region.name} needs an empty position and a dummy line on its left")
            for index, gate in enumerate(region.gates):
                line = region.column + index
                key = (region.half, region.row, line)
                if key in self.gates:
                    raise PlacementError(
                        f"regions {self.gates[key][1].name} and {region.name} overlap at line {line}")
                self.gates[key] = (gate, region)
                copy, position = region.gate_copy(index)
                self.devices.append(Device(
                    name=f"{region.name}_{position}" + (f"_{copy}" if copy else ""), kind=region.row,
                    gate=gate, left=region.nodes[index], right=region.nodes[index + 1],
                    width=region.width, region=region.name, half=region.half, line=line))
            for index, node in enumerate(region.nodes):
                self.columns[(region.half, region.row, region.column + index)] = (node, region)
            for line in (region.column - 1, region.last_line + 1):
                self.empties[(region.half, region.row, line)] = region
            for line in (region.column - 2, region.last_line + 2):
                self.dummies[(region.half, region.row, line)] = region
        for half in padding.HALVES:
            for row in ("n", "p"):
                for line in (0, self.sites - 1):
                    self.dummies.setdefault((half, row, line), None)

    def check_rows(self):
        """Empty positions beside each region and no overlap of diffusion."""
        for region in self.folded.regions:
            for other in self.folded.regions:
                if other is region or other.half != region.half or other.row != region.row:
                    continue
                if other.column <= region.last_line + 3 and other.last_line >= region.column - 3:
                    raise PlacementError(
                        f"regions {region.name} and {other.name} are closer than an empty "
                        f"position, a dummy and an empty position")

    def status(self, half, row, line):
        """What a row holds at a line position: a gate, a dummy, an empty position or nothing"""
        key = (half, row, line)
        if key in self.gates:
            return "gate", self.gates[key][1]
        if key in self.dummies:
            return "dummy", self.dummies[key]
        if key in self.empties:
            return "empty", self.empties[key]
        return None, None

    def check_widths(self, levels):
        """Each half's fingers inside the limits that its pad levels leave"""
        if self.end is not None:
            return
        for half in padding.HALVES:
            stagger = any(level == "high" for (gap, _), level in levels.items() if gap == half)
            if not stagger:
                continue
            lim = rules.limits(self.variant, stagger=True)
            for region in self.folded.regions:
                top = lim.nfet_max if region.row == "n" else lim.pfet_max
                if region.half == half and region.width > top + 1e-9:
                    raise PlacementError(
                        f"region {region.name}: a {region.row}fet finger of {region.width} um is wider "
                        f"than the {top} um that staggered pads leave in the {half} gap (licon.9 with "
                        f"psd.5a for pfets)")

    def pad_y(self, key, level):
        """Licon centre of a pad in lower-half nm: the strict variant's level of that gap, or the
        relaxed variant's low or high level"""
        if self.end is None:
            return nm(padding.level_y(level))
        heights = self.end.heights[key[0]]
        bottom = {"N1": heights.n1, "N2": heights.n2, "P": heights.p}[self.end_levels[key]].value
        return bottom + nm(rules.LICON) // 2

    def level_plans(self):
        if self.end is not None:
            return [dict(self.end_levels)]
        return padding.level_plans(self.pad_sites)

    def poly(self, levels):
        """Poly lines and pads: gate pieces cut in a gap, dummies, joins through the middle."""
        pad_half_h = nm(rules.PAD_H) // 2
        endcap = nm(rules.v("poly_endcap"))
        poly_edge = nm(rules.v("poly_from_rail"))
        space = nm(rules.v("poly_space"))
        diff_space = nm(rules.v("poly_diff_space"))
        top_of_half = HALF - poly_edge
        self.pads = {key: (net, self.pad_y(key, levels.get(key)))
                     for key, net in self.pad_sites.items()}

        pieces = defaultdict(list)   # (half, line) -> [low, high, net]
        if self.end is not None:
            self.end_pieces(pieces)
        for half in padding.HALVES if self.end is None else ():
            for line in range(self.sites):
                (n_kind, n_region), (p_kind, p_region) = (self.status(half, row, line)
                                                          for row in ("n", "p"))
                pad = self.pads.get((half, line))
                if n_kind == "gate" and p_kind == "gate":
                    net = self.gates[(half, "n", line)][0]
                    low = self.diff_span(n_region)[0] - endcap
                    high = self.diff_span(p_region)[1] + endcap
                    pieces[(half, line)].append([low, high, net])
                elif n_kind == "gate":
                    net = self.gates[(half, "n", line)][0]
                    low, high = self.diff_span(n_region)[0] - endcap, self.diff_span(n_region)[1] + endcap
                    if pad:
                        high = max(high, pad[1] + pad_half_h)
                    pieces[(half, line)].append([low, high, net])
                    self.beside(half, line, net, "p", p_kind, p_region, high + space,
                                high + diff_space, pieces)
                elif p_kind == "gate":
                    net = self.gates[(half, "p", line)][0]
                    low, high = self.diff_span(p_region)[0] - endcap, self.diff_span(p_region)[1] + endcap
                    if pad:
                        low = min(low, pad[1] - pad_half_h)
                    pieces[(half, line)].append([low, high, net])
                    self.beside(half, line, net, "n", n_kind, n_region, low - space,
                                low - diff_space, pieces)
                elif "dummy" in (n_kind, p_kind):
                    self.dummy_piece(half, line, n_kind, n_region, p_kind, p_region, pieces)
                self.check_pad_poly(half, line, pad, pieces)

        # a line whose pieces reach the middle from both halves with one net runs through it
        for line in range(self.sites):
            for lower in pieces.get(("lower", line), []):
                for upper in pieces.get(("upper", line), []):
                    if lower[1] >= top_of_half and upper[1] >= top_of_half and lower[2] == upper[2]:
                        lower[1] = upper[1] = HALF

        self.poly_segments = []
        for (half, line), items in sorted(pieces.items()):
            for low, high, net in items:
                y0, y1 = span(flip(low, half), flip(high, half))
                self.place("Line", line_x(line), 0, bottom=y0 / 1000, top=y1 / 1000)
                self.poly_segments.append((half, line, net, y0, y1))

        # npc: one square per pad, merged into a band where squares come closer than npc.2
        npc_half = nm(rules.LICON) // 2 + nm(rules.v("npc_enclose_pcon"))
        squares = {key: (line_x(key[1]) - npc_half, flip(y, key[0]) - npc_half,
                         line_x(key[1]) + npc_half, flip(y, key[0]) + npc_half)
                   for key, (_, y) in self.pads.items()}
        groups = []
        for key in sorted(squares):
            joined = [group for group in groups
                      if any(other[0] == key[0] and not apart(squares[key], squares[other],
                                                              nm(rules.v("npc_space")))
                             for other in group)]
            merged = {key}.union(*joined) if joined else {key}
            groups = [group for group in groups if group not in joined] + [merged]
        self.npc_bands = []
        for group in groups:
            boxes = [squares[key] for key in group]
            band = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                    max(b[2] for b in boxes), max(b[3] for b in boxes))
            self.npc_bands.append((band, len(group) > 1))
        banded = {key for group in groups if len(group) > 1 for key in group}
        for key, (net, y) in self.pads.items():
            self.place("Pad", line_x(key[1]), flip(y, key[0]), npc=key not in banded)

    def end_pieces(self, pieces):
        """Strict lines: each gate piece ends in its own pad, or runs through VPWR to the pfet
        gate of its net in the other half, and the other row's dummy or empty position is kept
        clear of it"""
        pad_half_h = nm(rules.PAD_H) // 2
        endcap = nm(rules.v("poly_endcap"))
        space = nm(rules.v("poly_space"))
        diff_space = nm(rules.v("poly_diff_space"))
        for half in padding.HALVES:
            for line in range(self.sites):
                (n_kind, n_region), (p_kind, p_region) = (self.status(half, row, line)
                                                          for row in ("n", "p"))
                pad = self.pads.get((half, line))
                level = self.end_levels.get((half, line))
                n_piece = p_piece = None
                if n_kind == "gate":
                    net = self.gates[(half, "n", line)][0]
                    if level not in ("N1", "N2"):
                        raise PlacementError(f"the nfet gate of {net} on line {line} in the {half} "
                                             f"half has no pad in its gap")
                    low = self.diff_span(n_region)[0] - endcap
                    high = max(self.diff_span(n_region)[1] + endcap, pad[1] + pad_half_h)
                    n_piece = [low, high, net]
                    pieces[(half, line)].append(n_piece)
                if p_kind == "gate":
                    net = self.gates[(half, "p", line)][0]
                    bottom, top = self.diff_span(p_region)
                    low = bottom - endcap
                    if level == "P":
                        low = min(low, pad[1] - pad_half_h)
                    p_piece = [low, top + endcap, net]
                    pieces[(half, line)].append(p_piece)
                if n_piece and p_piece and p_piece[0] - n_piece[1] < space:
                    raise PlacementError(f"the {n_piece[2]} and {p_piece[2]} pieces on line {line} "
                                         f"in the {half} half are closer than poly.2")
                if n_piece and not p_piece:
                    self.beside(half, line, n_piece[2], "p", p_kind, p_region, n_piece[1] + space,
                                n_piece[1] + diff_space, pieces)
                if p_piece and not n_piece:
                    self.beside(half, line, p_piece[2], "n", n_kind, n_region, p_piece[0] - space,
                                p_piece[0] - diff_space, pieces)
                if not n_piece and not p_piece and "dummy" in (n_kind, p_kind):
                    self.dummy_piece(half, line, n_kind, n_region, p_kind, p_region, pieces)
                self.check_pad_poly(half, line, pad, pieces)

    def dummy_piece(self, half, line, n_kind, n_region, p_kind, p_region, pieces):
        """A dummy over the half, stopped poly.4 short of an empty position's diffusion"""
        poly_edge = nm(rules.v("poly_from_rail"))
        diff_space = nm(rules.v("poly_diff_space"))
        low, high = poly_edge, HALF - poly_edge
        if n_kind == "empty":
            low = self.diff_span(n_region)[1] + diff_space
        if p_kind == "empty":
            high = self.diff_span(p_region)[0] - diff_space
        pieces[(half, line)].append([low, high, None])

    def check_pad_poly(self, half, line, pad, pieces):
        pad_half_h = nm(rules.PAD_H) // 2
        if pad and not any(net == pad[0] and low <= pad[1] - pad_half_h
                           and pad[1] + pad_half_h <= high
                           for low, high, net in pieces[(half, line)]):
            raise PlacementError(f"pad of {pad[0]} on line {line} in the {half} gap lies "
                                 f"on no poly of {pad[0]}")

    def beside(self, half, line, net, row, kind, region, dummy_edge, diff_edge, pieces):
        """The other row of a cut line: a dummy shortened to poly.2 from the gate piece, or an
        empty position whose diffusion the gate piece keeps poly.4 from"""
        poly_edge = nm(rules.v("poly_from_rail"))
        if kind == "dummy":
            if row == "p":
                low, high = dummy_edge, HALF - poly_edge
            else:
                low, high = poly_edge, dummy_edge
            if region is not None:
                bottom, top = self.diff_span(region)
                if low > bottom or high < top:
                    raise PlacementError(
                        f"the dummy on line {line} beside region {region.name} in the {half} half "
                        f"no longer spans its diffusion, because the {net} piece on that line takes "
                        f"poly.2 of it")
            pieces[(half, line)].append([low, high, None])
        elif kind == "empty":
            bottom, top = self.diff_span(region)
            if (row == "p" and diff_edge > bottom) or (row == "n" and diff_edge < top):
                raise PlacementError(
                    f"the {net} piece on line {line} in the {half} half comes closer than poly.4 "
                    f"to the diffusion of region {region.name}")

    def mcons(self, plan):
        """Mcons of rails and straps, and the met1 straps."""
        self.mcon = []
        licon_half = nm(rules.MCON) // 2
        strap_half = nm(rules.STRAP_H) // 2
        strap_end = nm(rules.STRAP_END)
        vgnd_mcon = nm(rules.MCON_FLOOR) + licon_half
        for (half, row, column), (net, region) in self.columns.items():
            if net == "VGND":
                if row != "n":
                    raise PlacementError(f"VGND on a pfet column {column} of region {region.name}")
                self.mcon.append((col_x(column), flip(vgnd_mcon, half), net))
            elif net == "VPWR":
                if row != "p":
                    raise PlacementError(f"VPWR on an nfet column {column} of region {region.name}")
                self.mcon.append((col_x(column), HALF, net))

        m1_space = nm(rules.v("m1_space"))
        self.straps = []
        for strap in plan.straps:
            y = strap.y
            for x in strap.xs:
                self.mcon.append((x, y, strap.net))
            box = (strap.xs[0] - strap_end, y - strap_half, strap.xs[-1] + strap_end, y + strap_half)
            for other_box, other_net in self.straps:
                if other_net != strap.net and not apart(box, other_box, m1_space):
                    raise PlacementError(
                        f"straps of {strap.net} and {other_net} come closer than m1.2 at "
                        f"y = {y / 1000:.3f}")
            self.straps.append((box, strap.net))

        space = nm(rules.v("mcon_space")) + nm(rules.MCON)
        unique = sorted(set(self.mcon))
        for index, (x, y, net) in enumerate(unique):
            for x2, y2, net2 in unique[index + 1:]:
                if (x, y) == (x2, y2):
                    raise PlacementError(f"nets {net} and {net2} share an mcon at x = {x / 1000}")
                if abs(x - x2) < space and abs(y - y2) < space:
                    raise PlacementError(
                        f"mcons of {net} and {net2} are closer than ct.2 at x = {x / 1000}, "
                        f"{x2 / 1000}")
        self.mcon = unique

    def metal(self):
        """met1 of rails, skirts and straps, as (box, net)"""
        rails = [(box, net) for box, net, _ in rules.rail_metal(self.sites * P)]
        return rails + self.straps

    def check_access(self, plan):
        """Every pin keeps its access points once the li1 is final"""
        metal = self.metal()
        for port, pin in sorted(plan.pins.items()):
            points = set()
            for lx, net, low, high in self.li_spans:
                if lx == pin.x and net == port and ((low + high) // 2 < HALF) == (pin.half == "lower"):
                    points.update(access_points(pin.x, port, low, high, metal))
            if len(points) < rules.PIN_ACCESS:
                raise PlacementError(
                    f"pin {port} keeps {len(points)} access point(s), {rules.PIN_ACCESS} "
                    f"needed; move the met1 of other nets off its li1 at {pin.kind}{pin.number}")

    def li1(self, plan):
        """Contacts on columns, li1 on columns and lines, with the li.3 windows."""
        li_over = nm(rules.LI_OVER)
        li_space = nm(rules.v("li_space"))
        licon = nm(rules.LICON)
        mcon_half = nm(rules.MCON) // 2
        pad_li = licon // 2 + li_over

        # fixed li1: pads and mcons, by x and net
        fixed = defaultdict(list)
        for (half, line), (net, y) in self.pads.items():
            fixed[(line_x(line), net)].append((flip(y, half) - pad_li, flip(y, half) + pad_li))
        for x, y, net in self.mcon:
            fixed[(x, net)].append((y - mcon_half, y + mcon_half))

        # nets that need a contact on each column
        uses = defaultdict(int)
        for (_, _, _), (net, _) in self.columns.items():
            uses[net] += 1
        for net, _ in self.pads.values():
            uses[net] += 1
        for strap in plan.straps:
            uses[strap.net] += 1
        for port in plan.pins:
            uses[port] += 1

        def blocked(x, net, low, high):
            """True if li1 of net at x over [low, high] comes too close to other li1."""
            for (fx, fnet), spans in fixed.items():
                if fnet == net and fx == x:
                    continue
                if abs(fx - x) >= P:
                    continue
                for a, b in spans:
                    if low < b + li_space and a < high + li_space:
                        return True
            return False

        # pins take their tracks ahead of the diffusion contacts
        for port, pin in sorted(plan.pins.items()):
            if not fixed.get((pin.x, port)):
                continue
            spans = [(a, b) for a, b in fixed[(pin.x, port)]
                     if ((a + b) // 2 < HALF) == (pin.half == "lower")]
            if not spans:
                continue
            low = min([a for a, _ in spans] + [y - mcon_half for y in pin.tracks])
            high = max([b for _, b in spans] + [y + mcon_half for y in pin.tracks])
            if blocked(pin.x, port, low, high):
                raise PlacementError(f"pin {port} at {pin.kind}{pin.number} cannot reach its tracks "
                                     f"in li1 without coming closer than li.3 to li1 of another net")
            fixed[(pin.x, port)].append((low, high))

        floor = nm(rules.LI_FLOOR)
        self.contacts = []
        step = licon + nm(rules.v("licon_space"))
        enclose = nm(rules.v("diff_enclose_licon_dir"))
        for (half, row, column), (net, region) in sorted(self.columns.items()):
            if net not in source.RAILS and uses[net] < 2:
                continue
            bottom, top = self.diff_span(region)
            low = bottom + enclose
            high = top - enclose
            if row == "n":
                low = max(low, floor + li_over)
            x = col_x(column)
            contact = Contact(net=net, half=half, row=row, column=column, bottom=low, top=high)
            y = low
            while y + licon <= high:
                y0, y1 = span(flip(y, half), flip(y + licon, half))
                if not blocked(x, net, y0 - li_over, y1 + li_over):
                    contact.licons.append((y0, y1))
                    y += step
                else:
                    y += 10
            if not contact.licons:
                raise PlacementError(
                    f"net {net} has no room for a contact on column {column} of region "
                    f"{region.name}: li1 there would come closer than li.3 to li1 on the next line")
            for y0, y1 in contact.licons:
                fixed[(x, net)].append((y0 - li_over, y1 + li_over))
            self.contacts.append(contact)

        # li1: one strip per line and net, and per named column and net; on a region's column,
        # one strip per group of contacts and mcons, so that a column never crosses a gap
        # unless the placement names it
        named = {(pin.x, port) for port, pin in plan.pins.items() if pin.kind == "c"}
        named.update((x, strap.net) for strap in plan.straps for x in strap.crossings)
        pad_only = {(line_x(line), net) for (half, line), (net, _) in self.pads.items()
                    if len(fixed[(line_x(line), net)]) == 1}
        self.li_spans = []
        for (x, net), spans in fixed.items():
            if (x, net) in named:
                self.li_spans.append((x, net, min(a for a, _ in spans), max(b for _, b in spans)))
                continue
            # a line's li1 stays in its gap, a region column's in its row
            gaps = (HALF,) if x % P else (nm(rules.PAD_Y), H - nm(rules.PAD_Y))
            merged = strips(spans, gaps, li_space)
            self.li_spans.extend((x, net, a, b) for a, b in merged)
        for index, (x, net, low, high) in enumerate(self.li_spans):
            for x2, net2, low2, high2 in self.li_spans[index + 1:]:
                if abs(x - x2) >= P or (net == net2 and x == x2):
                    continue
                if low < high2 + li_space and low2 < high + li_space:
                    # blame the net that brought wiring, not a bare pad
                    if (x, net) in pad_only:
                        x, net, x2, net2 = x2, net2, x, net
                    raise PlacementError(
                        f"li1 of {net} at x = {x / 1000} and of {net2} at x = {x2 / 1000} are "
                        f"closer than li.3; net {net} cannot be wired this way")
            floor_upper = H - floor
            if low < floor or high > floor_upper:
                raise PlacementError(f"li1 of {net} at x = {x / 1000} reaches the hd rail li1")

    def connect(self, plan):
        """Every net in one piece, and every gate reached from a pad."""
        parent = {}

        def find(item):
            parent.setdefault(item, item)
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        def join(a, b):
            parent[find(a)] = find(b)

        def li_at(x, net, y):
            return [("li", index) for index, (lx, lnet, low, high) in enumerate(self.li_spans)
                    if lx == x and lnet == net and low <= y <= high]

        terminals = defaultdict(list)
        for contact in self.contacts:
            node = ("contact", contact.half, contact.row, contact.column)
            terminals[contact.net].append(node)
            for li in li_at(col_x(contact.column), contact.net, contact.licons[0][0]):
                join(node, li)
        for index, (x, y, net) in enumerate(self.mcon):
            for li in li_at(x, net, y):
                join(("mcon", index), li)
            if net in source.RAILS:
                join(("mcon", index), ("rail", net, "top" if y > H - HALF // 2 else
                                       "bottom" if y < HALF // 2 else "middle"))
        for strap_index, (box, net) in enumerate(self.straps):
            for index, (x, y, mnet) in enumerate(self.mcon):
                if mnet == net and box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                    join(("mcon", index), ("strap", strap_index))
        for (half, line), (net, y) in self.pads.items():
            y = flip(y, half)
            for li in li_at(line_x(line), net, y):
                join(("pad", half, line), li)
            for seg_index, (shalf, sline, snet, y0, y1) in enumerate(self.poly_segments):
                if sline == line and snet == net and y0 <= y <= y1:
                    join(("pad", half, line), ("poly", seg_index))
        for seg_index, (half, line, net, y0, y1) in enumerate(self.poly_segments):
            if net is None:
                continue
            for other_index, (half2, line2, net2, a, b) in enumerate(self.poly_segments):
                if other_index != seg_index and line2 == line and net2 == net \
                        and a <= y1 and y0 <= b:
                    join(("poly", seg_index), ("poly", other_index))
        for key, (net, region) in self.gates.items():
            half, row, line = key
            node = ("gate",) + key
            terminals[net].append(node)
            bottom, top = self.diff_span(region)
            y = flip((bottom + top) // 2, half)
            for seg_index, (shalf, sline, snet, y0, y1) in enumerate(self.poly_segments):
                if sline == line and snet == net and y0 <= y <= y1:
                    join(node, ("poly", seg_index))
            if not any(find(node) == find(("pad",) + pad_key) for pad_key in self.pads
                       if self.pads[pad_key][0] == net):
                raise PlacementError(f"gate of {net} on line {line} in the {half} half reaches no pad")
        for port, pin in plan.pins.items():
            hits = [index for index, (lx, net, _, _) in enumerate(self.li_spans)
                    if lx == pin.x and net == port]
            if not hits:
                raise PlacementError(f"pin {port} has no li1 at {pin.kind}{pin.number}")
            terminals[port].append(("li", hits[0]))

        for net, nodes in sorted(terminals.items()):
            if net in source.RAILS:
                rails = {find(("rail", net, side)) for side in ("bottom", "top", "middle")}
                for node in nodes:
                    if find(node) not in rails:
                        raise PlacementError(f"net {net} at {node} reaches no rail")
                continue
            roots = {find(node) for node in nodes}
            if len(roots) > 1:
                raise PlacementError(f"net {net} is in {len(roots)} pieces; add a strap")

    def check_npc(self):
        """A merged npc band keeps licon.4 from every diffusion licon"""
        space = nm(rules.v("npc_diff_licon_space"))
        half_licon = nm(rules.LICON) // 2
        for band, merged in self.npc_bands:
            if not merged:
                continue
            for contact in self.contacts:
                x = col_x(contact.column)
                for y0, y1 in contact.licons:
                    licon = (x - half_licon, y0, x + half_licon, y1)
                    if not apart(band, licon, space):
                        raise PlacementError(
                            f"the npc band of the pads at x = {band[0] / 1000} to {band[2] / 1000} "
                            f"comes closer than licon.4 to a licon of {contact.net} on column "
                            f"{contact.column}")

    def place(self, pcell, x, y, **parameters):
        self.elements.append((pcell, parameters, x, y))

    def psdm(self):
        """psdm edge of each half, clear of that half's pad licons (licon.9)"""
        tops = defaultdict(list)
        for (half, _), (_, y) in self.pads.items():
            tops[half].append(y / 1000 + rules.LICON / 2)
        return {half: rules.psdm_edge(tops[half]) for half in padding.HALVES}

    def draw(self, plan):
        psdm = self.psdm()
        self.elements.insert(0, ("Frame", dict(sites=self.sites, psdm_lower=psdm["lower"],
                                               psdm_upper=psdm["upper"]), 0, 0))
        for region in self.folded.regions:
            bottom, top = self.diff_span(region)
            y0, _ = span(flip(bottom, region.half), flip(top, region.half))
            self.place("Row", col_x(region.column), y0, gates=len(region.gates),
                       width=region.width)
        for contact in self.contacts:
            self.place("Contacts", col_x(contact.column), 0,
                       bottoms=[f"{y0 / 1000:.3f}" for y0, _ in contact.licons])
        pins = {(pin.x, port, pin.half) for port, pin in plan.pins.items()}
        labelled = set()
        for x, net, low, high in self.li_spans:
            half = "lower" if (low + high) // 2 < HALF else "upper"
            port = net if (x, net, half) in pins and (x, net) not in labelled else ""
            if port:
                labelled.add((x, net))
            self.place("Strip", x, 0, bottom=low / 1000, top=high / 1000, pin=port)
        for x, y, net in self.mcon:
            self.place("Mcon", x, y)
        strap_end = nm(rules.STRAP_END)
        for box, net in self.straps:
            left = box[0] + strap_end
            self.place("Strap", left, (box[1] + box[3]) // 2,
                       length=(box[2] - strap_end - left) / 1000)
        for band, merged in self.npc_bands:
            if merged:
                self.place("Band", band[0], band[1], width=(band[2] - band[0]) / 1000,
                           height=(band[3] - band[1]) / 1000)
        return self.sites * P

    def attempt(self, plan, early=False):
        """Run the checks of one plan in order, or with early only those of its pad levels"""
        self.elements = []
        steps = [lambda: self.check_widths(plan.levels), lambda: self.poly(plan.levels)]
        if not early:
            steps += [lambda: self.mcons(plan), lambda: self.li1(plan),
                      lambda: self.check_access(plan), lambda: self.connect(plan), self.check_npc]
        for step in steps:
            step()

    def end_floors(self):
        """Least pad licon bottom on each line beside an nfet column with a contact (li.3 to the
        contact's lowest licon) or with a drain strap that the placement lists (li.3 to the
        strap's mcon at the lowest strap height)"""
        uses = defaultdict(int)
        for net, _ in self.columns.values():
            uses[net] += 1
        for net, _ in self.gates.values():
            uses[net] += 1
        for strap in self.placement.straps:
            uses[strap.net] += 1
        for port in self.placement.pins:
            uses[port] += 1
        strapped = {(strap.half, strap.net, name) for strap in self.placement.straps
                    for name in strap.at}
        floors = {}
        for (half, row, column), (net, region) in self.columns.items():
            if row != "n" or (net not in source.RAILS and uses[net] < 2):
                continue
            floor = rules.FLOOR_CONTACT
            if (half, net, region.name) in strapped:
                floor = rules.FLOOR_STRAP
            for line in (column - 1, column):
                floors[(half, line)] = max(floors.get((half, line), 0), floor)
        return floors

    def find_end_pads(self):
        """Levels and gaps of the strict variant's end pads at the drawn widths"""
        n_top, p_bottom = {}, {}
        for region in self.folded.regions:
            bottom, top = self.diff_span(region)
            if region.row == "n":
                n_top[region.half] = max(n_top.get(region.half, 0), top)
            else:
                p_bottom[region.half] = min(p_bottom.get(region.half, H), bottom)

        def status(half, row, line):
            kind, _ = self.status(half, row, line)
            return kind or ""

        gates = {key: net for key, (net, _) in self.gates.items()}
        return padding.end_pads(gates, self.sites, status, self.end_floors(), n_top, p_bottom)

    def find_pads(self):
        if self.variant == "strict":
            self.end = self.find_end_pads()
            self.end_levels = dict(self.end.levels)
            self.pad_sites = {key: self.gates[(key[0], "n", key[1])][0] for key in self.end.levels}
            for key, net in self.end.p_pads.items():
                if key in self.pad_sites:
                    raise padding.PadError(
                        f"line {key[1]} in the {key[0]} gap takes the nfet pad of "
                        f"{self.pad_sites[key]} and the pfet pad of {net}; the generator draws one "
                        f"pad per line in a gap")
                self.pad_sites[key] = net
                self.end_levels[key] = "P"
            return
        segments = padding.segments({key: net for key, (net, _) in self.gates.items()}, self.sites)
        self.pad_sites = padding.sites_of(segments, {pad.net: pad.half
                                                     for pad in self.placement.pads})

    def order_plans(self):
        return fold.chain_orders(self.placement, {name: size.fingers
                                                  for name, size in self.sizes.items()})

    def wire(self, search=True):
        self.expand()
        self.check_rows()
        self.find_pads()
        self.plan = assign.assign(self, self.attempt, self.budget, search)

    def build(self, search=True):
        """The first chain order that wires. An order left undecided ends the case, because a
        later order proves nothing about it. Without search, a refusal leaves the binding groups
        to PlacementError.explained()."""
        refusals = []
        for orders in self.order_plans():
            self.orders = orders
            try:
                self.wire(search)
                break
            except assign.Undecided as error:
                raise Undecided(str(error), nodes=self.budget.used) from None
            except (padding.PadError, wiring.WiringError, fold.FoldError,
                    assign.WiringError) as error:
                refusals.append((orders, error))
        else:
            refusal = PlacementError("", nodes=self.budget.used, refusals=refusals)
            if search:
                explain(refusal, self.budget)
            else:
                refusal.args = (refusal_text(refusals, searched=False),)
            raise refusal
        width = self.draw(self.plan)
        return Geometry(name=source.full_name(self.variant, self.cell), variant=self.variant,
                        width=width, elements=self.elements, devices=self.devices,
                        orders=dict(self.orders), nodes=self.budget.used,
                        placement=self.placement.name)


def refusal_text(refusals, searched=True):
    """One line for the refusals of every chain order, the mirrored one first"""
    texts = []
    for orders, error in refusals:
        if searched and isinstance(error, assign.NoWiring):
            error.explained()
        texts.append(str(error))
    message = texts[0]
    for (orders, _), text in zip(refusals[1:], texts[1:]):
        message += f"; with {' and '.join(sorted(orders))} repeated: {text}"
    return message


def explain(refusal, budget):
    """Search the binding groups of a refusal; where the budget runs out first, the case is
    undecided"""
    try:
        refusal.explained()
    except assign.Undecided as error:
        raise Undecided(str(error), nodes=budget.used) from None
    refusal.nodes = budget.used


def build(cell, variant, placements=None, sizes=None, nodes=assign.NODES):
    """The first placement that wires at these sizes, drawn. Only a proven refusal moves on to
    the next placement, and the binding groups are searched once the last one is refused, so the
    refusal gives every placement's reason."""
    folder = source.CELLS / cell
    if placements is None:
        placements = source.for_variant(source.read_placements(folder / "placement.toml"), variant)
    elif isinstance(placements, source.Placement):
        placements = [placements]
    else:
        placements = source.for_variant(placements, variant)
    if sizes is None:
        sizes = source.read_sizes(folder / "sizes.toml", variant, placements)
    budget = budget_of(nodes)
    refused = []
    for placement in placements:
        try:
            builder = Builder(cell, variant, placement, sizes, budget=budget)
            return builder.build(search=len(placements) == 1)
        except Undecided:
            raise
        except PlacementError as error:
            refused.append((placement, error))
    if len(refused) == 1:
        raise refused[0][1]
    for _, error in refused:
        explain(error, budget)
    reasons = "; ".join(f"placement '{placement.name}': {error}" for placement, error in refused)
    raise PlacementError(f"no placement wires at these sizes. {reasons}", nodes=budget.used)


def write_gds(geometry, path):
    """Instantiate the fabric PCells, then flatten and merge each layer."""
    import klayout.db as db
    from odrel.fabric import pcells

    pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(geometry.name)
    variants = {}
    for pcell, parameters, x, y in geometry.elements:
        key = (pcell, tuple(sorted((k, str(v)) for k, v in parameters.items())))
        if key not in variants:
            variants[key] = layout.create_cell(pcell, pcells.LIBRARY, parameters)
            # KLayout only prints an exception raised inside a PCell, so an empty variant is the sign
            if variants[key] is None or variants[key].bbox().empty():
                raise PlacementError(f"PCell {pcell} drew nothing for {parameters}")
        top.insert(db.CellInstArray(variants[key].cell_index(), db.Trans(db.Point(x, y))))
    top.flatten(-1, True)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        region = db.Region(shapes)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        if region.is_empty():
            continue
        shapes.clear()
        shapes.insert(region.merged())
        for text in texts:
            shapes.insert(text)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
