"""Folding, pad levels and the fold cases of xor2_1 ahead of signoff's drc and lvs."""

import functools
import re
from collections import defaultdict

import klayout.db as db
import pytest

from odrel import assign, fold, generate, library, pads, source
from odrel.fabric import layers, rules
from odrel.generate import Contact, PlacementError
from odrel.source import SourceError, Strap
from odrel.views import cdl, lef

DIFFERENT_ENDS = ["n", "B", "m", "A", "VPWR"]
SAME_ENDS = ["n", "B", "VGND", "A", "n"]
VARIANTS = ("strict", "relaxed")

REGIONS = ("nor_n", "nor_p", "aoi_n", "aoi_p")


def counts_of(**fingers):
    return tuple(fingers.get(region, 1) for region in REGIONS)


def mentions(message, *words):
    return all(re.search(rf"\b{re.escape(word)}\b", message) for word in words)


# chains

@pytest.mark.parametrize("count, expected", [
    (1, ["n", "B", "m", "A", "VPWR"]),
    (2, ["n", "B", "m", "A", "VPWR", "A", "m", "B", "n"]),
    (3, ["n", "B", "m", "A", "VPWR", "A", "m", "B", "n", "B", "m", "A", "VPWR"]),
    (4, ["n", "B", "m", "A", "VPWR", "A", "m", "B", "n", "B", "m", "A", "VPWR",
         "A", "m", "B", "n"]),
])
def test_chain_with_different_ends(count, expected):
    assert fold.fold_chain(DIFFERENT_ENDS, count) == expected


@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_chain_with_same_ends(count):
    folded = fold.fold_chain(SAME_ENDS, count)
    assert len(folded[1::2]) == 2 * count
    assert folded[0::4] == ["n"] * (count + 1)
    assert folded[2::4] == ["VGND"] * count


def test_chain_with_same_ends_repeats():
    assert fold.fold_chain(SAME_ENDS, 2, "repeated") == SAME_ENDS + SAME_ENDS[1:]


def test_chain_with_different_ends_cannot_repeat():
    with pytest.raises(fold.FoldError, match="cannot repeat"):
        fold.fold_chain(DIFFERENT_ENDS, 2, "repeated")
    with pytest.raises(fold.FoldError, match="mirrored or repeated"):
        fold.fold_chain(SAME_ENDS, 2, "shuffled")


def test_repeated_copies_keep_their_device_order(xor2_placement, strict_sizes):
    sizes = dict(strict_sizes, aoi_n=source.Size(width=0.36, fingers=2))
    aoi_n = fold.expand(xor2_placement, sizes, {"aoi_n": "repeated"}).region("aoi_n")
    assert aoi_n.gates == ["B", "A", "n", "B", "A", "n"]
    assert [aoi_n.gate_copy(index) for index in range(6)] == [
        (0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2)]
    mirrored = fold.expand(xor2_placement, sizes).region("aoi_n")
    assert mirrored.gates == ["B", "A", "n", "n", "A", "B"]
    assert mirrored.gate_copy(3) == (1, 2)


@pytest.mark.parametrize("count", [0, 5, "2", True, 2.0])
def test_bad_count_is_refused(count):
    with pytest.raises(fold.FoldError, match="1 to 4"):
        fold.fold_chain(DIFFERENT_ENDS, count)


@pytest.mark.parametrize("entry", ['{ width = 0.84, fingers = 0 }', '{ width = 0.84, fingers = 5 }',
                                   '{ width = 0.84, fingers = "two" }',
                                   '{ width = 0.84, fingers = true }',
                                   '{ width = 0.84, fingers = 2.5 }'],
                         ids=["0", "5", "text", "bool", "fraction"])
def test_bad_count_in_sizes_names_file_and_line(tmp_path, xor2_placement, entry):
    path = tmp_path / "sizes.toml"
    path.write_text("[strict]\nnor_n = { width = 0.42, fingers = 1 }\n"
                    f"nor_p = {entry}\naoi_n = {{ width = 0.54, fingers = 1 }}\n"
                    "aoi_p = { width = 0.88, fingers = 1 }\n")
    with pytest.raises(SourceError) as caught:
        source.read_sizes(path, "strict", xor2_placement)
    assert str(caught.value).startswith(f"{path}:3: ")
    assert "nor_p" in str(caught.value) or "fingers" in str(caught.value)


# series nodes and the schematic

