"""Sensitivity to supply, temperature and process"""

import csv
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from gucap import characterise, corners, kit, pool, sensitivity
from gucap.sensitivity import PARAMETERS, TYPICAL

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = 0.7
MISSIONS = ("typical", "cold_start", "hot_soak", "brown_out", "overdrive")


def values_of(rule, figures=("figure",)):
    """{levels: {figure: rule(figure, coded levels)}} over the factorial's 27 points."""
    found = {}
    for levels in sensitivity.factorial():
        codes = {parameter: sensitivity.coded(parameter, level) for parameter, level in zip(PARAMETERS, levels)}
        found[levels] = {figure: rule(figure, codes) for figure in figures}
    return found


def linear(base, slopes):
    """A figure linear in each parameter's distance from typical, with the given slopes."""
    typical = {parameter: sensitivity.coded(parameter, level) for parameter, level in zip(PARAMETERS, TYPICAL)}
    return lambda figure, codes: base + sum(slopes[parameter] * (codes[parameter] - typical[parameter]) for parameter in PARAMETERS)


def only(analysis):
    found, = analysis.sensitivities
    return found


# Hand calculation

def test_linear_figure_returns_its_slopes_changes_and_correlations():
    # 10 ps at typical, 0.3 ps per process level, 20 ps per nom_voltage, -0.05 ps per C
    slopes = {"process": 0.3, "supply": 20.0, "temperature": -0.05}
    found = only(sensitivity.analyse(values_of(linear(10.0, slopes))))
    print(f"\nslopes {found.slopes}\nchanges {found.changes}\ncorrelations {found.correlations}", flush=True)
    for parameter in PARAMETERS:
        assert found.slopes[parameter] == pytest.approx(slopes[parameter], rel=1e-12)

    # ss and ff move it 0.3 ps, 0.9 and 1.1 of nominal 2 ps, -55 C up 4 ps and 125 C down 5 ps
    expected = {"process": (-3.0, 3.0), "supply": (-20.0, 20.0), "temperature": (40.0, -50.0)}
    for parameter in PARAMETERS:
        assert found.changes[parameter] == pytest.approx(expected[parameter], rel=1e-9)
    assert found.dominant == "temperature"
    assert found.screened == ["process"]

    # each coefficient of a sum of independent terms is its term's share of the spread
    spreads = {parameter: np.std([sensitivity.coded(parameter, level) for level in sensitivity.LEVELS[parameter]])
               for parameter in PARAMETERS}
    whole = math.sqrt(sum((slopes[parameter] * spreads[parameter]) ** 2 for parameter in PARAMETERS))
    for parameter in PARAMETERS:
        by_hand = slopes[parameter] * spreads[parameter] / whole
        print(f"{parameter}: coefficient {found.correlations[parameter]:+.6f}, by hand {by_hand:+.6f}", flush=True)
        assert found.correlations[parameter] == pytest.approx(by_hand, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("parameter", PARAMETERS)
def test_figure_of_one_parameter_alone_correlates_fully(parameter, sign):
    slopes = {name: (sign * {"process": 0.5, "supply": 8.0, "temperature": 0.02}[name] if name == parameter else 0.0)
              for name in PARAMETERS}
    found = only(sensitivity.analyse(values_of(linear(4.0, slopes))))
    print(f"\n{parameter} alone, sign {sign:+d}: correlations {found.correlations}", flush=True)
    assert found.correlations[parameter] == pytest.approx(sign, abs=1e-12)
    for other in PARAMETERS:
        if other != parameter:
            assert found.correlations[other] == pytest.approx(0, abs=1e-12)
            assert found.changes[other] == (0.0, 0.0)
    assert found.dominant == parameter
    assert found.screened == [other for other in PARAMETERS if other != parameter]


# Screening and the dominant parameter

@pytest.mark.parametrize("share, screened", [(1 + 1e-6, []), (1 - 1e-6, ["supply"])], ids=["just past 5%", "just inside 5%"])
def test_screening_at_five_percent(share, screened):
    # supply moves the figure by share times 5% either way, temperature by 6% and process by 7%
    slopes = {"process": 0.07 * 10.0, "supply": share * 0.05 * 10.0 / 0.1, "temperature": 0.06 * 10.0 / 100}
    found = only(sensitivity.analyse(values_of(linear(10.0, slopes))))
    print(f"\nsupply changes {found.changes['supply']}: screened {found.screened}", flush=True)
    assert found.largest("supply") == pytest.approx(share * sensitivity.SCREEN_PCT, rel=1e-9)
    assert found.screened == screened


@pytest.mark.parametrize("first, second", [(12.0, 9.0), (9.0, 12.0), (-12.0, 9.0), (9.0, -12.0)],
                         ids=["process larger", "temperature larger", "process larger, falling", "temperature larger, falling"])
def test_dominant_parameter_is_the_largest_change(first, second):
    # process's change at ff and temperature's at 125 C, in percent of 10 ps
    slopes = {"process": first / 100 * 10.0, "supply": 0.0, "temperature": second / 100 * 10.0 / 100}
    found = only(sensitivity.analyse(values_of(linear(10.0, slopes))))
    expected = "process" if abs(first) > abs(second) else "temperature"
    print(f"\nprocess {found.changes['process']}, temperature {found.changes['temperature']}: dominant {found.dominant}", flush=True)
    assert found.dominant == expected


PERTURBED = [levels for parameter in PARAMETERS for levels in sensitivity.perturbed(parameter)]


@pytest.mark.parametrize("levels", PERTURBED + [("ss", 0.9, -55.0)], ids=sensitivity.point_name)
@pytest.mark.parametrize("gap", ["absent", "nan"])
def test_missing_figure_fails_the_stage(levels, gap):
    values = values_of(linear(10.0, {"process": 0.3, "supply": 20.0, "temperature": -0.05}), ("kept", "lost"))
    if gap == "absent":
        del values[levels]["lost"]
    else:
        values[levels]["lost"] = math.nan
    with pytest.raises(sensitivity.MissingFigureError, match=re.escape(f"lost is missing at {sensitivity.point_name(levels)}")) as caught:
        sensitivity.analyse(values)
    print(f"\n{caught.value}", flush=True)


def test_missing_point_fails_the_stage():
    values = values_of(linear(10.0, {"process": 0.3, "supply": 20.0, "temperature": -0.05}))
    del values["ff", 1.0, 25.0]
    with pytest.raises(sensitivity.MissingFigureError, match="point ff_1.00_\\+25C has no figures"):
        sensitivity.analyse(values)


def test_figure_of_no_spread_or_no_typical_value_fails():
    with pytest.raises(sensitivity.SensitivityError, match="never changes"):
        sensitivity.analyse(values_of(lambda figure, codes: 3.0))
    with pytest.raises(sensitivity.SensitivityError, match="zero at typical"):
        sensitivity.analyse(values_of(linear(0.0, {"process": 0.3, "supply": 20.0, "temperature": -0.05})))


# Factorial

def test_factorial_parameters_are_uncorrelated():
    grid = sensitivity.factorial()
    assert len(set(grid)) == 27
    for at, parameter in enumerate(PARAMETERS):
        for level in sensitivity.LEVELS[parameter]:
            assert sum(levels[at] == level for levels in grid) == 9

    # check the coded columns and the analysis alike
    columns = {parameter: [sensitivity.coded(parameter, levels[at]) for levels in grid] for at, parameter in enumerate(PARAMETERS)}
    between = sensitivity.analyse(values_of(linear(10.0, {"process": 0.3, "supply": 20.0, "temperature": -0.05}))).between
    for first in PARAMETERS:
        for second in PARAMETERS:
            direct = sensitivity.pearson(columns[first], columns[second])
            print(f"{first} against {second}: {direct:+.2e}")
            assert direct == pytest.approx(1.0 if first == second else 0.0, abs=1e-12)
            assert between[first, second] == pytest.approx(direct, abs=1e-15)


def test_points_are_corners_named_by_levels_or_by_their_mission_corner():
    missions = corners.load_named(ROOT / "corners", MISSIONS, NOMINAL)
    found = sensitivity.points(NOMINAL, sensitivity.mission_corners(ROOT / "corners", NOMINAL))
    names = [corner.name for corner in found.values()]
    print(f"\n{names}", flush=True)
    assert len(set(names)) == 27

    # equal corners give equal decks, so the build's cache serves them
    for mission in missions:
        assert found[mission.process, mission.supply, mission.temperature] == mission
    assert found[TYPICAL].name == "typical"
    assert [found[levels].name for levels in PERTURBED] == ["ss_1.00_+25C", "ff_1.00_+25C", "brown_out", "overdrive",
                                                             "cold_start", "hot_soak"]
    corner = found["ss", 1.1, -55.0]
    assert (corner.name, corner.vdd) == ("ss_1.10_-55C", pytest.approx(0.77))
    assert corner.model == kit.model_path("ss")


# Figures

@pytest.mark.parametrize("cell, pin, expected", [
    ("INVx1_ASAP7_75t_R", "A", [(None, 1)]),
    ("NAND2xp5_ASAP7_75t_R", "A", [(None, 1)]),
    ("OAI211xp5_ASAP7_75t_R", "B", [(None, 3)]),
    ("XNOR2xp5_ASAP7_75t_R", "A", [("!B", 1), ("B", 1)]),
])
def test_arcs_of_a_pin(cell, pin, expected):
    found = [(when, len(states)) for when, states in sensitivity.arcs(kit.cell_info(cell), pin)]
    print(f"\n{cell} pin {pin}: {found}", flush=True)
    assert found == expected


def test_measure_gives_every_figure_of_a_cell_without_an_unconditioned_arc(build):
    typical, = corners.load_named(ROOT / "corners", ["typical"], NOMINAL)
    cell = "XNOR2xp5_ASAP7_75t_R"
    print(f"\n{cell} at typical", flush=True)
    counted = {}
    finder = characterise.find_holds

    def counting(*arguments, **options):
        before = pool.TALLY.cached + pool.TALLY.simulated
        found = finder(*arguments, **options)
        counted["holds"] = pool.TALLY.cached + pool.TALLY.simulated - before
        return found

    before = dataclasses.replace(pool.TALLY)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "find_holds", counting)
        values, references = sensitivity.measure([cell], [typical], build / "ci")

    # the hold runs, then one driver run, and per pin two charges and two arcs
    holds = counted["holds"]
    runs = pool.TALLY.cached + pool.TALLY.simulated - before.cached - before.simulated - holds
    print(f"  {holds} hold runs, {runs} others", flush=True)
    found = values[TYPICAL]
    for figure, value in found.items():
        print(f"  {figure.label()}: {value:.4g} {figure.unit}", flush=True)
    assert holds > 0
    assert runs == 1 + 2 * (2 + 2)
    assert references == {cell: (40.0, 2.88)}
    expected = {sensitivity.Figure(cell, pin, kind) for pin in "AB" for kind in sensitivity.CAPACITANCES}
    expected |= {sensitivity.Figure(cell, pin, kind, when) for pin, other in ("AB", "BA") for when in (f"!{other}", other)
                 for kind in sensitivity.DELAYS}
    assert set(found) == expected
    assert all(0.3 < found[figure] < 2.0 for figure in found if figure.unit == "fF")
    assert all(10.0 < found[figure] < 100.0 for figure in found if figure.unit == "ps")


