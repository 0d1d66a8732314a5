"""Slow-net chain and fan-out-of-four path: designs, netlists and decks"""

import tomllib

import pytest

from gucap import characterise, kit, path
from test_path import brown_out, expected_wiring, hand_run, netlist_wiring

DESIGNS = (path.CHAIN, path.FAST)


@pytest.fixture(scope="module")
def functions():
    """(function, inputs) of every cell of both designs, from the kit."""
    cells = {cell for design in DESIGNS for cell in design.cells()}
    return {cell: (kit.cell_info(cell).function, kit.cell_info(cell).inputs) for cell in cells}


def kit_pins(design):
    return {cell: [port for port in kit.extract(cell).ports if port not in ("VDD", "VSS")] for cell in design.cells()}


def pins_on(design, instance):
    """(cell, pin, levels) of every pin on a stage's net: the next stage, where there is one, then each load cell."""
    at = [stage.instance for stage in design.stages].index(instance)
    following = [design.stages[at + 1]] if at + 1 < len(design.stages) else []
    return [(cell.cell, cell.pin, cell.levels) for cell in following + design.hung(instance)]


# Designs

def test_chain_hangs_cells_of_the_next_stage_on_each_net(functions):
    design = path.CHAIN
    counts = [len(design.hung(stage.instance)) for stage in design.stages]
    print(f"{design.name}: load cells on each net {counts}")
    assert counts == [19, 11, 9, 7, 2]
    assert [stage.cell for stage in design.stages] == [
        "INVx1_ASAP7_75t_R", "NOR3xp33_ASAP7_75t_R", "OAI211xp5_ASAP7_75t_R", "MAJx2_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R"]
    assert (design.slews, design.load, design.corners) == ((80.0,), 0.0, ("brown_out",))

    # each net's pins share the next stage's cell, pin and side state, and the output drives two INVx1 pins
    for at, stage in enumerate(design.stages):
        like = design.stages[at + 1] if at + 1 < len(design.stages) else design.stages[0]
        assert set(pins_on(design, stage.instance)) == {(like.cell, like.pin, like.levels)}
    assert pins_on(design, "fifth") == [("INVx1_ASAP7_75t_R", "A", ())] * 2

    # every tie sensitises its pin, so that each load cell's output switches as the path's does
    for cell in design.stages + design.loads:
        state = path.selected_state(cell, *functions[cell.cell])
        assert state.sensitising
    assert all(load.load == path.SIDE_LOAD_FF for load in design.loads)


def test_fast_path_has_a_fan_out_of_four_on_every_net_of_ci_cells(functions):
    design = path.FAST
    ci = set(tomllib.loads((path.ROOT / "cells" / "ci.toml").read_text())["cells"])
    counts = [len(pins_on(design, stage.instance)) for stage in design.stages]
    print(f"{design.name}: pins on each net {counts}")
    assert counts == [4] * 6
    assert set(design.cells()) <= ci
    assert (design.slews, design.load, design.corners) == ((20.0,), 0.0, path.CORNER_NAMES)
    for cell in design.stages + design.loads:
        assert path.selected_state(cell, *functions[cell.cell]).sensitising


def test_loads_are_numbered_along_the_path():
    loads = path.fanned_loads(path.FAST_STAGES[:2], (2, 1))
    print([(load.instance, load.cell, load.on) for load in loads])
    assert [load.instance for load in loads] == ["load1", "load2", "load3"]
    assert [(load.cell, load.pin, load.on) for load in loads] == [
        ("NAND2xp5_ASAP7_75t_R", "A", "first"), ("NAND2xp5_ASAP7_75t_R", "A", "first"), ("INVx1_ASAP7_75t_R", "A", "second")]


# Netlists

@pytest.mark.parametrize("design", DESIGNS, ids=lambda design: design.name)
def test_committed_netlist_is_the_generated_one(design):
    text = path.verilog(design, kit_pins(design))
    print(text.split("\n")[0])
    assert design.netlist.read_text() == text


@pytest.mark.parametrize("design", DESIGNS, ids=lambda design: design.name)
def test_netlist_wires_every_stage_and_load_as_the_deck_does(design):
    wired, ports = netlist_wiring(design)
    expected, wanted = expected_wiring(design)
    print(f"{design.name}: {len(wired)} instances, {len(ports)} ports")
    assert wired == expected and ports == wanted
    assert list(wired)[:len(design.stages)] == [stage.instance for stage in design.stages]


def test_netlist_of_an_unknown_design_fails(capsys):
    with pytest.raises(SystemExit):
        path.main(["netlist", "--design", "nodesign"])
    print(capsys.readouterr().err.strip().split("\n")[-1])


# Deck

def test_chain_deck_puts_no_capacitor_on_the_output(tmp_path):
    corner = brown_out()
    prepared = {cell: characterise.prepare(cell, tmp_path) for cell in path.CHAIN.cells()}
    job = path.job(prepared, corner, characterise.thresholds(kit.header("R"), corner.vdd), 80.0, design=path.CHAIN)
    lines = job.deck.split("\n")
    capacitors = [line for line in lines if line.startswith("cload")]
    print("\n".join(capacitors[:3] + ["..."] + [line for line in lines if line.startswith("save")]))
    assert capacitors == [f"cload_{load.instance} {load.output} 0 1f" for load in path.CHAIN.loads]
    assert "save in first_y second_y third_y fourth_y out" in lines
    assert sum(1 for line in lines if line.startswith("x") and " first_y " in line) == 21
    assert sum(1 for line in lines if line.startswith("x") and " out " in line) == 3
    assert job.includes == (str(corner.model), *(str(prepared[cell].netlist) for cell in path.CHAIN.cells()))


# Report

def test_report_names_the_pins_on_each_net_and_no_output_capacitor():
    written = {(stage.instance, edge): (edge, 5.0) for stage in path.CHAIN.stages for edge in path.EDGES}
    run = hand_run(path.CHAIN, 80.0, {"rise": 438.0, "fall": 431.0}, {"rise": 482.0, "fall": 453.0}, written)
    text = "\n".join(path.report_lines([run], run.comparison(), "made by a unit test"))
    print(text)
    assert text.startswith("# Slow-net chain at brown_out\n\nMade by a unit test.\n")
    assert "The input transition is 80 ps, with no capacitor on the output." in text
    assert ("The net `first_y` of first, INVx1_ASAP7_75t_R, drives 20 pins, the path's next stage and 19 load cells "
            "off the path, each with") in text
    assert "The net `out` of fifth, XNOR2xp5_ASAP7_75t_R, drives the 2 pins of load cells off the path, each with" in text
    assert "Worst case brown_out 80 ps rise input, OpenSTA -9.13% against ngspice, within the 10% bound." in text
