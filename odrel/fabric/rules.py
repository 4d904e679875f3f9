"""Fabric rule table for sky130A, in um, each value with the kit rule it comes from."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    value: float
    source: str


def nm(value_um):
    return int(round(value_um * 1000))


# kit rules
TABLE = {
    "gate_length": Rule(0.15, "poly.1a, device L"),
    "poly_space": Rule(0.21, "poly.2"),
    "poly_diff_space": Rule(0.075, "poly.4"),
    "diff_past_gate": Rule(0.25, "poly.7"),
    "poly_endcap": Rule(0.13, "poly.8"),
    "licon": Rule(0.17, "licon.1"),
    "licon_space": Rule(0.17, "licon.2"),
    "diff_enclose_licon": Rule(0.04, "licon.5a"),
    "diff_enclose_licon_dir": Rule(0.06, "licon.5c"),
    "poly_enclose_licon": Rule(0.05, "licon.8"),
    "poly_enclose_licon_dir": Rule(0.08, "licon.8a"),
    "licon_gate_space": Rule(0.055, "licon.11"),
    "pcon_ndiff_space": Rule(0.19, "licon.14"),
    "pcon_psdm_space": Rule(0.11, "licon.9"),
    "npc_enclose_pcon": Rule(0.1, "npc, grown by Magic around poly contacts"),
    "npc_space": Rule(0.27, "npc.2"),
    "npc_diff_licon_space": Rule(0.09, "licon.4"),
    "li_width": Rule(0.17, "li.1"),
    "li_space": Rule(0.17, "li.3"),
    "li_enclose_licon_dir": Rule(0.08, "li.5"),
    "mcon": Rule(0.17, "ct.1"),
    "mcon_space": Rule(0.19, "ct.2"),
    "m1_width": Rule(0.14, "m1.1"),
    "m1_space": Rule(0.14, "m1.2"),
    "m1_enclose_mcon": Rule(0.03, "m1.4"),
    "m1_enclose_mcon_dir": Rule(0.06, "m1.5"),
    "m1_area": Rule(0.083, "m1.6"),
    "diff_space": Rule(0.27, "difftap.3"),
    "nwell_enclose_pdiff": Rule(0.18, "difftap.8"),
    "ndiff_nwell_space": Rule(0.34, "difftap.9"),
    "implant_enclose_diff": Rule(0.125, "nsd.5a, psd.5a"),
    "nfet_width_min": Rule(0.36, "difftap.2 under areaid.standardc"),
    "pfet_width_min": Rule(0.42, "pfet_01v8 model bins"),
    "special_nfet_below": Rule(0.42, "Magic extraction of scnfet, special_nfet_01v8 for w < 0.42"),
}

# sky130_fd_sc_hd row, read from the kit's GDS and LEF
FRAME = {
    "site_width": Rule(0.46, "unithd SITE"),
    "row_height": Rule(2.72, "unithd SITE"),
    "rail_width": Rule(0.48, "hd met1 rails"),
    "track_pitch": Rule(0.34, "hd met1 tracks"),
    "track_offset": Rule(0.17, "hd met1 tracks"),
    "diff_from_rail": Rule(0.235, "hd diffusion edge from the rail centre"),
    "poly_from_rail": Rule(0.105, "hd poly end from the rail centre"),
    "nwell_from_vgnd": Rule(1.305, "hd nwell edge, R0 row"),
    "well_overhang": Rule(0.19, "hd nwell and implants past the cell edge"),
    "nsdm_top": Rule(1.015, "hd nsdm edge, 0.38 from the tap cell's nsdm (nsdm.1)"),
    "psdm_bottom": Rule(1.355, "hd psdm edge, 0.38 from the tap cell's psdm (psdm.1)"),
    "rail_mcon_half": Rule(0.085, "hd rail mcons at x = 0.23 + 0.46 k, y within 0.085 of the rail"),
    "rail_li_half": Rule(0.085, "hd li1 rail"),
    "body_pin_half": Rule(0.085, "hd nwell.pin and pwell.pin, 0.17 um squares on the rail centre"),
}


def v(key):
    if key in TABLE:
        return TABLE[key].value
    return FRAME[key].value


def _floor_grid(value, grid=0.01):
    return round(int(round(value * 1000)) // int(round(grid * 1000)) * grid, 3)


def _ceil_grid(value, grid=0.01):
    steps = -(-int(round(value * 1000)) // int(round(grid * 1000)))
    return round(steps * grid, 3)


# derived fabric quantities
GATE = v("gate_length")
PITCH = v("site_width")
HALF = v("row_height")
HEIGHT = 2 * HALF
LICON = v("licon")
MCON = v("mcon")
LI = v("li_width")

# the contacted pitch must fit the site
CONTACTED_PITCH = GATE + LICON + 2 * v("licon_gate_space")
assert CONTACTED_PITCH <= PITCH + 1e-9

# diffusion end past its last column: licon enclosure, and poly.7 past the last gate
DIFF_END = max(LICON / 2 + v("diff_enclose_licon"), v("diff_past_gate") - (PITCH / 2 - GATE / 2))

# poly pad around a poly contact: 0.08 along the line, 0.05 across it
PAD_W = LICON + 2 * v("poly_enclose_licon")
PAD_H = LICON + 2 * v("poly_enclose_licon_dir")

# li1 over a contact, and the window that keeps two li1 shapes apart
LI_OVER = v("li_enclose_licon_dir")

# met1 strap carrying mcons
STRAP_H = MCON + 2 * v("m1_enclose_mcon")
STRAP_END = MCON / 2 + v("m1_enclose_mcon_dir")

# lowest li1 and mcon next to an hd rail above or below the cell
LI_FLOOR = v("rail_li_half") + v("li_space")
MCON_FLOOR = v("rail_mcon_half") + v("mcon_space")

# VGND rail skirt, so that source mcons clear hd rail mcons
SKIRT_TOP = MCON_FLOOR + MCON + v("m1_enclose_mcon")
SKIRT_INSET = PITCH - STRAP_END

# lowest and highest strap centre of a half, clear of the VGND skirt and the VPWR rail
STRAP_N = SKIRT_TOP + v("m1_space") + STRAP_H / 2
STRAP_P = HALF - v("rail_width") / 2 - v("m1_space") - STRAP_H / 2
STRAP_PITCH = STRAP_H + v("m1_space")

# pad row on an hd met1 track
PAD_TRACK = 3
PAD_Y = v("track_offset") + PAD_TRACK * v("track_pitch")

# a second pad level for pads on adjacent lines of one gap: the pads are PITCH - PAD_W apart
# across the pitch, so their poly must be apart in y by what poly.2 leaves corner to corner
PAD_STAGGER = round(PAD_H + _ceil_grid((v("poly_space") ** 2 - (PITCH - PAD_W) ** 2) ** 0.5), 4)
PAD_HIGH = round(PAD_Y + PAD_STAGGER, 4)
PAD_LEVELS = {"low": PAD_Y, "high": PAD_HIGH}

# router's mcon landing on a pin (L1M1_PR), and the access points a pin keeps
LANDING_X = STRAP_END
LANDING_Y = STRAP_H / 2
PIN_ACCESS = 2


def _strap_heights():
    """met1 heights of a half, from its VGND edge, each with the rule that places it: the ends of
    the range, the hd tracks where pins are landed, the pad licons that carry an mcon, and each of
    these moved by whole strap pitches (m1.2 between straps on m1.4 and m1.5 enclosures)"""
    anchors = {STRAP_N: "skirt, m1.2", STRAP_P: "VPWR rail, m1.2",
               PAD_Y: "low pad licon", PAD_HIGH: "high pad licon"}
    for k in range(1, 7):
        anchors.setdefault(round(track_y(k), 4), f"hd track {k}")
    heights = {}
    for step in sorted(range(-6, 7), key=abs):
        for base, rule in sorted(anchors.items()):
            y = round(base + step * STRAP_PITCH, 4)
            if STRAP_N - 1e-9 <= y <= STRAP_P + 1e-9 and nm(y) % 5 == 0:
                reason = rule if step == 0 else f"{rule} {step:+d} strap pitch"
                heights.setdefault(nm(y), reason)
    return dict(sorted(heights.items()))



DIFF_N_BOTTOM = v("diff_from_rail")
DIFF_P_TOP = HALF - v("diff_from_rail")
NWELL_Y = v("nwell_from_vgnd")


def rail_metal(width):
    """met1 rails and VGND skirts of a cell width nm wide: (box in nm, net, is a rail)"""
    height, half = nm(HEIGHT), nm(HALF)
    rail = nm(v("rail_width")) // 2
    inset, skirt = nm(SKIRT_INSET), nm(SKIRT_TOP)
    shapes = [((0, y - rail, width, y + rail), net, True)
              for y, net in ((0, "VGND"), (half, "VPWR"), (height, "VGND"))]
    if width - 2 * inset > 0:
        shapes.append(((inset, rail, width - inset, skirt), "VGND", False))
        shapes.append(((inset, height - skirt, width - inset, height - rail), "VGND", False))
    return shapes


def psdm_edge(licon_tops):
    """psdm edge of a half, from the VGND edge, past the highest pad licon of that half."""
    edge = v("psdm_bottom")
    for top in licon_tops:
        edge = max(edge, top + v("pcon_psdm_space"))
    return round(edge, 4)


def track_y(k):
    return v("track_offset") + k * v("track_pitch")


VARIANTS = ("strict", "relaxed")


@dataclass(frozen=True)
class Limits:
    variant: str
    ndiff_top: float
    pdiff_bottom: float
    nfet_max: float
    pfet_max: float
    nfet_min: float
    pfet_min: float


def limits(variant, stagger=False):
    """Widest nfet and pfet finger of one half, from the pads and the wells.

    relaxed: one pad level on the hd track, or two where stagger says the gap holds pads on
    adjacent lines. strict: the frame alone, before any end pads; each half's end pads lower these
    (strict_limits)."""
    if variant not in VARIANTS:
        raise ValueError(f"unknown variant '{variant}' (strict or relaxed)")
    ndiff_top = min(NWELL_Y - v("ndiff_nwell_space"), v("nsdm_top") - v("implant_enclose_diff"))
    pdiff_bottom = max(NWELL_Y + v("nwell_enclose_pdiff"), psdm_edge([]) + v("implant_enclose_diff"))
    if variant == "relaxed":
        top_pad = PAD_HIGH if stagger else PAD_Y
        ndiff_top = min(ndiff_top, PAD_Y - LICON / 2 - v("pcon_ndiff_space"))
        pdiff_bottom = max(pdiff_bottom,
                           psdm_edge([top_pad + LICON / 2]) + v("implant_enclose_diff"))
    elif stagger:
        raise ValueError("the strict variant has no staggered mid-line pads; its end pads set "
                         "the limits of each half")
    return Limits(
        variant=variant,
        ndiff_top=round(ndiff_top, 4),
        pdiff_bottom=round(pdiff_bottom, 4),
        nfet_max=_floor_grid(ndiff_top - DIFF_N_BOTTOM),
        pfet_max=_floor_grid(DIFF_P_TOP - pdiff_bottom),
        nfet_min=v("nfet_width_min"),
        pfet_min=v("pfet_width_min"),
    )


def check_width(variant, kind, width):
    """Refuse a finger width outside the variant's range or off the 0.01 um grid."""
    lim = limits(variant)
    low, high = (lim.nfet_min, lim.nfet_max) if kind == "n" else (lim.pfet_min, lim.pfet_max)
    if abs(width * 100 - round(width * 100)) > 1e-6:
        raise ValueError(f"{kind}fet width {width} um is off the 0.01 um grid")
    if width < low - 1e-9 or width > high + 1e-9:
        raise ValueError(f"{kind}fet width {width} um is outside {low} to {high} um for {variant}")
    return width


