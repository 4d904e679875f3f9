import re

import klayout.db as db
import pytest

from odrel import generate, source
from odrel.fabric import layers
from odrel.generate import PlacementError

XOR2 = source.CELLS / "xor2_1"


def mentions(message, *nets):
    return all(re.search(rf"\b{re.escape(net)}\b", message) for net in nets)


def refusal(placement, sizes, variant="strict"):
    with pytest.raises(PlacementError) as caught:
        generate.build("xor2_1", variant, placements=placement, sizes=sizes)
    return str(caught.value)


@pytest.fixture
def ends():
    """The strict placement, read afresh for each test"""
    return source.for_variant(source.read_placements(XOR2 / "placement.toml"), "strict")[0]


@pytest.fixture(scope="session")
def relaxed_sizes(xor2_placement):
    return source.read_sizes(XOR2 / "sizes.toml", "relaxed", xor2_placement)


# refusals

def test_adjacent_pads_need_narrow_pfets(placement, relaxed_sizes):
    # B's pad in the lower gap sits next to A's, so the gap takes staggered pads, and the high
    # level pushes psdm up past what the committed nor_p finger leaves
    pad = next(pad for pad in placement.pads if pad.net == "B")
    pad.half = "lower"

    message = refusal(placement, relaxed_sizes, "relaxed")
    assert "staggered pads" in message and "licon.9" in message
    assert mentions(message, "nor_p")


# B and A end on adjacent lines of each gap, at N1 and N2. A wider nfet lifts N1 by licon.14,
# N2 follows 0.42 um above it, and psdm past N2 leaves its half's pfet less than 0.59 um. Both
# pfets are at 0.59 um, so the refusal has to name the pfet of its own half.
@pytest.mark.parametrize("nfet, pfet, half", [
    ("nor_n", "nor_p", "lower"),
    ("aoi_n", "aoi_p", "upper"),
])
def test_adjacent_end_pads_need_narrow_pfets(ends, strict_sizes, nfet, pfet, half):
    widest = source.Size(width=0.59, fingers=1)
    sizes = {**strict_sizes, "nor_p": widest, "aoi_p": widest,
             nfet: source.Size(width=0.64, fingers=1)}
    assert generate.build("xor2_1", "strict", placements=ends, sizes=sizes).placement == "ends"

    sizes[nfet] = source.Size(width=0.65, fingers=1)
    message = refusal(ends, sizes)
    assert "end pads" in message and "licon.9" in message and "N2" in message
    assert mentions(message, f"{half} gap")
    assert message.startswith(f"{pfet}: ")


def test_net_left_in_pieces(ends, strict_sizes):
    ends.straps = [strap for strap in ends.straps
                   if not (strap.net == "n" and strap.half == "lower" and "nor_p" in strap.at)]

    message = refusal(ends, strict_sizes)
    assert re.search(r"\bn\b.* in \d+ pieces", message)


def test_full_line_without_pad(placement, relaxed_sizes):
    placement.pads = [pad for pad in placement.pads if pad.net != "B"]

    message = refusal(placement, relaxed_sizes, "relaxed")
    assert "no [[pad]]" in message
    assert mentions(message, "B")


def test_pad_pin_without_pad(ends, strict_sizes):
    # strict places its end pads itself, but a pin on a pad still takes its half from [[pad]]
    ends.pads = [pad for pad in ends.pads if pad.net != "B"]

    message = refusal(ends, strict_sizes)
    assert "pin B at pad needs a pad" in message


# xor2_1 as drawn

@pytest.mark.parametrize("variant, placement, sites", [("strict", "ends", 13),
                                                       ("relaxed", "narrow", 7)])
def test_xor2_builds(variant, placement, sites):
    geometry = generate.build("xor2_1", variant)
    assert geometry.name == f"odrel_{variant}__xor2_1"
    assert geometry.placement == placement
    assert geometry.width == sites * 460
    frames = [parameters for pcell, parameters, _, _ in geometry.elements if pcell == "Frame"]
    assert [frame["sites"] for frame in frames] == [sites]
    assert len(geometry.devices) == 10


def test_gds_reads_back(strict_gds):
    layout = db.Layout()
    layout.read(str(strict_gds))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["odrel_strict__xor2_1"]

    boundary = layout.find_layer(*layers.BOUNDARY)
    assert tops[0].dbbox_per_layer(boundary) == db.DBox(0, 0, 5.98, 5.44)


# hd rail mcons sit at +-0.085 um from a shared rail line, li1 rail likewise

