"""Kit capacitance at typical"""

import json

import pytest

from conftest import group_end
from gucap import kit, liberty_read, reference

SLEWS = ("5", "10", "20", "40", "80", "160", "320")
NAND = "NAND2xp5_ASAP7_75t_R"


def sweep(rise, fall, peaks=None):
    """A slews table at every index_1 slew, flat but for the (slew, [rise, fall]) peaks given."""
    table = {slew: [rise, fall] for slew in SLEWS}
    table.update(peaks or {})
    return table


def hand_pin(rise, fall, states):
    """A per-cell JSON pin of the given (levels, slews table) states."""
    return {"rise_capacitance": rise, "fall_capacitance": fall,
            "states": [{"levels": levels, "sense": None, "rise": table["10"][0], "fall": table["10"][1], "slews": table}
                       for levels, table in states]}


def hand_results(pins_by_cell, corner="typical"):
    return {(cell, corner): {"cell": cell, "pins": pins} for cell, pins in pins_by_cell.items()}


def shipped_by_hand(cell, pin):
    """(rise, fall) capacitance of a shipped pin, read here apart from gucap.reference."""
    _, flavour = kit.split_name(cell)
    for path in kit.liberty_paths(flavour):
        text = liberty_read.read_text(path)
        start = text.find(f"cell ({cell})")
        if start >= 0:
            group = liberty_read.parse(text[start:group_end(text, start)], f"{path.name}, cell {cell}")
            attributes = group.first("pin", pin).attributes
            return float(attributes["rise_capacitance"]), float(attributes["fall_capacitance"])
    raise AssertionError(f"{cell} is in no shipped {flavour} Liberty")


# Medians

@pytest.mark.parametrize("values", [[0.9, 0.2, 0.5], [0.2, 0.5, 0.9], [0.5, 0.9, 0.2]],
                         ids=["middle last", "ascending", "middle first"])
def test_median_of_an_odd_count(values):
    found = reference.median(values)
    print(f"median of {values}: {found}", flush=True)
    assert found == 0.5


@pytest.mark.parametrize("values", [[0.9, 0.2, 0.6, 0.5], [0.2, 0.5, 0.6, 0.9], [0.9, 0.6, 0.5, 0.2]],
                         ids=["mixed", "ascending", "descending"])
def test_median_of_an_even_count_is_the_mean_of_the_middle_two(values):
    found = reference.median(values)
    print(f"median of {values}: {found}", flush=True)
    assert found == pytest.approx(0.55)


def test_median_of_nothing_fails():
    with pytest.raises(reference.KitCapacitanceError, match="no values") as caught:
        reference.median([])
    print(caught.value, flush=True)


def test_medians_take_absolute_errors_per_flavour_and_over_the_set():
    found = [reference.Entry("INVx1_ASAP7_75t_R", "R", "A", "rise", 1.0, 0.8, 1.02),
             reference.Entry("INVx1_ASAP7_75t_R", "R", "A", "fall", 1.0, 1.1, 0.97),
             reference.Entry("INVx1_ASAP7_75t_SL", "SL", "A", "rise", 1.0, 0.94, 1.01)]
    medians = reference.medians(found)
    for name, value in medians.items():
        print(f"{name}: {value}", flush=True)
    assert list(medians) == ["R", "SL", reference.SET]
    assert medians["R"].written == pytest.approx(15.0) and medians["R"].written_signed == pytest.approx(-5.0)
    assert medians["R"].like_for_like == pytest.approx(2.5)
    assert medians["SL"].written == pytest.approx(6.0)
    assert medians[reference.SET].written == pytest.approx(10.0) and medians[reference.SET].count == 3


# Gate

@pytest.mark.parametrize("sign", [1, -1], ids=["above shipped", "below shipped"])
@pytest.mark.parametrize("comparison", ["written", "like-for-like"])
def test_gate_fails_just_past_the_bound_and_passes_just_inside(comparison, sign):
    # an error of exactly the bound passes, since the gate allows at most the bound
    for share, passes in ((1 - 1e-9, True), (1.0, True), (1 + 1e-9, False)):
        value = 1 + sign * share * reference.GATE_PCT / 100
        written, like = (value, 1.0) if comparison == "written" else (1.0, value)
        entry = reference.Entry(NAND, "R", "A", "rise", 1.0, written, like)
        # hold the flavour's own bound out of the way
        verdict = reference.gate(reference.medians([entry]), flavour_bound=100.0)
        print(f"{comparison} error {getattr(entry, 'written_error' if comparison == 'written' else 'like_for_like_error'):+.7f}%: "
              f"{verdict.text()}", flush=True)
        assert verdict.passed == passes
        if not passes:
            assert f"The {comparison} median over the set" in verdict.text()


