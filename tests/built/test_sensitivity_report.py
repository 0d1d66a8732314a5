"""Sensitivity report against the built cells"""

import csv
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
MISSIONS = ("typical", "cold_start", "hot_soak", "brown_out", "overdrive")
# the CSV keeps six significant digits
DIGITS = 1e-5


def built_value(result, row):
    """The built cell's value of one CSV figure: its written capacitance, or its arc's entry at the reference point."""
    entry = result["pins"][row["pin"]]
    if row["kind"].endswith("capacitance"):
        return entry[row["kind"]]
    arc, = [arc for arc in entry["arcs"] if (arc["when"] or "") == row["when"]]
    slew = entry["index_1"].index(40.0)
    load = entry["index_2"].index(result["index_2"][3])
    return arc["tables"][row["kind"]][slew][load]


def check_against_cells(folder):
    """Each figure at each mission corner equals the built cell's, since those points run the build's own decks."""
    table = folder / "reports" / "sensitivity.csv"
    rows = list(csv.DictReader(table.open()))
    print(f"\n{table}: {len(rows)} figures at {len(MISSIONS)} mission corners", flush=True)
    worst = 0.0
    for row in rows:
        for corner in MISSIONS:
            result = json.loads((folder / "cells" / corner / f"{row['cell']}.json").read_text())
            expected, found = built_value(result, row), float(row[f"at_{corner}"])
            worst = max(worst, abs(found / expected - 1))
            assert found == pytest.approx(expected, rel=DIGITS), f"{row['cell']} pin {row['pin']} {row['kind']} {row['when']} at {corner}"
    print(f"largest difference from the built cells: {100 * worst:.5f}%", flush=True)

    # find the temperature note of the coldest points
    report = (folder / "reports" / "sensitivity.md").read_text()
    assert "Temperature note for 9 points" in report and "lies below the coldest shipped library" in report
    assert (folder / "reports" / "sensitivity.png").exists()


def test_mission_points_equal_the_built_cells():
    name = os.environ.get("GUCAP_SET", "ci")
    folder = ROOT / "build" / name
    assert (folder / "reports" / "sensitivity.csv").exists(), f"the sensitivity report is missing; run make sensitivity SET={name} first"
    check_against_cells(folder)
