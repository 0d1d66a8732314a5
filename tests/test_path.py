"""Gated paths: comparison, OpenSTA report, netlist and deck"""

import bisect
import dataclasses
import itertools
import math
import re

import pytest

from gucap import characterise, corners, deck, kit, liberty, liberty_read, path, sta, tables
from test_liberty import hand_result
from test_sta import table

STAGES = path.PATH4.stages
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


def selected(stage, pin, arc, functions):
    """Whether an arc is the one that the stage's ties select."""
    if pin != stage.pin:
        return False
    state = path.selected_state(stage, *functions[stage.cell])
    return (arc["when"] or "") == state.when()


def write_hand_library(folder, design, functions, index_1, index_2):
    """A merged brown_out library of a design's cells, with made-up tables on the given indexes.

    Every arc off the path's own selected arcs gets slower edges, whose slew OpenSTA would carry to Y if it stayed
    enabled."""
    header = kit.header("R")
    files = []
    for cell in design.cells():
        function, inputs = functions[cell]
        result = hand_result(cell, function, inputs, "brown_out")
        result["index_2"] = list(index_2)
        stages = [stage for stage in design.stages if stage.cell == cell]
        for pin, entry in result["pins"].items():
            entry["index_1"], entry["index_2"] = list(index_1), list(index_2)
            for number, arc in enumerate(entry["arcs"]):
                arc["tables"] = {kind: [[curved(number, kind, slew, load) for load in index_2] for slew in index_1]
                                 for kind in tables.KINDS}
                if not any(selected(stage, pin, arc, functions) for stage in stages):
                    for kind in ("rise_transition", "fall_transition"):
                        arc["tables"][kind] = [[value + 50 for value in line] for line in arc["tables"][kind]]
        written = folder / "cells" / f"{cell}.lib"
        liberty.write_cell(written, result, header, "unit test library")
        files.append(written)
    out = folder / "hand.lib"
    liberty.merge(files, out, "gucap_unit_brown_out", "unit test merge", "unit ranges")
    return out


@pytest.fixture
def hand_library(tmp_path):
    """A merged brown_out library of the four-cell path's cells, with made-up tables."""
    return write_hand_library(tmp_path, path.PATH4, FUNCTIONS, INDEX_1, INDEX_2)


def parsed_states(library_path, design=path.PATH4):
    library = liberty_read.parse(library_path.read_text())
    return library, path.library_states(library, design.stages)


def brown_out():
    return corners.load(path.CORNERS / "brown_out.toml", kit.header("R").number("nom_voltage"))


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


# errors by (corner, slew, edge), all unequal, with the worst at a different corner, slew and edge in each set
CASE_ERRORS = (
    {("brown_out", 20.0, "rise"): 1.5, ("brown_out", 20.0, "fall"): -2.5, ("brown_out", 80.0, "rise"): 4.0,
     ("brown_out", 80.0, "fall"): -9.7, ("cold_start", 20.0, "rise"): 3.0, ("cold_start", 20.0, "fall"): 9.6,
     ("cold_start", 80.0, "rise"): -0.5, ("cold_start", 80.0, "fall"): 7.0},
    {("brown_out", 20.0, "rise"): -6.0, ("brown_out", 20.0, "fall"): 2.0, ("brown_out", 80.0, "rise"): 5.5,
     ("brown_out", 80.0, "fall"): 1.0, ("cold_start", 20.0, "rise"): 3.5, ("cold_start", 20.0, "fall"): -4.5,
     ("cold_start", 80.0, "rise"): 8.5, ("cold_start", 80.0, "fall"): -8.25},
)


def case_comparisons(errors):
    """One comparison for each corner and slew, each edge off ngspice by its error."""
    found = []
    for corner, slew in dict.fromkeys((corner, slew) for corner, slew, _ in errors):
        ngspice = {edge: 100.0 + 10 * path.EDGES.index(edge) for edge in path.EDGES}
        arrivals = {edge: ngspice[edge] * (1 + errors[corner, slew, edge] / 100) for edge in path.EDGES}
        found.append(path.compare(arrivals, ngspice, corner, slew))
    return found


