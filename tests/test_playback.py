"""Load-substitution playback"""

from pathlib import Path

import pytest

from gucap import characterise, corners, kit, liberty, playback, pool
from test_liberty import NAND, hand_result

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LOAD_INDEX = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def written(value, low, high):
    return {"rise": playback.Written(value, low, high), "fall": playback.Written(value, low, high)}


def states(first, second, third):
    return {"rise": {"B=0": first, "B=1": second, "B=2": third}, "fall": {"B=0": first, "B=1": second, "B=2": third}}


# Picking and bounds

@pytest.mark.parametrize("order", [0, 1], ids=["largest first", "largest last"])
def test_largest_and_smallest_states_are_compared(order):
    charges = (0.40, 0.30, 0.35) if order == 0 else (0.35, 0.30, 0.40)
    checks = playback.charge_checks("NOR3", "typical", "A", written(0.40, 0.30, 0.40), states(*charges))
    found = {(check.edge, check.what): check for check in checks}
    value = found["rise", "rise_capacitance"]
    lower = found["rise", "lower end of rise_capacitance_range"]
    print(f"order {order}: rise_capacitance against {value.measured} at {value.state}, lower end against {lower.measured} at {lower.state}")
    assert value.measured == 0.40 and value.state == ("B=0" if order == 0 else "B=2")
    assert found["rise", "upper end of rise_capacitance_range"].measured == 0.40
    assert lower.measured == 0.30 and lower.state == "B=1"
    assert all(check.passed for check in checks)


@pytest.mark.parametrize("measured, offset, passes", [
    # 0.05 fF rules below 1 fF
    (0.50, 0.05 * (1 - 1e-6), True), (0.50, 0.05 * (1 + 1e-6), False),
    (0.50, -0.05 * (1 - 1e-6), True), (0.50, -0.05 * (1 + 1e-6), False),
    # 5% rules above 1 fF
    (2.00, 0.10 * (1 - 1e-6), True), (2.00, 0.10 * (1 + 1e-6), False),
    (2.00, -0.10 * (1 - 1e-6), True), (2.00, -0.10 * (1 + 1e-6), False),
])
def test_charge_bound_on_either_side(measured, offset, passes):
    value = measured + offset
    checks = playback.charge_checks("CELL", "typical", "A", written(value, value, value), states(measured, measured, measured))
    print(f"written {value:.7f} fF against {measured} fF: {[check.passed for check in checks]}")
    assert all(check.passed == passes for check in checks)


@pytest.mark.parametrize("real, offset, passes", [
    (20.0, 2.0 * (1 - 1e-6), True), (20.0, 2.0 * (1 + 1e-6), False),
    (20.0, -2.0 * (1 + 1e-6), False), (60.0, 3.0 * (1 - 1e-6), True), (60.0, -3.0 * (1 + 1e-6), False),
])
def test_timing_bound_on_either_side(real, offset, passes):
    into_pin = {"rise_delay": real * 1e-12, "rise_transition": real * 1e-12}
    into_capacitor = {"rise_delay": (real + offset) * 1e-12, "rise_transition": (real + offset) * 1e-12}
    checks = playback.timing_checks("CELL", "typical", "A", "rise", "B=1", into_pin, into_capacitor)
    assert [check.passed for check in checks] == [passes, passes]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_miss_names_the_left_out_row(order):
    small = playback.Check("NOR3", "typical", "A", "rise", "rise_capacitance", 0.46, 0.40, 0.05, "fF", "B=0")
    large = playback.Check("NOR3", "typical", "B", "fall", "fall_capacitance", 0.30, 0.40, 0.05, "fF", "A=0")
    rows = playback.left_out_rows([small, large] if order == 0 else [large, small])
    print(rows)
    assert len(rows) == 1 and rows[0][:3] == ("NOR3", "typical", "playback")
    assert rows[0][3].startswith("B fall, fall_capacitance") and rows[0][3].endswith("2 checks miss")


# Reading the library

