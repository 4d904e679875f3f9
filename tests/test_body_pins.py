"""Ports of each cell as Magic extracts them from the GDS alone, the way a hierarchical LVS of a
block sees them. Without nwell.pin and pwell.pin under their labels, Magic drops VPB and VNB."""

import re
import shutil
import subprocess

import klayout.db as db
import pytest

from odrel import generate, kit, library, source
from odrel.fabric import layers

BODY_PINS = (layers.NWELL_PIN, layers.PWELL_PIN)

SCRIPT = """gds read {gds}
load {name}
select top cell
extract all
ext2spice lvs
ext2spice -o {name}.spice
quit -noprompt
"""


def extracted_ports(gds, name, folder):
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    rcfile = kit.root() / "libs.tech" / "magic" / f"{kit.root().name}.magicrc"
    assert rcfile.is_file(), f"{rcfile}: missing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=gds, name=name))
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    netlist = folder / f"{name}.spice"
    assert done.returncode == 0 and netlist.is_file(), f"magic wrote no netlist; see {folder}/magic.log"
    headers = re.findall(rf"^\.subckt {name} (.*)$", netlist.read_text(), re.M | re.I)
    assert len(headers) == 1, f"{netlist}: expected one .subckt {name}"
    return headers[0].split()


def without_body_pins(gds, path):
    layout = db.Layout()
    layout.read(str(gds))
    for spec in BODY_PINS:
        index = layout.find_layer(*spec)
        assert index is not None, f"{gds}: nothing on {spec}"
        layout.clear_layer(index)
    layout.write(str(path))
    return path


@pytest.fixture(scope="module", params=[(cell, variant) for cell, variants in library.CELLS.items()
                                        for variant in variants])
def cell_gds(request, tmp_path_factory):
    cell, variant = request.param
    ports = set(source.read_placement(source.cell_dir(cell) / "placement.toml").ports)
    geometry = generate.build(cell, variant)
    folder = tmp_path_factory.mktemp(geometry.name)
    return geometry.name, ports, generate.write_gds(geometry, folder / f"{geometry.name}.gds")


def test_magic_keeps_body_ports(cell_gds, tmp_path):
    name, ports, gds = cell_gds
    assert {"VNB", "VPB"} <= ports
    assert sorted(extracted_ports(gds, name, tmp_path / "drawn")) == sorted(ports)


def test_body_ports_need_the_pin_shapes(cell_gds, tmp_path):
    name, ports, gds = cell_gds
    stripped = without_body_pins(gds, tmp_path / f"{name}.gds")
    assert sorted(extracted_ports(stripped, name, tmp_path / "stripped")) == sorted(ports - {"VNB", "VPB"})


def test_missing_gds_fails(tmp_path):
    with pytest.raises(AssertionError, match="no netlist"):
        extracted_ports(tmp_path / "none.gds", "odrel_strict__xor2_1", tmp_path / "run")
