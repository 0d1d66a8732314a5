"""Fan-out path: netlist, load cells, OpenSTA's net load and report"""

import re
import tomllib

import pytest

from gucap import characterise, kit, liberty_read, path, sta
from test_path import (READ_TOLERANCE, brown_out, expected_wiring, hand_run, netlist_wiring, stage_rows, upper_end,
                       write_hand_library)

DESIGN = path.FANOUT
DRIVER = DESIGN.stages[1]
# The fan-out net's load, about 16 fF on the hand library, lies inside the last load interval, and the made-up
# tables give the net an edge of about 840 ps, inside the last slew interval.
INDEX_1 = [5.0, 100.0, 1000.0]
INDEX_2 = [0.36, 4.0, 30.0]


@pytest.fixture(scope="module")
def functions():
    """(function, inputs) of every cell of the design, from the kit."""
    return {cell: (kit.cell_info(cell).function, kit.cell_info(cell).inputs) for cell in DESIGN.cells()}


@pytest.fixture
def hand_library(tmp_path, functions):
    """A merged brown_out library of the fan-out path's twelve cells, with made-up tables."""
    return write_hand_library(tmp_path, DESIGN, functions, INDEX_1, INDEX_2)


def net_pins():
    """(cell, pin) of every pin on the fan-out net: the path's next stage, then each load cell."""
    at = DESIGN.stages.index(DRIVER)
    return [(cell.cell, cell.pin) for cell in [DESIGN.stages[at + 1]] + DESIGN.hung(DRIVER.instance)]


# Design and netlist

def test_sixteen_pins_of_ci_cells_in_three_flavours(functions):
    ci = set(tomllib.loads((path.ROOT / "cells" / "ci.toml").read_text())["cells"])
    pins = net_pins()
    flavours = {kit.split_name(cell)[1] for cell, _ in pins}
    print(f"{DESIGN.net(DRIVER.instance)}: {len(pins)} pins in flavours {sorted(flavours)}")
    assert DRIVER.cell == "INVx1_ASAP7_75t_R" and DESIGN.loaded() == [DRIVER]
    assert len(pins) == 16 and len(set(pins)) == 16
    assert flavours == {"R", "L", "SL"}
    assert set(DESIGN.cells()) <= ci
    assert len(DESIGN.stages) - DESIGN.stages.index(DRIVER) - 1 == 3

    # every load cell's ties sensitise its pin, so that its output switches as on the path
    for load in DESIGN.loads:
        state = path.selected_state(load, *functions[load.cell])
        print(f"  {load.instance} {load.cell} {load.pin} at {state.label()}: {state.sense}, {load.load:g} fF on {load.output}")
        assert load.load == path.SIDE_LOAD_FF


def test_netlist_wires_every_stage_and_load_as_the_deck_does():
    wired, ports = netlist_wiring(DESIGN)
    expected, wanted = expected_wiring(DESIGN)
    for instance, (cell, pins) in wired.items():
        print(f"{instance} {cell}: {pins}")
    assert wired == expected and ports == wanted

    # count the input pins on the fan-out net
    net = DESIGN.net(DRIVER.instance)
    assert sum(1 for _, pins in wired.values() for pin, wire in pins.items() if wire == net and pin != "Y") == 16


def test_deck_hangs_each_load_cell_on_the_net(tmp_path):
    corner = brown_out()
    prepared = {cell: characterise.prepare(cell, tmp_path) for cell in DESIGN.cells()}
    job = path.job(prepared, corner, characterise.thresholds(kit.header("R"), corner.vdd), 80.0, design=DESIGN)
    lines = job.deck.split("\n")
    print("\n".join(line for line in lines if line.startswith(("x", "cload", "save"))))
    net = DESIGN.net(DRIVER.instance)
    assert "xload14 vss vdd load14_a2 second_y load14_b load14_c load14_y OAI211xp5_ASAP7_75t_R" in lines
    assert sum(1 for line in lines if line.startswith("x") and f" {net} " in line) == 17
    assert [line for line in lines if line.startswith("cload")] == (
        ["cload_out out 0 15f"] + [f"cload_{load.instance} {load.output} 0 1f" for load in DESIGN.loads])
    assert "save in first_y second_y third_y fourth_y out" in lines
    for load in DESIGN.loads:
        for pin, level in load.levels:
            assert f"v{load.port(pin)} {load.port(pin)} 0 pwl(0 0 50p {corner.vdd * level})" in lines
    assert job.includes == (str(corner.model), *(str(prepared[cell].netlist) for cell in DESIGN.cells()))
    assert len(job.includes) == 13


# OpenSTA

def test_environment_ties_every_cell_and_loads_every_output(hand_library):
    library = liberty_read.parse(hand_library.read_text())
    found = path.environment(hand_library, 80.0, 15.0, library, DESIGN)
    for key in ("GUCAP_DESIGN", "GUCAP_FALSE_ARCS", "GUCAP_LOADS"):
        print(f"{key}={found[key]}")
    assert found["GUCAP_DESIGN"] == "fanout"
    assert found["GUCAP_FALSE_ARCS"] == "{third} {B} {!A}"
    assert found["GUCAP_LOADS"] == " ".join(f"{{{load.output}}} {{1}}" for load in DESIGN.loads)
    ties = found["GUCAP_TIES"].split()
    assert len(ties) == 4 * sum(len(cell.levels) for cell in DESIGN.stages + DESIGN.loads)
    assert "{load14} {A2} {load14_a2} {0}" in found["GUCAP_TIES"]