@pytest.mark.parametrize("cell, expected", [("INVx1_ASAP7_75t_R", (40.0, 5.76)), ("XNOR2xp5_ASAP7_75t_SL", (40.0, 2.88)),
                                            ("BUFx8_ASAP7_75t_R", (40.0, 46.08))])
def test_reference_point_is_the_middle_slew_and_fourth_load(cell, expected):
    info = kit.cell_info(cell)
    prepared = characterise.Prepared(info, None, None, kit.header(kit.split_name(cell)[1]))
    assert sensitivity.reference_point(prepared) == expected


# Report

def synthetic_analysis():
    figures = [sensitivity.Figure("NAND2xp5_ASAP7_75t_R", "A", "rise_capacitance"),
               sensitivity.Figure("NAND2xp5_ASAP7_75t_R", "A", "cell_rise"),
               sensitivity.Figure("XNOR2xp5_ASAP7_75t_R", "B", "cell_fall", "!A")]
    slopes = {figures[0]: {"process": 0.004, "supply": 0.05, "temperature": 0.0001},
              figures[1]: {"process": -2.0, "supply": -40.0, "temperature": 0.01},
              figures[2]: {"process": -1.5, "supply": -30.0, "temperature": 0.02}}
    bases = {figures[0]: 0.43, figures[1]: 12.0, figures[2]: 15.0}
    return sensitivity.analyse(values_of(lambda figure, codes: linear(bases[figure], slopes[figure])(figure, codes), figures))


