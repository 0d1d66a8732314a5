"""Readback of merged libraries"""

import copy
import dataclasses
import json
import re
import shutil
from pathlib import Path

import pytest

from gucap import attributes, kit, liberty, readback, tables
from gucap.__main__ import main, write_left_out

CASES = Path(__file__).resolve().parent / "cases"
INVERTER = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_R"
BUFFER = "BUFx8_ASAP7_75t_R"
CELLS = [INVERTER, NAND, BUFFER]
# a cell of the kit that the unit set does not hold
OTHER = "NOR3xp33_ASAP7_75t_R"


# The raw_CELL_typical.json cases are generated: gucap's characterise step wrote them under build/ci/raw/typical in
# make lib SET=ci at commit 218f546, and they are copied here unchanged.
@pytest.fixture(scope="module")
def finished():
    """The three cells' raw results from a ci build at typical, finished as the write step finishes them."""
    return {cell: attributes.finish(json.loads((CASES / f"raw_{cell}_typical.json").read_text())) for cell in CELLS}


def build_set(folder, finished, change=None, header=None):
    """A built set named unit at typical in folder: the raw results, and the merged library of the finished ones
    after change. Returns the library's path."""
    header = header or kit.header("R")
    raw = folder / "unit" / "raw" / "typical"
    raw.mkdir(parents=True)
    for cell in CELLS:
        shutil.copy(CASES / f"raw_{cell}_typical.json", raw / f"{cell}.json")

    # write and merge what the library is to hold
    written = copy.deepcopy(finished)
    if change:
        change(written)
    paths = []
    for cell in CELLS:
        path = folder / "unit" / "cells" / "typical" / f"{cell}.lib"
        liberty.write_cell(path, written[cell], header, "unit test library")
        paths.append(path)
    out = readback.library_path(folder, "unit", "typical")
    liberty.merge(paths, out, "gucap_unit_typical", "unit test merge", "unit test ranges")
    write_left_out(folder / "unit" / "left_out.txt", [])
    return out


def read_back(folder, cells=CELLS, rows=()):
    outcome, = readback.check_set(folder, "unit", cells, list(rows), ["typical"])
    for problem in outcome.problems:
        print(f"  {problem.text()}")
    print(outcome.line())
    return outcome


def places(outcome):
    return {(problem.cell, problem.pin, problem.what) for problem in outcome.problems}


def edit(path, cell, markers, old, new):
    """Replace the first old in a cell's group that follows each marker in turn."""
    text = path.read_text()
    at = text.index(f"  cell ({cell}) {{")
    for marker in markers:
        at = text.index(marker, at)
    at = text.index(old, at)
    path.write_text(text[:at] + new + text[at + len(old):])


def test_written_library_reads_back(tmp_path, finished):
    build_set(tmp_path, finished)
    outcome = read_back(tmp_path)

    # count what the check must compare
    wanted = 0
    for result in finished.values():
        # max_capacitance and max_transition
        wanted += 2
        for entry in result["pins"].values():
            sizes = len(entry["index_1"]) + len(entry["index_2"]) + len(entry["index_1"]) * len(entry["index_2"])
            wanted += 7 + len(entry["arcs"]) * (2 + len(tables.KINDS) * sizes)
    assert outcome.problems == [] and outcome.cells == 3 and outcome.compared == wanted


@pytest.mark.parametrize("share, passes", [(4.9e-6, True), (-4.9e-6, True), (5.1e-6, False), (-5.1e-6, False)])
def test_bound_is_the_print_rounding(tmp_path, finished, share, passes):
    path = build_set(tmp_path, finished)
    value = finished[NAND]["pins"]["A"]["rise_capacitance"]
    edit(path, NAND, ["pin (A)"], f"rise_capacitance : {liberty.number(value)};", f"rise_capacitance : {value * (1 + share)!r};")
    print(f"rise_capacitance {value!r} written as {value * (1 + share)!r}")
    outcome = read_back(tmp_path)
    assert places(outcome) == (set() if passes else {(NAND, "A", "rise_capacitance")})


