"""Four-cell path: comparison, OpenSTA report and netlist"""

import bisect
import dataclasses
import math
import re

import pytest

from gucap import characterise, corners, kit, liberty, liberty_read, path, sta, tables
from test_liberty import hand_result
from test_sta import table

FUNCTIONS = {
    "NOR3xp33_ASAP7_75t_R": ("(!A * !B * !C)", ["A", "B", "C"]),
    "XNOR2xp5_ASAP7_75t_R": ("(A * B) + (!A * !B)", ["A", "B"]),
    "OAI211xp5_ASAP7_75t_R": ("(!A1 * !A2) + (!B) + (!C)", ["A1", "A2", "B", "C"]),
    "BUFx8_ASAP7_75t_R": ("A", ["A"]),
}
# three points an axis, so that the checked point can lie in the last interval, off the grid
INDEX_1 = [5.0, 10.0, 40.0]
INDEX_2 = [0.36, 0.72, 1.44]
SLEW = 25.0
LOAD = 1.0
# report_checks prints four digits, and the library six significant ones
READ_TOLERANCE = 1e-3


def curved(number, kind, slew, load):
    """A table entry that bends along both axes, so that the four corners of every grid square differ and a wrong
    interval or weight would read another value. number is the arc's place on its pin."""
    if kind.endswith("transition"):
        return 6 + number + 0.45 * slew + 12 * load ** 1.5 + 0.2 * math.sqrt(slew) * load
    return 8 + 2 * number + 3 * tables.KINDS.index(kind) + 2.5 * math.sqrt(slew) + 14 * load + 3 * load * math.sqrt(slew)


def selected(stage, pin, arc):
    """Whether an arc is the one that the stage's ties select."""
    if pin != stage.pin:
        return False
    state = path.selected_state(stage, *FUNCTIONS[stage.cell])
    return (arc["when"] or "") == state.when()


@pytest.fixture
def hand_library(tmp_path):
    """A merged brown_out library of the path's four cells, with made-up tables."""
    header = kit.header("R")
    files = []
    for stage in path.STAGES:
        function, inputs = FUNCTIONS[stage.cell]
        result = hand_result(stage.cell, function, inputs, "brown_out")
        result["index_2"] = list(INDEX_2)
        for pin, entry in result["pins"].items():
            entry["index_1"], entry["index_2"] = list(INDEX_1), list(INDEX_2)
            for number, arc in enumerate(entry["arcs"]):
                arc["tables"] = {kind: [[curved(number, kind, slew, load) for load in INDEX_2] for slew in INDEX_1]
                                 for kind in tables.KINDS}

                # slow every other arc's edges, whose slew OpenSTA would carry to Y if it stayed enabled
                if not selected(stage, pin, arc):
                    for kind in ("rise_transition", "fall_transition"):
                        arc["tables"][kind] = [[value + 50 for value in line] for line in arc["tables"][kind]]
        written = tmp_path / "cells" / f"{stage.cell}.lib"
        liberty.write_cell(written, result, header, "unit test library")
        files.append(written)
    out = tmp_path / "hand.lib"
    liberty.merge(files, out, "gucap_unit_brown_out", "unit test merge", "unit ranges")
    return out


def parsed_states(library_path):
    library = liberty_read.parse(library_path.read_text())
    return library, path.library_states(library)


# Comparison

@pytest.mark.parametrize("errors, worse", [((5.0, -8.0), "fall"), ((-8.0, 5.0), "rise")])
def test_worse_edge_is_picked(errors, worse):
    ngspice = {"rise": 100.0, "fall": 120.0}
    arrivals = {edge: ngspice[edge] * (1 + error / 100) for edge, error in zip(path.EDGES, errors)}
    found = path.compare(arrivals, ngspice)
    print(f"errors {errors}: {found.text()}")
    assert found.edge == worse
    assert found.error == pytest.approx(-8.0)
    assert [edge.error for edge in found.edges] == pytest.approx(list(errors))
    assert found.passed


@pytest.mark.parametrize("error, passed", [(10.01, False), (9.99, True), (-10.01, False), (-9.99, True)])
def test_bound_on_either_side(error, passed):
    ngspice = {"rise": 100.0, "fall": 100.0}
    found = path.compare({"rise": 100.0 + error, "fall": 100.0}, ngspice)
    print(f"rise off by {error:+.2f}%: {found.text()}")
    assert found.edge == "rise" and found.error == pytest.approx(error)
    assert found.passed is passed
    assert found.worst.passed is passed