def test_series_nodes_of_xor2(xor2_placement):
    assert fold.series_nodes(xor2_placement) == {
        "nor_n": set(), "nor_p": {"m"}, "aoi_n": {"q"}, "aoi_p": set()}


def test_a_strapped_node_is_not_series(placement):
    placement.straps.append(Strap(net="m", half="lower", at=["c1", "nor_p"]))
    assert fold.series_nodes(placement)["nor_p"] == set()


def test_series_copies_are_named_per_finger(xor2_placement, strict_sizes):
    sizes = dict(strict_sizes, nor_p=source.Size(width=0.42, fingers=3))
    nor_p = fold.expand(xor2_placement, sizes).region("nor_p")
    assert nor_p.nodes == ["n", "m", "VPWR", "m_1", "n", "m_2", "VPWR"]


def test_cdl_stack_per_finger_through_series_node():
    sizes = library.fold_sizes("xor2_1", "strict", counts_of(nor_p=2))
    lines = cdl.render("xor2_1", "strict", sizes=sizes, name="x").splitlines()
    stacks = [line.split()[:4] for line in lines if line.startswith("XP_nor")]
    assert stacks == [["XP_nor_a_0", "m", "A", "VPWR"], ["XP_nor_a_1", "m_1", "A", "VPWR"],
                      ["XP_nor_b_0", "n", "B", "m"], ["XP_nor_b_1", "n", "B", "m_1"]]
    assert not any("m=" in line for line in lines if line.startswith("XP_nor"))


def test_cdl_parallel_fingers_take_m():
    sizes = library.fold_sizes("xor2_1", "strict", counts_of(nor_n=3))
    lines = cdl.render("xor2_1", "strict", sizes=sizes, name="x").splitlines()
    nfets = [line for line in lines if line.startswith("XN_nor")]
    assert len(nfets) == 2 and all(line.endswith(" m=3") for line in nfets)


# shifts and width

def test_fixed_places_shift_with_the_rows_of_their_half(xor2_placement, strict_sizes):
    sizes = dict(strict_sizes, nor_n=source.Size(width=0.36, fingers=2))
    folded = fold.expand(xor2_placement, sizes)
    assert folded.shift("lower", "c", 6) == 8
    assert folded.shift("lower", "c", 1) == 1
    assert folded.shift("upper", "c", 6) == 6
    assert folded.sites == 9


def test_fixed_place_inside_a_region_is_refused(xor2_placement, strict_sizes):
    folded = fold.expand(xor2_placement, strict_sizes)
    with pytest.raises(fold.FoldError, match="inside region nor_n"):
        folded.shift("lower", "c", 3)


# pads

def test_cut_line_with_two_nets_is_refused():
    with pytest.raises(pads.PadError) as caught:
        pads.segments({("lower", "n", 4): "A", ("lower", "p", 4): "B"}, 7)
    assert mentions(str(caught.value), "A", "B", "poly.2")


def test_full_height_lines_join_the_gaps_of_their_net():
    gates = {("lower", "n", 2): "B", ("lower", "p", 2): "B", ("upper", "p", 2): "B",
             ("upper", "n", 2): "B", ("lower", "n", 5): "B"}
    segments = pads.segments(gates, 9)
    assert [segment.halves for segment in segments] == [["lower", "upper"], ["lower"]]
    assert pads.sites_of(segments, {"B": "upper"}) == {
        ("upper", 2): "B", ("lower", 5): "B", ("lower", 2): "B"}


def test_a_lone_pad_keeps_the_pad_track():
    assert list(pads.level_plans({("lower", 3): "A", ("upper", 2): "B"})) == [
        {("lower", 3): "low", ("upper", 2): "low"}]


def test_adjacent_pads_alternate_in_both_orders():
    plans = list(pads.level_plans({("lower", 2): "B", ("lower", 3): "A", ("lower", 4): "A",
                                   ("upper", 6): "n", ("upper", 7): "X"}))
    assert len(plans) == 4
    lower = {tuple(plan[("lower", line)] for line in (2, 3, 4)) for plan in plans}
    assert lower == {("low", "high", "low"), ("high", "low", "high")}


def test_stagger_from_poly2_corner_to_corner():
    # pads 0.27 wide on lines 0.46 apart are 0.19 apart across the pitch; poly.2 (0.21) corner to
    # corner needs sqrt(0.21^2 - 0.19^2) = 0.0894 in y, on the 0.01 grid 0.09, plus a pad height
    assert rules.PAD_STAGGER == pytest.approx(0.33 + 0.09)
    assert rules.PAD_HIGH == pytest.approx(1.61)


