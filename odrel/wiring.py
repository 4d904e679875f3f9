"""Straps, pad joins and pin places of a folded cell."""

import itertools
from dataclasses import dataclass

from odrel import fold, pads as padding, source
from odrel.fabric import rules
from odrel.fabric.rules import nm

P = nm(rules.PITCH)
JOIN_LEVELS = ("pad", "gap-p", "gap-n")


class WiringError(ValueError):
    pass


def col_x(column):
    return column * P


def line_x(line):
    return line * P + P // 2


@dataclass
class Strap:
    net: str
    half: str
    level: str
    xs: list
    origin: str
    crossings: tuple = ()   # columns named by number, whose li1 may cross a gap

    def __post_init__(self):
        self.xs = sorted(set(self.xs))


@dataclass
class Pin:
    port: str
    half: str
    kind: str      # "c" or "l"
    number: int

    @property
    def x(self):
        return col_x(self.number) if self.kind == "c" else line_x(self.number)


@dataclass
class Plan:
    levels: dict   # (half, line) -> "low" or "high"
    straps: list
    pins: dict     # port -> Pin


def fixed(folded, half, place):
    kind, number = fold.fixed_place(place)
    return kind, folded.shift(half, kind, number)


def listed_straps(placement, folded, pad_sites):
    """The placement's straps at the positions of the folded cell."""
    result = []
    for strap in placement.straps:
        xs, crossings = [], []
        for place in strap.at:
            if place == "pad":
                lines = [line for (half, line), net in pad_sites.items()
                         if half == strap.half and net == strap.net]
                if not lines:
                    raise WiringError(f"strap of {strap.net} in the {strap.half} half names 'pad', "
                                      f"but {strap.net} has no pad in that gap")
                xs += [line_x(line) for line in lines]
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
        if len(set(xs)) < 2:
            raise WiringError(f"strap of {strap.net} in the {strap.half} half joins fewer than two "
                              f"places")
        result.append(Strap(net=strap.net, half=strap.half, level=strap.level, xs=xs,
                            origin="placement", crossings=tuple(crossings)))
    return result


def copy_straps(placement, folded):
    """A folded region's copies of a net that no listed strap joins, at the row's strap level
    (level n or p, named as the row)"""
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
            result.append(Strap(net=net, half=region.half, level=region.row,
                                xs=[col_x(column) for column in columns], origin="copies"))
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


def plans(placement, folded, pad_sites):
    """Every wiring plan: pad levels, the level of each pad join, and the place of each pin"""
    listed = listed_straps(placement, folded, pad_sites)
    copies = copy_straps(placement, folded)
    needs = join_needs(placement, pad_sites)
    pins = pin_choices(placement, folded, pad_sites)
    ports = list(pins)
    for levels in padding.level_plans(pad_sites):
        for join_levels in itertools.product(JOIN_LEVELS, repeat=len(needs)):
            joins = [Strap(net=net, half=half, level=level, xs=[line_x(line) for line in lines],
                           origin="join")
                     for (half, net, lines), level in zip(needs, join_levels)]
            for chosen in itertools.product(*(pins[port] for port in ports)):
                yield Plan(levels=levels, straps=listed + copies + joins,
                           pins=dict(zip(ports, chosen)))