def test_comparison_without_an_edge_or_with_no_delay_fails():
    with pytest.raises(path.PathError, match="lacks an arrival"):
        path.compare({"rise": 100.0}, {"rise": 100.0, "fall": 100.0})
    with pytest.raises(path.PathError, match="not positive"):
        path.compare({"rise": 100.0, "fall": 100.0}, {"rise": 100.0, "fall": 0.0})
    print("a missing arrival and a zero ngspice delay both fail")


def test_report_sets_each_stage_beside_ngspice(tmp_path):
    found = path.compare({"rise": 104.0, "fall": 95.0}, {"rise": 100.0, "fall": 100.0})
    stages = {edge: {stage.instance: 10.0 + number for number, stage in enumerate(path.STAGES)} for edge in path.EDGES}
    measured = {edge: {stage.instance: 11.0 + number for number, stage in enumerate(path.STAGES)} for edge in path.EDGES}
    slews = {edge: {stage.instance: 20.0 for stage in path.STAGES} for edge in path.EDGES}
    corner = corners.load(path.CORNERS / "brown_out.toml", kit.header("R").number("nom_voltage"))
    lines = path.report_lines(found, path.StaTiming({}, stages, slews, ""), path.SpiceTiming({}, measured, slews), corner,
                              25, 15, "made by a unit test", 20.6, False, "hand.lib")
    report = tmp_path / "reports" / "path_brown_out.md"
    path.write_report(report, lines)
    text = report.read_text()
    print(text)
    assert "Made by a unit test." in text
    assert "| rise | 104.00 | 100.00 | +4.00% |" in text and "| fall | 95.00 | 100.00 | -5.00% |" in text
    assert "Worse edge fall, OpenSTA -5.00% against ngspice, within the 10% bound." in text
    assert "| fall | third | OAI211xp5_ASAP7_75t_R pin B | A1=1 A2=1 C=1 | 12.00 | 13.00 | -1.00 (-7.7%) | 20.00 | 20.00 |" in text
    assert "at tt, 0.63 V and 25 C. The input transition is 25 ps and the output load 15 fF." in text
    assert "simulated in 20.6 CPU-s" in text


# OpenSTA

def test_report_names_the_when_arc_of_xnor2(hand_library):
    timing = path.time_sta(hand_library, SLEW, LOAD)
    arcs = path.reported_arcs(timing.text)["second"]
    for arc in arcs:
        print(f"second {arc.source} -> {arc.target}: when {arc.condition}, disabled by {arc.disabled}")

    # expect the when !B arc alone enabled, since B is tied to 0
    state = path.selected_state(path.STAGES[1], *FUNCTIONS["XNOR2xp5_ASAP7_75t_R"])
    assert state.when() == "!B" and state.sense == "negative_unate"
    assert [arc.condition for arc in arcs if arc.disabled is None] == ["!B"]
    assert [arc.condition for arc in arcs if arc.disabled] == ["B"]

    # swap the two conditions, so that the enabled arc is the other one
    swapped = timing.text.replace("Condition: !B\n", "Condition: was\n").replace("Condition: B\n", "Condition: !B\n")
    swapped = swapped.replace("Condition: was\n", "Condition: B\n")
    with pytest.raises(path.PathError, match="not the one when !B"):
        path.enabled_arc(path.reported_arcs(swapped)["second"], path.STAGES[1], state, ["A", "B"])


def test_each_stage_takes_its_own_when_arc(hand_library):
    timing = path.time_sta(hand_library, SLEW, LOAD)
    arcs = path.reported_arcs(timing.text)
    for stage in path.STAGES:
        state = path.selected_state(stage, *FUNCTIONS[stage.cell])
        arc = path.enabled_arc(arcs[stage.instance], stage, state, FUNCTIONS[stage.cell][1])
        print(f"{stage.instance} {stage.cell} {stage.pin}: enabled arc when {arc.condition}, of {len(arcs[stage.instance])}")
    print(f"arrivals {timing.arrivals}")
    assert set(timing.arrivals) == set(path.EDGES)