def scaled(key, factor, pin="A", at=None):
    """A change that scales one attribute of a NAND2xp5 pin, or one end of it."""
    def change(results):
        entry = results[NAND]["pins"][pin]
        if at is None:
            entry[key] *= factor
        else:
            entry[key][at] *= factor
    return change


def set_arc(key, value, number=0):
    def change(results):
        results[NAND]["pins"]["A"]["arcs"][number][key] = value
    return change


def scaled_entry(kind):
    def change(results):
        results[NAND]["pins"]["A"]["arcs"][1]["tables"][kind][3][4] *= 1.001
    return change


def scaled_index(key):
    def change(results):
        results[NAND]["pins"]["A"][key][2] *= 1.001
    return change


def scaled_load(results):
    results[NAND]["index_2"][-1] *= 1.01


def dropped_arc(results):
    del results[NAND]["pins"]["A"]["arcs"][0]


def dropped_pin(results):
    del results[NAND]["pins"]["B"]


def added_pin(results):
    results[NAND]["pins"]["C"] = copy.deepcopy(results[NAND]["pins"]["B"])


ENTRY = "at slew 40 ps, load 5.76 fF"
NAMED = [
    ("capacitance", scaled("capacitance", 1.01), (NAND, "A", "capacitance")),
    ("rise_capacitance", scaled("rise_capacitance", 1.01), (NAND, "A", "rise_capacitance")),
    ("fall_capacitance", scaled("fall_capacitance", 0.99), (NAND, "A", "fall_capacitance")),
    ("rise range low", scaled("rise_capacitance_range", 1.01, "B", 0), (NAND, "B", "rise_capacitance_range low")),
    ("rise range high", scaled("rise_capacitance_range", 1.01, "B", 1), (NAND, "B", "rise_capacitance_range high")),
    ("fall range low", scaled("fall_capacitance_range", 0.99, "B", 0), (NAND, "B", "fall_capacitance_range low")),
    ("fall range high", scaled("fall_capacitance_range", 0.99, "B", 1), (NAND, "B", "fall_capacitance_range high")),
    ("max_capacitance", scaled_load, (NAND, "Y", "max_capacitance")),
    ("timing_sense", set_arc("sense", "positive_unate"), (NAND, "A", "timing when B timing_sense")),
    ("sdf_cond", set_arc("sdf_cond", "B == 1'b1"), (NAND, "A", "timing when B sdf_cond")),
    ("cell_rise", scaled_entry("cell_rise"), (NAND, "A", f"timing with no when cell_rise {ENTRY}")),
    ("rise_transition", scaled_entry("rise_transition"), (NAND, "A", f"timing with no when rise_transition {ENTRY}")),
    ("cell_fall", scaled_entry("cell_fall"), (NAND, "A", f"timing with no when cell_fall {ENTRY}")),
    ("fall_transition", scaled_entry("fall_transition"), (NAND, "A", f"timing with no when fall_transition {ENTRY}")),
    ("index_1", scaled_index("index_1"), (NAND, "A", "timing when B cell_rise index_1 [2]")),
    ("index_2", scaled_index("index_2"), (NAND, "A", "timing with no when fall_transition index_2 [2]")),
    ("timing group missing", dropped_arc, (NAND, "A", "timing when B")),
    ("timing group not characterised", set_arc("when", "!B"), (NAND, "A", "timing when !B")),
    ("pin missing", dropped_pin, (NAND, "B", "pin")),
    ("pin not characterised", added_pin, (NAND, "C", "pin")),
]


@pytest.mark.parametrize("name, change, place", NAMED, ids=[name for name, _, _ in NAMED])
def test_each_disagreement_fails_with_its_name(tmp_path, finished, name, change, place):
    build_set(tmp_path, finished, change)
    outcome = read_back(tmp_path)
    assert place in places(outcome)
    assert all(problem.cell == NAND for problem in outcome.problems)


