import re

import klayout.db as db
import pytest

from odrel import generate
from odrel.fabric import layers
from odrel.generate import PlacementError


def mentions(message, *nets):
    return all(re.search(rf"\b{re.escape(net)}\b", message) for net in nets)


def refusal(placement, sizes):
    with pytest.raises(PlacementError) as caught:
        generate.build("xor2_1", "strict", placements=placement, sizes=sizes)
    return str(caught.value)


# refusals

def test_adjacent_pads_need_narrow_pfets(placement, strict_sizes):
    # B's pad in the lower gap sits next to A's, so the gap takes staggered pads, and the high
    # level pushes psdm up past what the committed nor_p finger leaves
    pad = next(pad for pad in placement.pads if pad.net == "B")
    pad.half = "lower"

    message = refusal(placement, strict_sizes)
    assert "staggered pads" in message and "licon.9" in message
    assert mentions(message, "nor_p")


def test_net_left_in_pieces(placement, strict_sizes):
    placement.straps = [strap for strap in placement.straps
                        if not (strap.net == "n" and strap.half == "lower" and "nor_p" in strap.at)]

    message = refusal(placement, strict_sizes)
    assert re.search(r"\bn\b.* in \d+ pieces", message)


def test_full_line_without_pad(placement, strict_sizes):
    placement.pads = [pad for pad in placement.pads if pad.net != "B"]

    message = refusal(placement, strict_sizes)
    assert "no [[pad]]" in message
    assert mentions(message, "B")


# xor2_1 as drawn

@pytest.mark.parametrize("variant", ["strict", "relaxed"])
def test_xor2_builds(variant):
    geometry = generate.build("xor2_1", variant)
    assert geometry.name == f"odrel_{variant}__xor2_1"
    assert geometry.width == 3220
    frames = [parameters for pcell, parameters, _, _ in geometry.elements if pcell == "Frame"]
    assert [frame["sites"] for frame in frames] == [7]
    assert len(geometry.devices) == 10


def test_gds_reads_back(strict_gds):
    layout = db.Layout()
    layout.read(str(strict_gds))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["odrel_strict__xor2_1"]

    boundary = layout.find_layer(*layers.BOUNDARY)
    assert tops[0].dbbox_per_layer(boundary) == db.DBox(0, 0, 3.22, 5.44)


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


# licon.9: psdm 0.11 um past the pad licons of each half

@pytest.mark.parametrize("variant", ["strict", "relaxed"])
def test_psdm_clears_pad_licons(tmp_path, variant):
    psdm, = drawn(variant, tmp_path, layers.PSDM)
    assert psdm.bbox() == db.Box(0, 1385, 3220, 5440 - 1385)


# pin access

def built_builder():
    builder = generate.Builder("xor2_1", "strict")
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


def test_strap_at_m1_space_leaves_both_points():
    builder = built_builder()
    builder.straps.append(blocking_strap(builder, "B", 4590, 140))
    builder.check_access(builder.plan)
    assert pin_points(builder, "B") == [4250, 4590]


def test_strap_just_inside_m1_space_leaves_one_point():
    builder = built_builder()
    builder.straps.append(blocking_strap(builder, "B", 4590, 135))
    assert pin_points(builder, "B") == [4250]
    with pytest.raises(PlacementError, match=r"^pin B keeps 1 access point"):
        builder.check_access(builder.plan)


def test_same_net_metal_blocks():
    # the abstract makes every met1 that is not a pin shape an obstruction, the pin's own too
    builder = built_builder()
    box, _ = blocking_strap(builder, "B", 4590, 0)
    builder.straps.append((box, "B"))
    assert pin_points(builder, "B") == [4250]


@pytest.mark.parametrize("low, high, expected", [
    (1105, 1275, [1190]),
    (1106, 1275, []),
    (1105, 1615, [1190, 1530]),
    (1105, 1614, [1190]),
])
def test_tracks_need_the_whole_mcon(low, high, expected):
    assert generate.tracks(low, high) == expected
