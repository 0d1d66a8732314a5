"""Settled edges at the probes of the cold-start study"""

import dataclasses
from pathlib import Path

import pytest

from gucap import characterise, corners, kit, logic, pool

# Each case is a measured edge whose old 10 us hold left it far from settled at cold_start, and the plateau that
# stopped the old ladder at typical. The range is the edge's value after holds of 1 and 10 ms (1 and 10 us for the
# plateau), which agreed with each other. The capacitance cases run the ideal-source capacitance deck at that slew,
# rise then fall, and the arc case the arc deck at the cell's first load.
ROOT = Path(__file__).resolve().parent.parent
CASES = [
    ("NOR3xp33_ASAP7_75t_L", "cold_start", "A", "B=0 C=1", "capacitance", 5.0, "fall_capacitance", (0.31993, 0.32003)),
    ("AOI222xp33_ASAP7_75t_L", "cold_start", "A1", "A2=1 B1=0 B2=1 C1=1 C2=1", "capacitance", 320.0, "fall_capacitance",
     (0.30569, 0.30579)),
    ("OAI211xp5_ASAP7_75t_R", "cold_start", "B", "A1=0 A2=0 C=0", "capacitance", 5.0, "fall_capacitance", (0.30096, 0.30101)),
    ("AOI222xp33_ASAP7_75t_R", "cold_start", "C1", "A1=0 A2=0 B1=0 B2=0 C2=1", "arc", 320.0, "cell_rise", (56.51, 56.54)),
    ("NAND2xp5_ASAP7_75t_R", "typical", "A", "B=0", "capacitance", 5.0, "rise_capacitance", (0.38963, 0.38963)),
]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settled") / "build"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("GUCAP_BUILD", str(folder))
        pool.memory.cache_clear()
        yield folder
    pool.memory.cache_clear()


def case_state(prepared, pin, label):
    info = prepared.info
    found = [state for state in logic.side_states(info.function, info.inputs, pin, info.name) if state.label() == label]
    assert len(found) == 1, f"{info.name} pin {pin} has no side state {label}"
    return found[0]


def load_corner(name):
    corner, = corners.load_named(ROOT / "corners", [name], kit.header("R").number("nom_voltage"))
    return corner


def deck_holds(prepared, corner, state):
    """The bracket's holds at the deck's two vectors, from the build's probes of those vectors alone. A vector's
    hold found from fewer probes is no longer than the build's, so the check is the stricter for it."""
    vectors = characterise.state_vectors(prepared.info, state)
    chosen = lambda ready, place: [probe for probe in characterise.hold_probes(ready) if probe.vector(ready.info) in vectors]
    holds, unsettled = characterise.find_holds([prepared], [corner], "hold runs", chosen)
    for probe in unsettled:
        print(f"  apart after the last hold: {probe.text()}", flush=True)
    for vector in vectors:
        print(f"  {vector}: {holds[prepared.info.name, corner.name, vector]}", flush=True)
    return holds


def measured(prepared, corner, state, kind, slew, holds):
    """{measure: value} of the case's deck with the given holds."""
    label = f"{prepared.info.name} pin {state.pin} at {state.label()}, {corner.name}, {slew:g} ps"
    if kind == "arc":
        found, = characterise.arc_points([(prepared, corner, state, slew, prepared.info.index_2[0], None)], holds, "arc run")
        return found
    rise, fall = characterise.capacitance_points([(prepared, corner, state, {"rise": slew, "fall": slew}, label)], holds,
                                                 "capacitance run")[0]
    return {"rise_capacitance": rise, "fall_capacitance": fall}


def bound(measure, value, corner):
    if measure in characterise.HOLD_TIMES:
        return characterise.HOLD_DELAY_PS
    return characterise.charge_share(corner.temperature, kit.shipped_temperatures()) * value


@pytest.mark.parametrize("cell, corner_name, pin, label, kind, slew, measure, settled", CASES,
                         ids=[f"{case[0]}-{case[2]}-{case[1]}" for case in CASES])
def test_the_deck_reads_the_settled_value(build, cell, corner_name, pin, label, kind, slew, measure, settled):
    prepared = characterise.prepare(cell, build)
    corner = load_corner(corner_name)
    state = case_state(prepared, pin, label)
    print(f"\n{cell} pin {pin} at {label}, {corner_name}, {kind} deck at {slew:g} ps", flush=True)
    holds = deck_holds(prepared, corner, state)

    # compare the deck's value with the settled range
    value = measured(prepared, corner, state, kind, slew, holds)[measure]
    margin = bound(measure, value, corner)
    print(f"{measure} {value:.5f} against the settled {settled[0]:g} to {settled[1]:g}, bound {margin:.5f}", flush=True)
    assert settled[0] - margin < value < settled[1] + margin


@pytest.fixture(scope="module")
def first_case(build):
    """(prepared, corner, state, holds) of the first case, NOR3xp33_L pin A at B=0 C=1 and cold_start."""
    cell, corner_name, pin, label = CASES[0][:4]
    prepared = characterise.prepare(cell, build)
    corner = load_corner(corner_name)
    state = case_state(prepared, pin, label)
    return prepared, corner, state, deck_holds(prepared, corner, state)


