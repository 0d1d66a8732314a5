"""Capacitance ranges against slow edges"""

import math

import pytest

from gucap import ranges

SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
UPPER = 0.50
LIMIT = 1.05 * UPPER


def test_crossing_between_two_slews_is_interpolated():
    # 0.52 at 40 ps and 0.56 at 80 ps put the 0.525 limit an eighth of the way along
    charges = [0.46, 0.48, 0.50, 0.52, 0.56, 0.60, 0.62]
    found = ranges.holding_slew(SLEWS, charges, UPPER)
    print(f"crossing between 40 and 80 ps: {found:.3f} ps")
    assert found == pytest.approx(40 + (LIMIT - 0.52) / (0.56 - 0.52) * 40)
    assert 40 < found < 80


def test_crossing_in_the_last_interval():
    charges = [0.46, 0.47, 0.48, 0.49, 0.50, 0.51, 0.55]
    found = ranges.holding_slew(SLEWS, charges, UPPER)
    print(f"crossing in the last interval: {found:.3f} ps")
    assert found == pytest.approx(160 + (LIMIT - 0.51) / (0.55 - 0.51) * 160)


def test_crossing_at_the_first_slew():
    charges = [0.53, 0.54, 0.55, 0.56, 0.57, 0.58, 0.59]
    assert ranges.holding_slew(SLEWS, charges, UPPER) == 5.0


def test_table_that_never_crosses():
    charges = [0.46, 0.48, 0.50, 0.51, 0.52, 0.52, 0.52]
    assert ranges.holding_slew(SLEWS, charges, UPPER) is None


def test_charge_just_past_and_just_inside_the_limit():
    inside = [0.46] * 6 + [LIMIT * (1 - 1e-9)]
    past = [0.46] * 6 + [LIMIT * (1 + 1e-9)]
    print(f"limit {LIMIT:.6f} fF: last charge {inside[-1]:.9f} and {past[-1]:.9f}")
    assert ranges.holding_slew(SLEWS, inside, UPPER) is None
    assert ranges.holding_slew(SLEWS, past, UPPER) == pytest.approx(320.0)


@pytest.mark.parametrize("slews, charges, upper, message", [
    (SLEWS[:-1], [0.5] * 7, UPPER, "do not make a slew table"),
    ([], [], UPPER, "do not make a slew table"),
    ([5.0, 10.0, 10.0], [0.5, 0.5, 0.5], UPPER, "do not rise"),
    ([10.0, 5.0, 20.0], [0.5, 0.5, 0.5], UPPER, "do not rise"),
    (SLEWS, [0.5, math.nan, 0.5, 0.5, 0.5, 0.5, 0.5], UPPER, "not a positive number"),
    (SLEWS, [0.5] * 7, 0.0, "not a positive number"),
    (SLEWS, [0.5, -0.1, 0.5, 0.5, 0.5, 0.5, 0.5], UPPER, "not a positive number"),
])
def test_garbled_table_fails(slews, charges, upper, message):
    with pytest.raises(ranges.RangeError, match=message):
        ranges.holding_slew(slews, charges, upper)


def pin_entry(first_larger):
    """A pin of two side states at three slews, each state the larger at one slew or more."""
    larger, smaller = {"5": [0.40, 0.38], "40": [0.45, 0.41], "320": [0.50, 0.44]}, {"5": [0.42, 0.36], "40": [0.44, 0.43], "320": [0.49, 0.47]}
    states = [{"levels": "B=0", "slews": larger}, {"levels": "B=1", "slews": smaller}]
    return {"states": states if first_larger else states[::-1],
            "rise_capacitance_range": [0.39, 0.42], "fall_capacitance_range": [0.35, 0.40]}


@pytest.mark.parametrize("first_larger", [True, False], ids=["larger state first", "larger state second"])
def test_sweep_takes_the_largest_state_at_each_slew(first_larger):
    entry = pin_entry(first_larger)
    rise, fall = ranges.pin_sweep(entry, "rise"), ranges.pin_sweep(entry, "fall")
    print(f"rise sweep {rise}, fall sweep {fall}")
    assert rise == ([5.0, 40.0, 320.0], [0.42, 0.45, 0.50])
    assert fall == ([5.0, 40.0, 320.0], [0.38, 0.43, 0.47])

    # 0.441 at 5 to 40 ps for rise, 0.42 for fall
    found = ranges.pin_holding_slews(entry)
    print(f"holding slews {found}")
    assert found["rise"] == pytest.approx(5 + (0.441 - 0.42) / (0.45 - 0.42) * 35)
    assert found["fall"] == pytest.approx(5 + (0.42 - 0.38) / (0.43 - 0.38) * 35)


def test_state_without_a_slew_fails():
    entry = pin_entry(True)
    del entry["states"][1]["slews"]["40"]
    with pytest.raises(ranges.RangeError, match="no charge at slew 40"):
        ranges.pin_sweep(entry, "rise")


@pytest.mark.parametrize("values, expected", [([45.0, 70.0, None], 45.0), ([70.0, None, 45.0], 45.0), ([None, None], None)])
def test_smallest_holding_slew(values, expected):
    assert ranges.smallest(values) == expected


def test_report_names_each_pin_and_the_smallest_slew():
    entry = pin_entry(True) | {"holding_slew": {"rise": 29.5, "fall": None}}
    results = {("NAND2xp5_ASAP7_75t_R", "typical"): {"pins": {"A": entry}, "holding_slew": 29.5}}
    lines = ranges.report_lines(results, "typical", "unit report")
    print("\n".join(lines))
    assert "| NAND2xp5_ASAP7_75t_R | A | rise | 0.4200 | 0.4200 | 0.4500 | 0.5000 | 29.5 ps |" in lines
    assert "| NAND2xp5_ASAP7_75t_R | A | fall | 0.4000 | 0.3800 | 0.4300 | 0.4700 | beyond the index |" in lines
    assert lines[-1] == "Capacitance ranges hold within 5% for input slews up to 29.5 ps."
    with pytest.raises(ranges.RangeError, match="no cell"):
        ranges.report_lines(results, "cold_start", "unit report")