@pytest.fixture
def library(tmp_path):
    path = tmp_path / "NAND2xp5_ASAP7_75t_R.lib"
    liberty.write_cell(path, hand_result(*NAND), kit.header("R"), "unit test library")
    return path


def test_library_reads_in_its_own_unit(library):
    found = playback.read_library(library, NAND[0])
    assert found.pins["A"]["rise"] == playback.Written(0.79, pytest.approx(0.59), pytest.approx(0.84))

    # a picofarad unit multiplies by 1000
    library.write_text(library.read_text().replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);"))
    assert playback.read_library(library, NAND[0]).pins["A"]["rise"].value == pytest.approx(790.0)


@pytest.mark.parametrize("old, new, message", [
    ("      rise_capacitance : 0.79;\n", "", "rise_capacitance is None"),
    ("      rise_capacitance : 0.79;", "      rise_capacitance : many;", "not a number"),
    ("      fall_capacitance : 0.94;", "      fall_capacitance : -0.94;", "not a positive number"),
    ("      rise_capacitance_range (0.59, 0.84);", "      rise_capacitance_range (0.59);", "missing or garbled"),
    ("      rise_capacitance_range (0.59, 0.84);", "      rise_capacitance_range (0.84, 0.59);", "runs from"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,nf);", "neither ff nor pf"),
])
def test_missing_or_garbled_attribute_fails(library, old, new, message):
    text = library.read_text()
    assert old in text
    library.write_text(text.replace(old, new, 1))
    with pytest.raises(playback.PlaybackError, match=message):
        playback.read_library(library, NAND[0])


# Runs on a known capacitor

def test_capacitor_pin_reads_its_value_and_times_as_a_capacitor(build):
    header = kit.header("R")
    corner, = corners.load_named(ROOT / "corners", ["typical"], header.number("nom_voltage"))
    driver = characterise.prepare(characterise.DRIVER, build)
    netlist = (CASES / "sim_capacitor.sp").resolve()
    info = kit.CellInfo(name="SIMCAP", inputs=["A"], output="Y", function="0", index_2=LOAD_INDEX,
                        area=0.0, width=0.0, height=0.0, header_path=header.path)
    cell = characterise.Prepared(info, kit.Subcircuit("SIMCAP", ["VSS", "VDD", "A", "Y"], netlist.read_text()), netlist, header)
    thresholds = {key: header.number(key) for key in playback.THRESHOLDS}

    # drive the 1 fF pin, then a 1 fF capacitor
    print("\nINVx1_R into SIMCAP pin A and into a 1 fF capacitor", flush=True)
    into_pin, into_capacitor = pool.run([playback.job(driver, corner, thresholds, "A", cell, ()),
                                         playback.job(driver, corner, thresholds, "A", capacitance=1.0)], "playback runs")
    found = playback.state_capacitances(into_pin, thresholds, corner.vdd, "SIMCAP")
    print(f"charge over swing: rise {found['rise']:.4f} fF, fall {found['fall']:.4f} fF", flush=True)
    assert found["rise"] == pytest.approx(1.0, rel=0.01) and found["fall"] == pytest.approx(1.0, rel=0.01)
    for edge in playback.EDGES:
        for kind in ("delay", "transition"):
            print(f"{edge} {kind}: {into_pin[f'{edge}_{kind}'] * 1e12:.3f} ps into the pin, "
                  f"{into_capacitor[f'{edge}_{kind}'] * 1e12:.3f} ps into the capacitor", flush=True)
            assert into_pin[f"{edge}_{kind}"] == pytest.approx(into_capacitor[f"{edge}_{kind}"], abs=0.05e-12)


# Holds of the real-pin runs

def settle_file(tmp_path, own, driver):
    path = tmp_path / "NAND2.json"
    path.write_text(__import__("json").dumps({"settle": own, "driver_settle": driver}))
    return path


def entry(hold, start, opening):
    return {"hold": hold, "start": start, "opening": opening}


DRIVER_SETTLE = {"A=0": entry(1e3, "op", 1e3), "A=1": entry(2e3, "op", 1e3)}


