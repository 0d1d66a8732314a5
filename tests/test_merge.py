"""Left-out parts through the merge"""

import json
import re
from pathlib import Path

import pytest

from gucap import kit, liberty, liberty_read
from gucap.__main__ import WHOLE_CORNER, SetError, left_out_rows, main, merge_set, read_left_out, write_left_out
from test_liberty import hand_result

CELLS = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"]
SPECS = {"INVx1_ASAP7_75t_R": ("!A", ["A"]), "NAND2xp5_ASAP7_75t_R": ("(!A) + (!B)", ["A", "B"]),
         "XNOR2xp5_ASAP7_75t_R": ("(A * B) + (!A * !B)", ["A", "B"]), "BUFx8_ASAP7_75t_R": ("A", ["A"])}


@pytest.fixture
def results():
    return {(cell, "typical"): hand_result(cell, *SPECS[cell]) for cell in CELLS}


def write_cells(build, results):
    header = kit.header("R")
    for (cell, corner), result in results.items():
        path = Path(build) / "unit" / "cells" / corner / f"{cell}.lib"
        liberty.write_cell(path, result, header, "unit test library")
        path.with_suffix(".json").write_text(json.dumps(result))


def miss(table, simulated):
    return {"state": 0, "kind": "cell_rise", "point": [7.5, 0.54], "table": table, "simulated": simulated, "levels": "A=1"}


def test_clean_results_leave_nothing_out(results):
    assert left_out_rows(results) == []


def test_worst_miss_names_the_row(results):
    # two misses, the larger second
    results["XNOR2xp5_ASAP7_75t_R", "typical"]["pins"]["B"]["misses"] = [miss(10.5, 10.0), miss(13.0, 12.0)]
    results["XNOR2xp5_ASAP7_75t_R", "typical"]["pins"]["B"]["checked"] = 24
    rows = left_out_rows(results)
    print(rows)
    assert len(rows) == 1
    cell, corner, part, error = rows[0]
    assert (cell, corner, part) == ("XNOR2xp5_ASAP7_75t_R", "typical", "arc B")
    assert "table 13 ps, ngspice 12 ps (+8.3%)" in error and "2 of 24 midpoints miss" in error

    # the same two, the larger first
    results["XNOR2xp5_ASAP7_75t_R", "typical"]["pins"]["B"]["misses"] = [miss(13.0, 12.0), miss(10.5, 10.0)]
    assert left_out_rows(results)[0][3] == error


def test_merge_leaves_out_the_listed_cell(tmp_path, results):
    write_cells(tmp_path, results)
    results["XNOR2xp5_ASAP7_75t_R", "typical"]["pins"]["A"]["misses"] = [miss(25.0, 23.0)]
    write_left_out(tmp_path / "unit" / "left_out.txt", left_out_rows(results))

    # merge with the row read back
    left = read_left_out(tmp_path / "unit" / "left_out.txt")
    written = merge_set(CELLS, left, tmp_path, "unit", ["typical"], "unit test merge")
    library = liberty_read.parse(written["typical"].read_text())
    names = [group.name for group in library.all("cell")]
    print(f"merged cells: {names}")
    assert names == ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"]


def test_every_merged_cell_starts_on_its_own_line(tmp_path, results):
    write_cells(tmp_path, results)
    written = merge_set(CELLS, [], tmp_path, "unit", ["typical"], "unit test merge")
    text = written["typical"].read_text()

    # read cells at line starts only
    starts = re.findall(r"^\s*cell\s*\(\s*(\S+?)\s*\)\s*\{", text, re.M)
    print(f"cells found at line starts: {starts}")
    assert starts == CELLS
    assert not re.search(r"\}[ \t]*cell", text)


def test_corner_without_an_inverter_is_left_out_whole(tmp_path, results):
    write_cells(tmp_path, results)
    out = tmp_path / "unit" / "lib" / "typical" / "gucap_unit_typical.lib"

    # merge once whole, then with the inverter left out
    merge_set(CELLS, [], tmp_path, "unit", ["typical"], "unit test merge")
    assert out.exists()
    left = [("INVx1_ASAP7_75t_R", "typical", "arc A", "cell_rise misses")]
    written = merge_set(CELLS, left, tmp_path, "unit", ["typical"], "unit test merge")
    assert written["typical"] is None
    assert not out.exists()


def test_corner_without_a_buffer_is_left_out_whole(tmp_path, results):
    write_cells(tmp_path, results)
    left = [("BUFx8_ASAP7_75t_R", "typical", "playback", "fall_capacitance misses")]
    assert merge_set(CELLS, left, tmp_path, "unit", ["typical"], "unit test merge")["typical"] is None


def test_corner_without_a_nand_is_left_out_whole(tmp_path, results):
    write_cells(tmp_path, results)
    left = [("NAND2xp5_ASAP7_75t_R", "typical", "arc B", "cell_fall misses")]
    assert merge_set(CELLS, left, tmp_path, "unit", ["typical"], "unit test merge")["typical"] is None


def test_missing_cell_file_fails(tmp_path, results):
    del results["XNOR2xp5_ASAP7_75t_R", "typical"]
    write_cells(tmp_path, results)
    with pytest.raises(SetError, match="XNOR2xp5_ASAP7_75t_R.lib is missing"):
        merge_set(CELLS, [], tmp_path, "unit", ["typical"], "unit test merge")


@pytest.mark.parametrize("text", ["XNOR2xp5_ASAP7_75t_R typical arc B\n", "a\tb\tc\n"])
def test_garbled_left_out_fails(tmp_path, text):
    path = tmp_path / "left_out.txt"
    path.write_text(text)
    with pytest.raises(SetError, match="separated by tabs"):
        read_left_out(path)


