"""Finger limits of each half at the asked counts, checked when the sizes are read."""

import re

import pytest

from odrel import fold, generate, library, pads, source
from odrel.fabric import rules
from odrel.generate import PlacementError
from odrel.source import SourceError

VARIANTS = ("strict", "relaxed")
REGIONS = ("nor_n", "nor_p", "aoi_n", "aoi_p")
OTHER = {"lower": "upper", "upper": "lower"}

# half -> (the nfet region whose fold staggers its gap, its pfet region)
FOLDERS = {"lower": ("nor_n", "nor_p"), "upper": ("aoi_n", "aoi_p")}


def counts_of(**fingers):
    return {region: fingers.get(region, 1) for region in REGIONS}


def mentions(message, *words):
    return all(re.search(rf"(?<![\w.]){re.escape(word)}(?![\w.])", message) for word in words)


def pfet_max(variant, stagger):
    return rules.limits(variant, stagger=stagger).pfet_max


def step_past(width):
    return round(width + 0.01, 2)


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
    assert (pfet_max("strict", False), pfet_max("relaxed", False)) == (0.88, 0.97)
    assert (pfet_max("strict", True), pfet_max("relaxed", True)) == (0.54, 0.55)


# which halves stagger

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
    sizes = library.fold_sizes("xor2_1", "strict", counts)
    builder = generate.Builder("xor2_1", "strict", sizes=sizes)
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


def test_no_half_staggers_when_no_order_takes_pads(placement, strict_sizes):
    # without B's [[pad]] no order gets pads, and the generator names the missing pad
    placement.pads = [pad for pad in placement.pads if pad.net != "B"]
    assert fold.staggered(placement, counts_of(nor_n=2)) == set()
    with pytest.raises(PlacementError, match=r"no \[\[pad\]\]"):
        generate.build("xor2_1", "strict", placements=placement,
                       sizes=dict(strict_sizes, nor_n=source.Size(width=0.36, fingers=2)))


# a folded half

@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("half", ["lower", "upper"])
def test_pfet_at_the_staggered_limit_builds(variant, half):
    region = FOLDERS[half][1]
    sizes = folded_sizes(variant, half)
    sizes[region] = source.Size(width=pfet_max(variant, True), fingers=1)
    geometry = generate.build("xor2_1", variant, sizes=sizes)
    widths = {device.width for device in geometry.devices if device.region == region}
    assert widths == {pfet_max(variant, True)}


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("half", ["lower", "upper"])
def test_pfet_past_the_staggered_limit_is_refused_when_read(tmp_path, xor2_placement, variant, half):
    region = FOLDERS[half][1]
    limit = pfet_max(variant, True)
    sizes = folded_sizes(variant, half)
    sizes[region] = source.Size(width=step_past(limit), fingers=1)
    message = read_refusal(tmp_path, variant, sizes, xor2_placement)
    path = tmp_path / "sizes.toml"
    assert message.startswith(f"{path}:{line_of(path, region)}: ")
    assert mentions(message, region, f"{step_past(limit)} um", f"{limit} um", half, "staggers")


@pytest.mark.parametrize("variant", VARIANTS)
def test_generator_refuses_before_any_wiring(variant):
    sizes = folded_sizes(variant, "lower")
    sizes["nor_p"] = source.Size(width=step_past(pfet_max(variant, True)), fingers=1)
    with pytest.raises(PlacementError) as caught:
        generate.Builder("xor2_1", variant, sizes=sizes)
    assert mentions(str(caught.value), "nor_p", f"{pfet_max(variant, True)} um", "lower", "licon.9")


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


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("half", ["lower", "upper"])
def test_a_wide_pfet_in_the_other_half_passes(tmp_path, xor2_placement, variant, half):
    other = FOLDERS[OTHER[half]][1]
    sizes = folded_sizes(variant, half)
    sizes[other] = source.Size(width=pfet_max(variant, False), fingers=1)
    assert pfet_max(variant, False) > pfet_max(variant, True)
    read = source.read_sizes(write_sizes(tmp_path, variant, sizes), variant, xor2_placement)
    assert read[other].width == pfet_max(variant, False)

    sizes[other] = source.Size(width=step_past(pfet_max(variant, False)), fingers=1)
    message = read_refusal(tmp_path, variant, sizes, xor2_placement)
    assert mentions(message, other, OTHER[half], f"{pfet_max(variant, False)}")
    assert "stagger" not in message


# fold cases

@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("half", ["lower", "upper"])
def test_fold_sizes_follow_the_stagger_of_each_half(xor2_placement, variant, half):
    committed = source.read_sizes(source.CELLS / "xor2_1" / "sizes.toml", variant, xor2_placement)
    sizes = folded_sizes(variant, half)
    assert sizes[FOLDERS[half][1]].width == pfet_max(variant, True)
    other = FOLDERS[OTHER[half]][1]
    assert sizes[other] == committed[other]
    assert sizes[other].width > pfet_max(variant, True)


# garbled sizes

@pytest.mark.parametrize("counts, words", [
    ({"nor_n": 2, "nor_p": 1, "aoi_n": 1}, "aoi_p"),
    ({**counts_of(), "inv_n": 1}, "inv_n"),
    (counts_of(nor_n=0), "1 to 4"),
    (counts_of(nor_n="2"), "1 to 4"),
], ids=["missing region", "extra region", "count 0", "count text"])
def test_garbled_counts_are_refused(xor2_placement, counts, words):
    with pytest.raises(fold.SizeError, match=words):
        fold.staggered(xor2_placement, counts)


@pytest.mark.parametrize("width, words", [("wide", "not a number"), (float("nan"), "not a number"),
                                          (0.545, "grid"), (None, "not a number")])
def test_garbled_widths_are_refused(xor2_placement, strict_sizes, width, words):
    sizes = dict(strict_sizes, nor_p=source.Size(width=width, fingers=1))
    with pytest.raises(fold.SizeError, match=words) as caught:
        fold.check_sizes(xor2_placement, "strict", sizes)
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
