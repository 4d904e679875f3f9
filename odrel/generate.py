"""One cell's layout from its placement and sizes, in one variant."""

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from odrel import source
from odrel.fabric import rules
from odrel.fabric.rules import nm

H = nm(rules.HEIGHT)
HALF = nm(rules.HALF)
P = nm(rules.PITCH)


class PlacementError(ValueError):
    pass


def col_x(column):
    return column * P


def line_x(line):
    return line * P + P // 2


def place_x(place):
    kind, number = place[0], int(place[1:])
    return col_x(number) if kind == "c" else line_x(number)


def flip(y, half):
    return y if half == "lower" else H - y


def span(a, b):
    return (min(a, b), max(a, b))


def tracks(low, high):
    """hd met1 tracks whose mcon fits on li1 from low to high"""
    offset, pitch = nm(rules.v("track_offset")), nm(rules.v("track_pitch"))
    half = nm(rules.MCON) // 2
    first = -(-(low + half - offset) // pitch)
    last = (high - half - offset) // pitch
    return [offset + k * pitch for k in range(first, last + 1)]


def apart(a, b, space):
    return max(b[0] - a[2], a[0] - b[2]) >= space or max(b[1] - a[3], a[1] - b[3]) >= space


def blockers(x, y, net, metal):
    """Other nets whose met1 comes within m1.2 of a landing at x, y"""
    reach_x, reach_y = nm(rules.LANDING_X), nm(rules.LANDING_Y)
    landing = (x - reach_x, y - reach_y, x + reach_x, y + reach_y)
    space = nm(rules.v("m1_space"))
    return sorted({other for box, other in metal
                   if other != net and not apart(landing, box, space)})


def access_points(x, net, low, high, metal):
    """Tracks where the router can land an mcon on a pin's li1 and keep m1.2 to other nets"""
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


class Builder:
    def __init__(self, cell, variant, placement=None, sizes=None):
        self.cell = cell
        self.variant = variant
        folder = source.CELLS / cell
        self.placement = placement or source.read_placement(folder / "placement.toml")
        self.sizes = sizes or source.read_sizes(folder / "sizes.toml", variant, self.placement)
        self.limits = rules.limits(variant)
        self.sites = self.placement.sites
        self.elements = []

    # geometry of one region's diffusion in its half, in lower-half y
    def diff_span(self, region):
        width = nm(self.sizes[region.name].width)
        if region.row == "n":
            bottom = nm(rules.DIFF_N_BOTTOM)
            return bottom, bottom + width
        top = nm(rules.DIFF_P_TOP)
        return top - width, top

    def expand(self):
        """Gates and columns of every region."""
        self.gates = {}
        self.columns = {}
        self.devices = []
        occupied = {}
        for region in self.placement.regions:
            size = self.sizes[region.name]
            if size.fingers != 1:
                raise PlacementError(
                    f"region {region.name}: {size.fingers} fingers per device is not built yet, "
                    f"only 1 is")
            last_line = region.column + len(region.gates) - 1
            if region.column < 2 or last_line > self.sites - 3:
                raise PlacementError(
                    f"region {region.name} needs an empty position and a dummy line on each side "
                    f"inside {self.sites} sites")
            for index, gate in enumerate(region.gates):
                line = region.column + index
                key = (region.half, region.row, line)
                if key in occupied:
                    raise PlacementError(
                        f"regions {occupied[key]} and {region.name} overlap at line {line}")
                occupied[key] = region.name
                self.gates[key] = (gate, region)
                left, right = region.nodes[index], region.nodes[index + 1]
                self.devices.append(Device(
                    name=f"{region.name}_{index}", kind=region.row, gate=gate, left=left,
                    right=right, width=size.width, region=region.name, half=region.half, line=line))
            for index, node in enumerate(region.nodes):
                self.columns[(region.half, region.row, region.column + index)] = (node, region)

    def check_rows(self):
        """Empty positions beside each region and no overlap of diffusion."""
        for region in self.placement.regions:
            first, last = region.column, region.column + len(region.gates) - 1
            for other in self.placement.regions:
                if other is region or other.half != region.half or other.row != region.row:
                    continue
                other_first = other.column
                other_last = other.column + len(other.gates) - 1
                if other_first <= last + 3 and other_last >= first - 3:
                    raise PlacementError(
                        f"regions {region.name} and {other.name} are closer than an empty "
                        f"position, a dummy and an empty position")

    def lines(self):
        """Net, pad and extent of every poly line, per half."""
        self.line_net = {}
        self.pads = {}
        for pad in self.placement.pads:
            key = (pad.half, pad.line)
            if key in self.pads:
                raise PlacementError(f"line {pad.line} has two pads in the {pad.half} half")
            self.pads[key] = pad.net
        for (half, line), net in self.pads.items():
            for neighbour in (line - 1, line + 1):
                if (half, neighbour) in self.pads:
                    raise PlacementError(
                        f"pads of {net} and {self.pads[(half, neighbour)]} sit on adjacent lines "
                        f"{min(line, neighbour)} and {max(line, neighbour)} in the {half} half; "
                        f"send one to the other half on a full-height line")

        for half in ("lower", "upper"):
            for line in range(self.sites):
                nets = set()
                for row in ("n", "p"):
                    if (half, row, line) in self.gates:
                        nets.add(self.gates[(half, row, line)][0])
                if (half, line) in self.pads:
                    nets.add(self.pads[(half, line)])
                if len(nets) > 1:
                    raise PlacementError(
                        f"line {line} in the {half} half carries {' and '.join(sorted(nets))}; "
                        f"a line is cut only between halves")
                if nets:
                    self.line_net[(half, line)] = nets.pop()

        # dummies and empty positions
        self.dummies = set()
        for half in ("lower", "upper"):
            self.dummies.add((half, 0))
            self.dummies.add((half, self.sites - 1))
        empties = set()
        for region in self.placement.regions:
            first, last = region.column, region.column + len(region.gates) - 1
            empties.add((region.half, first - 1))
            empties.add((region.half, last + 1))
            self.dummies.add((region.half, first - 2))
            self.dummies.add((region.half, last + 2))
        for key in sorted(empties):
            if key in self.line_net:
                raise PlacementError(
                    f"line {key[1]} in the {key[0]} half carries {self.line_net[key]} but must be "
                    f"empty next to a region's end")
        for key in self.dummies:
            if key in self.line_net:
                raise PlacementError(
                    f"line {key[1]} in the {key[0]} half carries {self.line_net[key]} where a "
                    f"dummy line belongs")
        self.empties = empties

    def poly(self):
        """Poly lines and pads, and the pad contacts."""
        pad_y = nm(rules.PAD_Y)
        pad_half_h = nm(rules.PAD_H) // 2
        endcap = nm(rules.v("poly_endcap"))
        poly_edge = nm(rules.v("poly_from_rail"))
        top_of_half = HALF - poly_edge
        segments = {}
        for (half, line), net in self.line_net.items():
            low, high = None, None
            for row in ("n", "p"):
                if (half, row, line) in self.gates:
                    _, region = self.gates[(half, row, line)]
                    bottom, top = self.diff_span(region)
                    a, b = bottom - endcap, top + endcap
                    low = a if low is None else min(low, a)
                    high = b if high is None else max(high, b)
            if (half, line) in self.pads:
                a, b = pad_y - pad_half_h, pad_y + pad_half_h
                low = a if low is None else min(low, a)
                high = b if high is None else max(high, b)
            segments[(half, line)] = [low, high, net]

        # a line with the same net in both halves runs through the middle
        for line in range(self.sites):
            lower, upper = segments.get(("lower", line)), segments.get(("upper", line))
            if lower and upper and lower[2] == upper[2]:
                lower[1] = HALF
                upper[1] = HALF
        for (half, line) in self.dummies:
            if (half, line) in segments:
                continue
            segments[(half, line)] = [poly_edge, top_of_half, None]
        for line in range(self.sites):
            lower, upper = segments.get(("lower", line)), segments.get(("upper", line))
            if lower and upper and lower[2] is None and upper[2] is None:
                lower[1] = HALF
                upper[1] = HALF

        self.poly_segments = []
        for (half, line), (low, high, net) in sorted(segments.items()):
            x = line_x(line)
            y0, y1 = span(flip(low, half), flip(high, half))
            self.place("Line", x, 0, bottom=y0 / 1000, top=y1 / 1000)
            self.poly_segments.append((half, line, net, y0, y1))

        for (half, line), net in self.pads.items():
            self.place("Pad", line_x(line), flip(pad_y, half))

    def mcons(self):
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

        levels = {"n": nm(rules.STRAP_N), "gap-n": nm(rules.STRAP_GAP_N), "pad": nm(rules.PAD_Y),
                  "gap-p": nm(rules.STRAP_GAP_P), "p": nm(rules.STRAP_P)}
        self.straps = []
        for strap in self.placement.straps:
            y = flip(levels[strap.level], strap.half)
            xs = sorted(place_x(place) for place in strap.at)
            for place in strap.at:
                self.mcon.append((place_x(place), y, strap.net))
            box = (xs[0] - strap_end, y - strap_half, xs[-1] + strap_end, y + strap_half)
            for other_box, other_net in self.straps:
                if other_box[1] == box[1] and box[0] < other_box[2] + nm(rules.v("m1_space")) \
                        and other_box[0] < box[2] + nm(rules.v("m1_space")):
                    raise PlacementError(
                        f"straps of {strap.net} and {other_net} collide at level {strap.level} "
                        f"in the {strap.half} half")
            self.straps.append((box, strap.net))

        space = nm(rules.v("mcon_space")) + nm(rules.MCON)
        for index, (x, y, net) in enumerate(self.mcon):
            for x2, y2, net2 in self.mcon[index + 1:]:
                if (x, y) == (x2, y2):
                    if net != net2:
                        raise PlacementError(f"nets {net} and {net2} share an mcon at x = {x / 1000}")
                    continue
                if abs(x - x2) < space and abs(y - y2) < space:
                    raise PlacementError(
                        f"mcons of {net} and {net2} are closer than ct.2 at x = {x / 1000}, "
                        f"{x2 / 1000}")

    def metal(self):
        """met1 of rails, skirts and straps, as (box, net)"""
        rails = [(box, net) for box, net, _ in rules.rail_metal(self.sites * P)]
        return rails + self.straps

    def pin_reach(self, port, x, low, high, blocked):
        """li1 of a pin on a line, grown to the nearest tracks with a clear landing"""
        pitch = nm(rules.v("track_pitch"))
        mcon_half = nm(rules.MCON) // 2
        inside = tracks(low, high)
        if not inside:
            raise PlacementError(f"pin {port} holds no met1 track on its li1")
        candidates = inside + [inside[0] - pitch, inside[-1] + pitch]
        floor = nm(rules.LI_FLOOR)
        metal = self.metal()
        chosen, seen = [], {}
        for y in candidates:
            seen[y] = blockers(x, y, port, metal)
            if seen[y]:
                continue
            new_low, new_high = min(low, y - mcon_half), max(high, y + mcon_half)
            if new_low < floor or new_high > H - floor:
                seen[y] = ["hd rail li1"]
                continue
            if (new_low, new_high) != (low, high) and blocked(x, port, new_low, new_high):
                seen[y] = ["li1"]
                continue
            chosen.append(y)
            if len(chosen) == rules.PIN_ACCESS:
                break
        if len(chosen) < rules.PIN_ACCESS:
            stops = ", ".join(f"{y / 1000:.2f} ({' and '.join(seen[y])})" for y in seen if seen[y])
            raise PlacementError(
                f"pin {port} keeps {len(chosen)} access point(s), {rules.PIN_ACCESS} needed; "
                f"tracks at y = {stops} are taken")
        return min(low, chosen[0] - mcon_half, chosen[-1] - mcon_half), \
            max(high, chosen[0] + mcon_half, chosen[-1] + mcon_half)

    def check_access(self):
        """Every pin keeps its access points once the li1 is final"""
        metal = self.metal()
        for port, place in sorted(self.placement.pins.items()):
            x = place_x(place)
            for lx, net, low, high in self.li_spans:
                if lx != x or net != port:
                    continue
                points = access_points(x, port, low, high, metal)
                if len(points) < rules.PIN_ACCESS:
                    raise PlacementError(
                        f"pin {port} keeps {len(points)} access point(s), {rules.PIN_ACCESS} "
                        f"needed; move the met1 of other nets off its li1 at {place}")

    def li1(self):
        """Contacts on columns, li1 on columns and lines, with the li.3 windows."""
        li_over = nm(rules.LI_OVER)
        li_space = nm(rules.v("li_space"))
        licon = nm(rules.LICON)
        mcon_half = nm(rules.MCON) // 2
        pad_y = nm(rules.PAD_Y)
        pad_li = licon // 2 + li_over

        # fixed li1: pads and mcons, by x and net
        fixed = defaultdict(list)
        for (half, line), net in self.pads.items():
            y = flip(pad_y, half)
            fixed[(line_x(line), net)].append((y - pad_li, y + pad_li))
        for x, y, net in self.mcon:
            fixed[(x, net)].append((y - mcon_half, y + mcon_half))

        # nets that need a contact on each column
        uses = defaultdict(int)
        for (_, _, _), (net, _) in self.columns.items():
            uses[net] += 1
        for net in list(self.line_net.values()) + [s.net for s in self.placement.straps]:
            uses[net] += 1
        for port in self.placement.pins:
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

        # line pins take their tracks ahead of the diffusion contacts
        for port, place in sorted(self.placement.pins.items()):
            x = place_x(place)
            if place[0] != "l" or not fixed.get((x, port)):
                continue
            spans = fixed[(x, port)]
            low, high = min(a for a, _ in spans), max(b for _, b in spans)
            spans.append(self.pin_reach(port, x, low, high, blocked))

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
                    f"{region.name}: li1 there would meet a pad on the next line")
            for y0, y1 in contact.licons:
                fixed[(x, net)].append((y0 - li_over, y1 + li_over))
            self.contacts.append(contact)

        # one li1 span per x and net
        pad_only = {(line_x(line), net) for (half, line), net in self.pads.items()
                    if len(fixed[(line_x(line), net)]) == 1}
        self.li_spans = []
        for (x, net), spans in fixed.items():
            low = min(a for a, _ in spans)
            high = max(b for _, b in spans)
            self.li_spans.append((x, net, low, high))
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

    def connect(self):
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

        def inside(y, low, high):
            return low <= y <= high

        terminals = defaultdict(list)
        for contact in self.contacts:
            node = ("contact", contact.half, contact.row, contact.column)
            terminals[contact.net].append(node)
            x = col_x(contact.column)
            for index, (lx, net, low, high) in enumerate(self.li_spans):
                if lx == x and net == contact.net and inside(contact.licons[0][0], low, high):
                    join(node, ("li", index))
        for index, (x, y, net) in enumerate(self.mcon):
            for li_index, (lx, lnet, low, high) in enumerate(self.li_spans):
                if lx == x and lnet == net and inside(y, low, high):
                    join(("mcon", index), ("li", li_index))
            if net in source.RAILS:
                join(("mcon", index), ("rail", net, "top" if y > H - HALF // 2 else
                                       "bottom" if y < HALF // 2 else "middle"))
        for strap_index, (box, net) in enumerate(self.straps):
            for index, (x, y, mnet) in enumerate(self.mcon):
                if mnet == net and box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                    join(("mcon", index), ("strap", strap_index))
        pad_y = nm(rules.PAD_Y)
        for (half, line), net in self.pads.items():
            y = flip(pad_y, half)
            for li_index, (lx, lnet, low, high) in enumerate(self.li_spans):
                if lx == line_x(line) and lnet == net and inside(y, low, high):
                    join(("pad", half, line), ("li", li_index))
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
            for seg_index, (shalf, sline, snet, y0, y1) in enumerate(self.poly_segments):
                if shalf == half and sline == line and snet == net:
                    join(node, ("poly", seg_index))
            if not any(find(node) == find(("pad",) + pad_key) for pad_key in self.pads
                       if self.pads[pad_key] == net):
                raise PlacementError(f"gate of {net} on line {line} in the {half} half reaches no pad")
        for port, place in self.placement.pins.items():
            x = place_x(place)
            hits = [index for index, (lx, net, _, _) in enumerate(self.li_spans)
                    if lx == x and net == port]
            if not hits:
                raise PlacementError(f"pin {port} has no li1 at {place}")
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

    def place(self, pcell, x, y, **parameters):
        self.elements.append((pcell, parameters, x, y))

    def psdm(self):
        """psdm edge of each half, clear of that half's pad licons (licon.9)"""
        top = rules.PAD_Y + rules.LICON / 2
        return {half: rules.psdm_edge([top for pad in self.placement.pads if pad.half == half])
                for half in ("lower", "upper")}

    def draw(self):
        psdm = self.psdm()
        self.place("Frame", 0, 0, sites=self.sites, psdm_lower=psdm["lower"],
                   psdm_upper=psdm["upper"])
        for region in self.placement.regions:
            bottom, top = self.diff_span(region)
            y0, _ = span(flip(bottom, region.half), flip(top, region.half))
            self.place("Row", col_x(region.column), y0, gates=len(region.gates),
                       width=self.sizes[region.name].width)
        for contact in self.contacts:
            self.place("Contacts", col_x(contact.column), 0,
                       bottoms=[f"{y0 / 1000:.3f}" for y0, _ in contact.licons])
        pins = {place_x(place): port for port, place in self.placement.pins.items()}
        for x, net, low, high in self.li_spans:
            port = net if pins.get(x) == net else ""
            self.place("Strip", x, 0, bottom=low / 1000, top=high / 1000, pin=port)
        for x, y, net in self.mcon:
            self.place("Mcon", x, y)
        strap_end = nm(rules.STRAP_END)
        for box, net in self.straps:
            left = box[0] + strap_end
            self.place("Strap", left, (box[1] + box[3]) // 2,
                       length=(box[2] - strap_end - left) / 1000)
        return self.sites * P

    def build(self):
        self.expand()
        self.check_rows()
        self.lines()
        self.poly()
        self.mcons()
        self.li1()
        self.check_access()
        self.connect()
        width = self.draw()
        return Geometry(name=source.full_name(self.variant, self.cell), variant=self.variant,
                        width=width, elements=self.elements,
                        devices=self.devices)


def build(cell, variant, placement=None, sizes=None):
    return Builder(cell, variant, placement, sizes).build()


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