def nfet_model(width):
    if width < v("special_nfet_below") - 1e-9:
        return "sky130_fd_pr__special_nfet_01v8"
    return "sky130_fd_pr__nfet_01v8"


PFET_MODEL = "sky130_fd_pr__pfet_01v8"


# allowed strap heights of a half in nm from its VGND edge -> rule
HEIGHTS = _strap_heights()


# strict variant: every contacted line ends at its own pad, on level N1 or N2 for nfet
# segments and P for pfet segments, in lower-half nm from the VGND edge

class GapError(ValueError):
    pass


@dataclass(frozen=True)
class GapLine:
    """One line position of a half's gap: what each row holds there (gate, dummy, empty or ''),
    the level of its nfet segment's pad ('N1', 'N2' or ''), whether a pfet segment ends in a
    pad here, the net on the line, and the least pad licon bottom that li.3 to the contacts
    and straps beside it allows"""
    n: str = ""
    p: str = ""
    level: str = ""
    p_pad: bool = False
    net: str = ""
    floor: int = 0


@dataclass(frozen=True)
class Bound:
    value: int
    rule: str
    line: int = None


@dataclass(frozen=True)
class GapHeights:
    n1: Bound
    n2: Bound
    p: Bound
    pdiff: Bound


PAD_OVER = nm(v("poly_enclose_licon_dir"))
PAD_SPAN = nm(PAD_H)
LICON_NM = nm(LICON)
STAGGER_NM = nm(PAD_STAGGER)
SAME_LINE = PAD_SPAN + nm(v("poly_space"))
LEVEL_GRID = 5
PCON_NDIFF = nm(v("pcon_ndiff_space"))
PAST_LICON = nm(v("pcon_psdm_space")) + nm(v("implant_enclose_diff"))
GATE_BELOW_PAD = nm(v("poly_space")) + nm(v("poly_endcap"))
NSDM_DIFF_TOP = nm(v("nsdm_top") - v("implant_enclose_diff"))
NWELL_DIFF_TOP = nm(NWELL_Y - v("ndiff_nwell_space"))
PDIFF_FLOOR = max((nm(NWELL_Y + v("nwell_enclose_pdiff")), "difftap.8"),
                  (nm(v("psdm_bottom") + v("implant_enclose_diff")), "psd.5a at the hd psdm edge"))