def test_each_run_takes_the_longer_hold_of_the_cell_and_the_driver_at_each_vector(tmp_path):
    # the pin falls first, so pin A's first vector is A=1 with the driver's input at 0
    own = {"A=0 B=0": entry(1e5, "op", 1e3), "A=1 B=0": entry(1e6, "op", 5e3), "A=0 B=1": entry(1e3, "op", 1e3),
           "A=1 B=1": entry(1e4, "low", 1e4)}
    found = playback.read_settle(settle_file(tmp_path, own, DRIVER_SETTLE), "NAND2", ["A", "B"], "A")
    print(found)
    assert found["A", "B=0"] == ("op", {"op": (5e3, 1e5), "low": (1e6, 1e5)})
    assert found["A", "B=1"] == ("low", {"op": (1e4, 2e3), "low": (1e4, 2e3)})
    assert found["B", "A=0"] == ("op", {"op": (1e3, 1e5), "low": (1e3, 1e5)})


@pytest.mark.parametrize("change, message", [
    (lambda own: own.pop("A=1 B=1"), "no hold at A=1 B=1"),
    (lambda own: own.update({"A=1 B=1": entry(0.0, "op", 1e3)}), "not positive numbers"),
    (lambda own: own.update({"A=1 B=1": entry(1e3, "ramp", 1e3)}), "not positive numbers of picoseconds and a start"),
    (lambda own: own.update({"A=1 B=1": {"hold": 1e3, "start": "op"}}), "not positive numbers"),
])
def test_a_missing_or_garbled_hold_fails(tmp_path, change, message):
    own = {vector: entry(1e3, "op", 1e3) for vector in ("A=0 B=0", "A=1 B=0", "A=0 B=1", "A=1 B=1")}
    change(own)
    with pytest.raises(playback.PlaybackError, match=message):
        playback.read_settle(settle_file(tmp_path, own, DRIVER_SETTLE), "NAND2", ["A", "B"], "A")
    with pytest.raises(playback.PlaybackError, match="is missing"):
        playback.read_settle(tmp_path / "absent.json", "NAND2", ["A", "B"], "A")


def test_a_real_pin_run_falls_back_to_the_low_rail_and_then_to_a_finer_hold_step(monkeypatch):
    # stand-in runs: the first fails its operating point, the second fails from the low rail, the third runs
    monkeypatch.setattr(playback, "job", lambda driver, corner, thresholds, pin, prepared, levels, settle, share=None:
                        pool.Job(f"{pin} {settle[0]} {share}", (), (), "CELL", corner.name, "playback"))
    outcomes = {"A op None": {pool.NO_OPERATING_POINT: 1.0}, "A low None": {pool.RUN_FAILED: 1.0},
                "B op None": {pool.NO_OPERATING_POINT: 1.0}, "C low None": {"charge": 3.0}}
    asked = []

    def run(jobs, what):
        asked.append([(made.deck, made.outcome) for made in jobs])
        return [outcomes.get(made.deck, {"charge": 1.0}) for made in jobs]

    monkeypatch.setattr(pool, "run", run)
    corner = type("Corner", (), {"name": "cold_start"})()
    library = type("Library", (), {"thresholds": {}})()
    holds = {"op": (1e3, 1e6), "low": (1e6, 1e6)}
    requests = [("CELL", corner, pin, (), (start, holds)) for pin, start in (("A", "op"), ("B", "op"), ("C", "low"))]
    results = playback.real_pin_runs(None, {"CELL": None}, {("CELL", "cold_start"): library}, requests)
    print(asked, results)
    assert asked[0] == [("A op None", pool.OPERATING_POINT), ("B op None", pool.OPERATING_POINT), ("C low None", pool.ANY_FAILURE)]
    assert asked[1] == [("A low None", pool.ANY_FAILURE), ("B low None", pool.ANY_FAILURE)]
    assert asked[2] == [(f"A low {playback.FINE_HOLD_SHARE}", "")]
    assert results == [{"charge": 1.0}, {"charge": 1.0}, {"charge": 3.0}]
