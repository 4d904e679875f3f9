"""Minimum-width twins and the list of signoff/twins.toml."""

import re

import pytest

from odrel import library, source
from odrel.source import SourceError
from odrel.views import cdl

VARIANTS = ("strict", "relaxed")
NFET = {"mw": 0.36, "mw42": 0.42}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("twins")
    written, refused, site = library.build_twins(out)
    return out, written, refused, site


# sizes

@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("kind", library.TWIN_KINDS)
def test_twin_sizes_of_xor2(variant, kind):
    placement = source.read_placement(source.cell_dir("xor2_1") / "placement.toml")
    sizes = library.twin_sizes("xor2_1", variant, kind)
    assert set(sizes) == {region.name for region in placement.regions}
    for region in placement.regions:
        width = NFET[kind] if region.row == "n" else 0.42
        assert sizes[region.name] == source.Size(width=width, fingers=1)


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("kind, model, other", [
    ("mw", "sky130_fd_pr__special_nfet_01v8 w=0.36", "sky130_fd_pr__nfet_01v8"),
    ("mw42", "sky130_fd_pr__nfet_01v8 w=0.42", "special_nfet"),
])
def test_twin_cdl_names_the_nfet_model(variant, kind, model, other):
    name = library.twin_name(variant, "xor2_1", kind)
    text = cdl.render("xor2_1", variant, sizes=library.twin_sizes("xor2_1", variant, kind), name=name)
    assert f".subckt {name} " in text
    assert len(re.findall(rf"\b{model} ", text)) == 5
    assert other not in text
    assert len(re.findall(r"sky130_fd_pr__pfet_01v8 w=0.42 ", text)) == 5
    assert " m=" not in text


# refusals

@pytest.mark.parametrize("call", [library.twin_sizes, library.twin_name, library.build_twin])
def test_unknown_kind_is_named(call, tmp_path):
    arguments = ("xor2_1", "strict", "mw36") if call is not library.twin_name else ("strict", "xor2_1", "mw36")
    extra = (tmp_path,) if call is library.build_twin else ()
    with pytest.raises(SourceError, match=r"\bmw36\b"):
        call(*arguments, *extra)


@pytest.mark.parametrize("call", [library.twin_sizes, library.build_twin])
def test_unknown_cell_is_named(call, tmp_path):
    extra = (tmp_path,) if call is library.build_twin else ()
    with pytest.raises(SourceError, match=r"\bxor9_1\b"):
        call("xor9_1", "strict", "mw", *extra)


def test_unknown_variant_is_named():
    with pytest.raises(SourceError, match=r"\bloose\b"):
        library.twin_sizes("xor2_1", "loose", "mw")


# the built twins and the list of signoff/twins.toml

def test_every_twin_builds_with_its_views(built):
    out, written, refused, site = built
    assert refused == {}
    assert sorted(written) == sorted(library.twin_names())
    for name, paths in written.items():
        assert paths == [out / "gds" / f"{name}.gds", out / "cdl" / f"{name}.cdl",
                         out / "lef" / f"{name}.lef"]
        assert all(path.is_file() for path in paths)
        assert f"MACRO {name}\n" in paths[2].read_text()
    assert site == out / "lef" / "odrel_dh.lef"
    assert "special_nfet_01v8" in (out / "cdl" / "odrel_strict__xor2_1_mw.cdl").read_text()
    assert "special_nfet_01v8" not in (out / "cdl" / "odrel_strict__xor2_1_mw42.cdl").read_text()


def test_listed_twins_are_the_built_ones(built):
    _, written, _, _ = built
    listed = library.listed_twins()
    assert sorted(listed) == sorted(written)
    assert library.twin_list_differences(written, listed) == ([], [])


@pytest.mark.parametrize("reverse", [False, True])
def test_twin_list_differences_both_ways(reverse):
    def order(names):
        return names[::-1] if reverse else names
    assert library.twin_list_differences(order(["a", "b"]), order(["a", "b"])) == ([], [])
    assert library.twin_list_differences(order(["a", "b"]), order(["a"])) == (["b"], [])
    assert library.twin_list_differences(order(["a"]), order(["a", "b"])) == ([], ["b"])
    assert library.twin_list_differences(order(["a", "c"]), order(["a", "b"])) == (["c"], ["b"])


def test_garbled_twin_list_fails(tmp_path):
    path = tmp_path / "twins.toml"
    path.write_text("[library]\ncells = [\"a\"\n")
    with pytest.raises(ValueError):
        library.listed_twins(path)
    path.write_text("[library]\nlayout = \"x\"\n")
    with pytest.raises(KeyError):
        library.listed_twins(path)


def test_levels_bench_instantiates_every_listed_twin():
    deck = (source.ROOT / "signoff" / "twins.sp").read_text()
    instances = [line.split()[-1] for line in deck.splitlines() if line.startswith("X")]
    assert sorted(instances) == sorted(library.listed_twins())
