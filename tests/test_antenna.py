import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from odrel import kit, library, source
from odrel.fabric import layers
from odrel.views import lef
from odrel.views.lef import LefError

NAME = "odrel_strict__xor2_1"
CDL = source.ROOT / "cdl" / f"{NAME}.cdl"
EXTRACTED = library.EXTRACTED / f"{NAME}.spice"


def antenna(text, port):
    """ANTENNA lines at the head of a PIN block, checked against hd's form"""
    match = re.search(rf"^  PIN {port}\n((?:    ANTENNA.*\n)*)    DIRECTION ", text, re.M)
    assert match, f"no PIN {port} with DIRECTION"
    found = {}
    for line in match.group(1).splitlines():
        words = re.fullmatch(r"    (ANTENNAGATEAREA|ANTENNADIFFAREA)  (\d+\.\d{6}) ;", line)
        assert words, f"unexpected line {line!r}"
        found[words.group(1)] = float(words.group(2))
    return found


def devices(path):
    """Transistor lines of a netlist as (terminals, parameters)"""
    found = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        assert len(words) >= 6 and "fet" in words[5], f"{path}: unparsed device line {line!r}"
        parameters = dict(word.split("=") for word in words[6:])
        found.append((words[1:5], {key: float(value) for key, value in parameters.items()}))
    assert found, f"{path}: no devices"
    return found


# hand calculation on strict xor2_1: A gates 0.15 x (0.56 + 0.58 + 0.40 + 0.58) um, X drains
# 0.40 x 0.31 (shared nfet drain) + 0.58 x 0.28 (pfet drain at the end of aoi_p)

def test_antenna_lines_sit_where_hd_puts_them(strict_lef):
    assert "  PIN A\n    ANTENNAGATEAREA  0.318000 ;\n    DIRECTION INPUT ;\n" in strict_lef
    assert "  PIN X\n    ANTENNADIFFAREA  0.286400 ;\n    DIRECTION OUTPUT ;\n" in strict_lef
    for port in ("VGND", "VNB", "VPB", "VPWR"):
        assert antenna(strict_lef, port) == {}


@pytest.mark.parametrize("port", ["A", "B"])
def test_gate_area_is_the_sum_of_w_times_l_in_the_cdl(strict_lef, port):
    channels = [parameters["w"] * parameters["l"] * parameters.get("m", 1)
                for terminals, parameters in devices(CDL) if terminals[1] == port]
    assert len(channels) == 4
    assert antenna(strict_lef, port) == {"ANTENNAGATEAREA": pytest.approx(sum(channels), abs=5e-7)}


def test_diff_area_of_x_matches_magic(strict_lef):
    # Magic names the nodes of a pin's resistor network X__label..., and splits a drain
    # shared by two devices between their ad and as, so the sum over the terminals on X is
    # the drawn area once. The extraction of make all on the end-pad cell gives 0.1624 for the
    # pfet drain and 0.062 twice for the shared nfet drain.
    def on_x(node):
        return node == "X" or node.startswith("X__")

    areas = []
    for (drain, _, source_node, _), parameters in devices(EXTRACTED):
        if on_x(drain):
            areas.append(parameters["ad"])
        if on_x(source_node):
            areas.append(parameters["as"])
    assert len(areas) == 3
    assert antenna(strict_lef, "X") == {"ANTENNADIFFAREA": pytest.approx(sum(areas), abs=1e-4)}


# hd's own numbers from the kit's GDS

def hd_antenna(cell):
    merged = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd_merged.lef"
    assert merged.is_file(), f"{merged}: no hd LEF (FLOW_HOME must name the OpenROAD flow)"
    block = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}\n", merged.read_text(), re.S | re.M)
    assert block, f"{cell} not in {merged}"
    found = {}
    for port, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", block.group(1), re.S | re.M):
        for keyword, value in re.findall(r"(ANTENNA\w+)\s+([\d.]+) ;", body):
            found[(port, keyword)] = float(value)
    return found


def test_hd_xor2_1_from_its_gds_matches_its_lef():
    cell_name = "sky130_fd_sc_hd__xor2_1"
    layout = db.Layout()
    layout.read(str(kit.hd_gds()))
    cell = layout.cell(cell_name)
    probes = []
    for layer, name in ((layers.LI1_LABEL, "li1"), (layers.MET1_LABEL, "met1")):
        iterator = cell.begin_shapes_rec(layout.find_layer(*layer))
        while not iterator.at_end():
            if iterator.shape().is_text():
                text = iterator.shape().text.transformed(iterator.trans())
                if text.string in ("A", "B", "X"):
                    probes.append((text.string, name, db.Point(text.x, text.y)))
            iterator.next()
    areas = lef.antenna_areas(layout, cell, probes)
    found = {}
    for port, (gate, source_drain) in areas.items():
        found.update({(port, "ANTENNAGATEAREA"): gate, (port, "ANTENNADIFFAREA"): source_drain})
    expected = hd_antenna(cell_name)
    assert sorted(expected) == [("A", "ANTENNAGATEAREA"), ("B", "ANTENNAGATEAREA"), ("X", "ANTENNADIFFAREA")]
    assert {key: value for key, value in found.items() if value > 0} == pytest.approx(expected, abs=5e-7)


# OpenROAD reads the committed LEFs

READER = """import os
from openroad import Tech
tech = Tech()
tech.readLef(os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "lef", "sky130_fd_sc_hd.tlef"))
for path in {paths!r}:
    tech.readLef(path)
for lib in tech.getDB().getLibs():
    for master in lib.getMasters():
        for mterm in master.getMTerms():
            model = mterm.getDefaultAntennaModel() if mterm.hasDefaultAntennaModel() else None
            gate = sum(area for area, _ in model.getGateArea()) if model else 0.0
            diff = sum(area for area, _ in mterm.getDiffArea())
            print("antenna", master.getName(), mterm.getName(), gate, diff)
"""


