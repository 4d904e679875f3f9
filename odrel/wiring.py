"""Straps, pad joins and pin places of a folded cell."""

from dataclasses import dataclass, field

from odrel import fold, pads as padding, source
from odrel.fabric import rules
from odrel.fabric.rules import nm

P = nm(rules.PITCH)
H = nm(rules.HEIGHT)


class WiringError(ValueError):
    pass


def flip(y, half):
    """y of the lower half in the given half"""
    return y if half == "lower" else H - y


def apart(a, b, space):
    return max(b[0] - a[2], a[0] - b[2]) >= space or max(b[1] - a[3], a[1] - b[3]) >= space


def col_x(column):
    return column * P


def line_x(line):
    return line * P + P // 2


@dataclass
class Strap:
    net: str
    half: str
    xs: list
    origin: str
    crossings: tuple = ()   # columns named by number, whose li1 may cross a gap
    y: int = None           # met1 centre in nm from the cell's lower edge, set by the assignment
    ends: dict = field(default_factory=dict)   # x -> (half, row) of a region, (half, None) of pads

    def __post_init__(self):
        self.xs = sorted(set(self.xs))

    @property
    def name(self):
        return f"{self.origin} strap of {self.net} in the {self.half} half"


@dataclass
class Pin:
    port: str
    half: str
    kind: str      # "c" or "l"
    number: int
    tracks: tuple = ()   # access tracks in nm, set by the assignment

    @property
    def x(self):
        return col_x(self.number) if self.kind == "c" else line_x(self.number)


@dataclass
class Plan:
    levels: dict   # (half, line) -> "low" or "high"
    straps: list
    pins: dict     # port -> Pin
    cost: int = 0
    notes: list = field(default_factory=list)


def fixed(folded, half, place):
    kind, number = fold.fixed_place(place)
    return kind, folded.shift(half, kind, number)


def listed_straps(placement, folded, pad_sites):
    """The placement's straps at the positions of the folded cell."""
    result = []
    for strap in placement.straps:
        xs, crossings, ends = [], [], {}
        for place in strap.at:
            if place == "pad":
                lines = [line for (half, line), net in pad_sites.items()
                         if half == strap.half and net == strap.net]
                if not lines:
                    raise WiringError(f"strap of {strap.net} in the {strap.half} half names 'pad', "
                                      f"but {strap.net} has no pad in that gap")
                xs += [line_x(line) for line in lines]
                ends.update((line_x(line), (strap.half, None)) for line in lines)
            elif fold.fixed_place(place):
                kind, number = fixed(folded, strap.half, place)
                xs.append(col_x(number) if kind == "c" else line_x(number))
                if kind == "c":
                    crossings.append(col_x(number))
            else:
                region = folded.region(place)
                if region.half != strap.half:
                    raise WiringError(f"strap of {strap.net} in the {strap.half} half names region "
                                      f"{place} of the {region.half} half")
                columns = [region.column + index for index, net in enumerate(region.nodes)
                           if net == strap.net]
                if not columns:
                    raise WiringError(f"strap of {strap.net} names region {place}, which has no "
                                      f"column of {strap.net}")
                xs += [col_x(column) for column in columns]
                ends.update((col_x(column), (region.half, region.row)) for column in columns)
        if len(set(xs)) < 2:
            raise WiringError(f"strap of {strap.net} in the {strap.half} half joins fewer than two "
                              f"places")
        result.append(Strap(net=strap.net, half=strap.half, xs=xs, origin="placement",
                            crossings=tuple(crossings), ends=ends))
    return result


def copy_straps(placement, folded):
    """A folded region's copies of a net that no listed strap joins"""
    result = []
    for region in folded.regions:
        if region.fingers == 1:
            continue
        by_net = {}
        for index, net in enumerate(region.nodes):
            by_net.setdefault(net, []).append(region.column + index)
        for net, columns in by_net.items():
            if net in source.RAILS or len(columns) < 2:
                continue
            if any(strap.net == net and strap.half == region.half and region.name in strap.at
                   for strap in placement.straps):
                continue
            result.append(Strap(net=net, half=region.half, xs=[col_x(column) for column in columns],
                                origin="copy",
                                ends={col_x(column): (region.half, region.row) for column in columns}))
    return result


def join_needs(placement, pad_sites):
    """(half, net, lines) for each net with two or more pads in a gap and no listed strap there"""
    needs = []
    for half in padding.HALVES:
        by_net = {}
        for (gap, line), net in sorted(pad_sites.items()):
            if gap == half:
                by_net.setdefault(net, []).append(line)
        for net, lines in by_net.items():
            if len(lines) < 2:
                continue
            if any(strap.net == net and strap.half == half and "pad" in strap.at
                   for strap in placement.straps):
                continue
            needs.append((half, net, lines))
    return needs


def pin_choices(placement, folded, pad_sites):
    """Every place each pin may take: a fixed column or line, or any pad line of its net in the
    gap that its [[pad]] names, the first copy's line first"""
    choices = {}
    for port, place in sorted(placement.pins.items()):
        try:
            half = fold.pin_half(placement, port)
        except fold.FoldError as error:
            raise WiringError(str(error)) from None
        if place == "pad":
            lines = sorted(line for (gap, line), net in pad_sites.items()
                           if gap == half and net == port)
            if not lines:
                raise WiringError(f"pin {port} sits on a pad, but {port} has no pad in the "
                                  f"{half} gap")
            choices[port] = [Pin(port, half, "l", line) for line in lines]
        else:
            kind, number = fixed(folded, half, place)
            choices[port] = [Pin(port, half, kind, number)]
    return choices


def joins(needs):
    return [Strap(net=net, half=half, xs=[line_x(line) for line in lines], origin="join",
                  ends={line_x(line): (half, None) for line in lines})
            for half, net, lines in needs]
