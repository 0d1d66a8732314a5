"""Worst-state tables and capacitance from charge"""

import re
from pathlib import Path

import pytest

from gucap import attributes, characterise, corners, kit, logic, tables

ROOT = Path(__file__).resolve().parent.parent

SLEWS = [5.0, 10.0, 20.0]
LOADS = [0.36, 0.72]
VDD = 0.7


def unequal_grid(swap):
    """Two sensitising states, state 0 larger at the smallest slew and state 1 everywhere else."""
    grid = tables.Grid(2, list(SLEWS), list(LOADS))
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            first = {kind: 100 + 10 * i + j + number for number, kind in enumerate(tables.KINDS)}
            second = {kind: value + (-5 if i == 0 else 3) for kind, value in first.items()}
            pair = (second, first) if swap else (first, second)
            grid.values[(0, slew, load)], grid.values[(1, slew, load)] = pair
    return grid


@pytest.mark.parametrize("swap", [False, True], ids=["state 0 first", "state 1 first"])
def test_worst_tables_take_largest_state(swap):
    grid = unequal_grid(swap)
    worst = characterise.worst_tables(grid)
    assert set(worst) == set(tables.KINDS)
    for kind in tables.KINDS:
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                values = [grid.values[(state, slew, load)][kind] for state in range(2)]
                assert values[0] != values[1]
                assert worst[kind][i][j] == max(values)
    winners = {max(range(2), key=lambda state: grid.values[(state, slew, 0.36)]["cell_rise"]) for slew in SLEWS}
    print(f"swap {swap}: states that set the worst cell_rise {sorted(winners)}")
    assert winners == {0, 1}


# Capacitance from charge

@pytest.fixture(scope="module")
def header():
    return kit.header("R")


def xnor_state(a_level):
    states = logic.side_states("(A * B) + (!A * !B)", ["A", "B"], "B", "XNOR2xp5_ASAP7_75t_R")
    return next(state for state in states if state.level_map()["A"] == a_level)


def swing(header, edge):
    return (header.number(f"slew_upper_threshold_pct_{edge}") - header.number(f"slew_lower_threshold_pct_{edge}")) / 100 * VDD


def charge_result(header, rise_ff, fall_ff, state):
    high = 1 - state.output_low
    levels = {"low": state.output_low * VDD, "high": high * VDD, "end": state.output_low * VDD}
    return {"rise_charge": -rise_ff * 1e-15 * swing(header, "rise"), "fall_charge": fall_ff * 1e-15 * swing(header, "fall")} \
        | {f"settled_{name}": level for name, level in levels.items()} | {f"drift_{name}": level for name, level in levels.items()}


def test_rising_charge_gives_rise_capacitance(header):
    state = xnor_state(1)
    rise, fall = characterise.capacitances(charge_result(header, 0.79, 0.94, state), state, header, VDD, "unit")
    print(f"rise {rise:.4g} fF, fall {fall:.4g} fF")
    assert rise == pytest.approx(0.79, rel=1e-12)
    assert fall == pytest.approx(0.94, rel=1e-12)


@pytest.mark.parametrize("edge", ["rise_charge", "fall_charge"])
def test_charge_of_wrong_sign_fails(header, edge):
    state = xnor_state(0)
    result = charge_result(header, 0.79, 0.94, state)
    result[edge] = -result[edge]
    with pytest.raises(characterise.CharacteriseError, match="wrong sign"):
        characterise.capacitances(result, state, header, VDD, "unit")


@pytest.mark.parametrize("level", ["settled_low", "settled_high", "settled_end"])
def test_unsettled_level_fails(header, level):
    state = xnor_state(1)
    result = charge_result(header, 0.79, 0.94, state)
    result[level] = VDD / 2
    with pytest.raises(characterise.CharacteriseError, match=f"unit: the output is at 0.35 V at {level}"):
        characterise.capacitances(result, state, header, VDD, "unit")