def selected_group(library, stage, state):
    """The timing group of a stage's pin that its ties select: its when arc, or the only arc of a one-input cell."""
    found = [group for group in library.first("cell", stage.cell).first("pin", "Y").all("timing")
             if group.attributes["related_pin"] == stage.pin and group.attributes.get("when", "") == state.when()]
    assert len(found) == 1, f"{stage.cell} pin {stage.pin} has {len(found)} arcs when {state.when() or 'always'}"
    return found[0]


def read_table(index_1, index_2, values, slew, load):
    """A table at a point by the project's interpolation, or beyond the index, where it refuses, by the surface of the
    nearest interval extended, as OpenSTA reads it. Returns (value, whether extended)."""
    try:
        return tables.bilinear(index_1, index_2, values, slew, load), False
    except tables.TableError:
        pass
    shares = []
    for index, value in ((index_1, slew), (index_2, load)):
        at = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
        shares.append((at, (value - index[at]) / (index[at + 1] - index[at])))
    (i, u), (j, v) = shares
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1]
            + u * v * values[i + 1][j + 1]), True


def stage_rows(library, text, states, load):
    """(input edge, stage, kind, OpenSTA, table, extended) of every stage's delay and output slew, each read from the
    stage's selected arc at OpenSTA's slew and at the load that the library and load give the stage's output."""
    rows = []
    for found, input_edge in zip(sta.paths(text), path.EDGES):
        for number, (stage, state) in enumerate(zip(path.STAGES, states)):
            group = selected_group(library, stage, state)
            entry, leaving = found.point(f"{stage.instance}/{stage.pin}"), found.point(f"{stage.instance}/Y")

            # take the receiver's upper range end, which a max path uses, or the output's load
            if number + 1 < len(path.STAGES):
                receiver = path.STAGES[number + 1]
                pin = library.first("cell", receiver.cell).first("pin", receiver.pin)
                net_load = float(pin.complex[f"{leaving.edge}_capacitance_range"][0][1])
            else:
                net_load = load
            assert leaving.capacitance == pytest.approx(net_load, abs=READ_TOLERANCE)
            for kind, reported in ((f"cell_{leaving.edge}", leaving.delay), (f"{leaving.edge}_transition", leaving.slew)):
                expected, extended = read_table(*table(group, kind), entry.slew, net_load)
                rows.append((input_edge, stage, kind, reported, expected, extended))
    return rows


def test_stage_delay_matches_the_library_table(hand_library):
    library, states = parsed_states(hand_library)
    timing = path.time_sta(hand_library, SLEW, LOAD)
    stage, state = path.STAGES[1], states[1]
    group = selected_group(library, stage, state)
    for found, input_edge in zip(sta.paths(timing.text), path.EDGES):
        entry, leaving = found.point(f"{stage.instance}/{stage.pin}"), found.point(f"{stage.instance}/Y")

        # check that the stage's slew and load lie off the grid, in the last interval of each axis
        for index, value in ((INDEX_1, entry.slew), (INDEX_2, leaving.capacitance)):
            at, share = tables.bracket(index, value)
            print(f"{input_edge} input: {value:.4f} lies {share:.2f} of the way from {index[at]:g} to {index[at + 1]:g}")
            assert at == len(index) - 2 and 0.05 < share < 0.95
        values = table(group, f"cell_{leaving.edge}")[2]
        assert len({values[row][column] for row in (1, 2) for column in (1, 2)}) == 4

    # check every stage against its selected arc, so the slew into the XNOR2xp5 stage is checked too
    for input_edge, row_stage, kind, reported, expected, extended in stage_rows(library, timing.text, states, LOAD):
        print(f"  {input_edge} input, {row_stage.cell} {kind}: OpenSTA {reported:.4f} ps, table {expected:.4f} ps")
        assert reported == pytest.approx(expected, abs=READ_TOLERANCE) and not extended


def test_report_without_an_arrival_fails(hand_library):
    library, states = parsed_states(hand_library)
    timing = path.time_sta(hand_library, SLEW, LOAD)
    lines = timing.text.split("\n")
    arrivals = [number for number, line in enumerate(lines) if "data arrival time" in line]
    assert len(arrivals) == 2
    for number in arrivals:
        with pytest.raises(sta.StaError) as raised:
            path.read_report("\n".join(lines[:number] + lines[number + 1:]), library, states)
        print(f"arrival on line {number} dropped: {raised.value}")


