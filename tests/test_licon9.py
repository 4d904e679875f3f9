import klayout.db as db
import pytest

from odrel import cli, licon9
from odrel.fabric import layers
from odrel.licon9 import Licon9Error

PSDM_BOTTOM = 1.355
PSDM = (layers.PSDM, (0, PSDM_BOTTOM, 3.22, 4.085))


def pad(x, top):
    """Poly pad whose licon has its top edge at y = top."""
    return [(layers.POLY, (x - 0.135, top - 0.25, x + 0.135, top + 0.08)),
            (layers.LICON, (x - 0.085, top - 0.17, x + 0.085, top))]


def write(path, shapes, cell="pads"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# distances

# psdm from x = 1.0, and a licon 0.066 um left of it and 0.088 um below it, 0.110 um corner to corner
CORNER = (layers.PSDM, (1.0, PSDM_BOTTOM, 3.22, 4.085))
CORNER_X = 1.0 - 0.066 - 0.085


@pytest.mark.parametrize("x, gap, distance, passed", [
    (1.61, 0.105, 0.105, False),
    (1.61, 0.110, 0.110, True),
    (CORNER_X, 0.088, 0.110, True),
    (CORNER_X, 0.087, 0.109, False),
])
def test_rule_value(tmp_path, x, gap, distance, passed):
    result = licon9.check(write(tmp_path / "pad.gds", [CORNER, *pad(x, PSDM_BOTTOM - gap)]))

    assert result.passed == passed
    assert result.nearest.distance == distance
    assert result.violations == (() if passed else (result.nearest,))


@pytest.mark.parametrize("order", [1, -1])
def test_nearer_pad_is_reported(tmp_path, order):
    pads = [pad(0.69, PSDM_BOTTOM - 0.12), pad(1.61, PSDM_BOTTOM - 0.15)][::order]
    result = licon9.check(write(tmp_path / "pads.gds", [PSDM, *pads[0], *pads[1]]))

    assert result.passed
    assert result.cell == "pads"
    assert (result.nearest.distance, result.nearest.x, result.nearest.y) == (0.12, 0.69, 1.15)


def test_licon_inside_psdm(tmp_path):
    result = licon9.check(write(tmp_path / "inside.gds", [PSDM, *pad(1.61, 2.5)]))

    assert result.nearest.distance == 0
    assert result.violations == (result.nearest,)
    assert "fails licon.9" in licon9.report(result)


def test_diffusion_licon_is_not_measured(tmp_path):
    # a gate touches the diffusion licon, so that only diff keeps it out
    diff_licon = [(layers.DIFF, (0.4, 1.0, 0.9, 1.345)), (layers.LICON, (0.515, 1.135, 0.685, 1.305)),
                  (layers.POLY, (0.685, 0.8, 0.835, 1.5))]
    result = licon9.check(write(tmp_path / "diff.gds", [PSDM, *diff_licon, *pad(1.61, PSDM_BOTTOM - 0.15)]))

    assert result.passed
    assert result.nearest.x == 1.61


# refusals

def no_psdm(path):
    return write(path, pad(1.61, 1.2))


def empty(path):
    return write(path, [])


def garbled(path):
    path.write_text("pads: not a GDS stream\n")
    return path


def missing(path):
    return path


@pytest.mark.parametrize("make, message", [
    (no_psdm, "no psdm layer"),
    (empty, "no shapes"),
    (garbled, "cannot read"),
    (missing, "no such GDS file"),
])
def test_refusal(tmp_path, make, message):
    path = make(tmp_path / f"{make.__name__}.gds")
    with pytest.raises(Licon9Error, match=message) as caught:
        licon9.check(path)
    assert path.name in str(caught.value)


def test_no_poly_licon(tmp_path):
    path = write(tmp_path / "bare.gds", [PSDM, (layers.POLY, (1.5, 0.9, 1.7, 1.3))])
    with pytest.raises(Licon9Error, match="no poly licon"):
        licon9.check(path)


# command line

def test_cli_status(tmp_path, capsys):
    near = write(tmp_path / "near.gds", [PSDM, *pad(1.61, PSDM_BOTTOM - 0.08)], cell="near")

    assert cli.main(["check", str(near)]) == 1
    assert "near: nearest poly licon 0.080 um" in capsys.readouterr().out
    assert cli.main(["check", str(tmp_path / "gone.gds")]) == 2
    assert "gone.gds" in capsys.readouterr().err
