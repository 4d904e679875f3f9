"""Site LEF, and a macro LEF read from a cell's GDS."""

from pathlib import Path

from odrel.fabric import layers, rules

SITE = "odrel_dh"
DIRECTIONS = {"X": "OUTPUT", "Y": "OUTPUT"}
SUPPLIES = {"VGND": "GROUND", "VPWR": "POWER", "VNB": "GROUND", "VPB": "POWER"}


class LefError(ValueError):
    pass


def site_lef():
    return (
        "# Written by odrel.views.lef\n"
        "VERSION 5.7 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n"
        f"SITE {SITE}\n"
        "  SYMMETRY X Y ;\n"
        "  CLASS CORE ;\n"
        f"  SIZE {rules.PITCH:.2f} BY {rules.HEIGHT:.2f} ;\n"
        f"END {SITE}\n"
        "END LIBRARY\n"
    )


def _um(value):
    return f"{value / 1000:.3f}"


def _rects(region):
    import klayout.db as db

    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def _rect_lines(boxes):
    return [f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in boxes]


def antenna_areas(layout, top, probes):
    """Gate and source/drain diffusion area, in um^2, on the net of each port. probes lists
    (port, layer, point) for every label of a port, with the layer "li1" or "met1"."""
    import klayout.db as db

    def flat(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    # conductors, with the diffusion cut apart at every gate
    diff, poly = flat(layers.DIFF), flat(layers.POLY)
    conductors = {
        "sd": diff - poly,
        "poly": poly,
        "licon": flat(layers.LICON),
        "li1": flat(layers.LI1),
        "mcon": flat(layers.MCON),
        "met1": flat(layers.MET1),
    }
    netlist = db.LayoutToNetlist(top.name, layout.dbu)
    for name, region in conductors.items():
        netlist.register(region, name)
        netlist.connect(region)
    for lower, upper in (("sd", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"),
                         ("mcon", "met1")):
        netlist.connect(conductors[lower], conductors[upper])
    netlist.extract_netlist()

    # a net counts once, however many labels sit on it
    nets = {}
    for port, layer, point in probes:
        net = netlist.probe_net(conductors[layer], point)
        if net is not None:
            nets.setdefault(port, {})[net.cluster_id] = net

    scale = layout.dbu ** 2
    areas = {}
    for port, found in nets.items():
        gate, source_drain = db.Region(), db.Region()
        for net in found.values():
            gate.insert(netlist.shapes_of_net(net, conductors["poly"], True) & diff)
            source_drain.insert(netlist.shapes_of_net(net, conductors["sd"], True))
        areas[port] = (gate.merged().area() * scale, source_drain.merged().area() * scale)
    return areas


def macro_lef(gds_path, ports):
    """LEF abstract: pins on the labelled li1 and met1 shapes, all else OBS."""
    import klayout.db as db

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"{gds_path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: cannot read GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds_path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    name = top.name

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    def texts(layer):
        index = layout.find_layer(*layer)
        found = []
        if index is None:
            return found
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                found.append((text.string, db.Point(text.x, text.y)))
            iterator.next()
        return found

    boundary = region(layers.BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{gds_path}: no boundary on {layers.BOUNDARY}")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds_path}: boundary does not start at the origin")

    li1, met1 = region(layers.LI1), region(layers.MET1)
    nwell = region(layers.NWELL)
    pins = {}
    probes = []
    for port, point in texts(layers.LI1_LABEL):
        probes.append((port, "li1", point))
        shapes = li1.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if shapes.is_empty():
            raise LefError(f"{gds_path}: label {port} is on no li1 shape")
        pins.setdefault(port, {}).setdefault("li1", db.Region()).insert(shapes)
    for port, point in texts(layers.MET1_LABEL):
        probes.append((port, "met1", point))
        shapes = met1.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if shapes.is_empty():
            raise LefError(f"{gds_path}: label {port} is on no met1 shape")
        pins.setdefault(port, {}).setdefault("met1", db.Region()).insert(shapes)
    for port, point in texts(layers.NWELL_LABEL):
        shapes = nwell.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        pins.setdefault(port, {}).setdefault("nwell", db.Region()).insert(shapes)
    for port, point in texts(layers.PWELL_LABEL):
        # the substrate has no drawn shape: the cell area outside the n-well stands for it
        pwell = db.Region(box) - nwell
        pins.setdefault(port, {}).setdefault("pwell", db.Region()).insert(pwell)

    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"{gds_path}: no labelled shape for port {', '.join(missing)}")

    # Diffusion area goes before gate area and a zero is left out, as in the hd LEF.
    areas = antenna_areas(layout, top, [probe for probe in probes if probe[0] not in SUPPLIES])
    antenna = {}
    for port in ports:
        if port in SUPPLIES:
            continue
        gate, source_drain = areas.get(port, (0.0, 0.0))
        direction = DIRECTIONS.get(port, "INPUT")
        if direction == "INPUT" and gate <= 0:
            raise LefError(f"{gds_path}: input {port} reaches no transistor gate")
        if direction == "OUTPUT" and source_drain <= 0:
            raise LefError(f"{gds_path}: output {port} reaches no source/drain diffusion")
        antenna[port] = [f"    {keyword}  {value:.6f} ;"
                         for keyword, value in (("ANTENNADIFFAREA", source_drain), ("ANTENNAGATEAREA", gate))
                         if value > 0]

    lines = [
        "# Written by odrel.views.lef from the cell's GDS",
        "VERSION 5.7 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        f"MACRO {name}",
        "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    for port in ports:
        use = SUPPLIES.get(port, "SIGNAL")
        direction = "INOUT" if port in SUPPLIES else DIRECTIONS.get(port, "INPUT")
        lines += [f"  PIN {port}", *antenna.get(port, []), f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in ("VGND", "VPWR"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in ("li1", "met1", "nwell", "pwell"):
            if layer in pins[port]:
                lines.append(f"      LAYER {layer} ;")
                lines += _rect_lines(_rects(pins[port][layer]))
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for layer_name, shapes in (("li1", li1), ("met1", met1)):
        taken = db.Region()
        for port in ports:
            if layer_name in pins[port]:
                taken.insert(pins[port][layer_name])
        rest = shapes - taken.merged()
        if not rest.is_empty():
            lines.append(f"      LAYER {layer_name} ;")
            lines += _rect_lines(_rects(rest))
    lines += ["  END", f"END {name}", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_site(path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(site_lef())
    return path


def write_macro(gds_path, ports, path):
    text = macro_lef(gds_path, ports)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return path