def test_library_warning_fails(hand_library, tmp_path):
    # name an unknown pin in a when of an arc off the path
    text = hand_library.read_text()
    assert 'when : "!B * !C";' in text
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace('when : "!B * !C";', 'when : "!B * !Q";', 1))
    with pytest.raises(sta.StaError, match="Warning") as raised:
        path.time_sta(broken, SLEW, LOAD)
    print(raised.value)


def test_missing_library_fails(tmp_path):
    folder = tmp_path / "unbuilt"
    with pytest.raises(path.PathError, match="missing") as raised:
        path.check(folder, "unit test")
    print(raised.value)
    assert path.library_path(folder) == folder / "lib" / "brown_out" / "gucap_unbuilt_brown_out.lib"


def test_library_of_another_corner_fails(hand_library, tmp_path):
    folder = tmp_path / "typical_only"
    wrong = path.library_path(folder)
    wrong.parent.mkdir(parents=True)
    text = hand_library.read_text()
    assert "nom_voltage : 0.63;" in text
    wrong.write_text(text.replace("nom_voltage : 0.63;", "nom_voltage : 0.7;"))
    with pytest.raises(path.PathError, match="not at brown_out's 0.63 V") as raised:
        path.check(folder, "unit test")
    print(raised.value)


# Netlist and deck

def test_netlist_wires_each_stage_as_the_deck_does():
    text = path.NETLIST.read_text()
    instances = re.findall(r"^\s*(\w+_ASAP7_75t_R) (\w+) \((.*)\);$", text, re.M)
    assert [(cell, instance) for cell, instance, _ in instances] == [(stage.cell, stage.instance) for stage in path.STAGES]
    for (_, _, connections), stage, (entry, leaving) in zip(instances, path.STAGES, path.nets()):
        wired = dict(re.findall(r"\.(\w+)\((\w+)\)", connections))
        expected = {stage.pin: entry, "Y": leaving} | {pin: stage.port(pin) for pin, _ in stage.levels}
        print(f"{stage.instance}: {wired}")
        assert wired == expected
    ports = re.search(r"module path4 \((.*)\);", text)[1].replace(" ", "").split(",")
    assert sorted(ports) == sorted(["in", "out"] + [stage.port(pin) for stage in path.STAGES for pin, _ in stage.levels])


def test_each_stage_sensitises_its_pin():
    states = [path.selected_state(stage, *FUNCTIONS[stage.cell]) for stage in path.STAGES]
    for stage, state in zip(path.STAGES, states):
        print(f"{stage.instance} {stage.cell} {stage.pin} at {state.label()}: {state.sense}, when {state.when() or 'always'}")
    assert path.stage_edges(states, "rise") == [("rise", "fall"), ("fall", "rise"), ("rise", "fall"), ("fall", "fall")]
    assert path.output_low(states) == 1

    # a holding state is refused
    holding = dataclasses.replace(path.STAGES[2], levels=(("A1", 0), ("A2", 0), ("C", 1)))
    with pytest.raises(path.PathError, match="holds its output"):
        path.selected_state(holding, *FUNCTIONS[holding.cell])


def test_deck_ties_the_side_inputs_and_measures_every_stage(tmp_path):
    corner = corners.load(path.CORNERS / "brown_out.toml", kit.header("R").number("nom_voltage"))
    prepared = {stage.cell: characterise.prepare(stage.cell, tmp_path) for stage in path.STAGES}
    job = path.job(prepared, corner, characterise.thresholds(kit.header("R"), corner.vdd))
    lines = job.deck.split("\n")
    print("\n".join(line for line in lines if line.startswith(("v", "x", "cload", "tran", "meas tran rise"))))
    assert re.search(r"^tran 1p \S+p 0 0.25p uic$", job.deck, re.M)
    for stage in path.STAGES:
        for pin, level in stage.levels:
            assert f"v{stage.port(pin)} {stage.port(pin)} 0 pwl(0 0 50p {corner.vdd * level})" in lines
    assert "xthird vss vdd third_a2 third_a1 second_y third_c third_y OAI211xp5_ASAP7_75t_R" in lines
    assert "cload out 0 15f" in lines
    assert set(job.expected) >= {f"{edge}_{stage.instance}" for edge in path.EDGES for stage in path.STAGES}
    assert job.includes == (str(corner.model), *(str(prepared[stage.cell].netlist) for stage in path.STAGES))

