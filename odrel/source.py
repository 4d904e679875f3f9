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
    name: str = "1"
    variants: tuple = ("strict", "relaxed")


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


def _slot(text, index, header, start=0, end=None):
    """Line of the index-th [[header]] table between lines start and end."""
    count = -1
    for number, line in enumerate(text.splitlines(), start=1):
        if number <= start or (end and number >= end):
            continue
        if line.strip() == f"[[{header}]]":
            count += 1
            if count == index:
                return number
    return 0


@dataclass
class _Part:
    """Where one placement lies in its file: the prefix of its tables, its lines, and the words
    that name it in a message (none for the first)"""
    tag: str = ""
    prefix: str = ""
    start: int = 0
    end: int = None

    def slot(self, text, index, header):
        return _slot(text, index, self.prefix + header, self.start, self.end)

    def line(self, text, needle):
        return _line_of(text, needle, self.start) or self.start

    def pin_line(self, text, port):
        table = self.line(text, f"[{self.prefix}pins]")
        return _line_of(text, port, table) or table


def read_placement(path):
    """The first placement of a cell, which also gives its function and ports"""
    return read_placements(path)[0]


def read_placements(path):
    """Every placement of a cell in the order the generator tries them: the top-level tables, then
    each [[placement]]. Every placement has the same regions in the same rows."""
    data, text = _load(path)
    path = Path(path)
    first = _parse(data, path, text, _Part(), name=str(data.get("name", "1")))
    first.function = data.get("function", "")
    first.ports = list(data.get("ports", []))
    _check_nets(first, path, text, _Part())
    placements = [first]
    entries = data.get("placement", [])
    if not isinstance(entries, list):
        raise SourceError(f"{path}:{_line_of(text, 'placement')}: placement must be a list of "
                          f"[[placement]] tables")
    for index, entry in enumerate(entries):
        start = _slot(text, index, "placement")
        end = _slot(text, index + 1, "placement") or None
        name = str(entry.get("name", index + 2))
        part = _Part(tag=f"placement '{name}': ", prefix="placement.", start=start, end=end)
        for key in ("function", "ports", "placement"):
            if key in entry:
                raise SourceError(f"{path}:{part.line(text, key)}: {part.tag}{key} is given once, "
                                  f"at the top of the file")
        if any(other.name == name for other in placements):
            raise SourceError(f"{path}:{start}: {part.tag}a second placement has this name")
        placement = _parse(entry, path, text, part, name=name)
        placement.function, placement.ports = first.function, first.ports
        rows = {region.name: region.row for region in first.regions}
        if {region.name: region.row for region in placement.regions} != rows:
            raise SourceError(f"{path}:{start}: {part.tag}the regions must be those of the first "
                              f"placement ({', '.join(rows)}), each in the same row")
        _check_nets(placement, path, text, part)
        placements.append(placement)

    # fold imports this module, so it is imported here
    from odrel import fold
    series = fold.series_nodes(first)
    for index, placement in enumerate(placements[1:]):
        if fold.series_nodes(placement) != series:
            raise SourceError(f"{path}:{_slot(text, index, 'placement')}: placement "
                              f"'{placement.name}': its series nodes differ from those of the "
                              f"first placement, and one schematic serves every placement")
    return placements


def _check_nets(placement, path, text, part):
    """Every net that a pad, strap or pin names is a net of the placement's chains"""
    nets = {net for region in placement.regions for net in region.chain}
    gates = {net for region in placement.regions for net in region.gates}
    for index, pad in enumerate(placement.pads):
        if pad.net not in gates:
            raise SourceError(f"{path}:{part.slot(text, index, 'pad')}: {part.tag}[[pad]] names "
                              f"{pad.net}, which is no gate of its regions")
    for index, strap in enumerate(placement.straps):
        if strap.net not in nets:
            raise SourceError(f"{path}:{part.slot(text, index, 'strap')}: {part.tag}[[strap]] "
                              f"names {strap.net}, which is no net of its regions")
    for port in placement.pins:
        if port not in nets or (placement.ports and port not in placement.ports):
            raise SourceError(f"{path}:{part.pin_line(text, port)}: {part.tag}pin {port} is no port "
                              f"on a net of its regions")


