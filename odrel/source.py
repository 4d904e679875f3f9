"""Reading a cell's source folder: placement.toml, sizes.toml and the schematic template."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
RAILS = {"VGND": "n", "VPWR": "p"}


class SourceError(ValueError):
    pass


@dataclass
class Region:
    name: str
    half: str
    row: str
    column: int
    chain: list

    @property
    def gates(self):
        return self.chain[1::2]

    @property
    def nodes(self):
        return self.chain[0::2]


@dataclass
class Pad:
    """The gap that takes the pad of a net's line when the line runs through both halves"""
    net: str
    half: str


@dataclass
class Strap:
    """met1 joining places of a half: a region (the net's columns in it, every finger), 'pad'
    (the net's pad lines in that half), or a column cN or line lN given at one finger and shifted
    by the regions that fold to its left. The wiring assignment picks its height."""
    net: str
    half: str
    at: list


@dataclass
class Placement:
    path: Path
    regions: list
    pads: list
    straps: list
    pins: dict
    function: str = ""
    ports: list = field(default_factory=list)


@dataclass
class Size:
    width: float
    fingers: int


def _line_of(text, needle, start=0):
    """1-based line of the first occurrence of needle at or after line start."""
    lines = text.splitlines()
    for number, line in enumerate(lines[start:], start=start + 1):
        if needle in line:
            return number
    return 0


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: file not found")
    text = path.read_text()
    try:
        return tomllib.loads(text), text
    except tomllib.TOMLDecodeError as error:
        match = re.search(r"line (\d+)", str(error))
        where = f"line {match.group(1)}" if match else "unknown line"
        raise SourceError(f"{path}:{where.split()[-1]}: cannot parse TOML ({error})") from None


def _require(table, key, kind, path, text, anchor):
    if key not in table:
        line = _line_of(text, anchor)
        raise SourceError(f"{path}:{line}: '{key}' missing in {anchor}")
    value = table[key]
    if not isinstance(value, kind):
        line = _line_of(text, f"{key}")
        raise SourceError(f"{path}:{line}: '{key}' must be {kind.__name__}, not {type(value).__name__}")
    return value


def _slot(text, index, header):
    """Line of the index-th [[header]] table."""
    count = -1
    for number, line in enumerate(text.splitlines(), start=1):
        if line.strip() == f"[[{header}]]":
            count += 1
            if count == index:
                return number
    return 0