def test_staggered_pads_limit_the_pfets():
    one, two = rules.limits("relaxed"), rules.limits("relaxed", stagger=True)
    assert two.nfet_max == one.nfet_max
    # psdm 0.11 past the high licon top (1.695), pdiff 0.125 inside it, up to 2.485
    assert two.pfet_max <= round(2.485 - (1.61 + 0.085 + 0.11 + 0.125), 3)
    # strict pads end their lines, so the rule table has no staggered strict limit
    with pytest.raises(ValueError, match="strict"):
        rules.limits("strict", stagger=True)


def test_npc_band_keeps_licon4_from_diffusion_licons():
    builder = bare_builder()
    band = (0, 1000, 1000, 1370)
    for top, refused in ((910, False), (915, True)):
        builder.npc_bands = [(band, True)]
        builder.contacts = [Contact(net="n", half="lower", row="n", column=1, bottom=0, top=0,
                                    licons=[(top - 170, top)])]
        if refused:
            with pytest.raises(PlacementError, match=r"licon\.4") as caught:
                builder.check_npc()
            assert mentions(str(caught.value), "n")
        else:
            builder.check_npc()
    # a pad's own square is not a band
    builder.npc_bands = [(band, False)]
    builder.check_npc()


# fold cases of xor2_1

PLACEMENTS = source.read_placements(source.CELLS / "xor2_1" / "placement.toml")
NARROW = PLACEMENTS[0]
ENDS = source.for_variant(PLACEMENTS, "strict")[0]
GATES = {region.name: len(region.gates) for region in NARROW.regions}

# Strict fold cases that the ends placement does not build. The acceptance rule asks for every
# combination of one and two fingers in both variants, so each stays in as a listed miss.
P_ADJACENT = ("a strict gap has one P level, and the folded {region} puts the P pads of B and A "
              "on adjacent lines 8 and 9 (poly.2)")
P_BESIDE_N2 = ("{region} at {count} puts a P pad beside an N2 pad on line {line} of the {half} "
               "gap, and the p-diffusion from 2.31 um (licon.9 and psd.5a above P) leaves less "
               "than the least pfet")


def strict_miss(region, count):
    if region == "nor_n" and count == 2:
        reason = ("the ends placement takes the end pads of nor_n at two fingers, but no wiring "
                  "exists (m1.2 between A and B, pin access of A)")
    elif region == "nor_n":
        reason = P_BESIDE_N2.format(region=region, count=count, line=9, half="lower")
    elif region == "aoi_n":
        reason = P_BESIDE_N2.format(region=region, count=count, line=8, half="upper")
    else:
        reason = P_ADJACENT.format(region=region)
    return pytest.mark.xfail(strict=True, raises=PlacementError, reason=f"listed miss: {reason}")


def fold_params(counts, ids):
    """(variant, region, count) of each region at each count, the strict ones listed as misses"""
    return [pytest.param(variant, region, count, id=ids.format(variant=variant, region=region,
                                                                count=count),
                         marks=[strict_miss(region, count)] if variant == "strict" else [])
            for count in counts for region in REGIONS for variant in VARIANTS]


def fold_case(variant, counts, placements=None):
    return generate.build("xor2_1", variant, placements=placements,
                          sizes=library.fold_sizes("xor2_1", variant, counts))


@functools.cache
def drawn(variant, counts):
    """A fold case's geometry or its refusal, drawn once for every test that asks"""
    try:
        return fold_case(variant, counts)
    except PlacementError as error:
        return error


def fold_geometry(variant, counts):
    outcome = drawn(variant, counts)
    if isinstance(outcome, PlacementError):
        raise outcome
    return outcome


def placement_case(variant, placement, counts):
    builder = generate.Builder("xor2_1", variant, placement,
                               sizes=library.fold_sizes("xor2_1", variant, counts))
    return builder, builder.build()


@pytest.mark.parametrize("variant, region, count", fold_params([2], "{region}-{variant}"))
def test_every_region_folds_to_two(variant, region, count):
    geometry = fold_geometry(variant, counts_of(**{region: count}))
    devices = [device for device in geometry.devices if device.region == region]
    assert len(devices) == GATES[region] * 2


@pytest.mark.parametrize("variant, region, count",
                         fold_params([3, 4], "{count}-{region}-{variant}"))