def test_the_second_edge_takes_the_hold_of_its_own_vector(first_case):
    cell, corner_name, pin, label, kind, slew, measure, settled = CASES[0]
    prepared, corner, state, holds = first_case
    rising, falling = characterise.state_vectors(prepared.info, state)
    first, second = holds[cell, corner_name, rising], holds[cell, corner_name, falling]
    print(f"\n{cell} pin {pin} at {label}: hold {first.hold / 1e3:g} ns before the rise, {second.hold / 1e3:g} ns before the fall",
          flush=True)
    assert second.hold > first.hold

    # give the falling edge the rising edge's hold, as one hold a deck did
    shared = dict(holds) | {(cell, corner_name, falling): dataclasses.replace(second, hold=first.hold)}
    short = measured(prepared, corner, state, kind, slew, shared)[measure]
    own = measured(prepared, corner, state, kind, slew, holds)[measure]
    print(f"fall charge {own:.5f} fF after its own hold, {short:.5f} fF after the rising edge's", flush=True)
    assert settled[0] - bound(measure, own, corner) < own < settled[1] + bound(measure, own, corner)
    assert abs(short - own) > bound(measure, own, corner)


def test_a_deck_started_from_the_low_rail_reads_the_same_values(first_case):
    cell, corner_name, pin, label, kind, slew, measure, settled = CASES[0]
    prepared, corner, state, holds = first_case
    rising, _ = characterise.state_vectors(prepared.info, state)

    # start the deck as the bracket's low start with its own hold, as a vector whose operating point fails does
    settle = holds[cell, corner_name, rising]
    fallback = dict(holds) | {(cell, corner_name, rising): dataclasses.replace(settle, start="low", opening=settle.hold)}
    found = measured(prepared, corner, state, kind, slew, fallback)
    usual = measured(prepared, corner, state, kind, slew, holds)
    print(f"\nfrom the low rail {found}, from the operating point {usual}", flush=True)
    for name in ("rise_capacitance", "fall_capacitance"):
        assert abs(found[name] - usual[name]) < bound(name, usual[name], corner)


# MAJx2_ASAP7_75t_R pin B at A=0 C=1, 5 ps and 11.52 fF read 59.06 ps falling at brown_out when its falling edge
# followed the rising one after one window, against 60.07 ps after 1 us, and AOI222xp33_R pin C2 rising showed
# 1.6 ps of the same kind. Every state of the pin at that point must move by less than an arc point's 0.1 ps when
# every hold is ten times longer.
HISTORY = [
    ("MAJx2_ASAP7_75t_R", "B", 5.0, 11.52, "brown_out"),
    ("MAJx2_ASAP7_75t_R", "B", 5.0, 11.52, "cold_start"),
    ("AOI222xp33_ASAP7_75t_R", "C2", 20.0, 2.88, "brown_out"),
    ("AOI222xp33_ASAP7_75t_R", "C2", 20.0, 2.88, "cold_start"),
]


@pytest.mark.parametrize("cell, pin, slew, load, corner_name", HISTORY, ids=[f"{case[0]}-{case[1]}-{case[4]}" for case in HISTORY])
def test_a_hold_ten_times_longer_moves_no_arc(build, cell, pin, slew, load, corner_name):
    prepared = characterise.prepare(cell, build)
    corner = load_corner(corner_name)
    info = prepared.info
    states = logic.sensitising_states(info.function, info.inputs, pin, cell)
    print(f"\n{cell} pin {pin} at {corner_name}, {slew:g} ps, {load:g} fF, {len(states)} states", flush=True)

    # Prove the holds of the pin's vectors from the pin's own probes alone. A hold found from fewer probes is no
    # longer than the build's, so the check is the stricter for it.
    vectors = {vector for state in states for vector in characterise.state_vectors(info, state)}
    chosen = lambda ready, place: [probe for probe in characterise.hold_probes(ready)
                                   if probe.vector(ready.info) in vectors and probe.state.pin == pin]
    holds, _ = characterise.find_holds([prepared], [corner], "hold runs", chosen)
    longer = {key: dataclasses.replace(settle, hold=10 * settle.hold) for key, settle in holds.items()}

    # run every state at the point with the holds and ten times them
    requests = [(prepared, corner, state, slew, load, None) for state in states]
    found = characterise.arc_points(requests, holds, "arc runs at the holds")
    stretched = characterise.arc_points(requests, longer, "arc runs at ten times the holds")
    worst = 0.0
    for state, shorter, settled in zip(states, found, stretched):
        gaps = {kind: settled[kind] - shorter[kind] for kind in characterise.HOLD_TIMES}
        print(f"  {state.label()}: " + ", ".join(f"{kind} {shorter[kind]:.3f} ps ({gaps[kind]:+.3f})" for kind in gaps), flush=True)
        worst = max(worst, *(abs(gap) for gap in gaps.values()))
    print(f"largest move {worst:.3f} ps against {characterise.HOLD_DELAY_PS:g} ps", flush=True)
    assert worst < characterise.HOLD_DELAY_PS