@pytest.mark.parametrize("errors", CASE_ERRORS)
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_case_over_corners_slews_and_edges(errors, order):
    comparisons = case_comparisons(errors)
    if order == "reversed":
        comparisons = [dataclasses.replace(comparison, edges=comparison.edges[::-1]) for comparison in comparisons[::-1]]
    found = path.combine(comparisons)
    corner, slew, edge = max(errors, key=lambda key: abs(errors[key]))
    print(f"{order}: {found.text()}")
    assert (found.worst.corner, found.worst.slew, found.worst.edge) == (corner, slew, edge)
    assert found.error == pytest.approx(errors[corner, slew, edge])
    assert len(found.edges) == len(errors) and found.passed
    assert found.text().startswith(f"worst case {corner} {slew:g} ps {edge} input")


@pytest.mark.parametrize("error, passed", [(10.01, False), (9.99, True), (-10.01, False), (-9.99, True)])
def test_bound_on_either_side(error, passed):
    ngspice = {"rise": 100.0, "fall": 100.0}
    found = path.compare({"rise": 100.0 + error, "fall": 100.0}, ngspice)
    print(f"rise off by {error:+.2f}%: {found.text()}")
    assert found.edge == "rise" and found.error == pytest.approx(error)
    assert found.passed is passed
    assert found.worst.passed is passed


@pytest.mark.parametrize("error, passed", [(10.01, False), (9.99, True), (-10.01, False), (-9.99, True)])
def test_one_case_past_the_bound_fails_the_whole_gate(error, passed):
    errors = {key: value / 2 for key, value in CASE_ERRORS[0].items()} | {("cold_start", 80.0, "rise"): error}
    found = path.combine(case_comparisons(errors))
    print(f"cold_start 80 ps rise off by {error:+.2f}%: {found.text()}")
    assert (found.worst.corner, found.worst.slew, found.worst.edge) == ("cold_start", 80.0, "rise")
    assert found.passed is passed
    assert ("within" in found.text()) is passed


def test_comparison_without_an_edge_or_with_no_delay_fails():
    with pytest.raises(path.PathError, match="lacks an arrival"):
        path.compare({"rise": 100.0}, {"rise": 100.0, "fall": 100.0})
    with pytest.raises(path.PathError, match="not positive"):
        path.compare({"rise": 100.0, "fall": 100.0}, {"rise": 100.0, "fall": 0.0})
    with pytest.raises(path.PathError, match="no case"):
        path.combine([])
    print("a missing arrival, a zero ngspice delay and no case at all each fail")


def hand_run(design, slew, arrivals, delays, written=None, loads=None, cached=False):
    """A Run at brown_out with made-up stage timings: OpenSTA's stage delays 10, 11, ... ps and ngspice's one more."""
    stages = {edge: {stage.instance: 10.0 + number for number, stage in enumerate(design.stages)} for edge in path.EDGES}
    measured = {edge: {stage.instance: 11.0 + number for number, stage in enumerate(design.stages)} for edge in path.EDGES}
    slews = {edge: {stage.instance: 20.0 for stage in design.stages} for edge in path.EDGES}
    net_loads = loads or {edge: {stage.instance: 1.0 for stage in design.stages} for edge in path.EDGES}
    timing = path.StaTiming(arrivals, stages, slews, net_loads, "")
    return path.Run(design, brown_out(), slew, path.library_path("hand", "brown_out"), path.FIXED, timing,
                    path.SpiceTiming(delays, measured, slews), 20.6, cached, written or {})