def test_region_alone_folds_to_three_and_four(variant, region, count):
    geometry = fold_geometry(variant, counts_of(**{region: count}))
    devices = [device for device in geometry.devices if device.region == region]
    assert len(devices) == GATES[region] * count


@pytest.mark.parametrize("counts", [counts for _, counts in library.FOLDS])
def test_strict_fold_case_builds_or_names_rule_and_net(counts):
    outcome = drawn("strict", counts)
    if not isinstance(outcome, PlacementError):
        return
    message = str(outcome)
    assert not isinstance(outcome, generate.Undecided), message
    assert re.search(r"\b(poly\.2|licon\.9|m1\.2|li\.3|pin access)\b", message), message
    assert re.search(r"\b(nets?|between|of) [ABXnr]\b", message), message


def test_narrow_placement_refuses_aoi_p_with_net_and_rule():
    # the narrow placement serves the relaxed variant only
    with pytest.raises(PlacementError) as caught:
        placement_case("relaxed", NARROW, counts_of(aoi_p=2))
    message = str(caught.value)
    assert message.startswith(assign.NO_WIRING)
    assert re.search(r"\b(m1\.2|li\.3|pin access)\b", message), message
    assert mentions(message, "B", "r")


@pytest.mark.parametrize("variant, placement, first", [
    ("relaxed", NARROW, assign.NO_WIRING),
    ("strict", ENDS, "no staggering of the pads fits: "),
], ids=["relaxed", "strict"])
def test_refusal_names_each_chain_order_tried(variant, placement, first):
    # aoi_n's chain runs from VGND to VGND, so its fold may repeat; nor_p's may not. The strict
    # counts are refused when the sizes are checked, before any wiring.
    with pytest.raises(PlacementError) as caught:
        placement_case(variant, placement, counts_of(nor_p=2, aoi_n=2))
    message = str(caught.value)
    if variant == "strict":
        lead = "no chain order takes the strict end pads at these counts: "
        assert lead in message
        message = message.split(lead, 1)[1]
    assert message.startswith(first)
    assert "; with aoi_n repeated: " + first in message


def test_fold_at_committed_widths_is_refused():
    # two fingers of nor_n need staggered pads, and the committed 0.84 um nor_p is wider than the
    # 0.55 um that they leave
    sizes = source.read_sizes(source.CELLS / "xor2_1" / "sizes.toml", "relaxed", PLACEMENTS)
    sizes["nor_n"] = source.Size(width=0.42, fingers=2)
    with pytest.raises(PlacementError) as caught:
        generate.build("xor2_1", "relaxed", sizes=sizes)
    assert mentions(str(caught.value), "nor_p", "licon.9")


def test_strict_fold_at_committed_widths_is_refused_before_wiring():
    # two fingers of aoi_n put a P pad beside an N2 pad in the upper gap, and no pfet fits above it
    sizes = source.read_sizes(source.CELLS / "xor2_1" / "sizes.toml", "strict", PLACEMENTS)
    sizes["aoi_n"] = source.Size(width=sizes["aoi_n"].width, fingers=2)
    with pytest.raises(PlacementError) as caught:
        generate.build("xor2_1", "strict", sizes=sizes)
    message = str(caught.value)
    assert assign.NO_WIRING not in message
    assert mentions(message, "upper", "licon.9")


def test_fold_case_sizes():
    sizes = library.fold_sizes("xor2_1", "strict", counts_of(nor_n=2))
    assert sizes["nor_n"] == source.Size(width=0.36, fingers=2)
    assert sizes["nor_p"] == source.Size(width=0.58, fingers=1)
    assert sizes["aoi_p"] == source.Size(width=0.58, fingers=1)
    sizes = library.fold_sizes("xor2_1", "relaxed", counts_of(nor_n=2))
    assert sizes["nor_n"] == source.Size(width=0.36, fingers=2)
    assert sizes["nor_p"] == source.Size(width=0.55, fingers=1)
    assert sizes["aoi_p"] == source.Size(width=0.97, fingers=1)
    sizes = library.fold_sizes("xor2_1", "relaxed", counts_of(nor_p=2))
    assert sizes["nor_p"] == source.Size(width=0.42, fingers=2)


def test_fold_case_needs_a_count_per_region():
    with pytest.raises(ValueError, match="4 regions, and 3 counts"):
        library.fold_sizes("xor2_1", "strict", (2, 1, 1))