def _parse(data, path, text, part, name):
    tag = part.tag
    if "sites" in data:
        raise SourceError(f"{path}:{part.line(text, 'sites')}: {tag}sites is not given; the cell "
                          f"width follows from the widest row")

    regions = []
    for index, entry in enumerate(data.get("region", [])):
        where = f"{path}:{part.slot(text, index, 'region')}: {tag}"
        try:
            region = Region(
                name=entry["name"], half=entry["half"], row=entry["row"],
                column=entry["column"], chain=list(entry["chain"]))
        except KeyError as missing:
            raise SourceError(f"{where}region has no {missing}") from None
        if region.half not in ("lower", "upper"):
            raise SourceError(f"{where}half must be lower or upper, not '{region.half}'")
        if region.row not in ("n", "p"):
            raise SourceError(f"{where}row must be n or p, not '{region.row}'")
        if not isinstance(region.column, int) or region.column < 1:
            raise SourceError(f"{where}column must be a whole number of at least 1")
        if len(region.chain) < 3 or len(region.chain) % 2 == 0:
            raise SourceError(f"{where}chain must alternate nodes and gates, node first and last")
        if any(not isinstance(net, str) or not net for net in region.chain):
            raise SourceError(f"{where}chain holds a net that is not a name")
        regions.append(region)
    if not regions:
        raise SourceError(f"{path}:{part.start}: {tag}no [[region]]" if part.start
                          else f"{path}: no [[region]]")
    names = [region.name for region in regions]
    for region_name in names:
        if names.count(region_name) > 1:
            raise SourceError(f"{path}:{part.line(text, region_name)}: {tag}region "
                              f"'{region_name}' is given twice")

    pads = []
    for index, entry in enumerate(data.get("pad", [])):
        where = f"{path}:{part.slot(text, index, 'pad')}: {tag}"
        try:
            pad = Pad(net=entry["net"], half=entry["half"])
        except KeyError as missing:
            raise SourceError(f"{where}pad has no {missing}") from None
        if "line" in entry:
            raise SourceError(f"{where}a pad names no line; the generator finds the lines of "
                              f"{pad.net} after folding")
        if pad.half not in ("lower", "upper"):
            raise SourceError(f"{where}half must be lower or upper")
        if any(other.net == pad.net for other in pads):
            raise SourceError(f"{where}net {pad.net} has a second [[pad]]")
        pads.append(pad)

    straps = []
    for index, entry in enumerate(data.get("strap", [])):
        where = f"{path}:{part.slot(text, index, 'strap')}: {tag}"
        try:
            strap = Strap(net=entry["net"], half=entry["half"], at=list(entry["at"]))
        except KeyError as missing:
            raise SourceError(f"{where}strap has no {missing}") from None
        if "level" in entry:
            raise SourceError(f"{where}a strap names no level; the wiring assignment picks "
                              f"its height")
        if strap.half not in ("lower", "upper"):
            raise SourceError(f"{where}half must be lower or upper")
        if len(strap.at) < 2 and not (strap.at and strap.at[0] in names + ["pad"]):
            raise SourceError(f"{where}a strap joins at least two places, or a region or 'pad'")
        for place in strap.at:
            if not (re.fullmatch(r"[cl]\d+", str(place)) or place == "pad" or place in names):
                raise SourceError(f"{where}place '{place}' is not a region, 'pad', cN (column) "
                                  f"or lN (line)")
        straps.append(strap)

    pins = data.get("pins", {})
    for port, place in pins.items():
        where = f"{path}:{part.pin_line(text, port)}: {tag}"
        if not (re.fullmatch(r"[cl]\d+", str(place)) or place == "pad"):
            raise SourceError(f"{where}pin place '{place}' is not 'pad', cN or lN")
        if place == "pad" and not any(pad.net == port for pad in pads):
            raise SourceError(f"{where}pin {port} sits on a pad, but {port} has no [[pad]]")
    variants = data.get("variants", ["strict", "relaxed"])
    if not isinstance(variants, list) or not variants \
            or any(variant not in ("strict", "relaxed") for variant in variants):
        raise SourceError(f"{path}:{part.line(text, 'variants')}: {tag}variants must list strict, "
                          f"relaxed or both")
    return Placement(path=path, regions=regions, pads=pads, straps=straps, pins=pins, name=name,
                     variants=tuple(variants))


def for_variant(placements, variant):
    """The placements that the generator tries in one variant, in order"""
    chosen = [placement for placement in placements if variant in placement.variants]
    if not chosen:
        raise SourceError(f"{placements[0].path}: no placement serves the {variant} variant")
    return chosen


def read_sizes(path, variant, placements):
    """Sizes of one variant, refused where no placement of the cell takes them at their counts"""
    if isinstance(placements, Placement):
        placements = [placements]
    placement = placements[0]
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
    # a caller that reads only the first placement still has the sizes checked in its variant
    chosen = [each for each in placements if variant in each.variants]
    if not chosen:
        chosen = for_variant(read_placements(placement.path), variant)
    refusals = []
    for each in chosen:
        try:
            fold.check_sizes(each, variant, sizes)
            break
        except fold.SizeError as error:
            refusals.append(error)
    else:
        error = refusals[0]
        line = _line_of(text, error.region, start) if error.region else 0
        others = " (and likewise in every other placement)" if len(refusals) > 1 else ""
        raise SourceError(f"{path}:{line or start}: {error}{others}") from None
    return {name: Size(width=round(size.width, 3), fingers=size.fingers) for name, size in sizes.items()}


def cell_dir(cell):
    folder = CELLS / cell
    if not folder.is_dir():
        raise SourceError(f"{folder}: no such cell source")
    return folder


def full_name(variant, cell):
    return f"odrel_{variant}__{cell}"
