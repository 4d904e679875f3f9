"""Finger limits of each half at the asked counts, checked when the sizes are read."""

import re
from types import SimpleNamespace

import pytest

from odrel import assign, fold, generate, library, pads, source
from odrel.fabric import rules
from odrel.generate import PlacementError
from odrel.source import SourceError

VARIANTS = ("strict", "relaxed")
REGIONS = ("nor_n", "nor_p", "aoi_n", "aoi_p")
OTHER = {"lower": "upper", "upper": "lower"}

# half -> (its nfet region, whose fold staggers that half's gap in relaxed, and its pfet region)
FOLDERS = {"lower": ("nor_n", "nor_p"), "upper": ("aoi_n", "aoi_p")}

PLACEMENTS = source.read_placements(source.CELLS / "xor2_1" / "placement.toml")
ENDS = source.for_variant(PLACEMENTS, "strict")[0]

# Strict limits of either half of xor2_1 at one finger. N1 sits li.3 above the drain li1 of a
# strapped column (0.815 + 0.17 + 0.08 = 1.065 um), N2 0.42 um above it, and the p-diffusion
# starts past the N2 licon by licon.9 and psd.5a (1.485 + 0.17 + 0.11 + 0.125 = 1.89 um), which
# leaves 2.485 - 1.89 = 0.595 um for a pfet. The nfet stops at nsdm.5a below the hd nsdm edge
# (1.015 - 0.125 - 0.235 = 0.655 um).
STRICT_NFET, STRICT_PFET = 0.65, 0.59

# Past 0.64 um an nfet sets N1 by licon.14 instead (0.235 + 0.65 + 0.19 = 1.075 um), which lifts
# the p-diffusion to 1.90 um and leaves 0.585 um for the pfet of its half
WIDE_NFET, NARROWED_PFET = 0.65, 0.58

# the counts whose end pads the ends placement takes at the least widths
END_COUNTS = [(1, 1, 1, 1), (2, 1, 1, 1)]


def counts_of(**fingers):
    return {region: fingers.get(region, 1) for region in REGIONS}


def mentions(message, *words):
    return all(re.search(rf"(?<![\w.]){re.escape(word)}(?![\w.])", message) for word in words)


def pfet_max(variant, stagger):
    """The relaxed pfet limit of a half, or the strict one at one finger"""
    if variant == "strict":
        return STRICT_PFET
    return rules.limits(variant, stagger=stagger).pfet_max


def step_past(width):
    return round(width + 0.01, 2)


def least_sizes(counts):
    return {region: source.Size(width=0.36 if region.endswith("_n") else 0.42,
                                fingers=counts[region]) for region in REGIONS}


def folded_sizes(variant, half):
    """Sizes with the half's nfet region at two fingers, which staggers that half's gap"""
    counts = tuple(2 if region == FOLDERS[half][0] else 1 for region in REGIONS)
    return library.fold_sizes("xor2_1", variant, counts)


