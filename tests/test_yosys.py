"""Yosys mapping onto gucap libraries"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from gucap import kit, liberty, liberty_read, tables
from gucap.__main__ import merge_set
from test_liberty import INVERTER, NAND, XNOR, hand_result

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "yosys" / "map.tcl"
FULL_ADDER = Path(__file__).resolve().parent / "cases" / "full_adder.v"
BUFFER = ("BUFx8_ASAP7_75t_R", "A", ["A"])
SUMMARY = re.compile(r"^map\.tcl: (?P<design>\S+) maps onto (?P<count>\d+) library cells: (?P<cells>.+)$")


def map_design(library, design=FULL_ADDER):
    """Run the mapping script on a library and a design. Returns the finished process."""
    # abc hangs where TERM is unset or dumb and TMPDIR is long
    environment = dict(os.environ, GUCAP_LIBRARY=str(library), GUCAP_DESIGN=str(design), TMPDIR="/tmp", TERM="xterm")
    print(f"\nyosys -q -c {SCRIPT.relative_to(ROOT)} on {library}", flush=True)
    done = subprocess.run(["yosys", "-q", "-c", str(SCRIPT)], capture_output=True, text=True, env=environment, timeout=300)
    for line in (done.stdout + done.stderr).splitlines():
        print(f"  {line}", flush=True)
    return done


def mapped_cells(done):
    """{cell: count} of the script's closing line."""
    match = SUMMARY.match(done.stdout.strip().splitlines()[-1])
    assert match, f"the last line is no summary: {done.stdout.strip().splitlines()[-1]!r}"
    found = {}
    for part in match["cells"].split(", "):
        count, cell = part.split(" ")
        found[cell] = int(count)
    assert sum(found.values()) == int(match["count"])
    return found


def library_cells_only(done, library):
    """{cell: count} of a finished mapping, each cell checked against the library's own cell groups."""
    found = mapped_cells(done)
    names = {cell.name for cell in liberty_read.parse(Path(library).read_text(), str(library)).all("cell")}
    print(f"mapped cells {found}, {len(names)} library cells", flush=True)
    assert found and set(found) <= names, f"cells {sorted(set(found) - names)} are not in {library}"
    return found


def error_line(done):
    """The one line on standard error that a failed run ends with."""
    lines = [line for line in done.stderr.splitlines() if line.startswith(("map.tcl:", "ERROR:"))]
    assert done.returncode != 0 and len(lines) == 1, f"exit {done.returncode}, error lines {lines}"
    return lines[0]


def on_grid(result, index_1, index_2):
    """A hand-made result with made-up tables on the given grid, rising with slew and load."""
    result["index_2"] = list(index_2)
    for entry in result["pins"].values():
        entry["index_1"], entry["index_2"] = list(index_1), list(index_2)
        for arc in entry["arcs"]:
            arc["tables"] = {kind: [[5 + 2 * number + slew / 5 + 4 * load for load in index_2] for slew in index_1]
                             for number, kind in enumerate(tables.KINDS)}
    return result


def grid_result(spec, extra_load=None):
    """A hand-made result on the header's 7 by 7 grid, since abc's liberty reader takes no table of another size than
    its template. extra_load adds a load point to pin B, as refinement does."""
    header = kit.header("R")
    result = on_grid(hand_result(*spec), header.delay_index_1, header.delay_index_2)
    if extra_load is not None:
        loads = sorted(header.delay_index_2 + [extra_load])
        on_grid({"pins": {"B": result["pins"]["B"]}}, header.delay_index_1, loads)
    return result


def write_library(folder, specs, extra_load=None):
    """A merged library of hand-made results of the given cells."""
    header = kit.header("R")
    paths = []
    for spec in specs:
        path = Path(folder) / "cells" / f"{spec[0]}.lib"
        liberty.write_cell(path, grid_result(spec, extra_load if spec == XNOR else None), header, "unit test library")
        paths.append(path)
    out = Path(folder) / "hand.lib"
    liberty.merge(paths, out, "gucap_unit_typical", "unit test merge", "unit ranges")
    return out


@pytest.fixture
def hand_library(tmp_path):
    return write_library(tmp_path, (INVERTER, NAND, XNOR, BUFFER))


