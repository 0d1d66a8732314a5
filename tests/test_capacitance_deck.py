"""Capacitance deck on test cells of known charge"""

from pathlib import Path

import pytest

from gucap import attributes, characterise, corners, kit, liberty, liberty_read, logic, pool

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
# the load index of INVx1_ASAP7_75t_R, lent to the test cells
LOAD_INDEX = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
SLEWS = {"rise": 10.0, "fall": 10.0}
TOLERANCE = 0.01

# capacitors of the test cells, in fF
PIN_CAPACITOR = 1.0
RISING_ONLY_CAPACITOR = 0.5


def one_input_cell(name, file, function):
    """A Prepared for a one-input cell of tests/cases, with the R flavour's header."""
    header = kit.header("R")
    netlist = (CASES / file).resolve()
    subcircuit = kit.Subcircuit(name, ["VSS", "VDD", "A", "Y"], netlist.read_text())
    info = kit.CellInfo(name=name, inputs=["A"], output="Y", function=function, index_2=LOAD_INDEX,
                        area=0.0, width=0.0, height=0.0, header_path=header.path)
    return characterise.Prepared(info, subcircuit, netlist, header)


def typical():
    nominal = kit.header("R").number("nom_voltage")
    return corners.load_named(ROOT / "corners", ["typical"], nominal)[0]


def swings(header, vdd):
    """Volts between the slew thresholds, by edge."""
    return {edge: (header.number(f"slew_upper_threshold_pct_{edge}") - header.number(f"slew_lower_threshold_pct_{edge}")) / 100 * vdd
            for edge in ("rise", "fall")}


def test_plain_capacitor_reads_one_femtofarad(build):
    prepared = one_input_cell("SIMCAP", "sim_capacitor.sp", "0")
    corner = typical()

    # take the holding side state
    state, = logic.side_states(prepared.info.function, prepared.info.inputs, "A", "SIMCAP")
    assert not state.sensitising and state.output_low == 0

    # run the deck
    print(f"\nSIMCAP pin A at {corner.name}, {SLEWS['rise']:g} ps on both edges", flush=True)
    result, = pool.run([characterise.capacitance_job(prepared, corner, state, SLEWS)], "capacitor run")
    rise, fall = characterise.capacitances(result, state, prepared.header, corner.vdd, "SIMCAP pin A")
    print(f"rise {rise:.4f} fF, fall {fall:.4f} fF, expected {PIN_CAPACITOR:.3f} fF", flush=True)

    # compare with the capacitor
    assert rise == pytest.approx(PIN_CAPACITOR, rel=TOLERANCE)
    assert fall == pytest.approx(PIN_CAPACITOR, rel=TOLERANCE)


def test_rising_charge_lands_in_rise_capacitance(build):
    prepared = one_input_cell("SIMEDGE", "sim_edge_capacitor.sp", "A")
    corner = typical()
    state, = logic.side_states(prepared.info.function, prepared.info.inputs, "A", "SIMEDGE")

    # expect 1.5 fF rising and 1 fF falling
    expected = {"rise_capacitance": PIN_CAPACITOR + RISING_ONLY_CAPACITOR, "fall_capacitance": PIN_CAPACITOR}
    volts = swings(prepared.header, corner.vdd)
    charges = {"rise_charge": -expected["rise_capacitance"] * volts["rise"] * 1e-15,
               "fall_charge": expected["fall_capacitance"] * volts["fall"] * 1e-15}

    # keep a swap detectable
    assert abs(expected["rise_capacitance"] - expected["fall_capacitance"]) > 10 * TOLERANCE * expected["rise_capacitance"]

    # run the deck
    print(f"\nSIMEDGE pin A at {corner.name}, {SLEWS['rise']:g} ps on both edges", flush=True)
    result, = pool.run([characterise.capacitance_job(prepared, corner, state, SLEWS)], "edge capacitor run")
    rise, fall = characterise.capacitances(result, state, prepared.header, corner.vdd, "SIMEDGE pin A")
    found = {"rise_capacitance": rise, "fall_capacitance": fall}
    print(f"rise_charge {result['rise_charge']:.4g} C, fall_charge {result['fall_charge']:.4g} C", flush=True)
    print(f"rise_capacitance {rise:.4f} fF (expected {expected['rise_capacitance']:.3f}), "
          f"fall_capacitance {fall:.4f} fF (expected {expected['fall_capacitance']:.3f})", flush=True)

    # check each edge under its own name
    for name in charges:
        assert result[name] == pytest.approx(charges[name], rel=TOLERANCE), name
    for name in expected:
        assert found[name] == pytest.approx(expected[name], rel=TOLERANCE), name


def test_rising_charge_reaches_the_library_as_rise_capacitance(build, monkeypatch):
    edge_cell = one_input_cell("SIMEDGE", "sim_edge_capacitor.sp", "A")
    corner = typical()
    expected = {"rise_capacitance": PIN_CAPACITOR + RISING_ONLY_CAPACITOR, "fall_capacitance": PIN_CAPACITOR}

    # substitute the test cell
    kit_prepare = characterise.prepare
    monkeypatch.setattr(characterise, "prepare", lambda cell, folder: edge_cell if cell == "SIMEDGE" else kit_prepare(cell, folder))

    # characterise without refinement
    print(f"\ncharacterising SIMEDGE at {corner.name}", flush=True)
    bound = kit.arc_bound(ROOT / "signoff" / "gucap.limits.toml")
    result = attributes.finish(characterise.characterise(["SIMEDGE"], [corner], build, bound, passes=0)["SIMEDGE", corner.name])
    entry = result["pins"]["A"]
    print(f"capacitance slew {result['capacitance_slew']['rise']:.2f} ps rising, {result['capacitance_slew']['fall']:.2f} ps falling", flush=True)
    print(f"rise_capacitance {entry['rise_capacitance']:.4f} fF, fall_capacitance {entry['fall_capacitance']:.4f} fF", flush=True)

    # write and read back its library
    path = build / "SIMEDGE.lib"
    liberty.write_cell(path, result, edge_cell.header, "test library of SIMEDGE")
    pin = liberty_read.read(path).first("cell", "SIMEDGE").first("pin", "A")
    written = {name: float(pin.attributes[name]) for name in expected}
    ranges = {name: [float(value) for value in liberty_read.numbers(" ".join(pin.complex[f"{name}_range"][0]))] for name in expected}
    print(f"written: {written}, ranges {ranges}", flush=True)

    # check both names in result and library
    for name in expected:
        assert entry[name] == pytest.approx(expected[name], rel=TOLERANCE), name
        assert written[name] == pytest.approx(expected[name], rel=TOLERANCE), name
        assert ranges[name] == pytest.approx([expected[name]] * 2, rel=TOLERANCE), name
    assert float(pin.attributes["capacitance"]) == pytest.approx(max(expected.values()), rel=TOLERANCE)
