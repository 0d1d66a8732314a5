"""Liberty writer and merge"""

import dataclasses
import json
import re
from pathlib import Path

import pytest

from gucap import corners, kit, liberty, liberty_read, logic, tables

ROOT = Path(__file__).resolve().parent.parent
XNOR = ("XNOR2xp5_ASAP7_75t_R", "(A * B) + (!A * !B)", ["A", "B"])
INVERTER = ("INVx1_ASAP7_75t_R", "!A", ["A"])
NAND = ("NAND2xp5_ASAP7_75t_R", "(!A) + (!B)", ["A", "B"])
INDEX_1 = [5.0, 10.0]
INDEX_2 = [0.36, 0.72]


@pytest.fixture(scope="module")
def header():
    return kit.header("R")


def corner(name):
    return dataclasses.asdict(corners.load(ROOT / "corners" / f"{name}.toml", kit.header("R").number("nom_voltage")))


def table_set(offset):
    """Four small tables whose entries differ by kind and by arc."""
    return {kind: [[offset + 10 * number + slew / 5 + load for load in INDEX_2] for slew in INDEX_1]
            for number, kind in enumerate(tables.KINDS)}


def hand_result(cell, function, inputs, corner_name="typical", note=None):
    """A result dict of the shape characterise.characterise returns, with made-up values."""
    pins = {}
    for number, pin in enumerate(inputs):
        states = logic.sensitising_states(function, inputs, pin, cell)
        arcs = [{"when": state.when(), "sdf_cond": state.sdf_cond(), "sense": state.sense, "tables": table_set(at)}
                for at, state in enumerate(states)]
        if len(inputs) > 1 and logic.common_sense(states) != "non_unate":
            arcs.append({"when": None, "sdf_cond": None, "sense": logic.common_sense(states), "tables": table_set(len(states))})
        rise, fall = 0.79 + 0.01 * number, 0.94 + 0.01 * number
        pins[pin] = {
            "rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall),
            "rise_capacitance_range": [rise - 0.2, rise + 0.05], "fall_capacitance_range": [fall - 0.25, fall + 0.02],
            "range_set_by": {}, "states": [], "arcs": arcs, "index_1": list(INDEX_1), "index_2": list(INDEX_2),
            "misses": [], "checked": 0, "holding_slew": {"rise": 60.0 + number, "fall": None},
        }
    return {"cell": cell, "corner": corner(corner_name), "note": note, "function": function, "output": "Y",
            "inputs": inputs, "area": 0.08748, "index_2": list(INDEX_2), "capacitance_slew": {"rise": 10.2, "fall": 9.8},
            "pins": pins, "holding_slew": 60.0}


def write(folder, spec, header, corner_name="typical", note=None):
    result = hand_result(*spec, corner_name, note)
    path = Path(folder) / corner_name / f"{result['cell']}.lib"
    liberty.write_cell(path, result, header, "unit test library")
    path.with_suffix(".json").write_text(json.dumps(result))
    return path, result


# One cell

def test_written_cell_reads_back(tmp_path, header):
    path, result = write(tmp_path, XNOR, header)
    library = liberty_read.parse(path.read_text(), str(path))
    cell = library.first("cell", XNOR[0])
    assert cell is not None
    print(f"{path.name}: {len(path.read_text().splitlines())} lines")

    for name, entry in result["pins"].items():
        pin = cell.first("pin", name)
        assert pin.attributes["direction"] == "input"
        assert float(pin.attributes["rise_capacitance"]) == pytest.approx(entry["rise_capacitance"])
        assert float(pin.attributes["fall_capacitance"]) == pytest.approx(entry["fall_capacitance"])
        assert float(pin.attributes["capacitance"]) == pytest.approx(entry["fall_capacitance"])
        for edge in ("rise", "fall"):
            ([low, high],) = pin.complex[f"{edge}_capacitance_range"]
            assert float(low) < float(high)
            assert [float(low), float(high)] == pytest.approx(entry[f"{edge}_capacitance_range"])
        assert pin.attributes["driver_waveform_rise"] == header.waveform.rise_name
        assert pin.attributes["driver_waveform_fall"] == header.waveform.fall_name

    names = {group.attributes.get("driver_waveform_name") for group in library.all("normalized_driver_waveform")}
    assert names == {header.waveform.rise_name, header.waveform.fall_name}


def test_conditioned_arcs_of_a_pin_whose_senses_differ(tmp_path, header):
    path, result = write(tmp_path, XNOR, header)
    output = liberty_read.parse(path.read_text()).first("cell", XNOR[0]).first("pin", "Y")
    assert output.attributes["function"] == XNOR[1]
    assert float(output.attributes["max_capacitance"]) == INDEX_2[-1]

    timings = output.all("timing")
    for name in XNOR[2]:
        arcs = [timing for timing in timings if timing.attributes["related_pin"] == name]
        conditions = sorted(timing.attributes.get("when", "") for timing in arcs)
        print(f"pin {name}: arcs when {conditions}")
        other = "B" if name == "A" else "A"

        # expect no arc without a when
        assert conditions == [f"!{other}", other]
        conditioned = next(timing for timing in arcs if timing.attributes.get("when") == other)
        assert conditioned.attributes["timing_sense"] == "positive_unate"
        assert conditioned.attributes["sdf_cond"] == other
        inverted = next(timing for timing in arcs if timing.attributes.get("when") == f"!{other}")
        assert inverted.attributes["timing_sense"] == "negative_unate"
        written = liberty_read.numbers(" ".join(conditioned.first("cell_rise").complex["values"][0]))
        expected = next(arc for arc in result["pins"][name]["arcs"] if arc["when"] == other)["tables"]["cell_rise"]
        assert written == pytest.approx([value for line in expected for value in line])


