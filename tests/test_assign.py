"""The wiring program on small problems of its own, and the rules that it compares shapes by."""

import tomllib
from pathlib import Path

import pytest

from odrel import assign, generate, source
from odrel.assign import Item, Option, Program, Shape, WiringError

CASES = Path(__file__).parent / "cases" / "wiring"
XOR2 = source.CELLS / "xor2_1"


def load(name):
    with open(CASES / name, "rb") as handle:
        data = tomllib.load(handle)
    program = Program()
    for entry in data.get("fixed", []):
        layer, net, *box = entry["shape"]
        program.fixed.append(Shape(layer, net, tuple(box)))
    for item in data["item"]:
        options = [Option(label=option["label"], value=option["label"], cost=option["cost"],
                          shapes=[Shape(layer, net, tuple(box))
                                  for layer, net, *box in option["shapes"]])
                   for option in item["options"]]
        program.add(Item(name=item["name"], kind="strap", options=options))
    return program, data


# small problems

def test_known_solution():
    program, data = load("three_straps.toml")
    assert assign.least(program) == data["expect"]


def test_known_conflict_names_its_constraint():
    program, data = load("strap_conflict.toml")
    with pytest.raises(WiringError) as caught:
        assign.least(program)
    assert caught.value.binding == data["refused"]
    assert str(caught.value).endswith("m1.2 between b and c")


def test_item_without_option_is_refused():
    with pytest.raises(WiringError, match="strap of a has no option"):
        Program().add(Item(name="strap of a", kind="strap", options=[]))


@pytest.mark.parametrize("name", ["missing.toml"])
def test_missing_case_file_fails(name):
    with pytest.raises(FileNotFoundError):
        load(name)


# rules at their limits

def strap(net, bottom):
    return Shape("met1", net, (0, bottom, 2000, bottom + 230))


@pytest.mark.parametrize("gap, rule", [(135, "m1.2"), (140, None)])
def test_strap_spacing_at_m1_2(gap, rule):
    assert assign.clash(strap("a", 615), strap("b", 845 + gap)) == rule
    assert assign.clash(strap("b", 845 + gap), strap("a", 615)) == rule


@pytest.mark.parametrize("gap, rule", [(165, "li.3"), (170, None)])
def test_li1_spacing_at_li_3(gap, rule):
    column = Shape("li1", "n", (835, 285, 1005, 815))
    line = Shape("li1", "B", (1065, 815 + gap, 1235, 1355))
    assert assign.clash(column, line) == rule
    assert assign.clash(line, column) == rule


def test_same_net_on_one_column_is_one_strip():
    low = Shape("li1", "n", (835, 285, 1005, 600))
    high = Shape("li1", "n", (835, 650, 1005, 900))
    assert assign.clash(low, high) is None


def test_same_net_apart_on_met1_keeps_m1_2():
    # DRC does not know nets: two pieces of one net 0.1 um apart break m1.2
    assert assign.clash(strap("a", 615), strap("a", 945)) == "m1.2"
    assert assign.clash(strap("a", 615), strap("a", 845)) is None


@pytest.mark.parametrize("gap, refused", [(135, True), (140, False)])
def test_program_refuses_a_strap_just_inside_m1_2(gap, refused):
    program = Program()
    program.add(Item(name="strap of a", kind="strap",
                     options=[Option(label="low", value=0, shapes=[strap("a", 615)])]))
    program.add(Item(name="strap of b", kind="strap",
                     options=[Option(label="high", value=0, shapes=[strap("b", 845 + gap)])]))
    if refused:
        with pytest.raises(WiringError) as caught:
            assign.least(program)
        assert caught.value.binding == ["m1.2 between a and b"]
    else:
        assert assign.least(program) == {"strap of a": "low", "strap of b": "high"}


@pytest.mark.parametrize("gap, rule", [(135, "pin access"), (140, None)])
def test_landing_keeps_m1_2_from_every_met1(gap, rule):
    # the router's landing on a pin is 0.29 x 0.23 um; the pin's own straps count as well
    landing = Shape("landing", "B", (1005, 4135, 1295, 4365))
    for net in ("n", "B"):
        assert assign.clash(landing, strap(net, 4365 + gap)) == rule
        assert assign.clash(strap(net, 4365 + gap), landing) == rule


# least length

@pytest.mark.parametrize("order", [(300, 500), (500, 300)])
def test_shorter_of_two_wirings_is_chosen(order):
    program = Program()
    options = [Option(label=f"{length} nm", value=length, cost=length,
                      shapes=[Shape("met1", "a", (0, 615, length, 845))]) for length in order]
    program.add(Item(name="strap of a", kind="strap", options=options))
    assert assign.least(program) == {"strap of a": "300 nm"}


# the wiring of xor2_1

def test_committed_xor2_plan_names_every_strap_and_pin():
    ends = source.for_variant(source.read_placements(XOR2 / "placement.toml"), "strict")[0]
    builder = generate.Builder("xor2_1", "strict", ends)
    builder.build()
    notes = builder.plan.notes
    assert sum(note.startswith("placement strap") for note in notes) == len(ends.straps) == 10
    assert {note.split(":")[0] for note in notes if note.startswith("pin ")} == {
        "pin A", "pin B", "pin X"}
    for strap in builder.plan.straps:
        assert strap.y is not None


