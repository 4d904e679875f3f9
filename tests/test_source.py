import re
from pathlib import Path

import pytest

from odrel import source
from odrel.source import SourceError

CASES = Path(__file__).parent / "cases"
XOR2 = source.CELLS / "xor2_1"

STRICT_SIZES = {
    "nor_n": "{ width = 0.56, fingers = 1 }",
    "nor_p": "{ width = 0.58, fingers = 1 }",
    "aoi_n": "{ width = 0.40, fingers = 1 }",
    "aoi_p": "{ width = 0.58, fingers = 1 }",
}


def sizes_text(**changes):
    entries = {**STRICT_SIZES, **changes}
    lines = ["[strict]"] + [f"{name} = {entry}" for name, entry in entries.items() if entry]
    return "\n".join(lines) + "\n"


def place_of(error):
    """File and line at the head of a SourceError message."""
    match = re.match(r"(.+?):(\d+): ", str(error))
    assert match, f"no file:line in '{error}'"
    return match.group(1), int(match.group(2))


def test_xor2_sources_read(xor2_placement, strict_sizes):
    assert [region.name for region in xor2_placement.regions] == ["nor_n", "nor_p", "aoi_n", "aoi_p"]
    assert strict_sizes["aoi_p"] == source.Size(width=0.58, fingers=1)

    placements = source.read_placements(XOR2 / "placement.toml")
    assert [(placement.name, placement.variants) for placement in placements] == [
        ("narrow", ("relaxed",)), ("wide", ("relaxed",)), ("ends", ("strict",))]
    assert [placement.name for placement in source.for_variant(placements, "strict")] == ["ends"]
    assert [placement.name for placement in source.for_variant(placements, "relaxed")] == [
        "narrow", "wide"]


def test_missing_placement_names_file(tmp_path):
    path = tmp_path / "placement.toml"
    with pytest.raises(SourceError, match=re.escape(str(path))):
        source.read_placement(path)


def test_missing_sizes_names_file(tmp_path, xor2_placement):
    path = tmp_path / "sizes.toml"
    with pytest.raises(SourceError, match=re.escape(str(path))):
        source.read_sizes(path, "strict", xor2_placement)


def test_garbled_placement_names_file_and_line():
    path = CASES / "garbled_placement.toml"
    with pytest.raises(SourceError) as caught:
        source.read_placement(path)
    assert place_of(caught.value) == (str(path), 3)


def test_region_without_chain():
    path = CASES / "chainless_placement.toml"
    with pytest.raises(SourceError, match="chain") as caught:
        source.read_placement(path)
    assert place_of(caught.value) == (str(path), 8)


def test_region_with_even_chain():
    path = CASES / "even_chain_placement.toml"
    with pytest.raises(SourceError, match="chain") as caught:
        source.read_placement(path)
    assert place_of(caught.value) == (str(path), 8)


def test_unknown_variant():
    path = CASES / "unknown_variant_placement.toml"
    with pytest.raises(SourceError, match="variants") as caught:
        source.read_placement(path)
    assert place_of(caught.value) == (str(path), 1)


def test_variant_without_placement():
    placements = source.read_placements(CASES / "relaxed_only_placement.toml")
    assert source.for_variant(placements, "relaxed") == placements
    with pytest.raises(SourceError, match="no placement serves the strict variant"):
        source.for_variant(placements, "strict")


# strict limits at one finger: nfet 0.36 to 0.65 um, pfet 0.42 to 0.59 um. A nor_n past 0.64 um
# lifts the end pads of the lower gap until psdm leaves nor_p too little room.
@pytest.mark.parametrize("changes, line, words", [
    ({"aoi_p": None}, 1, "aoi_p"),
    ({"aoi_n": "{ width = 0.66, fingers = 1 }"}, 4, "aoi_n"),
    ({"nor_p": "{ width = 0.60, fingers = 1 }"}, 3, "nor_p"),
    ({"nor_n": "{ width = 0.35, fingers = 1 }"}, 2, "nor_n"),
    ({"nor_n": "{ width = 0.65, fingers = 1 }", "nor_p": "{ width = 0.59, fingers = 1 }"}, 3,
     "nor_p: these widths leave the end pads"),
    ({"nor_p": "{ width = 0.59, fingers = 0 }"}, 3, "fingers"),
    ({"nor_p": "{ width = 0.59, fingers = 5 }"}, 3, "fingers"),
], ids=["missing_region", "nfet_too_wide", "pfet_too_wide", "nfet_too_narrow", "pair_too_wide",
        "fingers_0", "fingers_5"])
def test_bad_sizes(tmp_path, xor2_placement, changes, line, words):
    path = tmp_path / "sizes.toml"
    path.write_text(sizes_text(**changes))
    with pytest.raises(SourceError, match=words) as caught:
        source.read_sizes(path, "strict", xor2_placement)
    assert place_of(caught.value) == (str(path), line)


def test_sizes_template_is_valid(tmp_path, xor2_placement):
    path = tmp_path / "sizes.toml"
    path.write_text(sizes_text())
    assert source.read_sizes(path, "strict", xor2_placement) == \
        source.read_sizes(XOR2 / "sizes.toml", "strict", xor2_placement)
