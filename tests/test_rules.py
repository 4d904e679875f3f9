import pytest

from odrel.fabric import rules

BOUNDS = [
    (variant, kind, side)
    for variant in rules.VARIANTS
    for kind in ("n", "p")
    for side in ("max", "min")
]


def bound(variant, kind, side):
    return getattr(rules.limits(variant), f"{kind}fet_{side}")


@pytest.mark.parametrize("variant, kind, side", BOUNDS)
def test_width_at_limit_is_accepted(variant, kind, side):
    width = bound(variant, kind, side)
    assert rules.check_width(variant, kind, width) == width


@pytest.mark.parametrize("variant, kind, side", BOUNDS)
def test_width_one_step_past_limit_is_refused(variant, kind, side):
    step = 0.01 if side == "max" else -0.01
    width = round(bound(variant, kind, side) + step, 2)
    with pytest.raises(ValueError, match="outside"):
        rules.check_width(variant, kind, width)


@pytest.mark.parametrize("variant", rules.VARIANTS)
@pytest.mark.parametrize("kind", ["n", "p"])
def test_width_off_grid_is_refused(variant, kind):
    with pytest.raises(ValueError, match="grid"):
        rules.check_width(variant, kind, 0.425)


def test_strict_limits_are_the_frame_before_end_pads():
    # nsdm.5a at the hd nsdm edge (0.89 um) and difftap.8 inside the n-well (1.485 um)
    strict = rules.limits("strict")
    assert (strict.nfet_max, strict.pfet_max) == (0.65, 1.0)
    assert (strict.nfet_min, strict.pfet_min) == (0.36, 0.42)


def test_strict_has_no_staggered_mid_line_pads():
    with pytest.raises(ValueError, match="end pads"):
        rules.limits("strict", stagger=True)


def test_relaxed_limits():
    relaxed = rules.limits("relaxed")
    assert (relaxed.nfet_max, relaxed.pfet_max) == (0.65, 0.97)
    assert (relaxed.nfet_min, relaxed.pfet_min) == (0.36, 0.42)


def test_relaxed_is_wider_than_a_strict_half_with_end_pads():
    # nfet pads on adjacent lines at N2 and N1, with a P pad beside the N2 pad
    lines = {2: rules.GapLine(n="gate", p="gate", level="N2", net="B"),
             3: rules.GapLine(n="gate", p="gate", level="N1", p_pad=True, net="A")}
    strict, relaxed = rules.strict_limits(lines), rules.limits("relaxed")
    assert relaxed.nfet_max > strict.nfet_max
    assert relaxed.pfet_max > strict.pfet_max


def test_unknown_variant_is_refused():
    with pytest.raises(ValueError, match="loose"):
        rules.limits("loose")
    with pytest.raises(ValueError):
        rules.check_width("loose", "n", 0.42)


@pytest.mark.parametrize("width, model", [
    (0.41, "sky130_fd_pr__special_nfet_01v8"),
    (0.42, "sky130_fd_pr__nfet_01v8"),
])
def test_nfet_model_switches_at_042(width, model):
    assert rules.nfet_model(width) == model


# psdm edge (licon.9 and psdm.1)

def test_psdm_edge_without_pads_is_hd_edge():
    assert rules.psdm_edge([]) == 1.355


def test_psdm_edge_clears_pad_licon():
    assert rules.psdm_edge([1.275]) == 1.385


@pytest.mark.parametrize("tops", [[1.2, 1.3], [1.3, 1.2]])
def test_psdm_edge_follows_highest_licon(tops):
    assert rules.psdm_edge(tops) == 1.41


def test_relaxed_pfet_limits_keep_psd5a_inside_psdm():
    edge = rules.psdm_edge([rules.PAD_Y + rules.LICON / 2])
    assert rules.limits("relaxed").pdiff_bottom >= edge + 0.125 - 1e-9
    edge = rules.psdm_edge([rules.PAD_HIGH + rules.LICON / 2])
    assert rules.limits("relaxed", stagger=True).pdiff_bottom >= edge + 0.125 - 1e-9


@pytest.mark.parametrize("p_pad", [False, True])
def test_strict_gap_keeps_psd5a_inside_psdm(p_pad):
    lines = {2: rules.GapLine(n="gate", p="gate", level="N2", net="B"),
             3: rules.GapLine(n="gate", p="gate", level="N1", p_pad=p_pad, net="A")}
    least = rules.gap_heights(595, lines)
    tops = [least.n1.value, least.n2.value] + ([least.p.value] if p_pad else [])
    edge = rules.psdm_edge([(top + 170) / 1000 for top in tops])
    assert least.pdiff.value / 1000 >= edge + 0.125 - 1e-9


# strap heights

def test_strap_heights_hold_their_anchors_and_stay_in_range():
    heights = rules.HEIGHTS
    anchors = [rules.STRAP_N, rules.STRAP_P, rules.PAD_Y, rules.PAD_HIGH]
    anchors += [rules.track_y(k) for k in range(2, 7)]
    assert {rules.nm(y) for y in anchors} <= set(heights)
    assert min(heights) == rules.nm(rules.STRAP_N) == 730
    assert max(heights) == rules.nm(rules.STRAP_P) == 2225
    assert all(y % 5 == 0 and reason for y, reason in heights.items())


def test_a_strap_pitch_keeps_m1_2_and_the_enclosures():
    # 0.17 um mcon, 0.03 um of met1 on each side (m1.4), 0.14 um between straps (m1.2)
    assert rules.STRAP_PITCH == pytest.approx(0.17 + 2 * 0.03 + 0.14)
    assert rules.HEIGHTS[1560] == "low pad licon +1 strap pitch"


def test_strap_heights_leave_the_finger_limits_alone():
    # the limits come from the pad levels and the wells, which the heights do not move
    relaxed = rules.limits("relaxed")
    assert (relaxed.nfet_max, relaxed.pfet_max) == (0.65, 0.97)
    assert rules.HEIGHTS[rules.nm(rules.PAD_Y)] == "low pad licon"
    assert rules.PAD_LEVELS == {"low": rules.PAD_Y, "high": rules.PAD_HIGH}