def write_sizes(folder, variant, sizes):
    path = folder / "sizes.toml"
    lines = [f"[{variant}]"] + [f"{name} = {{ width = {size.width}, fingers = {size.fingers} }}"
                                for name, size in sizes.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_refusal(folder, variant, sizes, placement):
    path = write_sizes(folder, variant, sizes)
    with pytest.raises(SourceError) as caught:
        source.read_sizes(path, variant, placement)
    return str(caught.value)


def line_of(path, name):
    lines = path.read_text().splitlines()
    return next(number for number, line in enumerate(lines, start=1) if line.startswith(name))


# the rules

def test_limits_of_the_rules():
    assert (pfet_max("relaxed", False), pfet_max("relaxed", True)) == (0.97, 0.55)

    # the strict frame before any end pads, which check_width uses
    frame = rules.limits("strict")
    assert (frame.nfet_max, frame.pfet_max) == (0.65, 1.0)

    [plan], _ = fold.end_plans(ENDS, counts_of())
    for half in pads.HALVES:
        heights = plan.heights[half]
        assert (heights.n1.value, heights.n2.value, heights.pdiff.value) == (1065, 1485, 1890)
        assert heights.pdiff.rule == "licon.9 and psd.5a above N2"
        limits = fold.end_limits(ENDS, counts_of())[half]
        assert (limits.nfet_max, limits.pfet_max) == (STRICT_NFET, STRICT_PFET)
    assert STRICT_PFET < pfet_max("relaxed", False)


def test_strict_rules_take_no_stagger():
    with pytest.raises(ValueError, match="strict"):
        rules.limits("strict", stagger=True)


# which halves stagger, in relaxed

@pytest.mark.parametrize("fingers, halves", [
    ({}, set()),
    ({"nor_n": 2}, {"lower"}),
    ({"nor_n": 4}, {"lower"}),
    ({"nor_p": 2}, {"lower"}),
    ({"aoi_n": 2}, {"upper"}),
    ({"aoi_p": 2}, {"upper"}),
    ({"nor_n": 2, "aoi_n": 2}, {"lower", "upper"}),
    ({"nor_n": 2, "nor_p": 2}, {"lower"}),
], ids=["one finger", "nor_n 2", "nor_n 4", "nor_p 2", "aoi_n 2", "aoi_p 2", "both halves",
        "nor_n repeated cannot take pads"])
def test_which_halves_stagger(xor2_placement, fingers, halves):
    assert fold.staggered(xor2_placement, counts_of(**fingers)) == halves


@pytest.mark.parametrize("counts", [counts for _, counts in library.FOLDS])
def test_stagger_agrees_with_the_generator(counts):
    # only the relaxed variant puts pads between the rows; strict pads end their lines
    sizes = library.fold_sizes("xor2_1", "relaxed", counts)
    builder = generate.Builder("xor2_1", "relaxed", sizes=sizes)
    builder.expand()
    builder.find_pads()
    drawn = {half for half in pads.HALVES
             if any(len(run) > 1 for run in pads.runs([line for gap, line in builder.pad_sites
                                                       if gap == half]))}
    assert fold.staggered(builder.placement, dict(zip(REGIONS, counts))) == drawn


@pytest.mark.parametrize("first, second", [
    ({("lower", 2): "B", ("lower", 3): "A"}, {("lower", 2): "B", ("lower", 4): "A"}),
    ({("lower", 2): "B", ("lower", 4): "A"}, {("lower", 2): "B", ("lower", 3): "A"}),
], ids=["adjacent first", "adjacent second"])
def test_a_half_staggers_only_in_every_chain_order(monkeypatch, xor2_placement, first, second):
    # the generator may pick either order, so a gap that stays apart in one of them is not staggered
    monkeypatch.setattr(fold, "chain_orders", lambda placement, counts: iter([{}, {"nor_n": "repeated"}]))
    sites = [first, second]
    monkeypatch.setattr(pads, "sites_of", lambda segments, pad_half: sites.pop(0))
    assert fold.staggered(xor2_placement, counts_of(nor_n=2)) == set()


def test_no_half_staggers_when_no_order_takes_pads(placement):
    # without B's [[pad]] no order gets pads, and the generator names the missing pad
    placement.pads = [pad for pad in placement.pads if pad.net != "B"]
    assert fold.staggered(placement, counts_of(nor_n=2)) == set()
    relaxed = source.read_sizes(source.CELLS / "xor2_1" / "sizes.toml", "relaxed", PLACEMENTS)
    with pytest.raises(PlacementError, match=r"no \[\[pad\]\]"):
        generate.build("xor2_1", "relaxed", placements=placement,
                       sizes=dict(relaxed, nor_n=source.Size(width=0.36, fingers=2)))


# which counts take the strict end pads

def test_strict_counts_that_take_end_pads():
    # A folded pfet row puts P pads of B and A on adjacent lines of one gap. A folded aoi_n, or
    # nor_n at three or four, puts a P pad beside an N2 pad, which lifts the p-diffusion to
    # 2.31 um and leaves less than the least pfet.
    assert fold.end_counts([ENDS]) == END_COUNTS


@pytest.mark.parametrize("counts", [counts for _, counts in library.FOLDS
                                    if counts not in END_COUNTS])
def test_generator_refuses_counts_past_the_end_pads(counts):
    with pytest.raises(PlacementError) as caught:
        generate.build("xor2_1", "strict", sizes=least_sizes(dict(zip(REGIONS, counts))))
    message = str(caught.value)
    assert assign.NO_WIRING not in message
    assert re.search(r"\b(poly\.2|licon\.9)\b", message), message
    assert re.search(r"\bnets? [AB]\b", message), message


# the generator may pick any chain order that takes the end pads, so the limits are the least
@pytest.mark.parametrize("pfets", [(0.59, 0.55), (0.55, 0.59)],
                         ids=["least second", "least first"])
def test_end_limits_take_the_least_of_every_order(monkeypatch, pfets):
    plans = [SimpleNamespace(lines={half: pfet for half in pads.HALVES}) for pfet in pfets]
    monkeypatch.setattr(fold, "end_plans", lambda placement, counts, widths=None: (plans, []))
    monkeypatch.setattr(rules, "strict_limits", lambda pfet: rules.Limits(
        variant="strict", ndiff_top=0.885, pdiff_bottom=round(2.485 - pfet, 3), nfet_max=0.65,
        pfet_max=pfet, nfet_min=0.36, pfet_min=0.42))
    limits = fold.end_limits(ENDS, counts_of(nor_n=2))
    assert {half: limits[half].pfet_max for half in pads.HALVES} == {"lower": 0.55, "upper": 0.55}


@pytest.mark.parametrize("bottoms", [(1890, 1900), (1900, 1890)], ids=["higher second",
                                                                       "higher first"])
def test_pfet_caps_take_the_least_of_every_order(monkeypatch, bottoms):
    def plan(bottom):
        return SimpleNamespace(heights={half: SimpleNamespace(pdiff=SimpleNamespace(value=bottom))
                                        for half in pads.HALVES})
    plans = [plan(bottom) for bottom in bottoms]
    monkeypatch.setattr(fold, "end_plans", lambda placement, counts, widths=None: (plans, []))
    # 2.485 - 1.90 = 0.585 um, on the grid 0.58
    assert fold.pfet_caps([ENDS], counts_of(), {"nor_n": 0.36, "aoi_n": 0.36}) == {
        "nor_p": 0.58, "aoi_p": 0.58}


def test_only_least_widths_where_no_order_takes_end_pads():
    counts = counts_of(aoi_n=2)
    assert fold.end_limits(ENDS, counts) is None
    assert fold.region_limits(PLACEMENTS, "strict", counts) == {
        "nor_n": (0.36, 0.36), "nor_p": (0.42, 0.42), "aoi_n": (0.36, 0.36), "aoi_p": (0.42, 0.42)}


def test_strict_counts_without_end_pads_are_refused_when_read(tmp_path, xor2_placement):
    # aoi_n at two fingers runs its nfet pads under the pfet lines of the upper gap
    sizes = least_sizes(counts_of(aoi_n=2))
    message = read_refusal(tmp_path, "strict", sizes, xor2_placement)
    path = tmp_path / "sizes.toml"
    assert message.startswith(f"{path}:{line_of(path, 'aoi_n')}: ")
    assert mentions(message, "aoi_n", "end pads", "upper")


# a folded half, in relaxed

@pytest.mark.parametrize("half", ["lower", "upper"])
def test_pfet_at_the_staggered_limit_builds(half):
    region = FOLDERS[half][1]
    sizes = folded_sizes("relaxed", half)
    sizes[region] = source.Size(width=pfet_max("relaxed", True), fingers=1)
    geometry = generate.build("xor2_1", "relaxed", sizes=sizes)
    widths = {device.width for device in geometry.devices if device.region == region}
    assert widths == {pfet_max("relaxed", True)}


@pytest.mark.parametrize("half", ["lower", "upper"])
def test_pfet_past_the_staggered_limit_is_refused_when_read(tmp_path, xor2_placement, half):
    region = FOLDERS[half][1]
    limit = pfet_max("relaxed", True)
    sizes = folded_sizes("relaxed", half)
    sizes[region] = source.Size(width=step_past(limit), fingers=1)
    message = read_refusal(tmp_path, "relaxed", sizes, xor2_placement)
    path = tmp_path / "sizes.toml"
    assert message.startswith(f"{path}:{line_of(path, region)}: ")
    assert mentions(message, region, f"{step_past(limit)} um", f"{limit} um", half, "staggers")


def test_generator_refuses_before_any_wiring():
    sizes = folded_sizes("relaxed", "lower")
    sizes["nor_p"] = source.Size(width=step_past(pfet_max("relaxed", True)), fingers=1)
    with pytest.raises(PlacementError) as caught:
        generate.Builder("xor2_1", "relaxed", sizes=sizes)
    assert mentions(str(caught.value), "nor_p", f"{pfet_max('relaxed', True)} um", "lower",
                    "licon.9")


# a strict half at one finger

@pytest.mark.parametrize("half", ["lower", "upper"])
def test_pfet_at_the_end_pad_limit_builds(strict_sizes, half):
    region = FOLDERS[half][1]
    sizes = dict(strict_sizes, **{region: source.Size(width=STRICT_PFET, fingers=1)})
    geometry = generate.build("xor2_1", "strict", sizes=sizes)
    widths = {device.width for device in geometry.devices if device.region == region}
    assert widths == {STRICT_PFET}


@pytest.mark.parametrize("half", ["lower", "upper"])
def test_pfet_past_the_end_pad_limit_is_refused_when_read(tmp_path, xor2_placement, strict_sizes,
                                                         half):
    region = FOLDERS[half][1]
    sizes = dict(strict_sizes, **{region: source.Size(width=step_past(STRICT_PFET), fingers=1)})
    message = read_refusal(tmp_path, "strict", sizes, xor2_placement)
    path = tmp_path / "sizes.toml"
    assert message.startswith(f"{path}:{line_of(path, region)}: ")
    assert mentions(message, region, f"{step_past(STRICT_PFET)} um", f"{STRICT_PFET} um", half,
                    "end pads")


def test_strict_generator_refuses_before_any_wiring(strict_sizes):
    sizes = dict(strict_sizes, nor_p=source.Size(width=step_past(STRICT_PFET), fingers=1))
    with pytest.raises(PlacementError) as caught:
        generate.Builder("xor2_1", "strict", ENDS, sizes=sizes)
    assert mentions(str(caught.value), "nor_p", f"{STRICT_PFET} um", "lower")


def test_strict_width_refusal_names_its_rule(strict_sizes):
    sizes = dict(strict_sizes, nor_p=source.Size(width=step_past(STRICT_PFET), fingers=1))
    with pytest.raises(PlacementError) as caught:
        generate.Builder("xor2_1", "strict", ENDS, sizes=sizes)
    assert mentions(str(caught.value), "licon.9")


@pytest.mark.parametrize("half", ["lower", "upper"])
@pytest.mark.parametrize("nfet, pfet", [(round(WIDE_NFET - 0.01, 2), STRICT_PFET),
                                        (WIDE_NFET, NARROWED_PFET)])
def test_a_wide_nfet_at_the_pfet_limit_builds(strict_sizes, half, nfet, pfet):
    n_region, p_region = FOLDERS[half]
    sizes = dict(strict_sizes, **{n_region: source.Size(width=nfet, fingers=1),
                                  p_region: source.Size(width=pfet, fingers=1)})
    geometry = generate.build("xor2_1", "strict", sizes=sizes)
    widths = {device.region: device.width for device in geometry.devices}
    assert (widths[n_region], widths[p_region]) == (nfet, pfet)


# A pair past the gap is refused with the name of a pfet, and read_sizes points at its line, so
# the other half's pfet is given narrower and then at the same width, in both halves
@pytest.mark.parametrize("half, other", [
    ("lower", 0.42), ("upper", 0.42), ("lower", STRICT_PFET), ("upper", STRICT_PFET),
], ids=["lower, other narrower", "upper, other narrower", "lower, same width",
        "upper, same width"])
def test_a_wide_nfet_lowers_the_pfet_limit_of_its_half(tmp_path, xor2_placement, strict_sizes,
                                                       half, other):
    n_region, p_region = FOLDERS[half]
    sizes = dict(strict_sizes, **{n_region: source.Size(width=WIDE_NFET, fingers=1),
                                  p_region: source.Size(width=STRICT_PFET, fingers=1),
                                  FOLDERS[OTHER[half]][1]: source.Size(width=other, fingers=1)})
    message = read_refusal(tmp_path, "strict", sizes, xor2_placement)
    assert mentions(message, f"{half} gap", "licon.9")
    path = tmp_path / "sizes.toml"
    assert message.startswith(f"{path}:{line_of(path, p_region)}: {p_region}: "), message


# an unfolded half

@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("region", ["nor_p", "aoi_p"])
@pytest.mark.parametrize("past", [False, True], ids=["at", "past"])
def test_unfolded_half_keeps_the_single_finger_limit(tmp_path, xor2_placement, variant, region,
                                                     past):
    limit = pfet_max(variant, False)
    sizes = source.read_sizes(source.CELLS / "xor2_1" / "sizes.toml", variant, xor2_placement)
    sizes[region] = source.Size(width=step_past(limit) if past else limit, fingers=1)
    if not past:
        read = source.read_sizes(write_sizes(tmp_path, variant, sizes), variant, xor2_placement)
        assert read[region].width == limit
        return
    message = read_refusal(tmp_path, variant, sizes, xor2_placement)
    assert mentions(message, region, f"{limit}", "half")
    assert "stagger" not in message


# In strict only nor_n folds within the end pads, and it leaves both limits as they were. With
# aoi_n at two no order takes the end pads (test_only_least_widths_where_no_order_takes_end_pads).
@pytest.mark.parametrize("variant, half", [("relaxed", "lower"), ("relaxed", "upper"),
                                           ("strict", "lower")])
def test_a_wide_pfet_in_the_other_half_passes(tmp_path, xor2_placement, variant, half):
    other = FOLDERS[OTHER[half]][1]
    sizes = folded_sizes(variant, half)
    sizes[other] = source.Size(width=pfet_max(variant, False), fingers=1)
    if variant == "relaxed":
        assert pfet_max(variant, False) > pfet_max(variant, True)
    read = source.read_sizes(write_sizes(tmp_path, variant, sizes), variant, xor2_placement)
    assert read[other].width == pfet_max(variant, False)

    sizes[other] = source.Size(width=step_past(pfet_max(variant, False)), fingers=1)
    message = read_refusal(tmp_path, variant, sizes, xor2_placement)
    assert mentions(message, other, OTHER[half], f"{pfet_max(variant, False)}")
    assert "stagger" not in message


# fold cases

@pytest.mark.parametrize("half", ["lower", "upper"])
def test_fold_sizes_follow_the_stagger_of_each_half(xor2_placement, half):
    committed = source.read_sizes(source.CELLS / "xor2_1" / "sizes.toml", "relaxed", xor2_placement)
    sizes = folded_sizes("relaxed", half)
    assert sizes[FOLDERS[half][1]].width == pfet_max("relaxed", True)
    other = FOLDERS[OTHER[half]][1]
    assert sizes[other] == committed[other]
    assert sizes[other].width > pfet_max("relaxed", True)


def test_strict_fold_sizes_follow_the_end_pads(strict_sizes):
    sizes = folded_sizes("strict", "lower")
    assert sizes["nor_n"] == source.Size(width=0.36, fingers=2)
    assert sizes["nor_p"] == source.Size(width=min(strict_sizes["nor_p"].width, STRICT_PFET),
                                         fingers=1)
    assert (sizes["aoi_n"], sizes["aoi_p"]) == (strict_sizes["aoi_n"], strict_sizes["aoi_p"])
    # no order takes the end pads of a folded aoi_n, which leaves only the least widths
    assert folded_sizes("strict", "upper") == least_sizes(counts_of(aoi_n=2))


# garbled sizes

@pytest.mark.parametrize("check", ["staggered", "end_limits"])
@pytest.mark.parametrize("counts, words", [
    ({"nor_n": 2, "nor_p": 1, "aoi_n": 1}, "aoi_p"),
    ({**counts_of(), "inv_n": 1}, "inv_n"),
    (counts_of(nor_n=0), "1 to 4"),
    (counts_of(nor_n="2"), "1 to 4"),
], ids=["missing region", "extra region", "count 0", "count text"])
def test_garbled_counts_are_refused(xor2_placement, check, counts, words):
    placement = xor2_placement if check == "staggered" else ENDS
    with pytest.raises(fold.SizeError, match=words):
        getattr(fold, check)(placement, counts)


@pytest.mark.parametrize("width, words", [("wide", "not a number"), (float("nan"), "not a number"),
                                          (0.545, "grid"), (None, "not a number")])
def test_garbled_widths_are_refused(strict_sizes, width, words):
    sizes = dict(strict_sizes, nor_p=source.Size(width=width, fingers=1))
    with pytest.raises(fold.SizeError, match=words) as caught:
        fold.check_sizes(ENDS, "strict", sizes)
    assert caught.value.region == "nor_p"


def test_non_number_width_in_sizes_file_is_refused(tmp_path, xor2_placement):
    path = tmp_path / "sizes.toml"
    path.write_text('[strict]\nnor_n = { width = 0.42, fingers = 1 }\n'
                    'nor_p = { width = "wide", fingers = 1 }\n'
                    'aoi_n = { width = 0.54, fingers = 1 }\naoi_p = { width = 0.88, fingers = 1 }\n')
    with pytest.raises(SourceError, match="number") as caught:
        source.read_sizes(path, "strict", xor2_placement)
    assert str(caught.value).startswith(f"{path}:3: ")


@pytest.mark.parametrize("sizes", [{}, {"nor_n": source.Size(width=0.42, fingers=1)}],
                         ids=["empty", "one region"])
def test_generator_refuses_sizes_missing_a_region(sizes):
    with pytest.raises(PlacementError, match="no finger count"):
        generate.Builder("xor2_1", "strict", sizes=sizes)