@pytest.mark.parametrize("share, settles", [(0.049, True), (0.051, False)])
def test_settled_limit_at_its_edge(header, share, settles):
    # the output must lie within 5% of the swing of its rail
    state = xnor_state(1)
    result = charge_result(header, 0.79, 0.94, state)
    result["settled_end"] = result["settled_end"] + share * VDD if result["settled_end"] < VDD / 2 else result["settled_end"] - share * VDD
    result["drift_end"] = result["settled_end"]
    print(f"settled_end {result['settled_end']:.4f} V, {100 * share:g}% of the swing off its rail, and still")
    if settles:
        characterise.capacitances(result, state, header, VDD, "unit")
    else:
        with pytest.raises(characterise.CharacteriseError, match="settled_end"):
            characterise.capacitances(result, state, header, VDD, "unit")


def test_holding_state_stays_at_its_level(header):
    states = logic.side_states("(!A) + (!B)", ["A", "B"], "A", "NAND2xp5_ASAP7_75t_R")
    holding = next(state for state in states if not state.sensitising)
    assert holding.output_low == 1
    result = {"rise_charge": -0.5e-15 * swing(header, "rise"), "fall_charge": 0.4e-15 * swing(header, "fall"),
              "settled_low": VDD, "settled_high": VDD, "settled_end": VDD}
    assert characterise.capacitances(result, holding, header, VDD, "unit") == pytest.approx((0.5, 0.4))
    result["settled_high"] = 0.0
    with pytest.raises(characterise.CharacteriseError, match="settled_high"):
        characterise.capacitances(result, holding, header, VDD, "unit")


def test_arc_values_check_their_levels(header):
    state = xnor_state(0)
    result = {"rise_delay": 12e-12, "rise_transition": 20e-12, "fall_delay": 10e-12, "fall_transition": 15e-12,
              "rise_charge": -0.79e-15 * swing(header, "rise"), "fall_charge": 0.94e-15 * swing(header, "fall"),
              "settled_low": state.output_low * VDD, "settled_high": (1 - state.output_low) * VDD, "settled_end": state.output_low * VDD}
    found = characterise.arc_values(result, state, header, VDD, "unit")
    assert found == pytest.approx({"cell_rise": 12, "rise_transition": 20, "cell_fall": 10, "fall_transition": 15,
                                   "rise_capacitance": 0.79, "fall_capacitance": 0.94})
    result["settled_end"] = (1 - state.output_low) * VDD
    with pytest.raises(characterise.CharacteriseError, match="settled_end"):
        characterise.arc_values(result, state, header, VDD, "unit")


# Capacitance attributes

NOR3 = "(!A * !B * !C)"


def attribute_values(swap):
    """Pin A of NOR3 with three side states: B=C=0 sensitising, the other two holding, at two slews.

    The sensitising state is the largest at the capacitance slew; a holding state sets each range's low end
    and the slow slew sets each high end. swap exchanges the two holding states' values.
    """
    states = logic.side_states(NOR3, ["A", "B", "C"], "A")[:3]
    sensitising, first, second = states
    assert sensitising.sensitising and not first.sensitising and not second.sensitising
    low, middle = (0.29, 0.28), (0.31, 0.30)
    values = {(sensitising, "capacitance"): (0.39, 0.33), (sensitising, "320"): (0.55, 0.47),
              (first, "capacitance"): low if not swap else middle, (first, "320"): (0.35, 0.34),
              (second, "capacitance"): middle if not swap else low, (second, "320"): (0.36, 0.33)}
    return values, states


def states_of(values):
    """The side states as the characterise step keeps them, from {(side state, slew name): (rise, fall)}."""
    found = {}
    for (state, name), pair in values.items():
        entry = found.setdefault(state, {"levels": state.label(), "sense": state.sense, "slews": {}})
        if name == "capacitance":
            entry["rise"], entry["fall"] = pair
        else:
            entry["slews"][name] = list(pair)
    return list(found.values())


