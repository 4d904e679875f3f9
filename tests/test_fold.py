"""Folding, pad levels and the fold cases of xor2_1 ahead of signoff's drc and lvs."""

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
    for variant in VARIANTS:
        one, two = rules.limits(variant), rules.limits(variant, stagger=True)
        assert two.nfet_max == one.nfet_max
        # psdm 0.11 past the high licon top (1.695), pdiff 0.125 inside it, up to 2.485
        assert two.pfet_max <= round(2.485 - (1.61 + 0.085 + 0.11 + 0.125), 3)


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
GATES = {region.name: len(region.gates) for region in NARROW.regions}


def fold_case(variant, counts, placements=None):
    return generate.build("xor2_1", variant, placements=placements,
                          sizes=library.fold_sizes("xor2_1", variant, counts))


def narrow_case(variant, counts):
    builder = generate.Builder("xor2_1", variant, NARROW,
                               sizes=library.fold_sizes("xor2_1", variant, counts))
    return builder, builder.build()


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("region", REGIONS)
def test_every_region_folds_to_two(variant, region):
    geometry = fold_case(variant, counts_of(**{region: 2}))
    devices = [device for device in geometry.devices if device.region == region]
    assert len(devices) == GATES[region] * 2


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("region", REGIONS)
@pytest.mark.parametrize("count", [3, 4])
def test_region_alone_folds_to_three_and_four(variant, region, count):
    geometry = fold_case(variant, counts_of(**{region: count}))
    devices = [device for device in geometry.devices if device.region == region]
    assert len(devices) == GATES[region] * count


@pytest.mark.parametrize("variant", VARIANTS)
def test_narrow_placement_refuses_aoi_p_with_net_and_rule(variant):
    with pytest.raises(PlacementError) as caught:
        narrow_case(variant, counts_of(aoi_p=2))
    message = str(caught.value)
    assert message.startswith(assign.NO_WIRING)
    assert re.search(r"\b(m1\.2|li\.3|pin access)\b", message), message
    assert mentions(message, "B", "r")


def test_refusal_names_each_chain_order_tried():
    # aoi_n's chain runs from VGND to VGND, so its fold may repeat; nor_p's may not
    with pytest.raises(PlacementError) as caught:
        narrow_case("strict", counts_of(nor_p=2, aoi_n=2))
    message = str(caught.value)
    assert message.startswith(assign.NO_WIRING)
    assert "; with aoi_n repeated: " in message


def test_fold_at_committed_widths_is_refused():
    # two fingers of nor_n need staggered pads, and the committed 0.84 um nor_p is wider than the
    # 0.54 um that they leave
    placement = source.read_placement(source.CELLS / "xor2_1" / "placement.toml")
    sizes = source.read_sizes(source.CELLS / "xor2_1" / "sizes.toml", "strict", placement)
    sizes["nor_n"] = source.Size(width=0.42, fingers=2)
    with pytest.raises(PlacementError) as caught:
        generate.build("xor2_1", "strict", sizes=sizes)
    assert mentions(str(caught.value), "nor_p", "licon.9")


def test_fold_case_sizes():
    sizes = library.fold_sizes("xor2_1", "strict", counts_of(nor_n=2))
    assert sizes["nor_n"] == source.Size(width=0.36, fingers=2)
    assert sizes["nor_p"] == source.Size(width=0.54, fingers=1)
    assert sizes["aoi_p"] == source.Size(width=0.88, fingers=1)
    sizes = library.fold_sizes("xor2_1", "relaxed", counts_of(nor_p=2))
    assert sizes["nor_p"] == source.Size(width=0.42, fingers=2)


def test_fold_case_needs_a_count_per_region():
    with pytest.raises(ValueError, match="4 regions, and 3 counts"):
        library.fold_sizes("xor2_1", "strict", (2, 1, 1))


@pytest.mark.parametrize("region, count, sites", [
    ("nor_n", 2, 9), ("nor_n", 3, 11), ("nor_n", 4, 13), ("nor_p", 2, 9), ("aoi_n", 2, 10)])
def test_fold_area_is_sites_by_pitch_by_height(tmp_path, region, count, sites):
    # a count adds the region's gates to its row, and the pin column right of it moves with it
    gds, _, _ = library.build_fold("xor2_1", "strict", counts_of(**{region: count}), tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    boundary = layout.top_cell().dbbox_per_layer(layout.find_layer(*layers.BOUNDARY))
    assert (boundary.width(), boundary.height()) == (pytest.approx(sites * 0.46),
                                                     pytest.approx(5.44))
    assert boundary.width() * boundary.height() == pytest.approx(sites * 0.46 * 5.44)
    text = (tmp_path / "lef" / f"{gds.stem}.lef").read_text()
    assert f"SIZE {sites * 0.46:.3f} BY 5.440 ;" in text


def test_staggered_pads_share_one_npc_band(tmp_path):
    gds, _, _ = library.build_fold("xor2_1", "strict", counts_of(nor_n=2), tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    npc = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layers.NPC))).merged()
    lower = [polygon.bbox() for polygon in npc.each() if polygon.bbox().top < 2720]
    # one band 0.185 um (half a licon and 0.1 um) around the licons of lines 2 to 5
    # (x = 1.15 to 2.53 um) at 1.19 and 1.61 um
    assert lower == [db.Box(965, 1005, 2715, 1795)]


def test_fold_views_read_back(tmp_path):
    gds, netlist, _ = library.build_fold("xor2_1", "relaxed", counts_of(nor_p=2), tmp_path)
    assert ".subckt odrel_relaxed__xor2_1_f1211 " in netlist.read_text()
    text = lef.macro_lef(gds, source.read_placement(source.CELLS / "xor2_1" /
                                                    "placement.toml").ports)
    assert "MACRO odrel_relaxed__xor2_1_f1211" in text


# limits just past

@pytest.mark.parametrize("width, refused", [(0.54, False), (0.55, True)])
def test_pfet_just_past_the_staggered_limit(width, refused):
    sizes = library.fold_sizes("xor2_1", "strict", counts_of(nor_n=2))
    sizes["nor_p"] = source.Size(width=width, fingers=1)
    if not refused:
        generate.Builder("xor2_1", "strict", sizes=sizes).build()
        return
    with pytest.raises(PlacementError) as caught:
        generate.Builder("xor2_1", "strict", sizes=sizes)
    assert mentions(str(caught.value), "nor_p", "licon.9", "0.54")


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
    assert "odrel_strict__xor2_1_f1121" in listed
    assert all(name.startswith("odrel_") for name in listed)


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
    assert [placement.name for placement in PLACEMENTS] == ["narrow", "wide"]
    first = fold_case("strict", counts_of())
    second = fold_case("strict", counts_of(aoi_p=2))
    assert (first.placement, first.width // 460) == ("narrow", 7)
    assert (second.placement, second.width // 460) == ("wide", 11)


def test_no_placement_wires_gives_each_reason():
    again = source.Placement(**{**NARROW.__dict__, "name": "narrow again"})
    with pytest.raises(PlacementError) as caught:
        fold_case("strict", counts_of(aoi_p=2), placements=[NARROW, again])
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
    sizes = library.fold_sizes("xor2_1", "strict", counts_of(nor_p=2, aoi_n=2))
    with pytest.raises(generate.Undecided) as caught:
        generate.build("xor2_1", "strict", sizes=sizes, nodes=1)
    assert tried == ["narrow"]
    assert caught.value.nodes == 1

    tried.clear()
    geometry = generate.build("xor2_1", "strict", sizes=sizes, nodes=3)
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
