"""Pin X's max_capacitance and the A&!B leakage of odrel_strict__xor2_1 at tt against two more
hand-written decks in tests/cases/crosscheck."""

import math
import re

import pytest

from odrel import library
from odrel.characterize import GMIN, MAX_TRANSITION
from odrel.views import liberty

from crosscheck import ROOT, figures, measure

NAME = "odrel_strict__xor2_1"
LIB = library.LIB / "odrel_strict__tt_025C_1v80.lib"
NETLIST = library.EXTRACTED / f"{NAME}.spice"
CASES = ROOT / "tests" / "cases" / "crosscheck"
MAXCAP_DECK = CASES / "xor2_1_maxcap_tt.sp"
LEAKAGE_DECK = CASES / "xor2_1_leakage_tt.sp"

VDD = 1.8
RISES = ("slew_a_rise_b0", "slew_a_fall_b1", "slew_b_rise_a0", "slew_b_fall_a1")
FALLS = ("slew_b_rise_a1", "slew_b_fall_a0", "slew_a_rise_b1", "slew_a_fall_b0")
SLEW_TOLERANCE = 0.05
SETTLED = 0.01

# ngspice's own gmin, which the characteriser used before GMIN
DEFAULT_GMIN = 1e-12
GMIN_SPREAD = 0.005
LEAKAGE_TOLERANCE = 0.01
GMIN_EFFECT = 0.02


def _number(attributes, key, where):
    if key not in attributes:
        raise ValueError(f"{where} has no {key}")
    text = attributes[key]
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"{where}: {key} {text!r} is not a number")
    return value


def max_capacitance(path):
    """Pin X's max_capacitance in pF."""
    pins = {node[1]: node[2] for node in liberty.read_cell(path, NAME)[3] if node[0] == "pin"}
    if "X" not in pins:
        raise ValueError(f"{path}: {NAME} has no pin X")
    value = _number(pins["X"], "max_capacitance", f"{path}: pin X of {NAME}")
    if value <= 0:
        raise ValueError(f"{path}: pin X of {NAME} has max_capacitance {value}, not above 0")
    return value


def leakage(path, when):
    """leakage_power of one state in nW."""
    for node in liberty.read_cell(path, NAME)[3]:
        if node[0] == "leakage_power" and node[2].get("when") == when:
            return _number(node[2], "value", f"{path}: leakage_power of {NAME} when {when}")
    raise ValueError(f"{path}: {NAME} has no leakage_power when {when}")


def slowest(slews, names):
    name = max(names, key=lambda each: slews[each])
    return name, slews[name]


def _copy(tmp_path, pattern, replacement):
    text, count = re.subn(pattern, replacement, LIB.read_text())
    assert count == 1, f"{pattern} matched {count} times in {LIB}"
    path = tmp_path / LIB.name
    path.write_text(text)
    return path


# Fixtures

@pytest.fixture(scope="module")
def limit():
    return max_capacitance(LIB)


@pytest.fixture(scope="module")
def at_limit(limit, tmp_path_factory):
    return measure(NETLIST, tmp_path_factory.mktemp("maxcap"), MAXCAP_DECK, {"LOAD": limit * 1e-12})


@pytest.fixture(scope="module")
def at_half(limit, tmp_path_factory):
    return measure(NETLIST, tmp_path_factory.mktemp("halfcap"), MAXCAP_DECK, {"LOAD": limit / 2 * 1e-12})


@pytest.fixture(scope="module")
def deck_leakage(tmp_path_factory):
    found = {}

    def at(gmin):
        if gmin not in found:
            workdir = tmp_path_factory.mktemp("leakage")
            found[gmin] = measure(NETLIST, workdir, LEAKAGE_DECK, {"GMIN": gmin})["leak_a1_b0"] * 1e9
        return found[gmin]

    return at


# Helpers and runner

@pytest.mark.parametrize("slews, expected", [
    ({"first": 1.0, "second": 2.0}, ("second", 2.0)),
    ({"first": 2.0, "second": 1.0}, ("first", 2.0)),
])
def test_slowest_takes_the_greater(slews, expected):
    assert slowest(slews, ("first", "second")) == expected