def test_unconditioned_arc_of_a_pin_whose_senses_agree(tmp_path, header):
    path, result = write(tmp_path, NAND, header)
    output = liberty_read.parse(path.read_text()).first("cell", NAND[0]).first("pin", "Y")
    for name in NAND[2]:
        arcs = [timing for timing in output.all("timing") if timing.attributes["related_pin"] == name]
        other = "B" if name == "A" else "A"
        conditions = sorted(timing.attributes.get("when", "") for timing in arcs)
        print(f"pin {name}: arcs when {conditions}")
        assert conditions == ["", other]
        plain = next(timing for timing in arcs if "when" not in timing.attributes)
        assert plain.attributes["timing_sense"] == "negative_unate" and "sdf_cond" not in plain.attributes


def test_header_states_the_slew_up_to_which_ranges_hold(tmp_path, header):
    path, _ = write(tmp_path, INVERTER, header)
    second = path.read_text().split("\n")[2]
    print(second)
    assert second == "  /* capacitance ranges hold within 5% for input slews up to 60 ps */"


def test_corner_header(tmp_path, header):
    note = ("-55 C lies below the coldest shipped library (0 C), outside the models' range, and the settled state of each "
            "floating node rests on femtoampere leakage there")
    path, result = write(tmp_path, INVERTER, header, "cold_start", note)
    text = path.read_text()
    library = liberty_read.parse(text)
    assert float(library.attributes["nom_voltage"]) == pytest.approx(result["corner"]["vdd"])
    assert float(library.attributes["nom_temperature"]) == -55
    for key in liberty.THRESHOLDS:
        assert library.attributes[key] == header.attributes[key]
    assert f"temperature note: {note}" in text
    # expect one arc on an inverter
    assert len(library.first("cell", INVERTER[0]).first("pin", "Y").all("timing")) == 1


def shipped_default_max_transition(header):
    """default_max_transition as the shipped header's text gives it, read apart from the header reader."""
    found = re.search(r"^\s*default_max_transition\s*:\s*([^;]+);", liberty_read.read_text(header.path), re.M)
    assert found, f"{header.path} gives no default_max_transition"
    return float(found[1])


def test_slew_and_load_limits(tmp_path, header):
    first, _ = write(tmp_path, XNOR, header)
    second, _ = write(tmp_path, INVERTER, header)
    merged = tmp_path / "merged.lib"
    liberty.merge([first, second], merged, "gucap_unit_typical", "unit merge", "ranges of the merge")
    shipped = shipped_default_max_transition(header)
    print(f"shipped default_max_transition {shipped:g}, last slew of index_1 {header.delay_index_1[-1]:g}, "
          f"last load {INDEX_2[-1]:g}")
    for path in (first, second, merged):
        library = liberty_read.parse(path.read_text(), str(path))
        assert float(library.attributes["default_max_transition"]) == shipped
        for cell in library.all("cell"):
            output, = [pin for pin in cell.all("pin") if pin.attributes["direction"] == "output"]
            assert float(output.attributes["max_capacitance"]) == INDEX_2[-1]
            assert float(output.attributes["max_transition"]) == header.delay_index_1[-1]
            print(f"  {path.name}, {cell.name} pin {output.name}: max_capacitance {output.attributes['max_capacitance']}, "
                  f"max_transition {output.attributes['max_transition']}")


# Merge

def test_merge_holds_each_cell_once(tmp_path, header):
    first, _ = write(tmp_path, XNOR, header)
    second, _ = write(tmp_path, INVERTER, header)
    out = tmp_path / "merged" / "gucap_unit_typical.lib"
    liberty.merge([first, second], out, "gucap_unit_typical", "unit merge", "ranges of the merge")
    library = liberty_read.parse(out.read_text(), str(out))
    names = [cell.name for cell in library.all("cell")]
    print(f"merged cells {names}")
    assert library.name == "gucap_unit_typical"
    assert sorted(names) == sorted([XNOR[0], INVERTER[0]])
    assert len(library.all("normalized_driver_waveform")) == 2
    assert out.read_text().split("\n")[1:3] == ["  /* unit merge */", "  /* ranges of the merge */"]


def test_merge_with_other_header_fails(tmp_path, header):
    first, _ = write(tmp_path, XNOR, header)
    second, _ = write(tmp_path, INVERTER, header, "brown_out")
    with pytest.raises(liberty_read.LibertyError, match="header unlike"):
        liberty.merge([first, second], tmp_path / "merged.lib", "gucap_unit_typical", "unit merge", "ranges")
    assert not (tmp_path / "merged.lib").exists()
