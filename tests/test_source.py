import re
from pathlib import Path

import pytest

from odrel import source
from odrel.source import SourceError

CASES = Path(__file__).parent / "cases"
XOR2 = source.CELLS / "xor2_1"

STRICT_SIZES = {
    "nor_n": "{ width = 0.42, fingers = 1 }",
    "nor_p": "{ width = 0.84, fingers = 1 }",
    "aoi_n": "{ width = 0.54, fingers = 1 }",
    "aoi_p": "{ width = 0.88, fingers = 1 }",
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
    assert strict_sizes["aoi_p"] == source.Size(width=0.88, fingers=1)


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


@pytest.mark.parametrize("changes, line, words", [
    ({"aoi_p": None}, 1, "aoi_p"),
    ({"aoi_n": "{ width = 0.55, fingers = 1 }"}, 4, "aoi_n"),
    ({"nor_p": "{ width = 0.89, fingers = 1 }"}, 3, "nor_p"),
    ({"nor_n": "{ width = 0.35, fingers = 1 }"}, 2, "nor_n"),
    ({"nor_p": "{ width = 0.84, fingers = 0 }"}, 3, "fingers"),
    ({"nor_p": "{ width = 0.84, fingers = 5 }"}, 3, "fingers"),
], ids=["missing_region", "nfet_too_wide", "pfet_too_wide", "nfet_too_narrow", "fingers_0", "fingers_5"])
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