# relaxed sites from the 7-site narrow placement, strict ones from the 13-site ends placement
AREAS = [("nor_n", 2, 9, 15), ("nor_n", 3, 11, 17), ("nor_n", 4, 13, 19), ("nor_p", 2, 9, 15),
         ("aoi_n", 2, 10, 16)]


@pytest.mark.parametrize("variant, region, count, sites", [
    *[pytest.param("relaxed", region, count, sites, id=f"relaxed-{region}-{count}-{sites}")
      for region, count, sites, _ in AREAS],
    pytest.param("strict", "nor_n", 1, 13, id="strict-one finger-13"),
    *[pytest.param("strict", region, count, sites, id=f"strict-{region}-{count}-{sites}",
                   marks=strict_miss(region, count))
      for region, count, _, sites in AREAS],
])
def test_fold_area_is_sites_by_pitch_by_height(tmp_path, variant, region, count, sites):
    # a count adds the region's gates to its row, and the pin column right of it moves with it
    counts = counts_of(**{region: count})
    if variant == "strict":
        fold_geometry(variant, counts)
    gds, _, _ = library.build_fold("xor2_1", variant, counts, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    boundary = layout.top_cell().dbbox_per_layer(layout.find_layer(*layers.BOUNDARY))
    assert (boundary.width(), boundary.height()) == (pytest.approx(sites * 0.46),
                                                     pytest.approx(5.44))
    assert boundary.width() * boundary.height() == pytest.approx(sites * 0.46 * 5.44)
    text = (tmp_path / "lef" / f"{gds.stem}.lef").read_text()
    assert f"SIZE {sites * 0.46:.3f} BY 5.440 ;" in text


def npc_boxes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    npc = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layers.NPC))).merged()
    boxes = sorted((polygon.bbox() for polygon in npc.each()),
                   key=lambda box: (box.left, box.bottom))
    return ([box for box in boxes if box.top < 2720], [box for box in boxes if box.bottom > 2720])


def test_staggered_pads_share_one_npc_band(tmp_path):
    gds, _, _ = library.build_fold("xor2_1", "relaxed", counts_of(nor_n=2), tmp_path)
    lower, _ = npc_boxes(gds)
    # one band 0.185 um (half a licon and 0.1 um) around the licons of lines 2 to 5
    # (x = 1.15 to 2.53 um) at 1.19 and 1.61 um
    assert lower == [db.Box(965, 1005, 2715, 1795)]


def test_end_pads_share_one_npc_band(tmp_path):
    sizes = {region: source.Size(width=0.36 if region.endswith("_n") else 0.42, fingers=1)
             for region in REGIONS}
    gds = generate.write_gds(generate.build("xor2_1", "strict", sizes=sizes),
                             tmp_path / "ends.gds")
    lower, upper = npc_boxes(gds)
    # N1 and N2 licons centred at 1.15 and 1.57 um (bottoms 1.065 and 1.485) on lines 4 and 5
    # (x = 2.07 and 2.53 um) take one band 0.185 um around them. A's P pad on line 9 (x = 4.37)
    # sits licon.14 above the 0.36 um nor_n (0.235 + 0.36 + 0.19 = 0.785, centred at 0.87) in a
    # square of its own.
    assert lower == [db.Box(1885, 965, 2715, 1755), db.Box(4185, 685, 4555, 1055)]
    # The upper half holds N1, N2 and N1 on lines 4 to 6, mirrored about 2.72 um, and the P pads
    # of B and n on lines 8 and 10, poly.2 above the nfet dummy of line 8
    # (0.235 + 0.36 + 0.08 + 0.21 = 0.885, centred at 0.97, so 4.47 um in the cell).
    assert upper == [db.Box(1885, 3685, 3175, 4475), db.Box(3725, 4285, 4095, 4655),
                     db.Box(4645, 4285, 5015, 4655)]


def test_fold_views_read_back(tmp_path):
    gds, netlist, _ = library.build_fold("xor2_1", "relaxed", counts_of(nor_p=2), tmp_path)
    assert ".subckt odrel_relaxed__xor2_1_f1211 " in netlist.read_text()
    text = lef.macro_lef(gds, source.read_placement(source.CELLS / "xor2_1" /
                                                    "placement.toml").ports)
    assert "MACRO odrel_relaxed__xor2_1_f1211" in text


# limits just past

