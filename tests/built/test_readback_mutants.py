"""Library mutants against readback on the built set"""

import os
import random
import re
import shutil
from pathlib import Path

import pytest

from gucap import liberty, liberty_read, readback
from gucap.__main__ import corner_names, left_out_path, read_left_out, read_set

ROOT = Path(__file__).resolve().parents[2]
CELL = re.compile(r"^  cell \((\S+)\) \{$")
PIN = re.compile(r"^    pin \((\S+)\) \{$")
TABLE = re.compile(r"^ +(cell_rise|rise_transition|cell_fall|fall_transition) \(\S+\) \{$")
CAPACITANCE = re.compile(r"^      (rise|fall)_capacitance : (\S+);$")
QUOTED = re.compile(r'"[^"]*"')
# rise and fall capacitance of the swapped pin differ by about this share, as in the surviving mutant
SWAP_SHARE = 0.06


@pytest.fixture(scope="module")
def built():
    """(set name, cells, [(corner, library, raw folder, cells left out)]) of the built set's readable corners."""
    name = os.environ.get("GUCAP_SET", "ci")
    folder = ROOT / "build" / name
    assert (folder / "lib.stamp").exists(), f"{folder} holds no merged set; build the {name} set first"
    cells = read_set(name, ROOT)
    rows = read_left_out(left_out_path(ROOT / "build", name))
    corners = []
    for corner in corner_names(ROOT):
        if any(cell == "*" and place == corner for cell, place, _, _ in rows):
            print(f"\n{corner}: left out whole, no library to mutate", flush=True)
            continue
        left_out = {cell for cell, place, _, _ in rows if place == corner}
        corners.append((corner, readback.library_path(ROOT / "build", name, corner), folder / "raw" / corner, left_out))
    assert corners, f"the {name} set has no merged library"
    return name, cells, corners


def numbers(line):
    return liberty_read.numbers(QUOTED.search(line)[0][1:-1])


def with_numbers(line, values):
    return QUOTED.sub(lambda _: liberty.row(values), line, count=1)


def tables_of(lines):
    """(cell, kind, line of its opening) of every table in a library."""
    found, cell = [], None
    for at, line in enumerate(lines):
        if match := CELL.match(line):
            cell = match[1]
        elif match := TABLE.match(line):
            found.append((cell, match[1], at))
    return found


def scale_entry(lines, at, row, column, factor):
    """Scale one entry of the table that opens on line at, counting rows and columns from 0."""
    values = numbers(lines[at + 4 + row])
    values[column] *= factor
    lines[at + 4 + row] = with_numbers(lines[at + 4 + row], values)


def table_entry(lines, rng):
    cell, kind, at = rng.choice(tables_of(lines))
    row, column = rng.randrange(1, len(numbers(lines[at + 1])) - 1), rng.randrange(1, len(numbers(lines[at + 2])) - 1)
    scale_entry(lines, at, row, column, 1.10)
    return f"{cell} {kind} row {row} column {column} times 1.10", cell, f"{kind} at slew"


def last_entry(lines, rng):
    cell, kind, at = rng.choice(tables_of(lines))
    scale_entry(lines, at, len(numbers(lines[at + 1])) - 1, len(numbers(lines[at + 2])) - 1, 1.08)
    return f"{cell} {kind} last slew and last load times 1.08", cell, f"{kind} at slew"


def load_index(lines, rng):
    cell, kind, at = rng.choice(tables_of(lines))
    loads = numbers(lines[at + 2])
    position = rng.randrange(1, len(loads) - 1)
    loads[position] *= 1.5
    lines[at + 2] = with_numbers(lines[at + 2], loads)
    return f"{cell} {kind} index_2 [{position}] times 1.5", cell, f"{kind} index_2 [{position}]"


def new_bend(lines, rng):
    """Move an inner slew of index_1 halfway to the one below, so that the table bends there."""
    cell, kind, at = rng.choice(tables_of(lines))
    slews = numbers(lines[at + 1])
    position = rng.randrange(1, len(slews) - 1)
    moved = (slews[position - 1] + slews[position]) / 2
    description = f"{cell} {kind} index_1 [{position}] moved from {slews[position]:g} to {moved:g} ps"
    slews[position] = moved
    lines[at + 1] = with_numbers(lines[at + 1], slews)
    return description, cell, f"{kind} index_1 [{position}]"


def capacitance_swapped(lines, rng):
    """Swap rise_capacitance and fall_capacitance on the pin whose two differ by a share nearest SWAP_SHARE."""
    found, cell, pin = {}, None, None
    for at, line in enumerate(lines):
        if match := CELL.match(line):
            cell = match[1]
        elif match := PIN.match(line):
            pin = match[1]
        elif match := CAPACITANCE.match(line):
            found.setdefault((cell, pin), {})[match[1]] = (at, match[2])
    differing = [(key, edges) for key, edges in found.items() if float(edges["rise"][1]) != float(edges["fall"][1])]
    assert differing, "no pin has rise and fall capacitance apart"
    (cell, pin), edges = min(differing, key=lambda pair: abs(abs(float(pair[1]["rise"][1]) / float(pair[1]["fall"][1]) - 1) - SWAP_SHARE))
    (rise_at, rise), (fall_at, fall) = edges["rise"], edges["fall"]
    lines[rise_at] = f"      rise_capacitance : {fall};"
    lines[fall_at] = f"      fall_capacitance : {rise};"
    share = float(rise) / float(fall) - 1
    return f"{cell} pin {pin} rise {rise} and fall {fall} fF swapped ({100 * share:+.1f}%)", cell, "rise_capacitance"


MUTANTS = {"table-entry": table_entry, "last-entry": last_entry, "load-index": load_index, "new-bend": new_bend,
           "capacitance-swapped": capacitance_swapped}


def copy_of(library, folder):
    target = folder / library.parent.name / library.name
    target.parent.mkdir(parents=True)
    shutil.copy(library, target)
    return target


def test_unmutated_copies_pass(built, tmp_path):
    name, cells, corners = built
    print(f"\nunmutated copies of the {name} set's libraries", flush=True)
    for corner, library, raw, left_out in corners:
        outcome = readback.check_corner(copy_of(library, tmp_path), raw, cells, left_out, corner)
        print(f"  {outcome.line()}", flush=True)
        for problem in outcome.problems:
            print(f"    {problem.text()}", flush=True)
        assert outcome.problems == [] and outcome.compared > 0


@pytest.mark.parametrize("kind", MUTANTS)
def test_readback_catches_each_mutant(built, tmp_path, kind):
    name, cells, corners = built
    print(f"\n{kind} mutants of the {name} set's libraries", flush=True)
    survivors = []
    for corner, library, raw, left_out in corners:
        path = copy_of(library, tmp_path)
        lines = path.read_text().split("\n")

        # the rng is seeded by kind and corner, so that every run draws the same entry
        description, cell, what = MUTANTS[kind](lines, random.Random(f"{kind} {corner}"))
        path.write_text("\n".join(lines))
        outcome = readback.check_corner(path, raw, cells, left_out, corner)
        named = [problem for problem in outcome.problems if problem.cell == cell and what in problem.what]
        print(f"  {corner}: {description}: {readback.counted(len(outcome.problems), 'disagreement')}"
              + (f", first {outcome.problems[0].text()}" if outcome.problems else ""), flush=True)
        if not named:
            survivors.append(f"{corner}: {description}")
    print(f"{kind}: {len(corners) - len(survivors)} of {len(corners)} caught", flush=True)
    assert not survivors
