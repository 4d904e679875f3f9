"""The characteriser's tables of odrel_strict__xor2_1 against hand-written decks in
tests/cases/crosscheck, which share no code with odrel.characterize."""

import pytest

from odrel import characterize, library, source
from odrel.views import liberty

from crosscheck import ROOT, measure

NAME = "odrel_strict__xor2_1"
LIB = library.LIB / "odrel_strict__tt_025C_1v80.lib"
NETLIST = library.EXTRACTED / f"{NAME}.spice"
SLEW, LOAD = 0.04, 0.03
TOLERANCE = 0.02


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return measure(NETLIST, tmp_path_factory.mktemp("crosscheck"))


@pytest.fixture(scope="module")
def cell():
    return liberty.read_cell(LIB, NAME)


def _point(table):
    first, second, rows = table
    return rows[first.index(SLEW)][second.index(LOAD)]


def _group(cell, kind, related, when):
    pin = next(node for node in cell[3] if node[0] == "pin" and node[1] == "X")
    for group in pin[3]:
        if group[0] == kind and group[2].get("related_pin") == related and group[2].get("when") == when:
            return liberty.tables(group)
    raise AssertionError(f"no {kind} group from {related} when {when}")


def _check(measured, table_value, others):
    """The table must agree with the deck, and every wrong reading must not."""
    assert table_value == pytest.approx(measured, rel=TOLERANCE)
    for label, other in others.items():
        assert other != pytest.approx(measured, rel=TOLERANCE), f"{label} would pass too"


def test_grid_holds_the_point():
    characterize.check_point(SLEW, LOAD)
    assert SLEW in characterize.SLEWS and LOAD in characterize.LOADS


@pytest.mark.parametrize("figure, kind, key, other, scale", [
    ("delay_a_rise_b0", "timing", "cell_rise", "cell_fall", 1e9),
    ("slew_a_rise_b0", "timing", "rise_transition", "fall_transition", 1e9),
    ("energy_a_rise_b0", "internal_power", "rise_power", "fall_power", 1e12),
])
def test_edge_figure(deck, cell, figure, kind, key, other, scale):
    group = _group(cell, kind, "A", "!B")
    _check(deck[figure] * scale, _point(group[key]), {
        other: _point(group[other]),
        "input B": _point(_group(cell, kind, "B", "!A")[key]),
        "twice": 2 * _point(group[key]),
    })


def test_pin_capacitance(deck, cell):
    """Rise capacitance of A, the mean over both levels of B. Rise and fall capacitance differ
    by about 1 %, so a swap of the two is below this check's tolerance and is not claimed."""
    pins = {node[1]: node[2] for node in cell[3] if node[0] == "pin"}
    measured = (deck["cap_a_rise_b0"] + deck["cap_a_rise_b1"]) / 2 * 1e12
    table = float(pins["A"]["rise_capacitance"])
    _check(measured, table, {
        "input B": float(pins["B"]["rise_capacitance"]),
        "twice": 2 * table,
    })


# fastest, lightest point of fall_transition from A, read on the final edge

DIP_DECK = ROOT / "tests" / "cases" / "crosscheck" / "xor2_1_dip.sp"
COMMITTED = source.ROOT / "lib"
FASTEST, LIGHTEST = 0.01, 0.0005


@pytest.mark.parametrize("corner, vdd, temp, lib", [
    ("tt", 1.8, 25, "odrel_strict__tt_025C_1v80.lib"),
    ("ss", 1.6, 100, "odrel_strict__ss_100C_1v60.lib"),
])
def test_fall_slew_past_a_coupling_dip(tmp_path, corner, vdd, temp, lib):
    deck = measure(NETLIST, tmp_path, deck=DIP_DECK, values={"CORNER": corner, "VDD": vdd, "TEMP": temp})
    assert abs(deck["level_x_end"]) < 0.01 * vdd
    measured = deck["slew_x_fall"] * 1e9

    cell = liberty.read_cell(COMMITTED / lib, NAME)
    first, second, rows = _group(cell, "timing", "A", "!B")["fall_transition"]
    table = rows[first.index(FASTEST)][second.index(LIGHTEST)]
    print(f"{corner}: final edge {measured * 1e3:.2f} ps, library {table * 1e3:.2f} ps")
    assert abs(table - measured) <= max(0.05 * measured, 0.002), f"table {table} ns, final edge {measured} ns"