# the relaxed limit of a staggered half, and the strict one of the end pads at one finger
@pytest.mark.parametrize("variant, counts, width, refused", [
    ("relaxed", counts_of(nor_n=2), 0.55, False), ("relaxed", counts_of(nor_n=2), 0.56, True),
    ("strict", counts_of(), 0.59, False), ("strict", counts_of(), 0.60, True),
], ids=["relaxed-0.55", "relaxed-0.56", "strict-0.59", "strict-0.60"])
def test_pfet_just_past_the_limit_of_its_half(variant, counts, width, refused):
    placement = ENDS if variant == "strict" else NARROW
    sizes = library.fold_sizes("xor2_1", variant, counts)
    sizes["nor_p"] = source.Size(width=width, fingers=1)
    if not refused:
        generate.Builder("xor2_1", variant, placement, sizes=sizes).build()
        return
    with pytest.raises(PlacementError) as caught:
        generate.Builder("xor2_1", variant, placement, sizes=sizes)
    limit = round(width - 0.01, 2)
    assert mentions(str(caught.value), "nor_p", "lower", str(limit))
    # the strict refusal does not name its rule, a miss listed in tests/test_limits.py
    if variant == "relaxed":
        assert mentions(str(caught.value), "licon.9")


@pytest.mark.parametrize("counts, column", [((2, 3), 10), ((3, 2), 10), ((2, 1), 8), ((1, 2), 8)])
def test_a_fixed_column_moves_by_the_larger_row(xor2_placement, strict_sizes, counts, column):
    sizes = dict(strict_sizes, nor_n=source.Size(width=0.36, fingers=counts[0]),
                 nor_p=source.Size(width=0.42, fingers=counts[1]))
    assert fold.expand(xor2_placement, sizes).shift("lower", "c", 6) == column


@pytest.mark.parametrize("place, shifted", [(6, 9), (5, None)])
def test_a_column_just_right_of_a_region_moves(xor2_placement, strict_sizes, place, shifted):
    sizes = dict(strict_sizes, aoi_n=source.Size(width=0.36, fingers=2))
    folded = fold.expand(xor2_placement, sizes)
    if shifted is None:
        with pytest.raises(fold.FoldError, match="inside region aoi_n"):
            folded.shift("upper", "c", place)
    else:
        assert folded.shift("upper", "c", place) == shifted


def bare_builder():
    return generate.Builder.__new__(generate.Builder)


def region_of(row, width):
    return fold.Placed(name="r", half="lower", row=row, column=2, fingers=1, width=width,
                       chain=["a", "g", "b"], per_finger=1, series=set())


@pytest.mark.parametrize("edge, refused", [(1945, False), (1950, True)])
def test_shortened_dummy_must_span_its_diffusion(edge, refused):
    # a pfet row of 0.54 um starts at 2.485 - 0.54 = 1.945 um
    builder, pieces = bare_builder(), defaultdict(list)
    arguments = ("lower", 5, "B", "p", "dummy", region_of("p", 0.54), edge, 0, pieces)
    if refused:
        with pytest.raises(PlacementError, match=r"poly\.2") as caught:
            builder.beside(*arguments)
        assert mentions(str(caught.value), "B")
    else:
        builder.beside(*arguments)
        assert pieces[("lower", 5)] == [[edge, 2720 - 105, None]]


@pytest.mark.parametrize("edge, refused", [(1945, False), (1950, True)])
def test_gate_piece_keeps_poly4_from_an_empty_position(edge, refused):
    builder, pieces = bare_builder(), defaultdict(list)
    arguments = ("lower", 4, "A", "p", "empty", region_of("p", 0.54), 0, edge, pieces)
    if refused:
        with pytest.raises(PlacementError, match=r"poly\.4"):
            builder.beside(*arguments)
    else:
        builder.beside(*arguments)
        assert not pieces


# source of a folded cell

@pytest.mark.parametrize("text, words", [
    ('sites = 7\n', "sites"),
    ('[[pad]]\nnet = "A"\nhalf = "lower"\nline = 3\n', "names no line"),
    ('[[strap]]\nnet = "n"\nhalf = "lower"\nat = ["c1", "x2"]\n', "x2"),
    ('[[strap]]\nnet = "n"\nhalf = "lower"\nlevel = "n"\nat = ["c1", "c2"]\n', "names no level"),
    ('[pins]\nB = "pad"\n', "no [[pad]]"),
], ids=["sites", "pad line", "strap place", "strap level", "pin pad"])
def test_old_or_garbled_placement_is_refused(tmp_path, text, words):
    region = ('[[region]]\nname = "inv_n"\nhalf = "lower"\nrow = "n"\ncolumn = 2\n'
              'chain = ["VGND", "A", "Y"]\n\n')
    path = tmp_path / "placement.toml"
    path.write_text(text + "\n" + region)
    with pytest.raises(SourceError) as caught:
        source.read_placement(path)
    assert str(caught.value).startswith(f"{path}:")
    assert words in str(caught.value)


