"""The cells that OpenROAD's resizer may swap for ours, from the committed LEF and tt Liberty beside
sky130_fd_sc_hd. With MATCH_CELL_FOOTPRINT the resizer keeps to cells of one cell_footprint."""

import os
import re
import shutil
import subprocess

import pytest

from odrel import library, source

ROOT = source.ROOT
HEADER = re.compile(r"^The following \d+ cells are equivalent to (\S+)( with matching cell_footprint)?:$")

SCRIPT = """set platform [file join $::env(FLOW_HOME) platforms sky130hd]
read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
read_lef [file join $platform lef sky130_fd_sc_hd_merged.lef]
read_lef {root}/lef/odrel_dh.lef
foreach path [lsort [glob {root}/lef/odrel_*__*.lef]] {{ read_lef $path }}
read_liberty [file join $platform lib sky130_fd_sc_hd__tt_025C_1v80.lib]
foreach path [lsort [glob {root}/lib/odrel_*__tt_025C_1v80.lib]] {{ read_liberty $path }}
read_verilog top.v
link_design top
{reports}
"""


def listing(text, cell, matched):
    """Cell names of one report_equiv_cells table."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        header = HEADER.match(line)
        if header and header.group(1) == cell and bool(header.group(2)) == matched:
            break
    else:
        raise AssertionError(f"no equivalent-cell table for {cell} (footprint {matched})")
    rules = [number for number in range(index + 1, len(lines)) if re.fullmatch(r"[=-]+", lines[number])]
    assert len(rules) >= 3, f"equivalent-cell table for {cell} is not closed"
    return [line.split()[0] for line in lines[rules[1] + 1:rules[2]]]


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set"
    folder = tmp_path_factory.mktemp("equiv")
    names = library.names()
    instances = "\n".join(f"  {name} u{number} ();" for number, name in enumerate(names))
    (folder / "top.v").write_text(f"module top ();\n{instances}\nendmodule\n")
    reports = "\n".join(f"report_equiv_cells {flag}{name}\nputs \"\""
                        for name in names for flag in ("", "-match_cell_footprint "))
    (folder / "equiv.tcl").write_text(SCRIPT.format(root=ROOT, reports=reports))
    done = subprocess.run([openroad, "-no_init", "-exit", "equiv.tcl"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "openroad.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"openroad failed; see {folder}/openroad.log"
    return done.stdout


@pytest.mark.parametrize("name", library.names())
def test_variants_are_equivalent_by_function(report, name):
    others = set(library.names()) - {name}
    assert others <= set(listing(report, name, matched=False))


@pytest.mark.parametrize("name", library.names())
def test_footprint_keeps_the_variant(report, name):
    swaps = listing(report, name, matched=True)
    variant = name.split("__")[0]
    assert name in swaps
    assert all(cell.startswith(f"{variant}__") for cell in swaps), swaps


def test_listing_without_table_fails():
    with pytest.raises(AssertionError, match="no equivalent-cell table"):
        listing("Error: no network has been linked.", "odrel_strict__xor2_1", matched=True)


def test_unclosed_listing_fails():
    text = ("The following 2 cells are equivalent to odrel_strict__xor2_1 with matching cell_footprint:\n"
            "=====\n  Cell  Area\n=====\nodrel_strict__xor2_1 17.517\n")
    with pytest.raises(AssertionError, match="not closed"):
        listing(text, "odrel_strict__xor2_1", matched=True)
