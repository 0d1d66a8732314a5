"""Function parser and side states"""

import itertools

import pytest

from conftest import FIRST_SET, FLAVOURS, shipped_pins
from gucap import logic


def assignments(inputs):
    for values in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, values))


# First-set functions

def test_first_set_functions_parse(first_set_infos):
    for cell, info in first_set_infos.items():
        tree = logic.parse(info.function, cell)
        assert logic.names(tree) == set(info.inputs), f"{cell}: {info.function!r} names other pins than {info.inputs}"
        for levels in assignments(info.inputs):
            assert logic.evaluate(tree, levels) in (0, 1)
        print(f"{cell}: {info.output} = {info.function}")


@pytest.mark.parametrize("garbled", ["(A * B", "A * * B", "A +", "A $ B", "A B)", ")A(", "!", "", "A ^ ^ B"])
def test_garbled_function_names_the_cell(garbled):
    cell = "XNOR2xp5_ASAP7_75t_R"
    with pytest.raises(logic.FunctionError, match=cell):
        logic.parse(garbled, cell)


def test_function_naming_no_input_fails():
    with pytest.raises(logic.FunctionError, match="NAND2xp5_ASAP7_75t_R.*C"):
        logic.side_states("(!A) + (!C)", ["A", "B"], "A", "NAND2xp5_ASAP7_75t_R")


# Side-state totals

def count_states(pins):
    sensitising = total = 0
    for cell, (inputs, _, function) in pins.items():
        for pin in inputs:
            states = logic.side_states(function, inputs, pin, cell)
            assert len(states) == 2 ** (len(inputs) - 1)
            total += len(states)
            sensitising += sum(state.sensitising for state in states)
    return sensitising, total


def test_shipped_pins_agree_with_cell_info(first_set_infos):
    pins = shipped_pins("R")
    for cell, info in first_set_infos.items():
        assert pins[cell] == (info.inputs, info.output, info.function)


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_side_state_totals(flavour, first_set_infos):
    if flavour == "R":
        pins = {cell: (info.inputs, info.output, info.function) for cell, info in first_set_infos.items()}
    else:
        pins = shipped_pins(flavour)
    assert len(pins) == len(FIRST_SET)
    sensitising, total = count_states(pins)
    print(f"{flavour}: {sensitising} sensitising of {total} side states")
    assert (sensitising, total) == (79, 258)


# Sense and conditions

def test_xnor_pin_b_sense_and_conditions(first_set_infos):
    info = first_set_infos["XNOR2xp5_ASAP7_75t_R"]
    states = {state.level_map()["A"]: state for state in logic.side_states(info.function, info.inputs, "B", info.name)}
    assert set(states) == {0, 1}

    high = states[1]
    assert high.sensitising and high.sense == "positive_unate"
    assert high.when() == "A" and high.sdf_cond() == "A"
    assert high.output_low == 0

    low = states[0]
    assert low.sensitising and low.sense == "negative_unate"
    assert low.when() == "!A" and low.sdf_cond() == "~A"
    assert low.output_low == 1

    assert logic.common_sense([high, low]) == "non_unate"
    assert logic.common_sense([high]) == "positive_unate"


def test_conditions_of_several_side_inputs():
    states = logic.side_states("(!A * !B * !C)", ["A", "B", "C"], "A", "NOR3xp33_ASAP7_75t_R")
    sensitising = [state for state in states if state.sensitising]
    assert len(sensitising) == 1
    assert sensitising[0].when() == "!B * !C"
    assert sensitising[0].sdf_cond() == "(~B & ~C)"
    assert sensitising[0].sense == "negative_unate"
    holding = [state for state in states if not state.sensitising]
    assert all(state.sense is None for state in holding) and len(holding) == 3


def test_empty_sensitising_list_is_named():
    with pytest.raises(logic.NoSensitisingState, match="unit_cell.*pin B"):
        logic.sensitising_states("A", ["A", "B"], "B", "unit_cell")
    assert [state.sensitising for state in logic.side_states("A", ["A", "B"], "B", "unit_cell")] == [False, False]


# Operators as Liberty means them

OPERATORS = [
    ("A'", lambda A, B, C: not A),
    ("!A", lambda A, B, C: not A),
    ("A B", lambda A, B, C: A and B),
    ("A * B", lambda A, B, C: A and B),
    ("A & B", lambda A, B, C: A and B),
    ("A + B", lambda A, B, C: A or B),
    ("A | B", lambda A, B, C: A or B),
    ("A ^ B", lambda A, B, C: A != B),
    ("0", lambda A, B, C: False),
    ("1", lambda A, B, C: True),
    ("A + 1", lambda A, B, C: True),
    ("A & 0", lambda A, B, C: False),
    ("A ^ 1", lambda A, B, C: not A),
    ("A B'", lambda A, B, C: A and not B),
    ("A' B", lambda A, B, C: not A and B),
    ("(A + B)'", lambda A, B, C: not (A or B)),
    ("A'' ", lambda A, B, C: A),
    ("(A)(B)", lambda A, B, C: A and B),
    ("A !B", lambda A, B, C: A and not B),
    ("A (B | C)", lambda A, B, C: A and (B or C)),
    # Liberty binds inversion first, then XOR, then AND, then OR
    ("A + B C", lambda A, B, C: A or (B and C)),
    ("A B + C", lambda A, B, C: (A and B) or C),
    ("A | B & C", lambda A, B, C: A or (B and C)),
    ("A + B ^ C", lambda A, B, C: A or (B != C)),
    ("A B ^ C", lambda A, B, C: A and (B != C)),
    ("A ^ B C", lambda A, B, C: (A != B) and C),
    ("!A ^ B", lambda A, B, C: (not A) != B),
    ("A' ^ B'", lambda A, B, C: (not A) != (not B)),
]


@pytest.mark.parametrize("text, meaning", OPERATORS, ids=[text for text, _ in OPERATORS])
def test_operator(text, meaning):
    tree = logic.parse(text, "unit_cell")
    for levels in assignments(["A", "B", "C"]):
        assert logic.evaluate(tree, levels) == int(meaning(**levels)), f"{text!r} at {levels}"
