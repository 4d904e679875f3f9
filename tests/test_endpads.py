"""The strict variant's end pads: levels N1, N2 and P, the gap heights and the search."""

from pathlib import Path

import pytest

from odrel import endpads, generate, pads, source
from odrel.fabric import rules
from odrel.fabric.rules import GapError, GapLine

CASES = Path(__file__).parent / "cases" / "endpads"
T = 595     # n-diffusion top of a 0.36 um nfet


def staggered(p_pad=True):
    """B on line 2 at N2 and A on line 3 at N1, both with pfet gates above them"""
    return {2: GapLine(n="gate", p="gate", level="N2", net="B"),
            3: GapLine(n="gate", p="gate", level="N1", p_pad=p_pad, net="A")}


# hand arithmetic of the plan: N1 pad from t + 0.11 to t + 0.44, N2 0.42 higher, a P pad beside
# N2 puts the p-diffusion at t + 1.435 and a pfet gate above N2 at t + 1.20

def test_heights_follow_the_hand_arithmetic():
    least = rules.gap_heights(T, staggered())
    assert least.n1.value - 80 == T + 110
    assert least.n1.value + 250 == T + 440
    assert least.n2.value - 80 == T + 530
    assert least.n2.value + 250 == T + 860
    assert least.pdiff.value == T + 1435
    assert rules.gap_heights(T, staggered(p_pad=False)).pdiff.value == T + 1200


def test_floors_follow_the_hand_arithmetic():
    # lowest contact licon 0.335 (li.3 above the rail li1 at 0.085 plus li.5), its li1 to 0.585
    assert rules.FLOOR_CONTACT == 585 + 170 + 80
    # strap at 0.73 (skirt 0.475, m1.2, half the strap), its mcon to 0.815
    assert rules.STRAP_LI_TOP == 815
    assert rules.FLOOR_STRAP == 815 + 170 + 80 == 1065


# adjacent pads and levels

@pytest.mark.parametrize("level", ["N1", "N2"])
def test_adjacent_pads_at_one_level_are_refused(level):
    lines = {2: GapLine(n="gate", level=level, net="B"), 3: GapLine(n="gate", level=level, net="A")}
    with pytest.raises(GapError, match="nets B and A"):
        rules.gap_heights(T, lines)


def test_adjacent_pads_at_n1_and_n2_build():
    lines = {2: GapLine(n="gate", level="N1", net="B"), 3: GapLine(n="gate", level="N2", net="A")}
    least = rules.gap_heights(T, lines)
    rules.check_gap(T, lines, least.n1.value, least.n2.value, None, least.pdiff.value)


def test_p_pad_on_an_n2_line_is_refused():
    lines = {3: GapLine(n="gate", p="gate", level="N2", p_pad=True, net="A")}
    with pytest.raises(GapError, match="net A"):
        rules.gap_heights(T, lines)


def test_adjacent_p_pads_are_refused():
    lines = {4: GapLine(p="gate", p_pad=True, net="C"), 5: GapLine(p="gate", p_pad=True, net="D")}
    with pytest.raises(GapError, match="nets C and D"):
        rules.gap_heights(T, lines)


def test_an_unknown_level_is_refused():
    with pytest.raises(GapError, match="N3"):
        rules.gap_heights(T, {3: GapLine(n="gate", level="N3", net="A")})


def test_a_missing_height_is_refused():
    least = rules.gap_heights(T, staggered())
    with pytest.raises(GapError, match="no height"):
        rules.check_gap(T, staggered(), least.n1.value, least.n2.value, None, least.pdiff.value)


# each level 0.005 um past its limit

def drawn(lines, **changes):
    least = rules.gap_heights(T, lines)
    heights = dict(n1=least.n1.value, n2=least.n2.value, p=least.p.value, pdiff=least.pdiff.value)
    heights.update(changes)
    return heights


def check(lines, heights):
    rules.check_gap(T, lines, heights["n1"], heights["n2"], heights["p"], heights["pdiff"])


def test_least_heights_pass():
    check(staggered(), drawn(staggered()))


@pytest.mark.parametrize("level", ["n1", "n2", "p", "pdiff"])
def test_each_level_just_past_its_limit_is_refused(level):
    heights = drawn(staggered())
    heights[level] -= 5
    with pytest.raises(GapError):
        check(staggered(), heights)


def test_p_pad_on_an_n1_line_just_past_poly2_is_refused():
    lines = {3: GapLine(n="gate", p="gate", level="N1", p_pad=True, net="A")}
    heights = drawn(lines)
    assert heights["p"] == heights["n1"] + 540
    check(lines, heights)
    heights["p"] -= 5
    with pytest.raises(GapError, match="poly.2 along the line"):
        check(lines, heights)