@pytest.mark.parametrize("swap", [False, True], ids=["first holding state lower", "second holding state lower"])
def test_capacitance_attributes_pick_each_end(swap):
    values, (sensitising, first, second) = attribute_values(swap)
    entry = attributes.pin_attributes(states_of(values))
    lowest = first if not swap else second
    print(f"swap {swap}: {entry['rise_capacitance_range']}, {entry['fall_capacitance_range']}, {entry['range_set_by']}")

    # largest sensitising state at the capacitance slew
    assert (entry["rise_capacitance"], entry["fall_capacitance"]) == (0.39, 0.33)
    assert entry["capacitance"] == 0.39

    # range ends over every state at the capacitance slew alone, smallest first
    assert entry["rise_capacitance_range"] == [0.29, 0.39]
    assert entry["fall_capacitance_range"] == [0.28, 0.33]
    assert entry["range_set_by"]["rise_low"] == lowest.label()
    assert entry["range_set_by"]["rise_high"] == sensitising.label()



def test_holding_state_above_the_sensitising_one_sets_the_upper_end():
    values, (sensitising, first, _) = attribute_values(False)
    values[first, "capacitance"] = (0.41, 0.26)
    entry = attributes.pin_attributes(states_of(values))
    print(f"rise range {entry['rise_capacitance_range']}, fall range {entry['fall_capacitance_range']}")
    assert entry["rise_capacitance"] == 0.39
    assert entry["rise_capacitance_range"] == [0.31, 0.41]
    assert entry["fall_capacitance_range"] == [0.26, 0.33]
    assert entry["range_set_by"]["rise_high"] == first.label()


def test_pin_with_one_state_has_a_range_of_one_value():
    state, = logic.side_states("!A", ["A"], "A")
    entry = attributes.pin_attributes(states_of({(state, "capacitance"): (0.51, 0.48), (state, "320"): (0.65, 0.62)}))
    print(f"INVx1 pin: rise range {entry['rise_capacitance_range']}, fall range {entry['fall_capacitance_range']}")
    assert entry["rise_capacitance_range"] == [0.51, 0.51]
    assert entry["fall_capacitance_range"] == [0.48, 0.48]


def test_state_without_a_charge_at_a_slew_fails():
    values, (_, first, _) = attribute_values(False)
    del values[first, "320"]
    with pytest.raises(attributes.CapacitanceError, match="has no charge at slew 320"):
        attributes.pin_attributes(states_of(values))


def test_capacitance_takes_the_larger_edge():
    values, (sensitising, _, _) = attribute_values(False)
    values[sensitising, "capacitance"] = (0.33, 0.39)
    entry = attributes.pin_attributes(states_of(values))
    assert (entry["rise_capacitance"], entry["fall_capacitance"], entry["capacitance"]) == (0.33, 0.39, 0.39)


def test_pin_without_a_sensitising_state_fails():
    values, (sensitising, _, _) = attribute_values(False)
    held = {key: pair for key, pair in values.items() if key[0] is not sensitising}
    with pytest.raises(attributes.CapacitanceError, match="no sensitising state"):
        attributes.pin_attributes(states_of(held))


@pytest.mark.parametrize("window", ["low", "high", "end"])
@pytest.mark.parametrize("drift, settles", [(1 - 1e-6, True), (1 + 1e-6, False), (-(1 - 1e-6), True), (-(1 + 1e-6), False)])
def test_drift_limit_at_its_edge(header, window, drift, settles):
    # the output may move 0.2% of the supply over a window's last quarter, either way
    state = xnor_state(0)
    result = charge_result(header, 0.79, 0.94, state)
    result[f"drift_{window}"] = result[f"settled_{window}"] - drift * characterise.DRIFT_LIMIT * VDD
    print(f"{window}: drift {1e3 * (result[f'settled_{window}'] - result[f'drift_{window}']):+.4f} mV")
    if settles:
        characterise.capacitances(result, state, header, VDD, "unit")
    else:
        with pytest.raises(characterise.CharacteriseError, match=f"still moves .* before settled_{window}"):
            characterise.capacitances(result, state, header, VDD, "unit")