def drawn(variant, folder, *specs):
    """Regions of the given layers in a freshly written xor2_1"""
    path = generate.write_gds(generate.build("xor2_1", variant), folder / "cell.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    # merged() takes a flat copy, because a region read from a layout keeps referring to it
    return [db.Region(top.begin_shapes_rec(layout.find_layer(*spec))).merged() for spec in specs]


@pytest.mark.parametrize("variant", ["strict", "relaxed"])
def test_outer_rail_clearance(tmp_path, variant):
    mcons, li1 = drawn(variant, tmp_path, layers.MCON, layers.LI1)
    height = 5440
    assert min(polygon.bbox().bottom for polygon in mcons.each()) >= 85 + 190
    assert max(polygon.bbox().top for polygon in mcons.each()) <= height - 85 - 190
    assert li1.bbox().bottom >= 85 + 170
    assert li1.bbox().top <= height - 85 - 170


def test_empty_pcell_fails(tmp_path, strict_geometry):
    elements = strict_geometry.elements + [("Contacts", {"bottoms": []}, 0, 0)]
    geometry = generate.Geometry(name="empty", variant="strict", width=strict_geometry.width,
                                 elements=elements, devices=[])
    with pytest.raises(PlacementError, match="Contacts"):
        generate.write_gds(geometry, tmp_path / "empty.gds")


# licon.9: psdm 0.11 um past the pad licons of each half. relaxed pads sit on the hd track at
# 1.19 um, so psdm starts at 1.385 um. strict N2 pads have their licon top at 1.655 um (N1 at
# 1.065 um beside a drain strap, N2 0.42 um above it), so psdm starts at 1.765 um.

@pytest.mark.parametrize("variant, width, edge", [("strict", 5980, 1765), ("relaxed", 3220, 1385)])
def test_psdm_clears_pad_licons(tmp_path, variant, width, edge):
    psdm, poly, licon = drawn(variant, tmp_path, layers.PSDM, layers.POLY, layers.LICON)
    assert psdm.bbox() == db.Box(0, edge, width, 5440 - edge)

    pads = licon.interacting(poly)
    assert pads.count() > 0
    assert (pads & psdm).is_empty()
    assert pads.separation_check(psdm, 110).is_empty()
    assert not pads.separation_check(psdm, 111).is_empty()


# pin access

def built_builder():
    ends = source.for_variant(source.read_placements(XOR2 / "placement.toml"), "strict")[0]
    builder = generate.Builder("xor2_1", "strict", ends)
    builder.build()
    return builder


def pin_points(builder, port):
    pin = builder.plan.pins[port]
    (low, high), = [(low, high) for lx, net, low, high in builder.li_spans
                    if lx == pin.x and net == port and ((low + high) // 2 < 2720) == (pin.half == "lower")]
    return generate.access_points(pin.x, port, low, high, builder.metal())


@pytest.mark.parametrize("port", ["A", "B"])
def test_input_pins_keep_their_assigned_tracks(port):
    builder = built_builder()
    points = pin_points(builder, port)
    assert len(points) >= 2
    assert set(builder.plan.pins[port].tracks) <= set(points)


def test_output_pin_keeps_two_or_more():
    assert len(pin_points(built_builder(), "X")) >= 2


def blocking_strap(builder, port, track, space):
    """Strap of another net, space nm above the landing on one track of a pin"""
    x = builder.plan.pins[port].x
    bottom = track + 115 + space
    return ((x - 200, bottom, x + 200, bottom + 230), "n")


# B keeps the tracks at 3.23 and 3.57 um on line 4 of the upper half; A's strap at 3.94 um
# already sits at m1.2 above the upper one

def test_strap_at_m1_space_leaves_both_points():
    builder = built_builder()
    builder.straps.append(blocking_strap(builder, "B", 3570, 140))
    builder.check_access(builder.plan)
    assert pin_points(builder, "B") == [3230, 3570]


def test_strap_just_inside_m1_space_leaves_one_point():
    builder = built_builder()
    builder.straps.append(blocking_strap(builder, "B", 3570, 135))
    assert pin_points(builder, "B") == [3230]
    with pytest.raises(PlacementError, match=r"^pin B keeps 1 access point"):
        builder.check_access(builder.plan)


def test_same_net_metal_blocks():
    # the abstract makes every met1 that is not a pin shape an obstruction, the pin's own too
    builder = built_builder()
    box, _ = blocking_strap(builder, "B", 3570, 0)
    builder.straps.append((box, "B"))
    assert pin_points(builder, "B") == [3230]


@pytest.mark.parametrize("low, high, expected", [
    (1105, 1275, [1190]),
    (1106, 1275, []),
    (1105, 1615, [1190, 1530]),
    (1105, 1614, [1190]),
])
def test_tracks_need_the_whole_mcon(low, high, expected):
    assert generate.tracks(low, high) == expected


@pytest.mark.parametrize("variant, name", [("strict", "ends"), ("relaxed", "narrow")])
def test_builder_without_a_placement_takes_the_first_of_its_variant(variant, name):
    assert generate.Builder("xor2_1", variant).placement.name == name