def test_report_sets_each_stage_beside_ngspice(tmp_path):
    run = hand_run(path.PATH4, 25, {"rise": 104.0, "fall": 95.0}, {"rise": 100.0, "fall": 100.0})
    comparison = run.comparison()
    report = tmp_path / "reports" / "path_brown_out.md"
    path.write_report(report, path.report_lines([run], comparison, "made by a unit test"))
    text = report.read_text()
    print(text)
    assert text.startswith("# Four-cell path at brown_out\n\nMade by a unit test.\n")
    assert "| 25 | rise | 104.00 | 100.00 | +4.00% |" in text and "| 25 | fall | 95.00 | 100.00 | -5.00% |" in text
    assert "Worst case brown_out 25 ps fall input, OpenSTA -5.00% against ngspice, within the 10% bound." in text
    assert ("| 25 | fall | third | OAI211xp5_ASAP7_75t_R pin B | A1=1 A2=1 C=1 | 12.00 | 13.00 | -1.00 (-7.7%) | "
            "20.00 | 20.00 |") in text
    assert "at tt, 0.63 V and 25 C. The input transition is 25 ps and the output load 15 fF." in text
    assert "a 0.25 ps largest step over the whole run" in text and "- 25 ps: simulated in 20.6 CPU-s." in text
    assert "load cells" not in text


# OpenSTA

def test_report_names_the_when_arc_of_xnor2(hand_library):
    timing = path.time_sta(hand_library, SLEW, LOAD)
    arcs = path.reported_arcs(timing.text)["second"]
    for arc in arcs:
        print(f"second {arc.source} -> {arc.target}: when {arc.condition}, disabled by {arc.disabled}")

    # expect the when !B arc alone enabled, since B is tied to 0
    state = path.selected_state(STAGES[1], *FUNCTIONS["XNOR2xp5_ASAP7_75t_R"])
    assert state.when() == "!B" and state.sense == "negative_unate"
    assert [arc.condition for arc in arcs if arc.disabled is None] == ["!B"]
    assert [arc.condition for arc in arcs if arc.disabled] == ["B"]

    # swap the two conditions, so that the enabled arc is the other one
    swapped = timing.text.replace("Condition: !B\n", "Condition: was\n").replace("Condition: B\n", "Condition: !B\n")
    swapped = swapped.replace("Condition: was\n", "Condition: B\n")
    with pytest.raises(path.PathError, match="not the one when !B"):
        path.enabled_arc(path.reported_arcs(swapped)["second"], STAGES[1], state, ["A", "B"])


def test_each_stage_takes_its_own_when_arc(hand_library):
    timing = path.time_sta(hand_library, SLEW, LOAD)
    arcs = path.reported_arcs(timing.text)
    for stage in STAGES:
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


def upper_end(library, cell, pin, edge):
    """A pin's written upper range end for an edge, in fF."""
    group = library.first("cell", cell).first("pin", pin)
    return float(group.complex[f"{edge}_capacitance_range"][0][1])


def stage_rows(library, text, states, load, design=path.PATH4):
    """(input edge, stage, kind, OpenSTA, table, extended) of every stage's delay and output slew, each read from the
    stage's selected arc at OpenSTA's slew and at the load that the library and load give the stage's output: the
    upper range ends of the next stage's pin and of every load cell's pin on the net."""
    rows = []
    for found, input_edge in zip(sta.paths(text), path.EDGES):
        for number, (stage, state) in enumerate(zip(design.stages, states)):
            group = selected_group(library, stage, state)
            entry, leaving = found.point(f"{stage.instance}/{stage.pin}"), found.point(f"{stage.instance}/Y")

            # take the receivers' upper range ends, which a max path uses, or the output's load
            if number + 1 < len(design.stages):
                receivers = [design.stages[number + 1]] + design.hung(stage.instance)
                net_load = sum(upper_end(library, receiver.cell, receiver.pin, leaving.edge) for receiver in receivers)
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
    stage, state = STAGES[1], states[1]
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
    assert path.library_path(folder, "overdrive") == folder / "lib" / "overdrive" / "gucap_unbuilt_overdrive.lib"


def test_library_of_another_corner_fails(hand_library, tmp_path):
    folder = tmp_path / "typical_only"
    wrong = path.library_path(folder)
    wrong.parent.mkdir(parents=True)
    text = hand_library.read_text()
    assert "nom_voltage : 0.63;" in text
    wrong.write_text(text.replace("nom_voltage : 0.63;", "nom_voltage : 0.7;"))
    with pytest.raises(path.PathError, match="not at brown_out's 0.63 V") as raised:
        path.check(folder, "unit test", corner_names=("brown_out",))
    print(raised.value)