def test_edges_are_split_by_output_edge():
    slews = {name for name in figures(MAXCAP_DECK.read_text()) if name.startswith("slew_")}
    assert set(RISES) | set(FALLS) == slews
    assert not set(RISES) & set(FALLS)


def test_unfilled_placeholder_fails(tmp_path):
    with pytest.raises(ValueError, match="needs a value for LOAD"):
        measure(NETLIST, tmp_path, MAXCAP_DECK)


def test_unknown_placeholder_fails(tmp_path):
    with pytest.raises(ValueError, match="no placeholder SLEW"):
        measure(NETLIST, tmp_path, MAXCAP_DECK, {"LOAD": 3e-14, "SLEW": 1.5e-9})


def test_missing_max_capacitance_fails(tmp_path):
    path = _copy(tmp_path, r"\n\s*max_capacitance : [^;]*;", "")
    with pytest.raises(ValueError, match="pin X of odrel_strict__xor2_1 has no max_capacitance"):
        max_capacitance(path)


def test_garbled_max_capacitance_fails(tmp_path):
    path = _copy(tmp_path, r"max_capacitance : [^;]*;", "max_capacitance : 0.06x4;")
    with pytest.raises(ValueError, match="max_capacitance '0.06x4' is not a number"):
        max_capacitance(path)


def test_missing_leakage_state_fails(tmp_path):
    path = _copy(tmp_path, r'when : "A&!B";', 'when : "A&B&!B";')
    with pytest.raises(ValueError, match="no leakage_power when A&!B"):
        leakage(path, "A&!B")


# max_capacitance

def test_max_transition_is_the_characteriser_limit():
    pins = {node[1]: node[2] for node in liberty.read_cell(LIB, NAME)[3] if node[0] == "pin"}
    assert _number(pins["X"], "max_transition", "pin X") == MAX_TRANSITION


def test_edges_settle_at_the_limit(at_limit):
    for name in RISES + FALLS:
        rail = VDD if name in RISES else 0.0
        level = at_limit[name.replace("slew_", "level_")]
        assert abs(level - rail) < SETTLED * VDD, f"{name} ends at {level} V"


def test_slowest_slew_reaches_max_transition(limit, at_limit):
    name, slew = slowest(at_limit, RISES + FALLS)
    print(f"\nat {limit * 1e3:.2f} fF: slowest {name} {slew * 1e12:.1f} ps")
    assert slew * 1e9 == pytest.approx(MAX_TRANSITION, rel=SLEW_TOLERANCE), name
    assert name in RISES


def test_fall_edge_would_not_give_the_limit(at_limit):
    name, slew = slowest(at_limit, FALLS)
    print(f"\nslowest fall {name} {slew * 1e12:.1f} ps")
    assert slew * 1e9 != pytest.approx(MAX_TRANSITION, rel=SLEW_TOLERANCE), name


def test_half_the_limit_would_not_give_the_limit(at_half):
    name, slew = slowest(at_half, RISES + FALLS)
    print(f"\nat half the load: slowest {name} {slew * 1e12:.1f} ps")
    assert slew * 1e9 != pytest.approx(MAX_TRANSITION, rel=SLEW_TOLERANCE), name


# Leakage

def test_leakage_does_not_move_with_gmin(deck_leakage):
    print(f"\nA&!B at gmin {GMIN:g}: {deck_leakage(GMIN):.5f} nW, at {GMIN / 10:g}: {deck_leakage(GMIN / 10):.5f} nW")
    assert deck_leakage(GMIN / 10) == pytest.approx(deck_leakage(GMIN), rel=GMIN_SPREAD)


def test_leakage_matches_liberty(deck_leakage):
    print(f"\nA&!B in the library: {leakage(LIB, 'A&!B'):.5f} nW")
    assert leakage(LIB, "A&!B") == pytest.approx(deck_leakage(GMIN), rel=LEAKAGE_TOLERANCE)


def test_default_gmin_shows_the_effect(deck_leakage):
    print(f"\nA&!B at gmin {DEFAULT_GMIN:g}: {deck_leakage(DEFAULT_GMIN):.5f} nW")
    assert deck_leakage(DEFAULT_GMIN) > leakage(LIB, "A&!B") * (1 + GMIN_EFFECT)
