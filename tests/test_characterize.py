import pytest

from odrel import characterize, logic
from odrel.views import liberty
from odrel.characterize import CharacterizeError, Edge, Sample

CASES = characterize.source.ROOT / "tests" / "cases" / "characterize"
TT = characterize.CORNERS["tt"]
XOR2 = logic.Function("A ^ B", ["A", "B"])


# function

def test_function_values():
    function = logic.Function("!(A & B) | C", ["A", "B", "C"])
    table = [function.value(state) for state in function.states()]
    assert table == [1, 1, 1, 1, 1, 1, 0, 1]
    assert [XOR2.value(state) for state in XOR2.states()] == [0, 1, 1, 0]


def test_function_binding_follows_verilog():
    # & binds tighter than ^, and ^ tighter than |
    function = logic.Function("A | B ^ C & D", ["A", "B", "C", "D"])
    assert function.value({"A": 0, "B": 1, "C": 1, "D": 1}) == 0
    assert function.value({"A": 0, "B": 1, "C": 1, "D": 0}) == 1


@pytest.mark.parametrize("text", ["", "A ^", "A $ B", "(A ^ B", "A B", "^ A"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.Function(text, ["A", "B"])


def test_function_with_unknown_pin_fails():
    with pytest.raises(logic.FunctionError, match="C is not an input"):
        logic.Function("A ^ C", ["A", "B"])


def test_liberty_function_and_conditions():
    assert XOR2.liberty() == "A^B"
    assert logic.Function("~(A & B)", ["A", "B"]).liberty() == "!(A&B)"
    assert logic.condition([{"B": 0}], ["B"]) == "!B"
    assert logic.condition([{"B": 0, "C": 0}, {"B": 1, "C": 1}], ["B", "C"]) == "(!B&!C) | (B&C)"


# edges

def test_xor2_edges_switch_with_both_senses():
    found = characterize.edges(XOR2)
    assert len(found) == 8
    assert all(edge.switches for edge in found)
    first = found[0]
    assert (first.pin, first.rise, first.side, first.sense) == ("A", True, (("B", 0),), "positive_unate")
    assert found[2].side == (("B", 1),) and found[2].sense == "negative_unate"


def test_held_output_has_no_sense():
    function = logic.Function("A & B", ["A", "B"])
    held = [edge for edge in characterize.edges(function) if not edge.switches]
    assert len(held) == 4
    assert all(edge.sense is None for edge in held)


# grid limits

@pytest.mark.parametrize("slew, load", [(0.01, 0.0005), (1.5, 0.1)])
def test_grid_corners_are_accepted(slew, load):
    characterize.check_point(slew, load)


@pytest.mark.parametrize("slew, load, word", [(0.0099, 0.008, "slew"), (1.501, 0.008, "slew"),
                                              (0.15, 0.000499, "load"), (0.15, 0.1001, "load")])
def test_point_just_past_the_grid_is_refused(slew, load, word):
    with pytest.raises(CharacterizeError, match=f"{word} .* is outside the grid"):
        characterize.check_point(slew, load)


def test_deck_refuses_a_point_past_the_grid():
    with pytest.raises(CharacterizeError, match="outside the grid"):
        characterize.deck("odrel_strict__xor2_1", CASES / "broken_xor2.spice", XOR2, "X", TT, slews=(1.51,))


def test_ramp_is_the_slew_over_the_thresholds():
    assert characterize.ramp_ns(0.06) == pytest.approx(0.1)


# side-state pick

def _edge(side):
    return Edge("A", True, (("B", side),), 0, 1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_keeps_the_greater_delay(order):
    samples = [Sample(_edge(0), delay=0.10, slew=0.05), Sample(_edge(1), delay=0.12, slew=0.04)]
    picked = characterize.slowest([samples[index] for index in order])
    assert picked.delay == 0.12 and picked.slew == 0.04


def _xor3_samples(slow_state):
    """Every grid point of A ^ B ^ C, with A's rising edges at (B, C) = slow_state slower."""
    function = logic.Function("A ^ B ^ C", ["A", "B", "C"])
    samples = {}
    for edge in characterize.edges(function):
        for slew in range(2):
            for load in range(2):
                slow = edge.pin == "A" and tuple(level for _, level in edge.side) == slow_state
                samples[(edge, slew, load)] = Sample(edge, delay=0.3 if slow else 0.2, slew=0.11 if slow else 0.1,
                                                     energy=0.004 if slow else 0.002, charge=0.001)
    return function, samples


@pytest.mark.parametrize("slow_state", [(0, 0), (1, 1)])
def test_table_holds_the_slowest_state_its_when_allows(slow_state):
    function, samples = _xor3_samples(slow_state)
    arcs = characterize.arcs_of(function, "X", samples, (2, 2))
    positive = next(arc for arc in arcs if arc.related == "A" and arc.sense == "positive_unate")
    negative = next(arc for arc in arcs if arc.related == "A" and arc.sense == "negative_unate")
    assert positive.when == "(!B&!C) | (B&C)"
    assert negative.when == "(!B&C) | (B&!C)"
    assert positive.tables["cell_rise"] == [[0.3, 0.3], [0.3, 0.3]]
    assert positive.tables["rise_transition"] == [[0.11, 0.11], [0.11, 0.11]]
    assert positive.power["rise_power"][0][0] == pytest.approx(0.003)
    assert negative.tables["cell_rise"] == [[0.2, 0.2], [0.2, 0.2]]


def test_one_sense_needs_no_when():
    function = logic.Function("A & B", ["A", "B"])
    samples = {}
    for edge in characterize.edges(function):
        samples[(edge, 0, 0)] = Sample(edge, delay=0.1 if edge.switches else None,
                                       slew=0.1 if edge.switches else None, energy=0.001, charge=0.001)
    arcs = characterize.arcs_of(function, "X", samples, (1, 1))
    assert [(arc.related, arc.sense, arc.when) for arc in arcs] == [("A", "positive_unate", None),
                                                                      ("B", "positive_unate", None)]
    held = characterize.input_power_of(function, samples, (1, 1))
    assert [(group.pin, group.when) for group in held] == [("A", "!B"), ("B", "!A")]


# ngspice output

def _deck():
    return characterize.deck("odrel_strict__xor2_1", CASES / "broken_xor2.spice", XOR2, "X", TT,
                             slews=(0.04,), loads=(0.002,))


def _values(deck):
    """Values that a clean run of the one-point deck would print."""
    vdd = TT.vdd
    values = {label: 1e-10 for label in deck.leakage}
    for measure in deck.measures:
        edge = measure.edge
        values[measure.name] = {
            "d": 5e-11, "t": 4e-11, "p": -2e-15, "b": 0.0,
            "q": -4e-15 if edge.rise else 4e-15, "v": edge.after * vdd,
        }[measure.kind]
    return values


def test_clean_values_give_samples():
    deck = _deck()
    samples, leakage = characterize.collect(deck, _values(deck), set(), TT, "odrel_strict__xor2_1")
    assert len(samples) == 8 and len(leakage) == 4
    sample = next(iter(samples.values()))
    assert sample.delay == pytest.approx(0.05) and sample.charge == pytest.approx(0.004)


def test_missing_measure_names_the_arc():
    deck = _deck()
    values = _values(deck)
    name = next(measure.name for measure in deck.measures if measure.kind == "d" and measure.edge.side == (("B", 1),))
    del values[name]
    with pytest.raises(CharacterizeError, match=r"A rise with B=1, slew 0.04 ns, load 0.002 pF: no delay"):
        characterize.collect(deck, values, set(), TT, "odrel_strict__xor2_1")


def test_failed_measure_says_so():
    deck = _deck()
    values = _values(deck)
    name = next(measure.name for measure in deck.measures if measure.kind == "t")
    del values[name]
    with pytest.raises(CharacterizeError, match="no output slew .* its measure failed"):
        characterize.collect(deck, values, {name}, TT, "odrel_strict__xor2_1")


@pytest.mark.parametrize("margin, settled", [(0.001, True), (-0.001, False)])
def test_output_must_settle_within_its_share_of_the_rail(margin, settled):
    deck = _deck()
    values = _values(deck)
    name = next(measure.name for measure in deck.measures if measure.kind == "v" and measure.edge.after)
    values[name] = TT.vdd * (1 - characterize.SETTLED) + margin
    if settled:
        characterize.collect(deck, values, set(), TT, "odrel_strict__xor2_1")
        return
    with pytest.raises(CharacterizeError, match="must settle"):
        characterize.collect(deck, values, set(), TT, "odrel_strict__xor2_1")


def test_input_charge_of_the_wrong_sign_is_an_error():
    deck = _deck()
    values = _values(deck)
    name = next(measure.name for measure in deck.measures if measure.kind == "q" and measure.edge.rise)
    values[name] = -values[name]
    with pytest.raises(CharacterizeError, match="wrong sign"):
        characterize.collect(deck, values, set(), TT, "odrel_strict__xor2_1")


def test_read_values_takes_only_named_values():
    text = "d_e0s0l0            =  1.5e-10 targ=  6e-10 trig=  4.5e-10\nother = words\nleak0 = 2e-10\n"
    values, failed = characterize.read_values(text, ["d_e0s0l0", "leak0", "t_e0s0l0"])
    assert values == {"d_e0s0l0": 1.5e-10, "leak0": 2e-10}
    assert failed == set()


def test_read_values_records_a_failed_measure():
    text = " meas tran t_e0s0l0 trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1 failed!\n"
    _, failed = characterize.read_values(text, ["t_e0s0l0"])
    assert failed == {"t_e0s0l0"}


@pytest.mark.parametrize("text", ["d_e0s0l0 = 1.5e-1O0\n", "d_e0s0l0 = nan\n", "d_e0s0l0 = 1e-10\nd_e0s0l0 = 2e-10\n"])
def test_garbled_value_fails(text):
    with pytest.raises(CharacterizeError):
        characterize.read_values(text, ["d_e0s0l0"])


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt something A B X\n.ends\n")
    with pytest.raises(CharacterizeError, match="no .subckt odrel_strict__xor2_1"):
        characterize.deck("odrel_strict__xor2_1", netlist, XOR2, "X", TT)


def test_netlist_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "ports.spice"
    netlist.write_text(".subckt odrel_strict__xor2_1 A B VGND VPWR X\n.ends\n")
    with pytest.raises(CharacterizeError, match="are not the inputs"):
        characterize.deck("odrel_strict__xor2_1", netlist, XOR2, "X", TT)


# ngspice runs

def _run(netlist, folder):
    deck = characterize.deck("odrel_strict__xor2_1", netlist, XOR2, "X", TT, slews=(0.04,), loads=(0.002,))
    text, status = characterize.run(deck.text, folder)
    values, failed = characterize.read_values(text, [measure.name for measure in deck.measures] + list(deck.leakage))
    return deck, text, status, values, failed


def test_failed_transient_names_the_arc(tmp_path):
    deck, _, status, values, failed = _run(CASES / "broken_xor2.spice", tmp_path)
    assert status != 0
    with pytest.raises(CharacterizeError, match=r"A rise with B=0, slew 0.04 ns, load 0.002 pF: no .*"):
        characterize.collect(deck, values, failed, TT, "odrel_strict__xor2_1")


def test_netlist_that_ngspice_cannot_load_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterize, "cell_parts", lambda cell: (XOR2, "X"))
    with pytest.raises(CharacterizeError, match="ngspice exited with 1 before any measure"):
        characterize.characterize("xor2_1", "strict", TT, CASES / "unknown_model_xor2.spice", 17.5, tmp_path)


# Hand-made outputs that dip 1 % of vdd past or short of the near threshold and recover
# before their 0.3 ns edge, whose 20 to 80 % time is 0.18 ns
@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("past", [0.01, -0.01])
def test_slew_is_read_on_the_final_edge(tmp_path, rising, past):
    vdd = TT.vdd
    near = characterize.SLEW_LOW if rising else characterize.SLEW_HIGH
    overshoot = -0.03 if rising else 1.03
    start, end = (0, vdd) if rising else (vdd, 0)
    bottom = (near + past if rising else near - past) * vdd
    points = [(0, start), (1.0, start), (1.05, bottom), (1.2, overshoot * vdd), (1.5, start), (2.0, start), (2.3, end)]
    wave = " ".join(f"{time:g}n {level:g}" for time, level in points)
    deck = f"""* hand-made output
vout out 0 pwl({wave})
.control
tran 1p 3n
meas tran t_out {characterize.slew_measure("out", rising, vdd)}
.endc
.end
"""
    text, status = characterize.run(deck, tmp_path)
    values, failed = characterize.read_values(text, ["t_out"])
    assert status == 0 and not failed
    assert values["t_out"] == pytest.approx(0.18e-9, rel=1e-3)


# max_capacitance

LOADS = characterize.LOADS
LIMIT = characterize.MAX_TRANSITION
QUIET = [0.05, 0.06, 0.08, 0.1, 0.2]
# slowest rows: crossings between 0.03 and 0.1 pF, and between 0.008 and 0.03 pF
LATE = [0.2, 0.4, 0.9, 1.3, 1.7]
EARLY = [0.1, 0.3, 1.0, 2.0, 3.0]


def _arc(rise, fall, related="A"):
    rows = lambda last: [QUIET] * (len(characterize.SLEWS) - 1) + [last]
    return characterize.Arc("X", related, "positive_unate", None,
                            {"rise_transition": rows(rise), "fall_transition": rows(fall)})


@pytest.mark.parametrize("row, load", [(LATE, 0.03 + 0.2 / 0.4 * 0.07), (EARLY, 0.008 + 0.5 / 1.0 * 0.022)])
def test_max_capacitance_between_grid_points(row, load):
    assert characterize.max_capacitance("cell", [_arc(row, QUIET)], LOADS) == pytest.approx(load)


@pytest.mark.parametrize("rise, fall", [(LATE, EARLY), (EARLY, LATE)])
def test_max_capacitance_takes_the_slower_edge(rise, fall):
    assert characterize.max_capacitance("cell", [_arc(rise, fall)], LOADS) == pytest.approx(0.019)


def test_max_capacitance_takes_the_slower_arc_in_either_order():
    arcs = [_arc(LATE, QUIET, "A"), _arc(QUIET, EARLY, "B")]
    assert characterize.max_capacitance("cell", arcs, LOADS) == pytest.approx(0.019)
    assert characterize.max_capacitance("cell", arcs[::-1], LOADS) == pytest.approx(0.019)


def test_max_capacitance_of_strict_xor2_at_ss():
    """The rise slew reaches 1.5 ns at about 29.9 fF, and the fall slew alone would give 58.1 fF."""
    name = "odrel_strict__xor2_1"
    path = characterize.source.ROOT / "lib" / "odrel_strict__ss_100C_1v60.lib"
    arcs = [characterize.Arc(pin, related, sense, when, {key: table[2] for key, table in tables.items()})
            for pin, related, sense, when, tables in liberty.read_arcs(path, name)]
    quiet = [[0.0] * len(LOADS)] * len(characterize.SLEWS)
    only = lambda key: [characterize.Arc(arc.pin, arc.related, arc.sense, arc.when,
                                         {**{other: quiet for other in ("rise_transition", "fall_transition")},
                                          key: arc.tables[key]}) for arc in arcs]
    assert characterize.max_capacitance(name, arcs, LOADS) == pytest.approx(0.0299, abs=0.0005)
    assert characterize.max_capacitance(name, only("rise_transition"), LOADS) == pytest.approx(0.0299, abs=0.0005)
    assert characterize.max_capacitance(name, only("fall_transition"), LOADS) == pytest.approx(0.0581, abs=0.0005)


@pytest.mark.parametrize("last, load", [(LIMIT, LOADS[-1]), (LIMIT - 1e-4, None)])
def test_max_capacitance_at_the_end_of_the_axis(last, load):
    row = [0.2, 0.4, 0.8, 1.2, last]
    if load is None:
        with pytest.raises(CharacterizeError, match="cell at tt.*the axis must grow"):
            characterize.max_capacitance("cell at tt", [_arc(row, QUIET)], LOADS)
    else:
        assert characterize.max_capacitance("cell at tt", [_arc(row, QUIET)], LOADS) == pytest.approx(load)


@pytest.mark.parametrize("first, load", [(LIMIT, LOADS[0]), (LIMIT + 1e-4, None)])
def test_max_capacitance_at_the_start_of_the_axis(first, load):
    row = [first, 1.6, 1.7, 1.8, 1.9]
    if load is None:
        with pytest.raises(CharacterizeError, match="cell: rise_transition from A .* start of the load axis"):
            characterize.max_capacitance("cell", [_arc(row, QUIET)], LOADS)
    else:
        assert characterize.max_capacitance("cell", [_arc(row, QUIET)], LOADS) == pytest.approx(load)


@pytest.mark.parametrize("tables", [
    {"rise_transition": [LATE] * 5},
    {"rise_transition": [LATE] * 5, "fall_transition": [LATE[:4]] * 5},
    {"rise_transition": [LATE] * 5, "fall_transition": [[0.2, float("nan"), 0.9, 1.3, 1.7]] * 5},
])
def test_max_capacitance_of_garbled_tables_fails(tables):
    arc = characterize.Arc("X", "A", "positive_unate", None, tables)
    with pytest.raises(CharacterizeError, match="cell: .*fall_transition from A"):
        characterize.max_capacitance("cell", [arc], LOADS)
