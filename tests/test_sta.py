"""OpenSTA reports and the two-stage case"""

import json
import re
from pathlib import Path

import pytest

from gucap import kit, liberty, liberty_read, logic, sta, tables
from test_liberty import INVERTER, NAND, XNOR, hand_result

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = CASES / "two_stage.tcl"
SLEW_SCRIPT = CASES / "slew_limit.tcl"
# the worst pin's slew check of report_check_types -max_slew -verbose
SLEW_CHECK = re.compile(r"^Pin (?P<pin>\S+) [v^]\nmax slew\s+(?P<limit>\S+)\nslew\s+(?P<slew>\S+)\n-+\n"
                        r"Slack\s+(?P<slack>\S+) \((?P<verdict>VIOLATED|MET)\)$", re.M)
FIRST, SECOND = "XNOR2xp5_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"
# the ties of the case: B of both cells at 1
TIES = {"first": {"B": 1}, "second": {"B": 1}}
CELLS = {"first": FIRST, "second": SECOND}
# report_checks prints four digits, and the library six significant ones
READ_TOLERANCE = 1e-3
LOADS = [0.36, 1.44]


def false_arcs(library):
    """(instance, pin, when) of every arc on the path's pins whose when the ties make false."""
    found = []
    for instance, cell in CELLS.items():
        for timing in library.first("cell", cell).first("pin", "Y").all("timing"):
            when = timing.attributes.get("when")
            if timing.attributes["related_pin"] == "A" and when and not logic.evaluate(logic.parse(when), TIES[instance]):
                found.append((instance, "A", when))
    return found


def tcl_list(triples):
    return " ".join("{" + word + "}" for triple in triples for word in triple)


def table(timing, kind):
    """(index_1, index_2, values) of one table of a timing group."""
    group = timing.first(kind)
    index_1, index_2 = (liberty_read.numbers(" ".join(group.complex[key][0])) for key in ("index_1", "index_2"))
    flat = liberty_read.numbers(" ".join(group.complex["values"][0]))
    return index_1, index_2, [flat[row * len(index_2):(row + 1) * len(index_2)] for row in range(len(index_1))]


def selected_arc(library, cell, instance):
    """The timing group of pin A that the ties select."""
    found = [timing for timing in library.first("cell", cell).first("pin", "Y").all("timing")
             if timing.attributes["related_pin"] == "A" and timing.attributes.get("when")
             and logic.evaluate(logic.parse(timing.attributes["when"]), TIES[instance])]
    assert len(found) == 1, f"{cell} pin A has {len(found)} true when arcs"
    return found[0]


def time_two_stage(library_path, slew, load):
    """Run the case on a library and compare OpenSTA with the library read here. Returns the two paths."""
    library = liberty_read.read(library_path)
    arcs = false_arcs(library)
    print(f"\n{library_path}: disabling {arcs}", flush=True)
    text = sta.run(SCRIPT, {"GUCAP_LIBRARY": str(library_path), "GUCAP_SLEW": f"{slew:g}", "GUCAP_LOAD": f"{load:g}",
                            "GUCAP_FALSE_ARCS": tcl_list(arcs)})
    found = sta.paths(text)
    assert len(found) == 2, f"{len(found)} paths reported, not two"
    receiver = library.first("cell", SECOND).first("pin", "A")
    timing = selected_arc(library, FIRST, "first")
    for path, input_edge in zip(found, ("rise", "fall")):
        start, output = path.point("first/A"), path.point("first/Y")
        assert start.edge == input_edge and start.slew == pytest.approx(slew)

        # load on the net between the cells: the upper end of the receiver's range for that edge
        ([low, high],) = receiver.complex[f"{output.edge}_capacitance_range"]
        print(f"{input_edge} input: net load {output.capacitance:.4f} fF, {SECOND} pin A {output.edge} range "
              f"{low} to {high} fF", flush=True)
        assert output.capacitance == pytest.approx(float(high), abs=READ_TOLERANCE)

        # first stage against its selected arc, interpolated here
        for kind, reported in ((f"cell_{output.edge}", output.delay), (f"{output.edge}_transition", output.slew)):
            expected = tables.bilinear(*table(timing, kind), slew, output.capacitance)
            print(f"  {FIRST} {kind} when {timing.attributes['when']}: OpenSTA {reported:.4f} ps, "
                  f"table {expected:.4f} ps", flush=True)
            assert reported == pytest.approx(expected, abs=READ_TOLERANCE)
    return found


@pytest.fixture
def hand_library(tmp_path):
    """A merged library of hand-made XNOR2xp5 and NAND2xp5 results."""
    header = kit.header("R")
    paths = []
    for spec in (XNOR, NAND):
        result = hand_result(*spec)

        # widen the load index past the receiver's upper range end
        result["index_2"] = list(LOADS)
        for entry in result["pins"].values():
            entry["index_2"] = list(LOADS)

        # slow the tied pins' edges, whose slew OpenSTA would carry to Y if their arcs stayed enabled
        for arc in result["pins"]["B"]["arcs"]:
            for kind in ("rise_transition", "fall_transition"):
                arc["tables"][kind] = [[value + 50 for value in line] for line in arc["tables"][kind]]
        path = tmp_path / "cells" / f"{spec[0]}.lib"
        liberty.write_cell(path, result, header, "unit test library")
        path.with_suffix(".json").write_text(json.dumps(result))
        paths.append(path)
    out = tmp_path / "hand.lib"
    liberty.merge(paths, out, "gucap_unit_typical", "unit test merge", "unit ranges")
    return out