def test_full_adder_maps_onto_library_cells_only(hand_library):
    done = map_design(hand_library)
    assert done.returncode == 0, done.stderr
    library_cells_only(done, hand_library)


def test_library_without_an_inverter_fails(tmp_path):
    library = write_library(tmp_path, (NAND, XNOR, BUFFER))
    line = error_line(map_design(library))
    assert line == f"map.tcl: the library {library} has no inverter, and abc cannot map onto a library without one"


def test_missing_library_fails(tmp_path):
    library = tmp_path / "absent.lib"
    line = error_line(map_design(library))
    assert line == f"map.tcl: cannot read the library {library}: no such readable file"


def test_library_cut_short_fails(hand_library):
    text = hand_library.read_text()
    hand_library.write_text(text[:len(text) // 2])
    line = error_line(map_design(hand_library))
    assert line.startswith("ERROR: Syntax error in liberty file")


def test_table_off_its_template_fails(hand_library):
    # shorten the template's load index, so that every table of the library is longer than it
    text = hand_library.read_text()
    template = re.search(rf"lu_table_template \(({liberty.TEMPLATE}_(\d+)x(\d+))\)", text)
    name, first, second = template[1], int(template[2]), int(template[3])
    line = next(line for line in text[template.start():].split("\n") if line.strip().startswith("index_2"))
    loads = liberty_read.numbers(line.split('"')[1])
    hand_library.write_text(text.replace(line, f"    index_2 ({liberty.row(loads[:-1])});", 1))
    found = error_line(map_design(hand_library))
    assert found.startswith(f"map.tcl: the library {hand_library} has a table that abc cannot read: ")
    assert found.endswith(f"with {first} by {second} points against {first} by {second - 1} in {name}")


def test_design_cell_from_outside_the_library_fails(hand_library, tmp_path):
    design = tmp_path / "outside.v"
    design.write_text("(* blackbox *)\nmodule outside (a, y);\n  input a;\n  output y;\nendmodule\n\n"
                      "module wrapped (a, y);\n  input a;\n  output y;\n  wire inner;\n\n"
                      "  outside cell (.a(a), .y(inner));\n  assign y = !inner;\nendmodule\n")
    line = error_line(map_design(hand_library, design))
    assert line == f"map.tcl: cells of the mapped design are not from the library {hand_library}: 1 outside"


def test_flip_flop_without_a_library_flip_flop_fails(hand_library, tmp_path):
    design = tmp_path / "registered.v"
    design.write_text("module registered (clock, d, q);\n  input clock, d;\n  output reg q;\n\n"
                      "  always @(posedge clock) q <= !d;\nendmodule\n")
    line = error_line(map_design(hand_library, design))
    assert "$_DFF_P_" in line


def test_merged_corner_without_a_buffer_maps_or_is_left_out(tmp_path):
    specs = (INVERTER, NAND, XNOR, BUFFER)
    for spec in specs:
        result = grid_result(spec)
        path = tmp_path / "unit" / "cells" / "typical" / f"{spec[0]}.lib"
        liberty.write_cell(path, result, kit.header("R"), "unit test library")
        path.with_suffix(".json").write_text(json.dumps(result))

    # leave out the buffer, as a playback miss would
    left = [(BUFFER[0], "typical", "playback", "a made-up miss")]
    written = merge_set([spec[0] for spec in specs], left, tmp_path, "unit", ["typical"], "unit test merge")
    print(f"merged: {written}", flush=True)
    if written["typical"] is not None:
        done = map_design(written["typical"])
        assert done.returncode == 0, done.stderr


def test_library_with_a_refined_load_index_maps(tmp_path):
    # a load point at 4.32 fF, as refinement added to XNOR2xp5_R pin B at cold_start in the ci build
    library = write_library(tmp_path, (INVERTER, NAND, XNOR, BUFFER), extra_load=4.32)
    timings = liberty_read.read(library).first("cell", XNOR[0]).first("pin", "Y").all("timing")
    arc = next(timing for timing in timings if timing.attributes["related_pin"] == "B")
    loads = liberty_read.numbers(" ".join(arc.first("cell_rise").complex["index_2"][0]))
    print(f"{XNOR[0]} pin B loads {loads}", flush=True)
    assert len(loads) == 8
    done = map_design(library)
    assert done.returncode == 0, done.stderr