def test_changed_max_transition_fails(tmp_path, finished):
    path = build_set(tmp_path, finished)
    edit(path, NAND, ["pin (Y)"], "max_transition : ", "max_transition : 1")
    assert places(read_back(tmp_path)) == {(NAND, "Y", "max_transition")}


def test_missing_table_fails(tmp_path, finished):
    path = build_set(tmp_path, finished)
    text = path.read_text()
    start = text.index("cell_fall (", text.index('when : "B"', text.index(f"  cell ({NAND}) {{")))
    start = text.rindex("\n", 0, start) + 1
    end = text.index("\n        }\n", start) + len("\n        }\n")
    path.write_text(text[:start] + text[end:])
    assert places(read_back(tmp_path)) == {(NAND, "A", "timing when B cell_fall")}


def test_garbled_table_value_fails(tmp_path, finished):
    path = build_set(tmp_path, finished)
    edit(path, NAND, ['when : "B"', "cell_rise (", "values ("], '"', '"1.2.3, ')
    assert places(read_back(tmp_path)) == {(NAND, "A", "timing when B cell_rise values")}


@pytest.mark.parametrize("name, damage", [
    ("truncated", lambda text: text[:len(text) // 2]),
    ("cut inside a string", lambda text: text[:text.rindex('"')]),
    ("text after the library", lambda text: text + "cell (extra) {\n}\n"),
    ("not a library", lambda text: text.replace("library (", "module (", 1)),
])
def test_garbled_library_fails(tmp_path, finished, name, damage):
    path = build_set(tmp_path, finished)
    path.write_text(damage(path.read_text()))
    outcome = read_back(tmp_path)
    assert places(outcome) == {(None, None, "library")} and outcome.problems[0].written.startswith("unreadable")


def test_library_not_utf8_fails(tmp_path, finished):
    path = build_set(tmp_path, finished)
    path.write_bytes(path.read_bytes().replace(b"area", b"\xffarea", 1))
    assert places(read_back(tmp_path)) == {(None, None, "library")}


def test_missing_library_fails(tmp_path, finished):
    build_set(tmp_path, finished).unlink()
    outcome = read_back(tmp_path)
    assert places(outcome) == {(None, None, "library")} and "is missing" in outcome.problems[0].written


def test_missing_raw_file_fails(tmp_path, finished):
    build_set(tmp_path, finished)
    (tmp_path / "unit" / "raw" / "typical" / f"{BUFFER}.json").unlink()
    outcome = read_back(tmp_path)
    assert places(outcome) == {(BUFFER, None, "raw result")} and "is missing" in outcome.problems[0].characterised


def test_garbled_raw_file_fails(tmp_path, finished):
    build_set(tmp_path, finished)
    raw = tmp_path / "unit" / "raw" / "typical" / f"{BUFFER}.json"
    raw.write_text(raw.read_text()[:-40])
    assert places(read_back(tmp_path)) == {(BUFFER, None, "raw result")}


def test_cell_the_set_does_not_hold_fails(tmp_path, finished):
    build_set(tmp_path, finished)
    outcome = read_back(tmp_path, cells=[INVERTER, NAND])
    assert places(outcome) == {(BUFFER, None, "cell")} and outcome.problems[0].characterised == "no raw result in the set"


def test_cell_neither_written_nor_left_out_fails(tmp_path, finished):
    build_set(tmp_path, finished)
    assert places(read_back(tmp_path, cells=CELLS + [OTHER])) == {(OTHER, None, "cell")}

    # the same cell left out at typical
    rows = [(OTHER, "typical", "arc A", "cell_rise misses by 6%")]
    assert read_back(tmp_path, cells=CELLS + [OTHER], rows=rows).problems == []


def test_cell_left_out_yet_written_fails(tmp_path, finished):
    build_set(tmp_path, finished)
    rows = [(NAND, "typical", "arc A", "cell_rise misses by 6%")]
    outcome = read_back(tmp_path, rows=rows)
    assert places(outcome) == {(NAND, None, "cell")} and outcome.problems[0].characterised == "left out at this corner"


def test_corner_left_out_whole(tmp_path, finished):
    path = build_set(tmp_path, finished)
    rows = [("*", "typical", "corner", "the merged library would lack a buffer")]
    assert places(read_back(tmp_path, rows=rows)) == {(None, None, "library")}
    path.unlink()
    outcome = read_back(tmp_path, rows=rows)
    assert outcome.whole and outcome.problems == []


def test_picofarad_library_is_compared_in_femtofarads(tmp_path, finished):
    header = dataclasses.replace(kit.header("R"), load_unit="1 pf")
    path = build_set(tmp_path, finished, header=header)
    assert "capacitive_load_unit (1,pf);" in path.read_text()
    outcome = read_back(tmp_path)
    assert outcome.problems == [] and outcome.compared > 0


def test_femtofarads_written_as_picofarads_fail(tmp_path, finished):
    path = build_set(tmp_path, finished)
    path.write_text(path.read_text().replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);"))
    outcome = read_back(tmp_path)
    what = {problem.what for problem in outcome.problems}
    assert {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"} <= what
    assert "timing when B cell_rise index_2 [0]" in what
    assert not any("index_1" in name or " at slew " in name for name in what)


def test_picoseconds_written_as_nanoseconds_fail(tmp_path, finished):
    path = build_set(tmp_path, finished)
    path.write_text(path.read_text().replace('time_unit : "1ps";', 'time_unit : "1ns";'))
    what = {problem.what for problem in read_back(tmp_path).problems}
    assert "timing when B cell_rise index_1 [0]" in what and f"timing when B cell_rise {ENTRY}" in what
    assert not any("capacitance" in name or "index_2" in name for name in what)


def test_cell_written_twice_fails(tmp_path, finished):
    path = build_set(tmp_path, finished)
    text = path.read_text()
    block = liberty.cell_block(text, path)[INVERTER]
    path.write_text(text.replace(block, block + block))
    assert places(read_back(tmp_path)) == {(INVERTER, None, "cell")}


def test_unknown_load_unit_fails(tmp_path, finished):
    path = build_set(tmp_path, finished)
    path.write_text(path.read_text().replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,nf);"))
    assert places(read_back(tmp_path)) == {(None, None, "capacitive_load_unit")}


def test_command_prints_each_corner_and_fails_on_a_disagreement(tmp_path, finished, monkeypatch, capsys):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "unit.toml").write_text("cells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]\n")
    path = build_set(tmp_path / "build", finished)
    monkeypatch.chdir(tmp_path)
    command = ["readback", "--set", "unit", "--build", "build", "--corners", "typical"]
    assert main(command) == 0
    said = capsys.readouterr().out
    print(said)
    assert re.search(r"^typical: 3 cells of \S+, \d+ values compared, 0 disagreements$", said, re.M)
    assert re.search(r"^readback: \d+ values compared \(typical \d+\), 0 disagreements$", said, re.M)

    # one entry changed
    edit(path, NAND, ["pin (A)"], "capacitance : ", "capacitance : 1")
    assert main(command) == 1
    found = capsys.readouterr()
    print(found.out + found.err)
    assert f"{NAND}, pin A: capacitance: written" in found.err and ", 1 disagreement" in found.out
    assert path.exists(), "a failed readback removed the library"

    # the only corner left out whole, so nothing is compared
    write_left_out(tmp_path / "build" / "unit" / "left_out.txt", [("*", "typical", "corner", "the merged library would lack a buffer")])
    path.unlink()
    assert main(command) == 1
    found = capsys.readouterr()
    print(found.out + found.err)
    assert "readback compared no value" in found.err