# Netlist and deck

def netlist_wiring(design):
    """{instance: (cell, {pin: net})} of a design's netlist, and its module's ports."""
    text = design.netlist.read_text()
    instances = re.findall(r"^\s*(\w+_ASAP7_75t_S?[RL]) (\w+) \((.*)\);$", text, re.M)
    ports = re.search(rf"module {design.name} \(([^)]*)\);", text)[1]
    return {instance: (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", connections))) for cell, instance, connections in instances}, \
        sorted(port.strip() for port in ports.split(","))


def expected_wiring(design):
    """{instance: (cell, {pin: net})} that the design's stages and loads give, and the ports they need."""
    found = {}
    for stage, (entry, leaving) in zip(design.stages, design.nets()):
        found[stage.instance] = (stage.cell, {stage.pin: entry, "Y": leaving} | {pin: stage.port(pin) for pin, _ in stage.levels})
    for load in design.loads:
        found[load.instance] = (load.cell, {load.pin: design.net(load.on), "Y": load.output}
                                | {pin: load.port(pin) for pin, _ in load.levels})
    ports = ["in", "out"] + [cell.port(pin) for cell in design.stages + design.loads for pin, _ in cell.levels]
    return found, sorted(ports + [load.output for load in design.loads])


def test_netlist_wires_each_stage_as_the_deck_does():
    wired, ports = netlist_wiring(path.PATH4)
    expected, wanted = expected_wiring(path.PATH4)
    for instance, (cell, pins) in wired.items():
        print(f"{instance} {cell}: {pins}")
    assert list(wired) == [stage.instance for stage in STAGES]
    assert wired == expected and ports == wanted


def test_each_stage_sensitises_its_pin():
    states = [path.selected_state(stage, *FUNCTIONS[stage.cell]) for stage in STAGES]
    for stage, state in zip(STAGES, states):
        print(f"{stage.instance} {stage.cell} {stage.pin} at {state.label()}: {state.sense}, when {state.when() or 'always'}")
    assert path.stage_edges(states, "rise") == [("rise", "fall"), ("fall", "rise"), ("rise", "fall"), ("fall", "fall")]
    assert path.output_low(states) == 1

    # a holding state is refused
    holding = dataclasses.replace(STAGES[2], levels=(("A1", 0), ("A2", 0), ("C", 1)))
    with pytest.raises(path.PathError, match="holds its output"):
        path.selected_state(holding, *FUNCTIONS[holding.cell])


def test_fixed_deck_ties_the_side_inputs_and_measures_every_stage(tmp_path):
    corner = brown_out()
    prepared = {cell: characterise.prepare(cell, tmp_path) for cell in path.PATH4.cells()}
    job = path.job(prepared, corner, characterise.thresholds(kit.header("R"), corner.vdd), steps=path.FIXED)
    lines = job.deck.split("\n")
    print("\n".join(line for line in lines if line.startswith(("v", "x", "cload", "tran", ".option", "meas tran rise"))))
    assert re.search(r"^tran 1p \S+p 0 0.25p uic$", job.deck, re.M)
    assert f".option {deck.OPTIONS}" in lines and "vbound" not in job.deck
    for stage in STAGES:
        for pin, level in stage.levels:
            assert f"v{stage.port(pin)} {stage.port(pin)} 0 pwl(0 0 50p {corner.vdd * level})" in lines
    assert "xthird vss vdd third_a2 third_a1 second_y third_c third_y OAI211xp5_ASAP7_75t_R" in lines
    assert [line for line in lines if line.startswith("cload")] == ["cload_out out 0 15f"]
    assert set(job.expected) >= {f"{edge}_{stage.instance}" for edge in path.EDGES for stage in STAGES}
    assert set(job.expected) >= {"rise_finish", "fall_finish"}
    assert job.includes == (str(corner.model), *(str(prepared[stage.cell].netlist) for stage in STAGES))


def test_bounded_deck_takes_the_arc_settings_over_each_edge(tmp_path):
    corner = brown_out()
    prepared = {cell: characterise.prepare(cell, tmp_path) for cell in path.PATH4.cells()}
    made = path.path_deck(prepared, corner, characterise.thresholds(kit.header("R"), corner.vdd), steps=path.BOUNDED)
    lines = made.job.deck.split("\n")
    print("\n".join(line for line in lines if line.startswith(("tran", ".option", "vbound", "nbound", ".model"))))
    assert re.search(rf"^tran 1p \S+p 0 {deck.QUIET_STEP_PS:g}p uic$", made.job.deck, re.M)
    assert f".option {deck.ARC_OPTIONS}" in lines

    # expect one window from each input edge's start to the design's window past the edge's end
    duration = deck.duration(kit.header("R").waveform, path.SLEW_PS)
    assert made.windows == [(made.starts[edge], made.starts[edge] + duration + path.PATH4.window_ps) for edge in path.EDGES]
    assert deck.step_bound_lines(made.windows)[0] in lines
    assert f".model step_bound step_bound fine={deck.EDGE_STEP_PS:g}p coarse={deck.QUIET_STEP_PS:g}p hold={deck.QUIET_STEP_PS:g}p" in lines
    assert made.job.kind == "path" and "bounded steps" in lines[0]


def settled_result(low, vdd, starts, finishes):
    """A made-up run's measures, settled, with each edge's output finishing at the given time after its start (ps)."""
    result = {"settled_low": low * vdd, "settled_high": (1 - low) * vdd, "settled_end": low * vdd,
              "drift_low": low * vdd, "drift_high": (1 - low) * vdd, "drift_end": low * vdd}
    for edge in path.EDGES:
        result[f"{edge}_path"] = 100e-12
        result[f"{edge}_finish"] = (starts[edge] + finishes[edge]) * 1e-12
        for stage in STAGES:
            result[f"{edge}_{stage.instance}"] = result[f"{edge}_{stage.instance}_slew"] = 20e-12
    return result


def test_output_finishing_late_in_its_window_fails():
    starts = {"rise": 1000.0, "fall": 2000.0}
    bounds = [(1000.0, 1400.0), (2000.0, 2400.0)]

    # finish the fall edge just before the margin, then just inside it
    early = settled_result(1, 0.63, starts, {"rise": 150.0, "fall": 400.0 - deck.WINDOW_MARGIN_PS - 1})
    found = path.spice_timing(early, 1, 0.63, 1.0, path.PATH4, starts, bounds)
    print(f"finishes {found.finishes}")
    assert found.finishes["fall"] == pytest.approx(400.0 - deck.WINDOW_MARGIN_PS - 1)
    late = settled_result(1, 0.63, starts, {"rise": 150.0, "fall": 400.0 - deck.WINDOW_MARGIN_PS + 1})
    with pytest.raises(path.PathError, match="window is too short") as raised:
        path.spice_timing(late, 1, 0.63, 1.0, path.PATH4, starts, bounds)
    print(raised.value)


# Step settings

def test_step_report_sets_both_settings_side_by_side():
    rows = [path.StepRow("path4", corner, 25.0, edge, 100.0, 100.0 + shift, 20.0, 2.5)
            for corner, (edge, shift) in itertools.product(("typical", "brown_out"), (("rise", 0.02), ("fall", -0.05)))]
    text = "\n".join(path.step_lines(rows, "made by a unit test"))
    print(text)
    assert "| path4 | brown_out | 25 | fall | 100.00 | 99.95 | -0.050 (-0.050%) | 20.0 | 2.5 |" in text
    assert "| path4 | 2 | 40.0 | 5.0 | -0.050 ps (-0.050%), typical 25 ps fall |" in text


# Command line

def test_command_line_reports_a_missing_library(tmp_path, capsys):
    status = path.main(["check", "--folder", str(tmp_path / "unbuilt"), "--design", "fanout", "--corners", "cold_start",
                        "--comment", "unit test"])
    printed = capsys.readouterr().err
    print(printed)
    assert status == 2 and "gucap_unbuilt_cold_start.lib is missing" in printed
    with pytest.raises(SystemExit):
        path.main(["check", "--folder", str(tmp_path), "--design", "unknown", "--comment", "unit test"])
