import pytest

from odrel import characterize, logic, source
from odrel.characterize import Result, Sample
from odrel.views import liberty, verilog

COMMITTED = source.ROOT / "lib" / "odrel_strict__tt_025C_1v80.lib"
NAME = "odrel_strict__xor2_1"
TT = characterize.CORNERS["tt"]


def _result():
    """A full-grid result of A ^ B with delays that grow with slew and load."""
    function = logic.Function("A ^ B", ["A", "B"])
    samples = {}
    for number, edge in enumerate(characterize.edges(function)):
        for slew in range(len(characterize.SLEWS)):
            for load in range(len(characterize.LOADS)):
                delay = 0.05 + 0.01 * number + 0.1 * slew + load
                samples[(edge, slew, load)] = Sample(edge, delay=delay, slew=delay / 2, energy=0.001 * (number + 1),
                                                     charge=0.007)
    shape = (len(characterize.SLEWS), len(characterize.LOADS))
    return Result(name=NAME, corner=TT, function=function, output="X", area=17.5168,
                  arcs=characterize.arcs_of(function, "X", samples, shape),
                  capacitance=characterize.capacitance_of(function, samples, TT.vdd), max_capacitance=0.0625,
                  input_power=[], leakage=[("!A&!B", 0.4), ("!A&B", 0.3), ("A&!B", 0.2), ("A&B", 0.1)])


def test_tables_read_back_as_written(tmp_path):
    result = _result()
    path = liberty.write("strict", TT, [result], tmp_path)
    assert path.name == "odrel_strict__tt_025C_1v80.lib"
    arcs = liberty.read_arcs(path, NAME)
    assert [(arc[1], arc[2], arc[3]) for arc in arcs] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]
    first, second, rows = arcs[0][4]["cell_rise"]
    assert first == list(characterize.SLEWS) and second == list(characterize.LOADS)
    for row, written in zip(rows, result.arcs[0].tables["cell_rise"]):
        assert row == pytest.approx(written, rel=1e-5)
    text = path.read_text()
    assert "cell_leakage_power : 0.25;" in text
    assert "capacitance : 0.00388889;" in text
    assert "    cell_footprint : \"odrel_strict__xor2\";\n" in text
    assert "      max_capacitance : 0.0625;\n      max_transition : 1.5;\n" in text


@pytest.mark.parametrize("name, footprint", [("odrel_strict__xor2_1", "odrel_strict__xor2"),
                                             ("odrel_relaxed__xor2_2", "odrel_relaxed__xor2"),
                                             ("odrel_strict__xor3_1", "odrel_strict__xor3")])
def test_footprint_keeps_variant_and_function(name, footprint):
    assert liberty.footprint(name) == footprint


@pytest.mark.parametrize("name", ["odrel_strict__xor2", "odrel_strict__xor2_x", "_1"])
def test_footprint_needs_a_drive(name):
    with pytest.raises(liberty.LibertyError, match="no drive suffix"):
        liberty.footprint(name)


def test_committed_library_has_both_senses_per_input():
    arcs = liberty.read_arcs(COMMITTED, NAME)
    assert sorted((arc[1], arc[2], arc[3]) for arc in arcs) == [
        ("A", "negative_unate", "B"), ("A", "positive_unate", "!B"),
        ("B", "negative_unate", "A"), ("B", "positive_unate", "!A")]


def test_specify_delays_are_table_values():
    slew, load = verilog.SPECIFY_AT
    lines = verilog.specify(COMMITTED, NAME)
    arcs = {(arc[1], arc[3]): arc[4] for arc in liberty.read_arcs(COMMITTED, NAME)}
    first, second, rows = arcs[("A", "!B")]["cell_rise"]
    rise = rows[first.index(slew)][second.index(load)]
    first, second, rows = arcs[("A", "!B")]["cell_fall"]
    fall = rows[first.index(slew)][second.index(load)]
    assert lines[0] == f"if (!B) (A +=> X) = ({rise:.3f}, {fall:.3f});"
    assert lines[1].startswith("if (B) (A -=> X)")


def test_specify_point_off_the_grid_fails(tmp_path):
    changed = tmp_path / "off.lib"
    changed.write_text(COMMITTED.read_text().replace("0.0005, 0.002, 0.008,", "0.0005, 0.002, 0.009,"))
    with pytest.raises(liberty.LibertyError, match="no grid point"):
        verilog.specify(changed, NAME)


def test_missing_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="file not found"):
        liberty.read_arcs(tmp_path / "none.lib", NAME)


def test_missing_cell_fails():
    with pytest.raises(liberty.LibertyError, match="no cell odrel_strict__xnor2_1"):
        liberty.read_arcs(COMMITTED, "odrel_strict__xnor2_1")


@pytest.mark.parametrize("cut", ["truncated", "values", "garbage"])
def test_garbled_library_fails(tmp_path, cut):
    text = COMMITTED.read_text()
    if cut == "truncated":
        text = text[: len(text) // 2]
    elif cut == "values":
        position = text.index("values ( \\")
        end = text.index(");", position)
        text = text[:position] + 'values ("1, 2, 3");' + text[end + 2:]
    else:
        text = text.replace("cell_rise", "cell_rise %%", 1)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text)
    with pytest.raises(liberty.LibertyError):
        liberty.read_arcs(garbled, NAME)