def test_fanout_net_load_is_the_sum_of_upper_range_ends(hand_library):
    library = liberty_read.parse(hand_library.read_text())
    timing = path.time_sta(hand_library, 80.0, 15.0, DESIGN)
    states = path.library_states(library, DESIGN.stages)
    at = DESIGN.stages.index(DRIVER)
    for input_edge in path.EDGES:
        net_edge = path.stage_edges(states, input_edge)[at][1]
        total = sum(upper_end(library, cell, pin, net_edge) for cell, pin in net_pins())
        reported = timing.loads[input_edge][DRIVER.instance]
        print(f"{input_edge} input, {net_edge} net: OpenSTA {reported:.4f} fF, upper range ends {total:.4f} fF")
        assert reported == pytest.approx(total, abs=READ_TOLERANCE)
        assert path.written_load(library, DESIGN, DRIVER.instance, net_edge) == pytest.approx(total)


def test_every_stage_reads_its_table(hand_library):
    library = liberty_read.parse(hand_library.read_text())
    timing = path.time_sta(hand_library, 80.0, 15.0, DESIGN)
    states = path.library_states(library, DESIGN.stages)
    arcs = path.reported_arcs(timing.text)
    for stage, state in zip(DESIGN.stages, states):
        arc = path.enabled_arc(arcs[stage.instance], stage, state, path.cell_logic(library, stage.cell)[1])
        print(f"{stage.instance} {stage.cell} {stage.pin}: enabled arc when {arc.condition}, of {len(arcs[stage.instance])}")
    for input_edge, stage, kind, reported, expected, extended in stage_rows(library, timing.text, states, 15.0, DESIGN):
        print(f"  {input_edge} input, {stage.instance} {stage.cell} {kind}: OpenSTA {reported:.4f} ps, table {expected:.4f} ps")
        assert reported == pytest.approx(expected, abs=READ_TOLERANCE) and not extended


def test_report_without_an_arrival_or_with_a_warning_fails(hand_library, tmp_path):
    library = liberty_read.parse(hand_library.read_text())
    states = path.library_states(library, DESIGN.stages)
    timing = path.time_sta(hand_library, 20.0, 15.0, DESIGN)
    lines = timing.text.split("\n")
    for number in [number for number, line in enumerate(lines) if "data arrival time" in line]:
        with pytest.raises(sta.StaError) as raised:
            path.read_report("\n".join(lines[:number] + lines[number + 1:]), library, states, DESIGN)
        print(f"arrival on line {number} dropped: {raised.value}")

    # name an unknown pin in a when of a load cell's arc
    text = hand_library.read_text()
    assert 'when : "!A2 * B * C";' in text
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace('when : "!A2 * B * C";', 'when : "!A2 * B * Q";', 1))
    with pytest.raises(sta.StaError, match="Warning") as raised:
        path.time_sta(broken, 20.0, 15.0, DESIGN)
    print(raised.value)


# Report

def test_report_sets_the_fanout_net_beside_its_pins():
    net_loads = {edge: {stage.instance: 1.0 for stage in DESIGN.stages} for edge in path.EDGES}
    net_loads["rise"]["second"], net_loads["fall"]["second"] = 9.8521, 9.7864
    written = {("second", "rise"): ("rise", 9.85206), ("second", "fall"): ("fall", 9.78641)}
    runs = [hand_run(DESIGN, 20.0, {"rise": 150.0, "fall": 170.0}, {"rise": 160.0, "fall": 165.0}, written, net_loads),
            hand_run(DESIGN, 80.0, {"rise": 190.0, "fall": 160.0}, {"rise": 180.0, "fall": 170.0}, written, net_loads, True)]
    comparison = path.combine(run.comparison() for run in runs)
    text = "\n".join(path.report_lines(runs, comparison, "made by a unit test"))
    print(text)
    assert text.startswith("# Fan-out path at brown_out\n\nMade by a unit test.\n")
    assert "The net `second_y` of second, INVx1_ASAP7_75t_R, drives 16 pins" in text
    assert "The input transition is 20 and 80 ps and the output load 15 fF." in text
    assert re.search(r"\| `second_y` edge \| OpenSTA slew \| ngspice slew \| OpenSTA load \| Upper range ends \|", text)
    assert "| 20 | rise | 150.00 | 160.00 | -6.25% | rise | 20.00 | 20.00 | 9.8521 | 9.8521 |" in text
    assert "| 80 | fall | 160.00 | 170.00 | -5.88% | fall | 20.00 | 20.00 | 9.7864 | 9.7864 |" in text
    assert "Worst case brown_out 20 ps rise input, OpenSTA -6.25% against ngspice, within the 10% bound." in text
    assert "- 80 ps: from the cache, where its first run took 20.6 CPU-s." in text