@pytest.mark.parametrize("spans, expected", [
    ([(300, 800), (1600, 2400)], [(300, 800), (1600, 2400)]),
    ([(1600, 2400), (300, 800)], [(300, 800), (1600, 2400)]),
    ([(300, 1100), (1270, 2400)], [(300, 1100), (1270, 2400)]),
    ([(300, 1100), (1265, 2400)], [(300, 2400)]),
    ([(300, 800), (900, 1000)], [(300, 1000)]),
], ids=["apart", "apart, other order", "li.3 apart", "just inside li.3", "one row"])
def test_column_li1_splits_at_the_gap(spans, expected):
    assert generate.strips(spans, (1190, 4250), 170) == expected


# the list of signoff/folds.toml against what builds

def outcome(name, built):
    return library.FoldOutcome(name=name, variant="strict", counts=(1, 1, 1, 1), built=built,
                               text="", seconds=0.0)


def test_fold_list_differences_both_ways():
    outcomes = [outcome("a", True), outcome("b", True), outcome("c", False)]
    assert library.fold_list_differences(outcomes, ["a", "b"]) == ([], [])
    assert library.fold_list_differences(outcomes, ["a"]) == (["b"], [])
    assert library.fold_list_differences(outcomes, ["a", "b", "c"]) == ([], ["c"])


def test_committed_fold_list_is_read():
    listed = library.listed_folds()
    assert "odrel_relaxed__xor2_1_f1121" in listed
    assert all(name.startswith("odrel_") for name in listed)
    # of the strict cases only one finger builds, and the others are listed misses above
    assert [name for name in listed if name.startswith("odrel_strict__")] == [
        "odrel_strict__xor2_1_f1111"]


def test_garbled_fold_list_fails(tmp_path):
    path = tmp_path / "folds.toml"
    path.write_text("[library]\ncells = [\"a\"\n")
    with pytest.raises(ValueError):
        library.listed_folds(path)


def test_fold_table_rows(tmp_path):
    def case(variant, built, text, seconds, nodes, undecided=False):
        return library.FoldOutcome(name=f"x_{variant}", variant=variant, counts=(1, 1, 1, 2),
                                   built=built, text=text, seconds=seconds, sites=7, nodes=nodes,
                                   undecided=undecided, placement="narrow" if built else "")
    outcomes = [case("strict", True, "mirrored", 1.5, 3),
                case("relaxed", False, assign.NO_WIRING + "m1.2 between B and r", 4.25, 40)]
    text = library.fold_table(outcomes, "python -m odrel folds --table t.rst", "scipy 0, HiGHS 0")
    assert text.startswith(".. Generated by python -m odrel folds --table t.rst")
    assert "Drawn with scipy 0, HiGHS 0," in text
    assert "The slowest case that builds is x_strict, 1.5 s and 3 nodes." in text
    assert "The slowest refusal is x_relaxed, 4.2 s and 40 nodes." in text
    assert "     - built, narrow, 7 sites, mirrored\n     - refused: m1.2 between B and r\n" in text
    assert "     - 1.5 / 4.2\n     - 3 / 40\n" in text

    built = [outcomes[0], case("relaxed", True, "mirrored", 1.0, 2)]
    text = library.fold_table(built, "python -m odrel folds", "scipy 0, HiGHS 0")
    assert "The slowest case that builds is x_strict, 1.5 s and 3 nodes.\nNo case is refused.\n" in text

    outcomes[1] = case("relaxed", False, "the wiring program is undecided", 9.0, 5000, True)
    text = library.fold_table(outcomes, "python -m odrel folds", "scipy 0, HiGHS 0")
    assert "     - undecided: the wiring program is undecided\n" in text


@pytest.mark.parametrize("built", [True, False])
def test_slowest_case_in_either_order(built):
    cases = [library.FoldOutcome(name=name, variant="strict", counts=(1, 1, 1, 1), built=built,
                                 text="", seconds=seconds) for name, seconds in (("a", 2.0), ("b", 3.0))]
    other = library.FoldOutcome(name="c", variant="strict", counts=(1, 1, 1, 1), built=not built,
                                text="", seconds=9.0)
    assert library.slowest(cases + [other], built).name == "b"
    assert library.slowest([other] + cases[::-1], built).name == "b"
    assert library.slowest([other], built) is None


