import dataclasses
import random
import re

import pytest

from odrel import generate, source
from odrel.views import cdl, lef, verilog
from odrel.views.lef import LefError

PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]


def pin_block(text, port):
    match = re.search(rf"^  PIN {port}\n(.*?)^  END {port}\n", text, re.S | re.M)
    assert match, f"no PIN {port}"
    return match.group(1)


def rects(block, layer):
    """Rectangles under one LAYER line of a PORT or OBS block, in um."""
    match = re.search(rf"LAYER {layer} ;\n((?:\s+RECT .*\n)+)", block)
    assert match, f"no LAYER {layer}"
    return [tuple(float(value) for value in line.split()[1:5])
            for line in match.group(1).splitlines()]


@pytest.fixture(scope="module")
def strict_lef(strict_gds, xor2_placement):
    return lef.macro_lef(strict_gds, xor2_placement.ports)


# LEF

def test_lef_frame(strict_lef):
    assert "MACRO odrel_strict__xor2_1\n" in strict_lef
    assert "  SIZE 3.220 BY 5.440 ;\n" in strict_lef
    assert "  SITE odrel_dh ;\n" in strict_lef


def test_lef_pins(strict_lef):
    assert re.findall(r"^  PIN (\S+)$", strict_lef, re.M) == PORTS


@pytest.mark.parametrize("port", ["A", "B", "X"])
def test_lef_signal_pins_on_li1(strict_lef, port):
    block = pin_block(strict_lef, port)
    assert re.findall(r"LAYER (\S+) ;", block) == ["li1"]


def test_lef_vgnd_rails(strict_lef):
    block = pin_block(strict_lef, "VGND")
    rails = [(bottom, top) for left, bottom, right, top in rects(block, "met1")
             if (left, right) == (0.0, 3.22)]
    assert rails == [(-0.24, 0.24), (5.2, 5.68)]


def test_site_lef():
    text = lef.site_lef()
    assert "SITE odrel_dh\n" in text
    assert "  SIZE 0.46 BY 5.44 ;\n" in text
    assert "  CLASS CORE ;\n" in text


def test_lef_refuses_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(2048))
    with pytest.raises(LefError, match="garbled.gds"):
        lef.macro_lef(path, PORTS)


def test_lef_refuses_missing_port_label(tmp_path, strict_geometry):
    elements = [(pcell, dict(parameters, pin="") if parameters.get("pin") == "B" else parameters, x, y)
                for pcell, parameters, x, y in strict_geometry.elements]
    geometry = dataclasses.replace(strict_geometry, elements=elements)
    path = generate.write_gds(geometry, tmp_path / "unlabelled.gds")
    with pytest.raises(LefError, match=r"\bB\b"):
        lef.macro_lef(path, PORTS)


# CDL

def test_cdl_subckt_and_devices():
    lines = cdl.render("xor2_1", "strict").splitlines()
    subckt = next(line for line in lines if line.startswith(".subckt"))
    assert subckt.split() == [".subckt", "odrel_strict__xor2_1"] + PORTS
    assert len([line for line in lines if line.startswith("X")]) == 10
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("width, model", [
    (0.41, "sky130_fd_pr__special_nfet_01v8"),
    (0.42, "sky130_fd_pr__nfet_01v8"),
])
def test_cdl_nfet_model_follows_width(strict_sizes, width, model):
    sizes = {**strict_sizes, "nor_n": source.Size(width=width, fingers=1)}
    lines = cdl.render("xor2_1", "strict", sizes=sizes).splitlines()
    nor_n = [line.split() for line in lines if line.startswith(("XN_nor_a ", "XN_nor_b "))]
    assert len(nor_n) == 2
    for words in nor_n:
        assert words[5] == model
        assert f"w={width:g}" in words


# Verilog

def test_verilog_function():
    text = verilog.render("xor2_1", "strict")
    assert "module odrel_strict__xor2_1 (A, B, VGND, VNB, VPB, VPWR, X);" in text
    assert "  assign X = A ^ B;\n" in text
