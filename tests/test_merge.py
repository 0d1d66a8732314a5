"""Left-out parts through the merge"""

from pathlib import Path

import pytest

from gucap import kit, liberty, liberty_read
from gucap.__main__ import SetError, left_out_rows, merge_set, read_left_out, write_left_out
from test_liberty import hand_result

CELLS = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R"]
SPECS = {"INVx1_ASAP7_75t_R": ("!A", ["A"]), "NAND2xp5_ASAP7_75t_R": ("(!A) + (!B)", ["A", "B"]),
         "XNOR2xp5_ASAP7_75t_R": ("(A * B) + (!A * !B)", ["A", "B"])}


@pytest.fixture
def results():
    return {(cell, "typical"): hand_result(cell, *SPECS[cell]) for cell in CELLS}


def write_cells(build, results):
    header = kit.header("R")
    for (cell, corner), result in results.items():
        liberty.write_cell(Path(build) / "unit" / "cells" / corner / f"{cell}.lib", result, header, "unit test library")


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
    assert names == ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]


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