@pytest.mark.parametrize("n1", [1050, 1060])
def test_n1_beside_a_strapped_drain_below_its_floor_is_refused(n1):
    # 1.05 um is below the review's 1.055 um, and 1.06 um is 0.005 um below the 1.065 um that
    # li.3 and li.5 give
    lines = {3: GapLine(n="gate", p="gate", level="N1", net="A", floor=rules.FLOOR_STRAP)}
    heights = drawn(lines)
    assert heights["n1"] == 1065
    check(lines, heights)
    heights["n1"] = n1
    with pytest.raises(GapError, match="li.3"):
        check(lines, heights)


# finger limits

def test_strict_and_relaxed_limits_differ():
    strict, relaxed = rules.strict_limits(staggered()), rules.limits("relaxed")
    assert (strict.nfet_max, strict.pfet_max) != (relaxed.nfet_max, relaxed.pfet_max)
    assert strict.pfet_max < relaxed.pfet_max


@pytest.mark.parametrize("p_pad, total", [(True, 0.815), (False, 1.05)])
def test_strict_limits_of_a_half_sum_to_the_height_table(p_pad, total):
    # 2.25 um between the hd diffusion edges, less t + 1.435 (P beside N2) or t + 1.20 (a pfet
    # gate above N2), with t = 0.235 + the nfet width; the 0.01 um grid takes up to 0.005 um
    limits = rules.strict_limits(staggered(p_pad))
    for pair in (limits.nfet_max + limits.pfet_min, limits.nfet_min + limits.pfet_max):
        assert total - 0.01 < pair <= total + 1e-9


def test_strict_limits_beside_a_strap():
    lines = {3: GapLine(n="gate", p="gate", level="N1", p_pad=True, net="A", floor=rules.FLOOR_STRAP)}
    limits = rules.strict_limits(lines)
    # the nfet stops at the hd nsdm edge (0.89 um less 0.235 um), and the strap holds N1 at
    # 1.065 um whatever the nfet, so the pfet ends at 2.485 - (1.065 + 0.54 + 0.405) um
    assert limits.nfet_max == pytest.approx(0.65)
    assert limits.pfet_max == pytest.approx(0.47)


def test_strict_limits_refuse_a_gap_without_room():
    lines = {2: GapLine(n="gate", p="gate", level="N2", net="B", floor=rules.FLOOR_STRAP + 420),
             3: GapLine(n="gate", p="gate", level="N1", p_pad=True, net="A", floor=rules.FLOOR_STRAP)}
    with pytest.raises(GapError, match="least fingers"):
        rules.strict_limits(lines)


# the search

def spanning_case(wide_half):
    """C's pfets run through VPWR on line 3, beside an N1 pad in each gap; the half with the wider
    nfet has less room for C's P pad"""
    gates = {("lower", "n", 2): "A", ("upper", "n", 4): "B",
             ("lower", "p", 3): "C", ("upper", "p", 3): "C"}

    def status(half, row, line):
        return "gate" if (half, row, line) in gates else ""

    n_top = {"lower": T, "upper": T}
    n_top[wide_half] = T + 100
    return pads.end_pads(gates, 6, status, {}, n_top, {"lower": 2065, "upper": 2065})


@pytest.mark.parametrize("wide_half, pad_half", [("lower", "upper"), ("upper", "lower")])
def test_search_puts_a_spanning_pad_where_the_slack_is_greater(wide_half, pad_half):
    plan = spanning_case(wide_half)
    assert plan.p_pads == {(pad_half, 3): "C"}
    assert min(plan.slack.values()) == 455


def four_nfets(with_pfets, checked=False):
    placement = source.read_placement(CASES / "four_nfets.toml")
    if not with_pfets:
        placement.regions = [region for region in placement.regions if region.name == "nor_n"]
        for strap in placement.straps:
            strap.at = [place for place in strap.at if place != "nor_p"]
    sizes = {region.name: source.Size(width=0.36 if region.row == "n" else 0.42, fingers=1)
             for region in placement.regions}
    builder = generate.Builder("four", "strict", placement, sizes, checked=checked)
    builder.expand()
    return builder


def test_four_adjacent_nfet_gates_alone_build():
    plan = four_nfets(False).find_end_pads()
    assert [plan.levels[("lower", line)] for line in range(2, 6)] == ["N1", "N2", "N1", "N2"]


def test_four_adjacent_nfet_gates_under_series_pfets_are_refused_with_the_nets():
    with pytest.raises(pads.PadError, match=r"nets [ABCD] and [ABCD]"):
        four_nfets(True).find_end_pads()
    # the size check refuses the same placement before the generator draws anything
    with pytest.raises(generate.PlacementError, match=r"end pads.*nets [ABCD] and [ABCD]"):
        four_nfets(True, checked=True)


def test_xor2_1_mid_line_placements_are_refused_with_a_net_and_ends_fits():
    lines = endpads.report("xor2_1")
    assert len(lines) == 6
    for line in lines:
        if "'ends'" in line:
            assert ": fits: 13 sites" in line
        else:
            assert "refused: net " in line