# Longer windows for points that still move

def arc_result(state):
    """A measured arc run of made-up values whose output has settled."""
    low, high = state.output_low * VDD, (1 - state.output_low) * VDD
    return {"rise_delay": 12e-12, "rise_transition": 20e-12, "fall_delay": 10e-12, "fall_transition": 15e-12,
            "rise_charge": -0.4e-15, "fall_charge": 0.4e-15, "settled_low": low, "settled_high": high, "settled_end": low,
            "drift_low": low, "drift_high": high, "drift_end": low}


def settle_on_run(monkeypatch, needed, result):
    """Stand in for ngspice with result, whose output still moves over its end window on every run before the
    needed one. Returns the list that takes each run's stop time."""
    stops = []

    def run(jobs, what):
        for job in jobs:
            stops.append(float(re.search(r"^tran \S+ (\S+)p ", job.deck, re.M)[1]))
        print(f"{what}: stop {stops[-1]:.1f} ps", flush=True)
        found = dict(result)
        if len(stops) < needed:
            found["drift_end"] = found["settled_end"] + 0.01
        return [found for _ in jobs]

    monkeypatch.setattr(characterise.pool, "run", run)
    return stops


def check_stretched(stops, needed):
    """Each run again stretched the windows, and no more runs went than the retries allow."""
    print(f"stops {[round(stop, 1) for stop in stops]}", flush=True)
    assert len(stops) == min(needed, characterise.RETRIES + 1)
    assert all(later > earlier for earlier, later in zip(stops, stops[1:]))


@pytest.mark.parametrize("needed", [1, 2, 3, 4])
def test_point_that_still_moves_runs_again_with_longer_windows(tmp_path, monkeypatch, needed):
    prepared = characterise.prepare("XNOR2xp5_ASAP7_75t_R", tmp_path)
    corner, = corners.load_named(ROOT / "corners", ["typical"], prepared.header.number("nom_voltage"))
    state = logic.sensitising_states(prepared.info.function, prepared.info.inputs, "A", prepared.info.name)[0]
    stops = settle_on_run(monkeypatch, needed, arc_result(state))

    request = (prepared, corner, state, 20.0, prepared.info.index_2[0], 100.0)
    if needed <= characterise.RETRIES + 1:
        found, = characterise.arc_points([request])
        assert found["cell_rise"] == pytest.approx(12)
    else:
        with pytest.raises(characterise.UnsettledError, match="still moves"):
            characterise.arc_points([request])
    check_stretched(stops, needed)


@pytest.mark.parametrize("needed", [1, 2, 3, 4])
def test_capacitance_that_still_moves_runs_again_with_longer_windows(tmp_path, monkeypatch, needed):
    prepared = characterise.prepare("AOI222xp33_ASAP7_75t_R", tmp_path)
    corner, = corners.load_named(ROOT / "corners", ["typical"], prepared.header.number("nom_voltage"))
    state = logic.sensitising_states(prepared.info.function, prepared.info.inputs, "B2", prepared.info.name)[0]
    stops = settle_on_run(monkeypatch, needed, charge_result(prepared.header, 0.61, 0.58, state))

    request = (prepared, corner, state, {"rise": 11.0, "fall": 9.0}, "AOI222xp33_R pin B2")
    if needed <= characterise.RETRIES + 1:
        (rise, fall), = characterise.capacitance_points([request])
        assert (rise, fall) == (pytest.approx(0.61), pytest.approx(0.58))
    else:
        with pytest.raises(characterise.UnsettledError, match="still moves"):
            characterise.capacitance_points([request])
    check_stretched(stops, needed)
