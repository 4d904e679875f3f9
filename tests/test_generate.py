import re

import klayout.db as db
import pytest

from odrel import generate
from odrel.fabric import layers
from odrel.generate import PlacementError
from odrel.source import Strap


def mentions(message, *nets):
    return all(re.search(rf"\b{re.escape(net)}\b", message) for net in nets)


def refusal(placement, sizes):
    with pytest.raises(PlacementError) as caught:
        generate.build("xor2_1", "strict", placement=placement, sizes=sizes)
    return str(caught.value)


# refusals

def test_adjacent_pads_in_one_half(placement, strict_sizes):
    pad = next(pad for pad in placement.pads if pad.net == "B")
    pad.half = "lower"
    assert (pad.line, next(pad.line for pad in placement.pads if pad.net == "A")) == (2, 3)

    message = refusal(placement, strict_sizes)
    assert "adjacent" in message
    assert mentions(message, "A", "B")


def test_net_left_in_pieces(placement, strict_sizes):
    placement.straps = [strap for strap in placement.straps
                        if not (strap.net == "n" and strap.half == "lower" and strap.level == "pad")]

    message = refusal(placement, strict_sizes)
    assert re.search(r"\bn\b.* in \d+ pieces", message)


def test_strap_too_close_to_pad_on_next_line(placement, strict_sizes):
    placement.straps.append(Strap(net="n", half="lower", level="pad", at=["c3", "c4"]))

    message = refusal(placement, strict_sizes)
    assert "li.3" in message
    assert "net n cannot be wired" in message


def test_gate_without_pad(placement, strict_sizes):
    placement.pads = [pad for pad in placement.pads if pad.net != "n"]

    message = refusal(placement, strict_sizes)
    assert "no pad" in message
    assert mentions(message, "n")


# xor2_1 as drawn

@pytest.mark.parametrize("variant", ["strict", "relaxed"])
def test_xor2_builds(variant):
    geometry = generate.build("xor2_1", variant)
    assert geometry.name == f"odrel_{variant}__xor2_1"
    assert geometry.width == 3220
    assert ("Frame", {"sites": 7}, 0, 0) in geometry.elements
    assert len(geometry.devices) == 10


def test_gds_reads_back(strict_gds):
    layout = db.Layout()
    layout.read(str(strict_gds))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["odrel_strict__xor2_1"]

    boundary = layout.find_layer(*layers.BOUNDARY)
    assert tops[0].dbbox_per_layer(boundary) == db.DBox(0, 0, 3.22, 5.44)


# hd rail mcons sit at +-0.085 um from a shared rail line, li1 rail likewise

@pytest.mark.parametrize("variant", ["strict", "relaxed"])
def test_outer_rail_clearance(tmp_path, variant):
    path = generate.write_gds(generate.build("xor2_1", variant), tmp_path / "cell.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    mcons = db.Region(top.begin_shapes_rec(layout.find_layer(*layers.MCON)))
    li1 = db.Region(top.begin_shapes_rec(layout.find_layer(*layers.LI1)))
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