# lowest pad licon beside a contact column, whose lowest licon sits li.3 above the rail li1,
# and beside a drain strap at the lowest strap height
CONTACT_LI_TOP = nm(LI_FLOOR) + 2 * nm(LI_OVER) + LICON_NM
STRAP_LI_TOP = nm(STRAP_N) + nm(MCON) // 2
FLOOR_CONTACT = CONTACT_LI_TOP + nm(v("li_space")) + nm(LI_OVER)
FLOOR_STRAP = STRAP_LI_TOP + nm(v("li_space")) + nm(LI_OVER)


def _up(value):
    return -(-value // LEVEL_GRID) * LEVEL_GRID


def _most(bounds):
    return max(bounds, key=lambda bound: bound.value)


def check_gap_lines(lines):
    """Refuse pads that no level can separate: two adjacent pads at one level, or a P pad on an
    N2 line"""
    for line, here in sorted(lines.items()):
        if here.level not in ("", "N1", "N2"):
            raise GapError(f"net {here.net}: '{here.level}' on line {line} is no nfet pad level "
                           f"(N1 or N2)")
        if here.p_pad and here.level == "N2":
            raise GapError(f"net {here.net}: a P pad on line {line} above its N2 pad leaves less "
                           f"than the two least finger widths")
        after = lines.get(line + 1)
        if after is None:
            continue
        if here.level and here.level == after.level:
            raise GapError(f"nets {here.net} and {after.net}: pads on adjacent lines {line} and "
                           f"{line + 1} at one level {here.level} break poly.2")
        if here.p_pad and after.p_pad:
            raise GapError(f"nets {here.net} and {after.net}: P pads on adjacent lines {line} and "
                           f"{line + 1} break poly.2, so one of them takes the other gap")


def _level_least(level, first, lines):
    """The least licon bottom of an nfet level: its own bound, or the floor of a line at it"""
    bounds = [first] + [Bound(here.floor, "li.3 beside a contact or strap", line)
                        for line, here in lines.items() if here.level == level and here.floor]
    return _most(bounds)


def _n1_least(t, lines):
    return _level_least("N1", Bound(t + PCON_NDIFF, "licon.14"), lines)


def _n2_least(n1, lines):
    return _level_least("N2", Bound(n1 + STAGGER_NM, "poly.2 corner to corner with N1"), lines)


def _p_least(t, lines, level):
    bounds = [Bound(t + PCON_NDIFF, "licon.14")]
    for line, here in lines.items():
        if not here.p_pad:
            continue
        if here.level == "N1":
            bounds.append(Bound(level["N1"] + SAME_LINE, "poly.2 along the line to N1", line))
        for side in (line - 1, line + 1):
            other = lines.get(side)
            if other and other.level:
                bounds.append(Bound(level[other.level] + STAGGER_NM,
                                    f"poly.2 corner to corner with {other.level}", line))
        if here.n == "dummy":
            bounds.append(Bound(t + PAD_OVER + nm(v("poly_space")), "poly.2 to the nfet dummy", line))
        elif here.n == "empty":
            bounds.append(Bound(t + PAD_OVER + nm(v("poly_diff_space")), "poly.4", line))
        if here.floor:
            bounds.append(Bound(here.floor, "li.3 beside a contact or strap", line))
    return _most(bounds)


def _pdiff_least(lines, level):
    bounds = [Bound(value, rule) for value, rule in (PDIFF_FLOOR,)]
    for name in ("N1", "N2", "P"):
        if name in level:
            bounds.append(Bound(level[name] + LICON_NM + PAST_LICON, f"licon.9 and psd.5a above {name}"))
    for line, here in lines.items():
        if not here.level:
            continue
        top = level[here.level] + LICON_NM + PAD_OVER
        if here.p == "gate" and not here.p_pad:
            bounds.append(Bound(top + GATE_BELOW_PAD, f"poly.2 and poly.8 above {here.level}", line))
        elif here.p == "dummy":
            bounds.append(Bound(top + nm(v("poly_space")), f"poly.2 to the pfet dummy above {here.level}",
                                line))
        elif here.p == "empty":
            bounds.append(Bound(top + nm(v("poly_diff_space")), f"poly.4 above {here.level}", line))
    return _most(bounds)


def _used(lines):
    used = {here.level for here in lines.values() if here.level}
    if any(here.p_pad for here in lines.values()):
        used.add("P")
    return used


def gap_heights(t, lines):
    """The least licon bottom of each level of a strict gap, on the 5 nm grid, and the least
    p-diffusion bottom that the pads and cut lines leave, each with its rule, for an
    n-diffusion top at t (nm)"""
    check_gap_lines(lines)
    used = _used(lines)
    n1 = _n1_least(t, lines)
    n1 = Bound(_up(n1.value), n1.rule, n1.line)
    n2 = _n2_least(n1.value, lines)
    n2 = Bound(_up(n2.value), n2.rule, n2.line)
    level = {"N1": n1.value, "N2": n2.value}
    p = _p_least(t, lines, level)
    p = Bound(_up(p.value), p.rule, p.line)
    level["P"] = p.value
    pdiff = _pdiff_least(lines, {name: level[name] for name in used})
    return GapHeights(n1=n1, n2=n2, p=p, pdiff=pdiff)


def check_gap(t, lines, n1, n2, p, pdiff_bottom):
    """Refuse drawn heights (licon bottoms and the p-diffusion bottom, nm) that come closer
    than the strict gap allows"""
    check_gap_lines(lines)
    if t > min(NSDM_DIFF_TOP, NWELL_DIFF_TOP):
        raise GapError(f"n-diffusion top {t / 1000} um is past nsdm.5a at the hd nsdm edge")
    used = _used(lines)
    drawn = {"N1": n1, "N2": n2, "P": p}
    missing = [name for name in sorted(used) if drawn[name] is None]
    if missing:
        raise GapError(f"no height given for level {', '.join(missing)}")
    level = {name: drawn[name] for name in used}
    for name, least in (("N1", lambda: _n1_least(t, lines)), ("N2", lambda: _n2_least(n1, lines)),
                        ("P", lambda: _p_least(t, lines, level))):
        if name in used and drawn[name] < least().value:
            bound = least()
            raise GapError(f"{name} licon at {drawn[name] / 1000} um is below the "
                           f"{bound.value / 1000} um that {bound.rule} allows")
    least = _pdiff_least(lines, level)
    if pdiff_bottom < least.value:
        raise GapError(f"p-diffusion from {pdiff_bottom / 1000} um is below the "
                       f"{least.value / 1000} um that {least.rule} allows")


def strict_limits(lines_of_half):
    """Widest nfet finger with pfets at their least width, and widest pfet finger with nfets
    at theirs, for a strict half whose gap holds these lines"""
    least_n, least_p = nm(v("nfet_width_min")), nm(v("pfet_width_min"))
    bottom, top = nm(DIFF_N_BOTTOM), nm(DIFF_P_TOP)

    def fits(n_width, p_width):
        t = bottom + n_width
        if t > min(NSDM_DIFF_TOP, NWELL_DIFF_TOP):
            return False
        return gap_heights(t, lines_of_half).pdiff.value <= top - p_width

    if not fits(least_n, least_p):
        least = gap_heights(bottom + least_n, lines_of_half).pdiff
        raise GapError(f"even the least fingers do not fit: p-diffusion from {least.value / 1000} "
                       f"um ({least.rule}) leaves {(top - least.value) / 1000} um for a pfet")
    n_width = least_n
    while fits(n_width + 10, least_p):
        n_width += 10
    p_width = least_p
    while fits(least_n, p_width + 10):
        p_width += 10
    return Limits(variant="strict", ndiff_top=round((bottom + n_width) / 1000, 4),
                  pdiff_bottom=round((top - p_width) / 1000, 4), nfet_max=n_width / 1000,
                  pfet_max=p_width / 1000, nfet_min=v("nfet_width_min"), pfet_min=v("pfet_width_min"))


# The met1 track nearest a poly licon has its far edge within half a pitch and half a track of
# the licon centre, which licon.14 (nfet side) and licon.9 with psd.5a (pfet side) already keep
# clear of diffusion, so no pad needs a wider band.
NEAREST_TRACK_REACH = v("track_pitch") / 2 + v("m1_width") / 2
assert NEAREST_TRACK_REACH <= LICON / 2 + min(
    v("pcon_ndiff_space"), v("pcon_psdm_space") + v("implant_enclose_diff")) + 1e-9