def read_placement(path):
    data, text = _load(path)
    path = Path(path)
    if "sites" in data:
        raise SourceError(f"{path}:{_line_of(text, 'sites')}: sites is not given; the cell width "
                          f"follows from the widest row")

    regions = []
    for index, entry in enumerate(data.get("region", [])):
        line = _slot(text, index, "region")
        where = f"{path}:{line}"
        try:
            region = Region(
                name=entry["name"], half=entry["half"], row=entry["row"],
                column=entry["column"], chain=list(entry["chain"]))
        except KeyError as missing:
            raise SourceError(f"{where}: region has no {missing}") from None
        if region.half not in ("lower", "upper"):
            raise SourceError(f"{where}: half must be lower or upper, not '{region.half}'")
        if region.row not in ("n", "p"):
            raise SourceError(f"{where}: row must be n or p, not '{region.row}'")
        if not isinstance(region.column, int) or region.column < 1:
            raise SourceError(f"{where}: column must be a whole number of at least 1")
        if len(region.chain) < 3 or len(region.chain) % 2 == 0:
            raise SourceError(f"{where}: chain must alternate nodes and gates, node first and last")
        if any(not isinstance(net, str) or not net for net in region.chain):
            raise SourceError(f"{where}: chain holds a net that is not a name")
        regions.append(region)
    if not regions:
        raise SourceError(f"{path}: no [[region]]")
    names = [region.name for region in regions]
    for name in names:
        if names.count(name) > 1:
            raise SourceError(f"{path}:{_line_of(text, name)}: region '{name}' is given twice")

    pads = []
    for index, entry in enumerate(data.get("pad", [])):
        where = f"{path}:{_slot(text, index, 'pad')}"
        try:
            pad = Pad(net=entry["net"], half=entry["half"])
        except KeyError as missing:
            raise SourceError(f"{where}: pad has no {missing}") from None
        if "line" in entry:
            raise SourceError(f"{where}: a pad names no line; the generator finds the lines of "
                              f"{pad.net} after folding")
        if pad.half not in ("lower", "upper"):
            raise SourceError(f"{where}: half must be lower or upper")
        if any(other.net == pad.net for other in pads):
            raise SourceError(f"{where}: net {pad.net} has a second [[pad]]")
        pads.append(pad)

    straps = []
    for index, entry in enumerate(data.get("strap", [])):
        where = f"{path}:{_slot(text, index, 'strap')}"
        try:
            strap = Strap(net=entry["net"], half=entry["half"], at=list(entry["at"]))
        except KeyError as missing:
            raise SourceError(f"{where}: strap has no {missing}") from None
        if "level" in entry:
            raise SourceError(f"{where}: a strap names no level; the wiring assignment picks "
                              f"its height")
        if strap.half not in ("lower", "upper"):
            raise SourceError(f"{where}: half must be lower or upper")
        if len(strap.at) < 2 and not (strap.at and strap.at[0] in names + ["pad"]):
            raise SourceError(f"{where}: a strap joins at least two places, or a region or 'pad'")
        for place in strap.at:
            if not (re.fullmatch(r"[cl]\d+", str(place)) or place == "pad" or place in names):
                raise SourceError(f"{where}: place '{place}' is not a region, 'pad', cN (column) "
                                  f"or lN (line)")
        straps.append(strap)

    pins = data.get("pins", {})
    for port, place in pins.items():
        if not (re.fullmatch(r"[cl]\d+", str(place)) or place == "pad"):
            raise SourceError(f"{path}:{_line_of(text, port)}: pin place '{place}' is not 'pad', "
                              f"cN or lN")
        if place == "pad" and not any(pad.net == port for pad in pads):
            raise SourceError(f"{path}:{_line_of(text, port)}: pin {port} sits on a pad, but "
                              f"{port} has no [[pad]]")
    return Placement(path=path, regions=regions, pads=pads, straps=straps, pins=pins,
                     function=data.get("function", ""), ports=list(data.get("ports", [])))


def read_sizes(path, variant, placement):
    data, text = _load(path)
    path = Path(path)
    if variant not in data:
        raise SourceError(f"{path}: no [{variant}] table")
    table = data[variant]
    start = _line_of(text, f"[{variant}]")
    sizes = {}
    for region in placement.regions:
        line = _line_of(text, region.name, start)
        where = f"{path}:{line or start}"
        if region.name not in table:
            raise SourceError(f"{where}: region '{region.name}' has no size in [{variant}]")
        entry = table[region.name]
        if not isinstance(entry, dict) or "width" not in entry or "fingers" not in entry:
            raise SourceError(f"{where}: size of '{region.name}' needs width and fingers")
        width, fingers = entry["width"], entry["fingers"]
        if not isinstance(width, (int, float)) or isinstance(width, bool) \
                or not isinstance(fingers, int) or isinstance(fingers, bool):
            raise SourceError(f"{where}: width must be a number and fingers a whole number")
        if not 1 <= fingers <= 4:
            raise SourceError(f"{where}: {region.name}: fingers must be 1 to 4")
        sizes[region.name] = Size(width=float(width), fingers=fingers)
    extra = set(table) - {region.name for region in placement.regions}
    if extra:
        name = sorted(extra)[0]
        raise SourceError(f"{path}:{_line_of(text, name, start)}: '{name}' is no region of the placement")

    # fold imports this module, so it is imported here
    from odrel import fold
    try:
        fold.check_sizes(placement, variant, sizes)
    except fold.SizeError as error:
        line = _line_of(text, error.region, start) if error.region else 0
        raise SourceError(f"{path}:{line or start}: {error}") from None
    return {name: Size(width=round(size.width, 3), fingers=size.fingers) for name, size in sizes.items()}


def cell_dir(cell):
    folder = CELLS / cell
    if not folder.is_dir():
        raise SourceError(f"{folder}: no such cell source")
    return folder


def full_name(variant, cell):
    return f"odrel_{variant}__{cell}"