# Shipped values

def test_missing_shipped_cell_fails_with_its_name():
    results = hand_results({"NAND9xp5_ASAP7_75t_R": {"A": hand_pin(0.4, 0.4, [("B=1", sweep(0.4, 0.4))])}})
    with pytest.raises(reference.KitCapacitanceError, match="NAND9xp5_ASAP7_75t_R") as caught:
        reference.entries(results)
    print(caught.value, flush=True)


def test_missing_shipped_pin_fails_with_its_name():
    results = hand_results({NAND: {"C": hand_pin(0.4, 0.4, [("A=1 B=1", sweep(0.4, 0.4))])}})
    with pytest.raises(reference.KitCapacitanceError, match=f"cell {NAND}: pin C is not a shipped input pin") as caught:
        reference.entries(results)
    print(caught.value, flush=True)


def test_missing_shipped_attribute_fails_with_its_name(monkeypatch):
    _, path = reference.shipped_cell(NAND)
    group = liberty_read.parse(f"cell ({NAND}) {{ pin (A) {{ direction : input; rise_capacitance : 0.49; }} }}")
    monkeypatch.setattr(reference, "shipped_cell", lambda cell: (group, path))
    results = hand_results({NAND: {"A": hand_pin(0.4, 0.4, [("B=1", sweep(0.4, 0.4))])}})
    with pytest.raises(reference.KitCapacitanceError, match="pin A has no fall_capacitance") as caught:
        reference.entries(results)
    print(caught.value, flush=True)


def test_error_of_one_entry_by_hand():
    # pin A of NAND2xp5_R, whose shipped rise and fall capacitance differ
    shipped_rise, shipped_fall = shipped_by_hand(NAND, "A")
    print(f"{NAND} pin A shipped: rise {shipped_rise} fF, fall {shipped_fall} fF", flush=True)
    assert abs(shipped_rise - shipped_fall) > 0.005
    written_rise, written_fall = 0.43, 0.39
    expected_rise = 100 * (written_rise - shipped_rise) / shipped_rise
    expected_fall = 100 * (written_fall - shipped_fall) / shipped_fall

    # expect a swap of rise and fall to move each error by more than the table's last digit
    swapped_rise = 100 * (written_rise - shipped_fall) / shipped_fall
    swapped_fall = 100 * (written_fall - shipped_rise) / shipped_rise
    assert abs(expected_rise - swapped_rise) > 0.1 and abs(expected_fall - swapped_fall) > 0.1

    pin = hand_pin(written_rise, written_fall, [("B=1", sweep(written_rise, written_fall, {"320": [0.52, 0.50]}))])
    found = reference.entries(hand_results({NAND: {"A": pin}}))
    medians = reference.medians(found)
    lines = reference.report_lines(found, medians, reference.gate(medians), "unit report", "generated by a unit test")
    rows = [line for line in lines if line.startswith(f"| {NAND} | A |")]
    print("\n".join(rows), flush=True)
    assert expected_rise < 0 and expected_fall < 0
    assert found[0].edge == "rise" and found[0].written_error == pytest.approx(expected_rise)
    assert found[1].edge == "fall" and found[1].written_error == pytest.approx(expected_fall)
    assert rows == [
        f"| {NAND} | A | rise | {shipped_rise:.4f} | 0.4300 | {expected_rise:+.1f}% | 0.5200 | "
        f"{100 * (0.52 - shipped_rise) / shipped_rise:+.1f}% |",
        f"| {NAND} | A | fall | {shipped_fall:.4f} | 0.3900 | {expected_fall:+.1f}% | 0.5000 | "
        f"{100 * (0.50 - shipped_fall) / shipped_fall:+.1f}% |",
    ]


# Like for like

@pytest.mark.parametrize("order", [1, -1], ids=["rise peak first", "fall peak first"])
def test_like_for_like_takes_the_largest_over_states_and_slews(order):
    # the rise peak lies in the first state at 80 ps and the fall peak in the second at 320 ps
    states = [("B=0 C=1", sweep(0.41, 0.38, {"80": [0.47, 0.40], "320": [0.45, 0.41]})),
              ("B=1 C=0", sweep(0.43, 0.39, {"20": [0.46, 0.44], "320": [0.44, 0.48]}))]
    pin = hand_pin(0.42, 0.39, states[::order])
    found = [reference.like_for_like("NOR3xp33_ASAP7_75t_R", "A", pin, edge) for edge in reference.EDGES]
    print(f"states {[levels for levels, _ in states[::order]]}: like for like rise {found[0]}, fall {found[1]}", flush=True)
    assert found == [0.47, 0.48]