def test_solver_versions_are_named():
    assert re.fullmatch(r"scipy \d+\.\d+\.\d+, HiGHS \d+\.\d+\.\d+", library.solver_versions())


# placements tried in order

def test_one_finger_takes_the_first_placement_and_a_fold_the_second():
    assert [placement.name for placement in PLACEMENTS] == ["narrow", "wide", "ends"]
    assert [placement.name for placement in source.for_variant(PLACEMENTS, "relaxed")] == [
        "narrow", "wide"]
    assert [placement.name for placement in source.for_variant(PLACEMENTS, "strict")] == ["ends"]
    first = fold_geometry("relaxed", counts_of())
    second = fold_geometry("relaxed", counts_of(aoi_p=2))
    assert (first.placement, first.width // 460) == ("narrow", 7)
    assert (second.placement, second.width // 460) == ("wide", 11)
    strict = fold_geometry("strict", counts_of())
    assert (strict.placement, strict.width // 460) == ("ends", 13)


def test_a_builder_without_placement_takes_one_of_its_variant():
    assert generate.Builder("xor2_1", "strict").placement.name == "ends"
    assert generate.Builder("xor2_1", "relaxed").placement.name == "narrow"


def test_no_placement_serves_the_variant():
    again = source.Placement(**{**NARROW.__dict__, "name": "narrow again"})
    with pytest.raises(SourceError, match="no placement serves the strict variant"):
        fold_case("strict", counts_of(), placements=[NARROW, again])


def test_no_placement_wires_gives_each_reason():
    again = source.Placement(**{**NARROW.__dict__, "name": "narrow again"})
    with pytest.raises(PlacementError) as caught:
        fold_case("relaxed", counts_of(aoi_p=2), placements=[NARROW, again])
    message = str(caught.value)
    assert not isinstance(caught.value, generate.Undecided)
    assert message.startswith("no placement wires at these sizes. ")
    for name in ("narrow", "narrow again"):
        reason = message.split(f"placement '{name}': ")[1]
        assert reason.startswith(assign.NO_WIRING + "m1.2 between B and n")
    assert "not searched" not in message


def test_undecided_first_placement_ends_the_case(monkeypatch):
    # nor_p and aoi_n at two: the narrow placement spends one node on each of its two chain
    # orders before it is proven to have no wiring, and the wide one wires with one more
    tried = []
    init = generate.Builder.__init__

    def spy(self, cell, variant, placement=None, *args, **kwargs):
        tried.append(placement.name)
        init(self, cell, variant, placement, *args, **kwargs)

    monkeypatch.setattr(generate.Builder, "__init__", spy)
    sizes = library.fold_sizes("xor2_1", "relaxed", counts_of(nor_p=2, aoi_n=2))
    with pytest.raises(generate.Undecided) as caught:
        generate.build("xor2_1", "relaxed", sizes=sizes, nodes=1)
    assert tried == ["narrow"]
    assert caught.value.nodes == 1

    tried.clear()
    geometry = generate.build("xor2_1", "relaxed", sizes=sizes, nodes=3)
    assert tried == ["narrow", "wide"]
    assert (geometry.placement, geometry.nodes) == ("wide", 3)


@pytest.mark.parametrize("name, words, entry", [
    ("unknown_net", "placement 'wide': [[strap]] names s, which is no net of its regions",
     ["[[placement.strap]]", 'net = "s"']),
    ("unknown_region", "placement 'wide': place 'aoi_q' is not a region",
     ["[[placement.strap]]", 'net = "X"', 'half = "upper"', 'at = ["aoi_q", "c7"]']),
    ("moved_row", "placement 'wide': the regions must be those of the first placement",
     ["[[placement]]", 'name = "wide"']),
])
def test_faulty_second_placement_is_refused_with_file_and_entry(name, words, entry):
    path = source.ROOT / "tests" / "cases" / "placements" / f"{name}.toml"
    with pytest.raises(SourceError) as caught:
        source.read_placements(path)
    message = str(caught.value)
    match = re.match(rf"{re.escape(str(path))}:(\d+): ", message)
    assert match, message
    assert words in message
    line = int(match.group(1))
    assert path.read_text().splitlines()[line - 1:line - 1 + len(entry)] == entry
