"""The fabric's PCells, in klayout.db, in a library named odrel."""

import klayout.db as db

from odrel.fabric import layers, rules
from odrel.fabric.rules import nm

LIBRARY = "odrel"


class _Fabric(db.PCellDeclarationHelper):
    def layer_index(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        self.cell.shapes(self.layer_index(spec)).insert(db.Box(x0, y0, x1, y1))

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layer_index(spec)).insert(db.Text(text, db.Trans(db.Point(x, y))))


class Frame(_Fabric):
    """Double-height frame: an hd R0 row under its MX row."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Sites", default=3)
        self.param("psdm_lower", self.TypeDouble, "psdm edge, lower half (um)",
                   default=rules.v("psdm_bottom"))
        self.param("psdm_upper", self.TypeDouble, "psdm edge, upper half (um)",
                   default=rules.v("psdm_bottom"))

    def display_text_impl(self):
        return f"Frame({self.sites})"

    def produce_impl(self):
        width = self.sites * nm(rules.PITCH)
        height = nm(rules.HEIGHT)
        half = nm(rules.HALF)
        overhang = nm(rules.v("well_overhang"))
        self.box(layers.BOUNDARY, 0, 0, width, height)
        self.box(layers.AREAID_SC, 0, 0, width, height)

        # wells and implants
        nwell = nm(rules.NWELL_Y)
        nsdm = nm(rules.v("nsdm_top"))
        self.box(layers.NWELL, -overhang, nwell, width + overhang, height - nwell)
        self.box(layers.NSDM, 0, -overhang, width, nsdm)
        self.box(layers.NSDM, 0, height - nsdm, width, height + overhang)
        self.box(layers.PSDM, 0, nm(self.psdm_lower), width, height - nm(self.psdm_upper))

        # rails, with VGND skirts that keep source mcons clear of hd rail mcons
        for box, port, is_rail in rules.rail_metal(width):
            self.box(layers.MET1, *box)
            if is_rail:
                self.box(layers.MET1_PIN, *box)
                self.label(layers.MET1_LABEL, port, width // 2, (box[1] + box[3]) // 2)

        # body pins, which Magic needs to keep VPB and VNB as ports
        pin = nm(rules.v("body_pin_half"))
        for spec, label, port, y in ((layers.NWELL_PIN, layers.NWELL_LABEL, "VPB", half),
                                     (layers.PWELL_PIN, layers.PWELL_LABEL, "VNB", 0)):
            self.box(spec, width // 2 - pin, y - pin, width // 2 + pin, y + pin)
            self.label(label, port, width // 2, y)


class Line(_Fabric):
    """Poly line on a line position, from bottom to top."""

    def __init__(self):
        super().__init__()
        self.param("bottom", self.TypeDouble, "Bottom (um)", default=0.0)
        self.param("top", self.TypeDouble, "Top (um)", default=1.0)

    def display_text_impl(self):
        return f"Line({self.bottom}, {self.top})"

    def produce_impl(self):
        half = nm(rules.GATE) // 2
        self.box(layers.POLY, -half, nm(self.bottom), half, nm(self.top))


class Pad(_Fabric):
    """Rectangular poly pad with its contact, and its own npc unless a band covers it."""

    def __init__(self):
        super().__init__()
        self.param("npc", self.TypeBoolean, "Own npc square", default=True)

    def display_text_impl(self):
        return "Pad"

    def produce_impl(self):
        width, height = nm(rules.PAD_W) // 2, nm(rules.PAD_H) // 2
        licon = nm(rules.LICON) // 2
        npc = licon + nm(rules.v("npc_enclose_pcon"))
        self.box(layers.POLY, -width, -height, width, height)
        self.box(layers.LICON, -licon, -licon, licon, licon)
        if self.npc:
            self.box(layers.NPC, -npc, -npc, npc, npc)


class Band(_Fabric):
    """One npc band over the staggered pads of a gap (npc.2), from its lower left corner."""

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Width (um)", default=0.37)
        self.param("height", self.TypeDouble, "Height (um)", default=0.37)

    def display_text_impl(self):
        return f"Band({self.width}, {self.height})"

    def produce_impl(self):
        self.box(layers.NPC, 0, 0, nm(self.width), nm(self.height))


class Row(_Fabric):
    """Active region of one finger width, from column 0 to column gates."""

    def __init__(self):
        super().__init__()
        self.param("gates", self.TypeInt, "Gates", default=1)
        self.param("width", self.TypeDouble, "Finger width (um)", default=0.42)

    def display_text_impl(self):
        return f"Row({self.gates}, {self.width})"

    def produce_impl(self):
        end = nm(rules.DIFF_END)
        self.box(layers.DIFF, -end, 0, self.gates * nm(rules.PITCH) + end, nm(self.width))


class Contacts(_Fabric):
    """Column of diffusion contacts, one per bottom edge given."""

    def __init__(self):
        super().__init__()
        self.param("bottoms", self.TypeList, "Contact bottoms (um)", default=[])

    def display_text_impl(self):
        return f"Contacts({len(self.bottoms)})"

    def produce_impl(self):
        half, size = nm(rules.LICON) // 2, nm(rules.LICON)
        for bottom in self.bottoms:
            y = nm(float(bottom))
            self.box(layers.LICON, -half, y, half, y + size)


class Strip(_Fabric):
    """Vertical li1 on a column or line position."""

    def __init__(self):
        super().__init__()
        self.param("bottom", self.TypeDouble, "Bottom (um)", default=0.0)
        self.param("top", self.TypeDouble, "Top (um)", default=1.0)
        self.param("pin", self.TypeString, "Port", default="")

    def display_text_impl(self):
        return f"Strip({self.pin})" if self.pin else "Strip"

    def produce_impl(self):
        half = nm(rules.LI) // 2
        bottom, top = nm(self.bottom), nm(self.top)
        self.box(layers.LI1, -half, bottom, half, top)
        if self.pin:
            self.box(layers.LI1_PIN, -half, bottom, half, top)
            self.label(layers.LI1_LABEL, self.pin, 0, (bottom + top) // 2)


class Mcon(_Fabric):
    def display_text_impl(self):
        return "Mcon"

    def produce_impl(self):
        half = nm(rules.MCON) // 2
        self.box(layers.MCON, -half, -half, half, half)


class Strap(_Fabric):
    """Horizontal met1 from 0 to length, wide enough for mcons at both ends."""

    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Length between end mcons (um)", default=0.46)

    def display_text_impl(self):
        return f"Strap({self.length})"

    def produce_impl(self):
        end, half = nm(rules.STRAP_END), nm(rules.STRAP_H) // 2
        self.box(layers.MET1, -end, -half, nm(self.length) + end, half)


class FabricLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Odrel regular fabric"
        for name, declaration in (("Frame", Frame), ("Line", Line), ("Pad", Pad), ("Band", Band),
                                  ("Row", Row),
                                  ("Contacts", Contacts), ("Strip", Strip), ("Mcon", Mcon),
                                  ("Strap", Strap)):
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = FabricLibrary()
    return _library
