"""Pending list and accuracy gates"""

from pathlib import Path

import pytest

from gucap import pending

ROOT = Path(__file__).resolve().parent.parent

ACCURACY_KEYS = [
    "gucap:arcs:XNOR2xp5_ASAP7_75t_L/typical",
    "gucap:reference:typical",
    "gucap-full:arcs:AOI222xp33_ASAP7_75t_SL/hot_soak",
    "gucap-ci:reference:typical",
    "own:playback",
    "own:playback:XNOR2xp5_ASAP7_75t_L/typical",
    "own:kit-capacitance",
    "own:kit-capacitance:R",
    "own:path",
    "own:path:brown_out",
]
OTHER_KEYS = [
    "gucap:liberty:XNOR2xp5_ASAP7_75t_L/typical/present",
    "gucap-full:liberty:cold_start/present",
    "gucap:faults:pf_unit",
    "own:yosys",
    "own:miller",
    "own:left-out-consistency",
    "own:fault-swapped-capacitance",
]


def write(folder, lines):
    path = Path(folder) / "pending"
    path.write_text("# unit pending list\n\n" + "\n".join(lines) + "\n")
    return path


def test_measured_accuracy_miss_is_caught(tmp_path):
    rows = pending.read(write(tmp_path, [f"{key}  misses its bound by 7% at the largest load" for key in ACCURACY_KEYS]))
    assert [row.key for row in rows] == ACCURACY_KEYS
    caught = pending.accuracy_misses(rows)
    print(f"caught {len(caught)} of {len(rows)} accuracy rows")
    assert [row.key for row in caught] == ACCURACY_KEYS


def test_not_built_yet_is_allowed(tmp_path):
    rows = pending.read(write(tmp_path, [f"{key}  not built yet: the stage lands with the next commit" for key in ACCURACY_KEYS]))
    assert pending.accuracy_misses(rows) == []


def test_other_checks_are_no_accuracy_gate(tmp_path):
    rows = pending.read(write(tmp_path, [f"{key}  left out after a playback charge miss of 0.06 fF" for key in OTHER_KEYS]))
    assert len(rows) == len(OTHER_KEYS)
    assert pending.accuracy_misses(rows) == []


def test_row_fields_and_line_numbers(tmp_path):
    rows = pending.read(write(tmp_path, ["gucap:liberty:cold_start/present   corner lacks an inverter  "]))
    assert rows == [pending.Row("gucap:liberty:cold_start/present", "corner lacks an inverter", 3)]


def test_star_name_on_signoff_gate_is_caught(tmp_path):
    rows = pending.read(write(tmp_path, ["*:arcs:XNOR2xp5_ASAP7_75t_L/typical  misses its bound by 7%"]))
    assert [row.key for row in pending.accuracy_misses(rows)] == ["*:arcs:XNOR2xp5_ASAP7_75t_L/typical"]


def test_own_gate_in_first_part_is_caught(tmp_path):
    rows = pending.read(write(tmp_path, ["playback:XNOR2xp5_ASAP7_75t_L/typical  charge misses by 0.06 fF"]))
    assert [row.key for row in pending.accuracy_misses(rows)] == ["playback:XNOR2xp5_ASAP7_75t_L/typical"]


@pytest.mark.parametrize("line", [
    "gucap:arcs:XNOR2xp5_ASAP7_75t_L/typical",
    "nocolon  a key needs a check",
    "gucap::arcs  an empty field",
    "gucap/ci:arcs  a slash in the name",
])
def test_garbled_row_fails(tmp_path, line):
    with pytest.raises(pending.PendingError, match=r"pending:3: a row is a key"):
        pending.read(write(tmp_path, [line]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="is missing"):
        pending.read(tmp_path / "pending")


def test_committed_list_holds_no_accuracy_miss():
    path = ROOT / "signoff" / "pending"
    if not path.exists():
        print(f"{path} does not exist yet; its writer has not committed it")
        pytest.skip(f"{path} does not exist yet")
    rows = pending.read(path)
    misses = pending.accuracy_misses(rows)
    print(f"{path}: {len(rows)} rows, {len(misses)} accuracy misses")
    assert misses == [], [row.key for row in misses]