def test_openroad_reads_the_antenna_areas(tmp_path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set"
    names = library.names()
    paths = [str(source.ROOT / "lef" / "odrel_dh.lef")] + [str(source.ROOT / "lef" / f"{name}.lef") for name in names]
    (tmp_path / "read.py").write_text(READER.format(paths=paths))
    done = subprocess.run([openroad, "-python", "-no_splash", "-exit", "read.py"], cwd=tmp_path,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (tmp_path / "openroad.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"openroad failed; see {tmp_path}/openroad.log"
    read = {}
    for line in done.stdout.splitlines():
        if line.startswith("antenna "):
            _, cell, port, gate, diff = line.split()
            read[(cell, port)] = (float(gate), float(diff))
    for name in names:
        text = (source.ROOT / "lef" / f"{name}.lef").read_text()
        for port in ("A", "B", "X"):
            written = antenna(text, port)
            expected = (written.get("ANTENNAGATEAREA", 0.0), written.get("ANTENNADIFFAREA", 0.0))
            assert read[(name, port)] == pytest.approx(expected, abs=5e-7), (name, port)
            assert max(expected) > 0, (name, port)


# cut connections

def cut(gds, path, layer, points):
    """Copy of a GDS, flattened, without the shapes of one layer that cover any of the points"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)
    shapes = top.shapes(layout.find_layer(*layer))
    doomed = [shape for shape in shapes.each()
              if any(shape.bbox().contains(db.Point(*point)) for point in points)]
    assert len(doomed) == len(points)
    for shape in doomed:
        shapes.erase(shape)
    layout.write(str(path))
    return path


# A and B each end in three poly pads (two nfet pads and one pfet pad), joined by straps, so
# every one of them is cut
@pytest.mark.parametrize("port, pads", [
    ("A", [(2530, 1570), (2530, 3870), (4370, 1070)]),
    ("B", [(2070, 1150), (2070, 4290), (3910, 4430)]),
])
def test_input_with_its_poly_contact_cut_fails(strict_gds, xor2_placement, tmp_path, port, pads):
    gds = cut(strict_gds, tmp_path / f"cut_{port}.gds", layers.LICON, pads)
    with pytest.raises(LefError, match=rf"input {port} reaches no transistor gate"):
        lef.macro_lef(gds, xor2_placement.ports)


def test_output_cut_from_its_diffusion_fails(strict_gds, xor2_placement, tmp_path):
    # X reaches the pfet drain and the shared nfet drain through the mcons of its pin column
    gds = cut(strict_gds, tmp_path / "cut_X.gds", layers.MCON, [(460, 1500), (460, 4710)])
    with pytest.raises(LefError, match=r"output X reaches no source/drain diffusion"):
        lef.macro_lef(gds, xor2_placement.ports)


def test_missing_gds_fails(tmp_path, xor2_placement):
    with pytest.raises(LefError, match="absent.gds"):
        lef.macro_lef(tmp_path / "absent.gds", xor2_placement.ports)


def test_truncated_gds_fails(strict_gds, tmp_path, xor2_placement):
    path = tmp_path / "truncated.gds"
    data = Path(strict_gds).read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(LefError, match="truncated.gds"):
        lef.macro_lef(path, xor2_placement.ports)


# sums over unequal devices

def two_rows(path, widths, x_labels=1):
    """One poly line across two diffusion rows of the given widths (nm), gated by A. X
    contacts the diffusion right of the gate in both rows."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("two_rows")

    def box(layer, *corners):
        top.shapes(layout.layer(*layer)).insert(db.Box(*corners))

    def label(layer, text, x, y):
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Point(x, y))))

    box(layers.BOUNDARY, 0, 0, 2000, 4000)

    # rows 1.2 um apart, diffusion 0.55 um past the gate on the right
    bottoms = [300, 1500]
    for bottom, width in zip(bottoms, widths):
        box(layers.DIFF, 200, bottom, 1200, bottom + width)
        box(layers.LICON, 800, bottom + 100, 970, bottom + 270)
    box(layers.LI1, 760, 300, 1010, 1500 + max(widths))
    for number in range(x_labels):
        label(layers.LI1_LABEL, "X", 885, 385 + number * 1200)

    # gate line and its pad
    box(layers.POLY, 500, 100, 650, 3500)
    box(layers.POLY, 400, 3500, 750, 3850)
    box(layers.LICON, 490, 3590, 660, 3760)
    box(layers.LI1, 450, 3550, 700, 3800)
    label(layers.LI1_LABEL, "A", 575, 3675)

    layout.write(str(path))
    return path


@pytest.mark.parametrize("widths", [(420, 840), (840, 420)])
def test_unequal_devices_sum_in_either_order(tmp_path, widths):
    text = lef.macro_lef(two_rows(tmp_path / "two_rows.gds", widths), ["A", "X"])
    # 0.15 x (0.42 + 0.84) of gate, 0.55 x (0.42 + 0.84) of drain
    assert antenna(text, "A") == {"ANTENNAGATEAREA": 0.189}
    assert antenna(text, "X") == {"ANTENNADIFFAREA": 0.693}


def test_two_labels_on_one_net_count_once(tmp_path):
    text = lef.macro_lef(two_rows(tmp_path / "two_labels.gds", (420, 840), x_labels=2), ["A", "X"])
    assert antenna(text, "X") == {"ANTENNADIFFAREA": 0.693}