def test_two_stage_case_on_a_hand_library(hand_library):
    # slew off the grid, load past the last index
    time_two_stage(hand_library, 7.0, 0.5)


# Report reading

def test_report_without_its_arrival_fails(hand_library):
    text = sta.run(SCRIPT, {"GUCAP_LIBRARY": str(hand_library), "GUCAP_SLEW": "7", "GUCAP_LOAD": "0.5",
                            "GUCAP_FALSE_ARCS": tcl_list(false_arcs(liberty_read.read(hand_library)))})
    assert len(sta.paths(text)) == 2

    # drop the first arrival line, then the last
    lines = text.split("\n")
    arrivals = [number for number, line in enumerate(lines) if "data arrival time" in line]
    with pytest.raises(sta.StaError, match="is not read"):
        sta.paths("\n".join(lines[:arrivals[0]] + lines[arrivals[0] + 1:]))
    with pytest.raises(sta.StaError, match="without its data arrival time"):
        sta.paths("\n".join(lines[:arrivals[-1]]))

    # garble a pin line
    at = next(number for number, line in enumerate(lines) if "first/Y" in line)
    garbled = lines[:at] + [lines[at].replace("first/Y", "first/Y extra words")] + lines[at + 1:]
    with pytest.raises(sta.StaError, match="is not read"):
        sta.paths("\n".join(garbled))

    # keep no path
    with pytest.raises(sta.StaError, match="holds no path"):
        sta.paths("No paths found.\n")


def test_point_named_twice_fails():
    path = sta.Path([sta.Point("a/Y", "rise", 1.0, 2.0, 3.0, 3.0), sta.Point("a/Y", "fall", 1.0, 2.0, 3.0, 6.0)], 6.0)
    with pytest.raises(sta.StaError, match="2 times"):
        path.point("a/Y")


@pytest.mark.parametrize("line", ['puts "Warning: a library warning"', 'error "a failed command"'])
def test_warning_or_error_fails(tmp_path, line):
    script = tmp_path / "trouble.tcl"
    script.write_text(line + "\n")
    with pytest.raises(sta.StaError) as raised:
        sta.run(script)
    print(f"{line}: {raised.value}")


def test_false_arc_that_the_library_lacks_fails(hand_library):
    arcs = [("first", "A", "A * !B")]
    with pytest.raises(sta.StaError, match="has 0 arcs"):
        sta.run(SCRIPT, {"GUCAP_LIBRARY": str(hand_library), "GUCAP_SLEW": "7", "GUCAP_LOAD": "0.5",
                         "GUCAP_FALSE_ARCS": tcl_list(arcs)})


# Slew limits

def inverter_library(folder, output_slew, limits=True):
    """A library of INVx1_R whose output transition is output_slew everywhere, with or without its slew limits."""
    result = hand_result(*INVERTER)
    for arc in result["pins"]["A"]["arcs"]:
        for kind in ("rise_transition", "fall_transition"):
            arc["tables"][kind] = [[output_slew for _ in line] for line in arc["tables"][kind]]
    path = folder / "inverter.lib"
    liberty.write_cell(path, result, kit.header("R"), "unit test library")
    if not limits:
        path.write_text("".join(line for line in path.read_text().splitlines(True) if "max_transition" not in line))
    return path


@pytest.mark.parametrize("output_slew, verdict", [(400.0, "VIOLATED"), (300.0, "MET")])
def test_output_slew_against_its_limit(tmp_path, output_slew, verdict):
    text = sta.run(SLEW_SCRIPT, {"GUCAP_LIBRARY": str(inverter_library(tmp_path, output_slew))})
    found = [match.groupdict() for match in SLEW_CHECK.finditer(text)]
    print(f"\noutput transition {output_slew:g} ps: {found}", flush=True)
    assert "linked 1 cell" in text
    assert len(found) == 1, text
    check, = found
    assert check["pin"] == "stage/Y" and check["verdict"] == verdict
    assert float(check["limit"]) == kit.header("R").delay_index_1[-1]
    assert float(check["slew"]) == output_slew


def test_library_without_slew_limits_reports_no_check(tmp_path):
    # the libraries before the limits were written: OpenSTA checks no slew at all
    text = sta.run(SLEW_SCRIPT, {"GUCAP_LIBRARY": str(inverter_library(tmp_path, 400.0, limits=False))})
    print(f"\nno limits, output transition 400 ps: {text.strip()!r}", flush=True)
    assert "linked 1 cell" in text
    assert "max slew" not in text and not SLEW_CHECK.search(text)