def test_missing_left_out_fails(tmp_path):
    with pytest.raises(SetError, match="is missing"):
        read_left_out(tmp_path / "left_out.txt")


# Arcs that a pin must have

@pytest.mark.parametrize("when", ["B", "!B"])
def test_cell_without_one_when_arc_is_left_out(tmp_path, results, when):
    write_cells(tmp_path, results)

    # drop one when arc of XNOR2xp5 pin A
    arcs = results["XNOR2xp5_ASAP7_75t_R", "typical"]["pins"]["A"]["arcs"]
    results["XNOR2xp5_ASAP7_75t_R", "typical"]["pins"]["A"]["arcs"] = [arc for arc in arcs if arc["when"] != when]
    rows = left_out_rows(results)
    print(f"without the arc when {when}: {rows}")
    assert rows == [("XNOR2xp5_ASAP7_75t_R", "typical", "arc A", f"the arc when {when} is missing")]

    # merge with the row read back
    write_left_out(tmp_path / "unit" / "left_out.txt", rows)
    written = merge_set(CELLS, read_left_out(tmp_path / "unit" / "left_out.txt"), tmp_path, "unit", ["typical"], "unit test merge")
    names = [group.name for group in liberty_read.parse(written["typical"].read_text()).all("cell")]
    print(f"merged cells: {names}")
    assert "XNOR2xp5_ASAP7_75t_R" not in names


def test_cell_without_its_unconditioned_arc_is_left_out(results):
    arcs = results["NAND2xp5_ASAP7_75t_R", "typical"]["pins"]["B"]["arcs"]
    results["NAND2xp5_ASAP7_75t_R", "typical"]["pins"]["B"]["arcs"] = [arc for arc in arcs if arc["when"] is not None]
    assert left_out_rows(results) == [("NAND2xp5_ASAP7_75t_R", "typical", "arc B", "the arc with no when is missing")]


# Slew up to which ranges hold

@pytest.mark.parametrize("order", [0, 1], ids=["smaller first", "smaller second"])
def test_merged_header_takes_the_smallest_holding_slew(tmp_path, results, order):
    slews = [45.0, 70.0] if order == 0 else [70.0, 45.0]
    results["INVx1_ASAP7_75t_R", "typical"]["holding_slew"] = slews[0]
    results["NAND2xp5_ASAP7_75t_R", "typical"]["holding_slew"] = slews[1]
    results["XNOR2xp5_ASAP7_75t_R", "typical"]["holding_slew"] = None
    write_cells(tmp_path, results)
    written = merge_set(CELLS, [], tmp_path, "unit", ["typical"], "unit test merge")
    line = written["typical"].read_text().split("\n")[2]
    print(line)
    assert line == "  /* capacitance ranges hold within 5% for input slews up to 45 ps */"


def test_merged_header_without_a_crossing_names_the_last_slew(tmp_path, results):
    for result in results.values():
        result["holding_slew"] = None
    write_cells(tmp_path, results)
    written = merge_set(CELLS, [], tmp_path, "unit", ["typical"], "unit test merge")
    line = written["typical"].read_text().split("\n")[2]
    print(line)
    assert line == "  /* capacitance ranges hold within 5% for input slews up to 320 ps, the last index_1 slew */"


# Summary of make lib

@pytest.fixture
def merged_set(tmp_path, results, monkeypatch):
    """A set named unit, merged at typical with XNOR2xp5_R left out, and left out whole at brown_out."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("GUCAP_OWNER", raising=False)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "unit.toml").write_text("cells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]\n")
    write_cells(tmp_path / "build", results)
    rows = [("XNOR2xp5_ASAP7_75t_R", "typical", "arc A", "cell_rise at A=1: table 25 ps, ngspice 23 ps (+8.7%)"),
            ("*", "brown_out", "corner", WHOLE_CORNER)]
    write_left_out(tmp_path / "build" / "unit" / "left_out.txt", rows)
    merge_set(CELLS, rows[:1], tmp_path / "build", "unit", ["typical"], "unit test merge")
    return tmp_path / "build"


def test_summary_names_each_library_and_each_part_left_out(merged_set, capsys):
    status = main(["summary", "--set", "unit", "--build", str(merged_set), "--corners", "typical,brown_out"])
    found = capsys.readouterr()
    print(found.out + found.err)
    assert status == 0 and found.err == ""
    lines = found.out.splitlines()
    library = merged_set / "unit" / "lib" / "typical" / "gucap_unit_typical.lib"
    assert lines[-5:] == [
        "set unit, 4 cells:",
        f"  typical      3 cells in {library}",
        f"  brown_out    no library, left out whole: {WHOLE_CORNER}",
        f"1 part of cells left out at single corners, listed in {merged_set / 'unit' / 'left_out.txt'}:",
        "  XNOR2xp5_ASAP7_75t_R at typical, arc A: cell_rise at A=1: table 25 ps, ngspice 23 ps (+8.7%)",
    ]


def test_summary_of_a_missing_library_fails(merged_set, capsys):
    (merged_set / "unit" / "lib" / "typical" / "gucap_unit_typical.lib").unlink()
    status = main(["summary", "--set", "unit", "--build", str(merged_set), "--corners", "typical,brown_out"])
    error = capsys.readouterr().err
    print(error)
    assert status == 2 and error.startswith("gucap: ") and "gucap_unit_typical.lib is missing" in error