def test_state_without_a_slew_fails_with_its_pin():
    pin = hand_pin(0.42, 0.39, [("B=0", sweep(0.41, 0.38)), ("B=1", sweep(0.43, 0.39))])
    del pin["states"][1]["slews"]["160"]
    with pytest.raises(reference.KitCapacitanceError, match="NOR3xp33_ASAP7_75t_R pin A: .*slew 160") as caught:
        reference.like_for_like("NOR3xp33_ASAP7_75t_R", "A", pin, "rise")
    print(caught.value, flush=True)


# Report and histograms

def write_set(build, name, scale):
    """Per-cell JSON files at typical for INVx1_R and NAND2xp5_L, each value the shipped one times scale."""
    cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_L"]
    for cell in cells:
        pins = {}
        for pin in ("A",) if cell.startswith("INV") else ("A", "B"):
            rise, fall = (scale * value for value in shipped_by_hand(cell, pin))
            pins[pin] = hand_pin(0.8 * rise, 0.8 * fall, [("", sweep(0.9 * rise, 0.9 * fall, {"320": [rise, fall]}))])
        path = build / name / "cells" / "typical" / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell, "pins": pins}))
    return cells


def test_report_and_histograms_of_a_set(tmp_path):
    cells = write_set(tmp_path, "unit", 1.0)
    outcome = reference.check_set(cells, tmp_path, "unit", "generated by a unit test")
    text = outcome.report.read_text()
    print(text, flush=True)
    assert outcome.passed
    assert outcome.report == tmp_path / "unit" / "reports" / "kit_capacitance_typical.md"
    assert "Generated by a unit test." in text and "The gate passes." in text
    assert "| R (RVT) | 2 | 20.0% | 0.0% | -20.0% | +0.0% |" in text
    assert "| Whole set | 6 | 20.0% | 0.0% | -20.0% | +0.0% |" in text
    assert [path.name for path in outcome.images] == ["kit_capacitance_typical_R.png", "kit_capacitance_typical_L.png"]
    for path in outcome.images:
        size = path.stat().st_size
        print(f"{path.name}: {size} bytes", flush=True)
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and size < 40_000
        assert f"]({path.name})" in text


@pytest.mark.parametrize("sign", [1, -1], ids=["above shipped", "below shipped"])
@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_flavour_like_for_like_bound_on_either_side(flavour, sign):
    # another flavour well inside, so that only this one can fail
    other = next(name for name in ("R", "L", "SL") if name != flavour)
    for share, passes in ((1 - 1e-9, True), (1 + 1e-9, False)):
        value = 1 + sign * share * reference.FLAVOUR_GATE_PCT / 100
        found = [reference.Entry(NAND, flavour, "A", "rise", 1.0, 1.0, value), reference.Entry(NAND, other, "A", "rise", 1.0, 1.0, 1.01)]
        verdict = reference.gate(reference.medians(found))
        print(f"{flavour} like-for-like error {found[0].like_for_like_error:+.7f}%: {verdict.text()}", flush=True)
        assert verdict.passed == passes
        if not passes:
            assert verdict.misses == [f"The like-for-like median of the {flavour} flavour, {abs(found[0].like_for_like_error):.2f}%, "
                                      f"exceeds {reference.FLAVOUR_GATE_PCT:g}%"]


def test_set_past_the_bound_fails_its_gate(tmp_path):
    cells = write_set(tmp_path, "unit", 1.5)
    outcome = reference.check_set(cells, tmp_path, "unit", "generated by a unit test")
    print(outcome.verdict.text(), flush=True)
    assert not outcome.passed
    assert outcome.verdict.misses[0] == "The like-for-like median over the set, 50.00%, exceeds 25%"
    assert "The like-for-like median of the R flavour, 50.00%, exceeds 10%" in outcome.verdict.misses
    assert "The gate fails. The like-for-like median over the set, 50.00%, exceeds 25%." in outcome.report.read_text()


def test_set_without_its_results_fails(tmp_path):
    with pytest.raises(reference.KitCapacitanceError, match="INVx1_ASAP7_75t_R.json is missing") as caught:
        reference.check_set(["INVx1_ASAP7_75t_R"], tmp_path, "unit", "generated by a unit test")
    print(caught.value, flush=True)
