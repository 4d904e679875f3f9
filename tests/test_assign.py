"""The wiring program on small problems of its own, and the rules that it compares shapes by."""

import tomllib
from pathlib import Path

import pytest

from odrel import assign, generate
from odrel.assign import Item, Option, Program, Shape, WiringError

CASES = Path(__file__).parent / "cases" / "wiring"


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
    builder = generate.Builder("xor2_1", "strict")
    builder.build()
    notes = builder.plan.notes
    assert sum(note.startswith("placement strap") for note in notes) == 7
    assert {note.split(":")[0] for note in notes if note.startswith("pin ")} == {
        "pin A", "pin B", "pin X"}
    for strap in builder.plan.straps:
        assert strap.y is not None