def test_temperature_note_reaches_the_report_at_minus_55():
    point_map = sensitivity.points(NOMINAL, sensitivity.mission_corners(ROOT / "corners", NOMINAL))
    notes = sensitivity.temperature_notes(point_map, kit.shipped_temperatures())
    cold = corners.temperature_note(-55.0, kit.shipped_temperatures())
    print(f"\nnote at -55 C: {cold}", flush=True)
    assert cold is not None and "below the coldest shipped library" in cold
    assert {name for name, note in notes.items() if note == cold} == {point_map[levels].name for levels in point_map
                                                                     if levels[2] == -55.0}
    lines = sensitivity.report_lines(synthetic_analysis(), point_map, notes, {"NAND2xp5_ASAP7_75t_R": (40.0, 2.88)},
                                     "Sensitivity, unit test", "generated by a unit test")
    print("\n".join(lines), flush=True)
    noted = [line for line in lines if line.startswith("Temperature note") and line.endswith(f": {cold}.")]
    assert len(noted) == 1 and "cold_start" in noted[0] and "ss_1.00_-55C" in noted[0]
    assert "Generated by a unit test." in lines


def test_report_rows_and_files(tmp_path):
    point_map = sensitivity.points(NOMINAL, sensitivity.mission_corners(ROOT / "corners", NOMINAL))
    analysis = synthetic_analysis()
    lines = sensitivity.report_lines(analysis, point_map, {}, {"NAND2xp5_ASAP7_75t_R": (40.0, 2.88)}, "Sensitivity, unit test", "")
    row = next(line for line in lines if line.startswith("| NAND2xp5_ASAP7_75t_R | A | cell_rise |"))
    print(f"\n{row}", flush=True)

    # 12 ps falls 2 ps at ff and 4 ps at 1.1 of nominal, and 0.8 ps at -55 C
    assert row.startswith("| NAND2xp5_ASAP7_75t_R | A | cell_rise | 12 ps | +16.7%, -16.7% | +33.3%, -33.3% | -6.7%, +8.3% | supply | none |")
    assert any(line.startswith("| XNOR2xp5_ASAP7_75t_R | B | cell_fall when !A |") for line in lines)

    # write the table and the heat map
    table = sensitivity.write_table(analysis, point_map, tmp_path / "sensitivity.csv")
    image = sensitivity.write_heat_map(analysis, tmp_path / "sensitivity.png")
    rows = list(csv.DictReader(table.open()))
    print(f"{len(rows)} rows, columns {list(rows[0])[:8]}..., heat map {image.stat().st_size} bytes", flush=True)
    assert len(rows) == 3 and rows[1]["dominant"] == "supply"
    assert float(rows[1]["at_typical"]) == 12.0 and float(rows[1]["at_cold_start"]) == pytest.approx(11.2)
    assert float(rows[1]["supply_slope_per_nom_voltage"]) == pytest.approx(-40.0)
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and image.stat().st_size < 100_000
