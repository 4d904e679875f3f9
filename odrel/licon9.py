"""licon.9: poly licon to drawn psdm, measured on a cell's GDS."""

from dataclasses import dataclass
from fractions import Fraction
from math import isqrt
from pathlib import Path

import klayout.db as db

from odrel.fabric import layers, rules

RULE = rules.TABLE["pcon_psdm_space"]


class Licon9Error(ValueError):
    pass


@dataclass(frozen=True)
class Licon:
    x: float
    y: float
    distance: float


@dataclass(frozen=True)
class Result:
    path: Path
    cell: str
    nearest: Licon
    violations: tuple

    @property
    def passed(self):
        return not self.violations


def _point_to_edge(point, edge):
    ax, ay = edge.p1.x, edge.p1.y
    dx, dy = edge.p2.x - ax, edge.p2.y - ay
    px, py = point.x - ax, point.y - ay
    length = dx * dx + dy * dy
    along = px * dx + py * dy
    if length == 0 or along <= 0:
        return Fraction(px * px + py * py)
    if along >= length:
        qx, qy = point.x - edge.p2.x, point.y - edge.p2.y
        return Fraction(qx * qx + qy * qy)
    cross = px * dy - py * dx
    return Fraction(cross * cross, length)


def _edge_to_edge(first, second):
    # edges of shapes that do not interact never cross, so the four end points give the distance
    return min(_point_to_edge(first.p1, second), _point_to_edge(first.p2, second),
               _point_to_edge(second.p1, first), _point_to_edge(second.p2, first))


def _square_distance(licon, psdm):
    """Exact squared distance, in dbu squared, from one licon polygon to the merged psdm."""
    if not psdm.interacting(db.Region(licon)).is_empty():
        return Fraction(0)
    return min(_edge_to_edge(first, second)
               for polygon in psdm.each()
               for second in polygon.each_edge()
               for first in licon.each_edge())


def _read(path):
    if not path.is_file():
        raise Licon9Error(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Licon9Error(f"{path}: KLayout cannot read it ({error})") from None
    return layout


def _region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    return db.Region(top.begin_shapes_rec(index))


def check(path):
    path = Path(path)
    layout = _read(path)

    # one top cell with shapes
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise Licon9Error(f"{path}: expected one top cell, found {len(tops)} ({names})")
    top = tops[0]
    if all(top.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        raise Licon9Error(f"{path}: cell {top.name} has no shapes")

    # rule in database units
    limit = RULE.value / layout.dbu
    if abs(limit - round(limit)) > 1e-6:
        raise Licon9Error(f"{path}: {RULE.value} um is not a whole number of {layout.dbu} um database units")
    limit_square = round(limit) ** 2

    # drawn psdm
    psdm = _region(layout, top, layers.PSDM)
    if psdm is None:
        raise Licon9Error(f"{path}: cell {top.name} has no psdm layer {layers.PSDM[0]}/{layers.PSDM[1]}")
    if psdm.is_empty():
        raise Licon9Error(f"{path}: psdm layer {layers.PSDM[0]}/{layers.PSDM[1]} of cell {top.name} is empty")
    psdm.merge()

    # poly licons, each shape on its own
    licon = _region(layout, top, layers.LICON)
    poly = _region(layout, top, layers.POLY)
    diff = _region(layout, top, layers.DIFF) or db.Region()
    pads = db.Region()
    if licon is not None and poly is not None:
        licon.merged_semantics = False
        on_poly = licon.interacting(poly)
        on_poly.merged_semantics = False
        pads = on_poly.not_interacting(diff)
    if pads.is_empty():
        raise Licon9Error(f"{path}: cell {top.name} has no poly licon (licon {layers.LICON[0]}/{layers.LICON[1]} "
                          f"on poly {layers.POLY[0]}/{layers.POLY[1]}, off diff {layers.DIFF[0]}/{layers.DIFF[1]})")

    # measure
    measured = []
    for polygon in pads.each():
        square = _square_distance(polygon, psdm)
        centre = polygon.bbox().to_dtype(layout.dbu).center()
        measured.append((square, round(centre.y, 4), round(centre.x, 4)))
    measured.sort()

    # Round each distance down to a database unit for printing, so that a violation never reads as the rule value.
    def place(square, y, x):
        return Licon(x=x, y=y, distance=round(isqrt(int(square)) * layout.dbu, 4))

    violations = tuple(place(*each) for each in measured if each[0] < limit_square)
    return Result(path=path, cell=top.name, nearest=place(*measured[0]), violations=violations)


def _at(licon):
    return f"({licon.x:.3f}, {licon.y:.3f})"


def report(result):
    nearest = result.nearest
    line = (f"{result.cell}: nearest poly licon {nearest.distance:.3f} um from psdm at {_at(nearest)}, "
            f"{'passes' if result.passed else 'fails'} {RULE.source} ({RULE.value:.3f} um)")
    if result.passed:
        return line
    places = ", ".join(f"{licon.distance:.3f} um at {_at(licon)}" for licon in result.violations)
    return f"{line}: {places}"