# equal lengths

def equal_program(order):
    """Two straps whose two heights each give the same length, options in the given order"""
    program = Program()
    for net, lows in (("a", (615, 1300)), ("b", (2400, 3100))):
        options = [Option(label=f"{net} at {low}", value=low, cost=2000,
                          shapes=[strap(net, low)]) for low in lows]
        program.add(Item(name=f"strap of {net}", kind="strap", options=options[::order]))
    return program


def test_equal_wirings_give_one_winner_in_either_order():
    first, second = (assign.least(equal_program(order)) for order in (1, -1))
    assert first == second
    for item in equal_program(1).items:
        least_tie = min(item.options, key=lambda option: assign.tie_break(item.name, option.label))
        assert first[item.name] == least_tie.label


@pytest.mark.parametrize("order", [1, -1])
def test_one_nm_of_length_outweighs_every_tie_break(order):
    # the longer option of b has the smaller tie-break, and a and c may add theirs as they like
    labels = [f"b {number}" for number in range(50)]
    short, long = next((first, second) for first in labels for second in labels
                       if assign.tie_break("strap of b", second) + assign.TIE // 2
                       < assign.tie_break("strap of b", first))
    program = Program()
    for net, low in (("a", 300), ("c", 3000)):
        program.add(Item(name=f"strap of {net}", kind="strap", options=[
            Option(label=f"{net} {number}", value=number, cost=2000, shapes=[strap(net, low)])
            for number in range(2)]))
    options = [Option(label=short, value=0, cost=2000, shapes=[strap("b", 1300)]),
               Option(label=long, value=1, cost=2001, shapes=[strap("b", 1300)])]
    program.add(Item(name="strap of b", kind="strap", options=options[::order]))
    assert assign.least(program)["strap of b"] == short


# node budget

@pytest.mark.parametrize("nodes", [0, -1, 1.5, "100", True, None])
def test_garbled_or_empty_budget_is_refused(nodes):
    with pytest.raises(ValueError, match="node budget"):
        assign.Budget(nodes)
    with pytest.raises(generate.PlacementError, match="node budget"):
        generate.Builder("xor2_1", "strict", nodes=nodes)


def test_budget_counts_every_solve():
    program, _ = load("strap_conflict.toml")
    budget = assign.Budget(1000)
    with pytest.raises(WiringError) as caught:
        assign.least(program, budget=budget)
    assert not isinstance(caught.value, assign.Undecided)
    # one solve of the whole program and one per group in the deletion filter, a node at least each
    groups = len({group for group, _, _ in program.clashes()})
    assert budget.used >= 1 + groups


def test_refusal_past_its_budget_is_undecided():
    # the first solve proves that no wiring exists, and nothing is left for the binding groups
    program, _ = load("strap_conflict.toml")
    with pytest.raises(assign.Undecided, match="budget of 1 branch-and-bound nodes") as caught:
        assign.least(program, budget=assign.Budget(1))
    assert caught.value.binding == []


# xor2_1 cases that the wiring refuses, each in one placement. aoi_p at two fingers in the
# narrow placement (relaxed) is refused after 34 nodes. nor_n at two fingers is the only fold
# whose end pads the ends placement (strict) takes, and m1.2 refuses it after 67 nodes, which is
# the listed miss fabric:strict-folds. Once that is fixed, this case needs a new refusal.
REFUSED = {
    "relaxed": ("narrow", {"nor_n": (0.42, 1), "nor_p": (0.84, 1), "aoi_n": (0.54, 1),
                           "aoi_p": (0.54, 2)}),
    "strict": ("ends", {"nor_n": (0.45, 2), "nor_p": (0.59, 1), "aoi_n": (0.44, 1),
                        "aoi_p": (0.56, 1)}),
}


def refused_case(variant, nodes):
    name, widths = REFUSED[variant]
    placement, = [placement for placement in source.read_placements(XOR2 / "placement.toml")
                  if placement.name == name]
    sizes = {region: source.Size(width, fingers) for region, (width, fingers) in widths.items()}
    return generate.build("xor2_1", variant, placements=[placement], sizes=sizes, nodes=nodes)


@pytest.mark.parametrize("variant", ["strict", "relaxed"])
def test_case_past_its_budget_is_undecided_and_not_built(variant):
    with pytest.raises(generate.Undecided) as caught:
        refused_case(variant, 10)
    assert caught.value.nodes == 10
    assert not str(caught.value).startswith(assign.NO_WIRING)


@pytest.mark.parametrize("variant", ["strict", "relaxed"])
def test_case_within_its_budget_is_decided(variant):
    with pytest.raises(generate.PlacementError) as caught:
        refused_case(variant, 1000)
    assert not isinstance(caught.value, generate.Undecided)
    assert str(caught.value).startswith(assign.NO_WIRING)
    assert 10 < caught.value.nodes <= 1000


def test_built_case_reports_its_nodes():
    geometry = generate.build("xor2_1", "strict")
    assert 1 <= geometry.nodes <= assign.NODES
