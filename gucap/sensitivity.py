"""Sensitivity to supply, temperature and process"""

import csv
import dataclasses
import itertools
import json
import math
from pathlib import Path

import matplotlib.figure
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg

from . import characterise, corners, kit, logic, pool, ranges

PARAMETERS = ("process", "supply", "temperature")
# each parameter's levels from low to high, typical in the middle; supply is a share of nom_voltage, temperature in C
LEVELS = {"process": ("ss", "tt", "ff"), "supply": (0.9, 1.0, 1.1), "temperature": (-55.0, 25.0, 125.0)}
TYPICAL = ("tt", 1.0, 25.0)
# the bound below which the Algorithm Driven Transistor sizing thesis, Section 4.3, screens a parameter out
SCREEN_PCT = 5.0
# the unit that each parameter's slope is taken per
SLOPE_UNITS = {"process": "level", "supply": "nom_voltage", "temperature": "C"}
CAPACITANCES = ("rise_capacitance", "fall_capacitance")
DELAYS = ("cell_rise", "cell_fall")
# the fourth load of the cell's index_2
LOAD_AT = 3
REPORT = "sensitivity"


class SensitivityError(Exception):
    pass


class MissingFigureError(SensitivityError):
    pass


# Points

def coded(parameter, level):
    """The number that the correlation and the slopes take for a level: ss, tt and ff as -1, 0 and +1, the others
    by value."""
    if parameter == "process":
        return LEVELS["process"].index(level) - 1
    return float(level)


def factorial():
    """The 27 level triples (process, supply, temperature) of the full three-level factorial."""
    return list(itertools.product(*(LEVELS[parameter] for parameter in PARAMETERS)))


def perturbed(parameter):
    """(low, high) level triples of one parameter, the others at typical."""
    at = PARAMETERS.index(parameter)
    low, _, high = LEVELS[parameter]
    return tuple(TYPICAL[:at] + (level,) + TYPICAL[at + 1:] for level in (low, high))


def point_name(levels):
    process, supply, temperature = levels
    return f"{process}_{supply:.2f}_{temperature:+g}C"


def points(nominal, missions=()):
    """{levels: Corner} of the factorial, each named by its levels or by the mission corner that it equals.

    A deck's title names its corner and the cache key takes the whole deck, so a point finds the build's runs only
    under the name that the build gives it.
    """
    named = {(mission.process, mission.supply, mission.temperature): mission.name for mission in missions}
    found = {}
    for levels in factorial():
        name = named.get(levels, point_name(levels))
        table = dict(zip(PARAMETERS, levels)) | {"name": name}
        found[levels] = corners.parse(table, f"sensitivity point {name}", nominal)
    return found


def mission_corners(folder, nominal):
    """Every corner file of a folder."""
    return [corners.load(path, nominal) for path in sorted(Path(folder).glob("*.toml"))]


# Arithmetic

def pearson(first, second):
    """Pearson's coefficient of two samples, by equation 4.2 of the Algorithm Driven Transistor sizing thesis."""
    x, y = np.asarray(first, float), np.asarray(second, float)
    count = len(x)
    if count < 2 or len(y) != count:
        raise SensitivityError(f"samples of {len(x)} and {len(y)} values have no correlation")
    spread = (count * np.sum(x * x) - np.sum(x) ** 2) * (count * np.sum(y * y) - np.sum(y) ** 2)
    if not spread > 0:
        raise SensitivityError("a sample that never changes has no correlation")
    return float((count * np.sum(x * y) - np.sum(x) * np.sum(y)) / math.sqrt(spread))


@dataclasses.dataclass
class Sensitivity:
    """One figure's response to the three parameters."""
    figure: object
    typical: float
    changes: dict  # {parameter: (change at the low level, at the high level) in percent of typical}
    slopes: dict  # {parameter: (f(high) - f(low)) / (high - low), per SLOPE_UNITS}
    correlations: dict  # {parameter: Pearson's coefficient over the factorial}

    def largest(self, parameter):
        return max(abs(change) for change in self.changes[parameter])

    @property
    def dominant(self):
        return max(PARAMETERS, key=self.largest)

    @property
    def screened(self):
        return [parameter for parameter in PARAMETERS if self.largest(parameter) < SCREEN_PCT]


@dataclasses.dataclass
class Analysis:
    sensitivities: list
    between: dict  # {(parameter, parameter): Pearson's coefficient over the factorial}
    values: dict  # {levels: {figure: value}}


def figure_text(figure):
    return figure.label() if hasattr(figure, "label") else str(figure)


def checked_values(values):
    """The figures in order, once every point of the factorial holds a finite value of each."""
    order = {}
    for levels in factorial():
        if levels not in values:
            raise MissingFigureError(f"point {point_name(levels)} has no figures")
        order |= dict.fromkeys(values[levels])
    for levels in factorial():
        for figure in order:
            value = values[levels].get(figure)
            if value is None or not math.isfinite(value):
                raise MissingFigureError(f"{figure_text(figure)} is missing at {point_name(levels)}; "
                                         "a parameter is screened out only on measured changes")
    return list(order)


def analyse(values):
    """The one-at-a-time changes, slopes and correlations of every figure.

    values is {levels: {figure: value}} over the 27 points of the factorial.
    """
    order = checked_values(values)
    grid = factorial()
    columns = {parameter: [coded(parameter, levels[at]) for levels in grid] for at, parameter in enumerate(PARAMETERS)}
    between = {(first, second): pearson(columns[first], columns[second]) for first in PARAMETERS for second in PARAMETERS}
    found = []
    for figure in order:
        typical = values[TYPICAL][figure]
        if typical == 0:
            raise SensitivityError(f"{figure_text(figure)} is zero at typical, so it has no change in percent")
        changes, slopes = {}, {}
        for at, parameter in enumerate(PARAMETERS):
            low, high = perturbed(parameter)
            changes[parameter] = tuple(100 * (values[levels][figure] - typical) / typical for levels in (low, high))
            slopes[parameter] = ((values[high][figure] - values[low][figure])
                                 / (coded(parameter, high[at]) - coded(parameter, low[at])))
        correlations = {parameter: pearson(columns[parameter], [values[levels][figure] for levels in grid])
                        for parameter in PARAMETERS}
        found.append(Sensitivity(figure, typical, changes, slopes, correlations))
    return Analysis(found, between, values)


# Figures

@dataclasses.dataclass(frozen=True)
class Figure:
    """One quantity of a pin: a capacitance, or a delay of one arc. when is None for a capacitance and for an arc
    with no when."""
    cell: str
    pin: str
    kind: str
    when: str | None = None

    @property
    def unit(self):
        return "fF" if self.kind in CAPACITANCES else "ps"

    def label(self):
        text = f"{self.cell} pin {self.pin} {self.kind}"
        return text if self.when is None else f"{text} when {self.when}"

    def short(self):
        base, flavour = kit.split_name(self.cell)
        text = f"{base}_{flavour} {self.pin} {self.kind}"
        return text if self.when is None else f"{text} ({self.when})"


def arcs(info, pin):
    """[(when, states)] of the arcs that a pin is timed on: the arc with no when over every sensitising state, or
    each when arc where the pin has none."""
    states = logic.sensitising_states(info.function, info.inputs, pin, info.name)
    if characterise.has_unconditioned(info, states):
        return [(None, states)]
    return [(state.when() or None, [state]) for state in states]


def reference_point(prepared):
    """(slew ps, load fF) of a cell's arcs: the middle slew of the header's index_1 and the fourth load of the cell's
    index_2."""
    index_1 = prepared.header.delay_index_1
    return index_1[len(index_1) // 2], prepared.info.index_2[LOAD_AT]


def measure(cells, point_list, build, built=None):
    """({levels: {Figure: value}}, {cell: (slew, load)}) of the cells at every point, through the pool.

    built maps (cell, corner name, vector) to the Settle that the build used, the driver's among them, for points
    that equal a built corner. Those points run the build's own decks, its holds and its settling runs, and the cache
    serves them. The others prove their holds from the stage's own probes.
    """
    built = built or {}
    build = Path(build)
    prepared = {cell: characterise.prepare(cell, build) for cell in cells}
    driver = characterise.prepare(characterise.DRIVER, build)
    references = {cell: reference_point(prepared[cell]) for cell in cells}
    pins = [(corner, cell, pin) for corner in point_list for cell in cells for pin in prepared[cell].info.inputs]
    states = {(cell, pin): logic.sensitising_states(prepared[cell].info.function, prepared[cell].info.inputs, pin, cell)
              for _, cell, pin in pins}
    requests = [(corner, cell, pin, state) for corner, cell, pin in pins for state in states[cell, pin]]

    # Off the built corners, prove each vector's hold from both edges of every sensitising state at the cell's
    # reference point, which are the only vectors that the stage's decks start from. The build's probes at both ends
    # of the slew index and at every side state would cost four times as much at 22 more points.
    def probes(ready, corner):
        if ready.info.name not in prepared:
            return characterise.hold_probes(ready)
        info = ready.info
        slew, load = references[info.name]
        return [characterise.Probe(state, rising, slew, load) for pin in info.inputs
                for state in logic.sensitising_states(info.function, info.inputs, pin, info.name) for rising in (True, False)]

    held = list(prepared.values()) + ([] if characterise.DRIVER in prepared else [driver])
    names = [ready.info.name for ready in held]
    covered = {(cell, corner_name) for cell, corner_name, _ in built}
    own = [corner for corner in point_list if not all((name, corner.name) in covered for name in names)]
    holds, unsettled = characterise.find_holds(held, own, probes=probes) if own else ({}, [])
    holds |= {key: settle for key, settle in built.items() if key[1] not in {corner.name for corner in own}}
    for probe in unsettled:
        print(f"  hold: {probe.text()}", flush=True)

    # take the capacitance slew of each point
    slews = {}
    jobs = [characterise.driver_job(driver, corner, holds) for corner in point_list]
    results = pool.run(jobs, "driver runs")
    for corner, result in zip(point_list, results):
        slews[corner.name] = characterise.capacitance_slews(result, driver.header, corner.vdd,
                                                            f"{characterise.DRIVER} driver run at {corner.name}")

    # measure each sensitising state's charge at the capacitance slew
    wanted = [(prepared[cell], corner, state, slews[corner.name], f"{cell} pin {pin} at {state.label()}, {corner.name}, capacitance slew")
              for corner, cell, pin, state in requests]
    charges = {}
    for (corner, cell, pin, state), found in zip(requests, characterise.capacitance_points(wanted, holds)):
        charges[corner.name, cell, state] = found

    # take each pin's settling window at the built corners, as the build does
    settling = [(corner, cell, pin) for corner, cell, pin in pins if corner not in own]
    jobs = [characterise.settling_job(prepared[cell], corner, pin, holds) for corner, cell, pin in settling]
    settle = {}
    for (corner, cell, pin), result in zip(settling, pool.run(jobs, "settling runs")):
        settle[corner.name, cell, pin] = characterise.full_transition(prepared[cell], corner, pin, result)

    # Time each state at its cell's reference point. Off the built corners its window is the generous default,
    # which needs no settling run at the slowest slew and full load; the drift check and the longer windows guard it.
    points = [(prepared[cell], corner, state, *references[cell], settle.get((corner.name, cell, pin))) for corner, cell, pin, state in requests]
    delays = {}
    for (corner, cell, pin, state), found in zip(requests, characterise.arc_points(points, holds)):
        delays[corner.name, cell, state] = found

    # take the largest over the states of each figure
    values = {}
    for corner in point_list:
        found = {}
        for cell in cells:
            info = prepared[cell].info
            for pin in info.inputs:
                for at, kind in enumerate(CAPACITANCES):
                    found[Figure(cell, pin, kind)] = max(charges[corner.name, cell, state][at] for state in states[cell, pin])
                for when, chosen in arcs(info, pin):
                    for kind in DELAYS:
                        found[Figure(cell, pin, kind, when)] = max(delays[corner.name, cell, state][kind] for state in chosen)
        values[corner.process, corner.supply, corner.temperature] = found
    return values, references


# Report

def change_text(pair):
    return ", ".join(f"{change:+.1f}%" for change in pair)


def temperature_notes(point_map, shipped):
    """{point name: note} of every point that carries a temperature note against the shipped libraries."""
    found = {}
    for corner in point_map.values():
        note = corners.temperature_note(corner.temperature, shipped)
        if note is not None:
            found[corner.name] = note
    return found


def level_text(level):
    return level if isinstance(level, str) else f"{level:g}"


def parameter_list(names):
    return ", ".join(names) or "none"


def report_lines(analysis, point_map, notes, references, title, comment, runs=None, image=None, table=None):
    """The Markdown report: how the figures were taken, one table of every figure, and a summary."""
    lines = [f"# {title}", ""] + ([ranges.sentence(comment), ""] if comment else [])
    others = [point_map[levels].name for parameter in PARAMETERS for levels in perturbed(parameter)]
    lines += [f"The parameters are process ({', '.join(LEVELS['process'])}), supply ({', '.join(f'{level:.1f}' for level in LEVELS['supply'])} "
              f"times nom_voltage) and temperature ({', '.join(f'{level:g}' for level in LEVELS['temperature'])} C), around "
              f"{point_map[TYPICAL].name}. Each change is the figure at one perturbed point ({', '.join(others)}) in percent "
              "of its value at typical, low level first, as in Section 4.2 of the Algorithm Driven Transistor sizing thesis. "
              f"A parameter whose larger change lies below {SCREEN_PCT:g}% is screened out for that figure (Section 4.3), "
              "and the dominant parameter is the one with the largest change.", "",
              "Each correlation is Pearson's coefficient (equation 4.2, Section 4.5) over the 27 points of the full "
              "three-level factorial. Process is coded -1, 0 and +1 for ss, tt and ff, supply by its share of nom_voltage "
              "and temperature in C.", "",
              "A capacitance is the largest over the pin's sensitising states at the point's own capacitance slew. "
              "A delay is simulated at each point at the header's middle index_1 slew and the fourth load of the cell's "
              "index_2, with every edge after the cell's hold at that point. At the points that equal built corners the stage runs the build's own decks, with its holds and its settling windows; elsewhere the window scales the longest settling by the load. The arc with no when takes the "
              "largest over the pin's sensitising states. A pin without such an arc, as on XNOR2xp5, gives a delay for "
              "each when arc.", ""]
    loads = {}
    for cell, (slew, load) in references.items():
        loads.setdefault((slew, load), []).append(cell)
    lines += ["Reference points: " + "; ".join(f"{slew:g} ps and {load:g} fF for {', '.join(cells)}"
                                               for (slew, load), cells in loads.items()) + ".", ""]

    # name each point's temperature note
    by_note = {}
    for corner in point_map.values():
        if corner.name in notes:
            by_note.setdefault(notes[corner.name], []).append(corner.name)
    for note, names in by_note.items():
        lines += [f"Temperature note for {len(names)} points ({', '.join(names)}): {note}.", ""]

    heads = [f"{parameter.capitalize()} {level_text(LEVELS[parameter][0])}, {level_text(LEVELS[parameter][-1])}"
             + (" C" if parameter == "temperature" else "") for parameter in PARAMETERS]
    lines += ["| Cell | Pin | Figure | Typical | " + " | ".join(heads) + " | Dominant | Screened out | "
              + " | ".join(f"{parameter.capitalize()} ρ" for parameter in PARAMETERS) + " |",
              "|" + "---|" * (6 + 2 * len(PARAMETERS))]
    for found in analysis.sensitivities:
        figure = found.figure
        kind = figure.kind if figure.when is None else f"{figure.kind} when {figure.when}"
        lines.append(f"| {figure.cell} | {figure.pin} | {kind} | {found.typical:.4g} {figure.unit} | "
                     + " | ".join(change_text(found.changes[parameter]) for parameter in PARAMETERS)
                     + f" | {found.dominant} | {parameter_list(found.screened)} | "
                     + " | ".join(f"{found.correlations[parameter]:+.2f}" for parameter in PARAMETERS) + " |")

    # count the dominant and the kept parameters
    lines += ["", "## Summary", "", "Each group counts the figures that a parameter dominates and those for which screening "
              "keeps it.", "",
              "| Figures | Count | " + " | ".join(f"{parameter.capitalize()} dominates" for parameter in PARAMETERS) + " | "
              + " | ".join(f"{parameter.capitalize()} kept" for parameter in PARAMETERS) + " |",
              "|" + "---|" * (2 + 2 * len(PARAMETERS))]
    for group, kinds in (("Capacitances", CAPACITANCES), ("Delays", DELAYS)):
        chosen = [found for found in analysis.sensitivities if found.figure.kind in kinds]
        lines.append(f"| {group} | {len(chosen)} | "
                     + " | ".join(str(sum(found.dominant == parameter for found in chosen)) for parameter in PARAMETERS) + " | "
                     + " | ".join(str(sum(parameter not in found.screened for found in chosen)) for parameter in PARAMETERS) + " |")
    largest = max(abs(analysis.between[first, second]) for first in PARAMETERS for second in PARAMETERS if first != second)
    lines += ["", f"Between the parameters the largest coefficient over the factorial is {largest:.1e}, as a full factorial "
              "gives by construction."]
    if runs is not None:
        lines += ["", f"The stage planned {runs.cached + runs.simulated} ngspice runs: {runs.cached} came from the cache, "
                  f"which took {runs.cached_seconds / 60:.2f} CPU-min when first run, and {runs.simulated} were simulated in "
                  f"{runs.seconds / 60:.2f} CPU-min of ngspice."]
    if table is not None:
        lines += ["", f"Every value at every point, with each slope, stands in `{Path(table).name}`."]
    if image is not None:
        lines += ["", "The heat map gives each parameter's coefficient with the parameters above the line and with each "
                  "figure below it.", "", f"![Correlation matrix]({Path(image).name})"]
    return lines


def table_rows(analysis, point_map):
    """The CSV header and a row per figure, with its value at each of the 27 points."""
    header = ["cell", "pin", "kind", "when", "unit", "typical"]
    for parameter in PARAMETERS:
        header += [f"{parameter}_low_pct", f"{parameter}_high_pct", f"{parameter}_slope_per_{SLOPE_UNITS[parameter]}",
                   f"{parameter}_correlation"]
    header += ["dominant", "screened_out"] + [f"at_{point_map[levels].name}" for levels in factorial()]
    rows = [header]
    for found in analysis.sensitivities:
        figure = found.figure
        row = [figure.cell, figure.pin, figure.kind, figure.when or "", figure.unit, f"{found.typical:.6g}"]
        for parameter in PARAMETERS:
            row += [f"{change:.4f}" for change in found.changes[parameter]]
            row += [f"{found.slopes[parameter]:.6g}", f"{found.correlations[parameter]:.4f}"]
        row += [found.dominant, " ".join(found.screened)]
        row += [f"{analysis.values[levels][figure]:.6g}" for levels in factorial()]
        rows.append(row)
    return rows


def write_table(analysis, point_map, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(table_rows(analysis, point_map))
    return Path(path)


def write_heat_map(analysis, path):
    """The correlation matrix as a small PNG: each parameter, then each figure, against the three parameters."""
    labels = list(PARAMETERS) + [found.figure.short() for found in analysis.sensitivities]
    matrix = [[analysis.between[first, second] for second in PARAMETERS] for first in PARAMETERS]
    matrix += [[found.correlations[parameter] for parameter in PARAMETERS] for found in analysis.sensitivities]
    figure = matplotlib.figure.Figure(figsize=(4.2, 1.2 + 0.12 * len(labels)), dpi=80)
    FigureCanvasAgg(figure)
    axis = figure.subplots()
    image = axis.imshow(np.array(matrix), cmap="RdBu_r", vmin=-1, vmax=1, aspect="auto", interpolation="nearest")
    axis.axhline(len(PARAMETERS) - 0.5, color="black", linewidth=0.8)
    axis.set_xticks(range(len(PARAMETERS)), PARAMETERS, fontsize=7)
    axis.set_yticks(range(len(labels)), labels, fontsize=6)
    axis.xaxis.tick_top()
    bar = figure.colorbar(image, ax=axis, fraction=0.08, pad=0.03)
    bar.set_label("Pearson's coefficient", fontsize=7)
    bar.ax.tick_params(labelsize=6)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")
    return Path(path)


# Stage

@dataclasses.dataclass
class Outcome:
    analysis: Analysis
    points: dict  # {levels: Corner}
    notes: dict  # {point name: temperature note}
    references: dict  # {cell: (slew ps, load fF)}
    runs: pool.Tally
    report: Path
    table: Path
    image: Path


def built_holds(build, cells, point_map):
    """{(cell, corner name, vector): Settle} of the holds that the build used at the points that equal its corners,
    with the driver's, from the characterised results under build/raw."""
    found = {}
    for corner in point_map.values():
        for cell in cells:
            path = Path(build) / "raw" / corner.name / f"{cell}.json"
            if not path.exists():
                continue
            result = json.loads(path.read_text())
            for name, key in ((cell, "settle"), (characterise.DRIVER, "driver_settle")):
                for vector, entry in result[key].items():
                    found[name, corner.name, vector] = characterise.Settle(entry["hold"], entry["start"], entry["opening"])
    return found


def run_set(cells, build, comment, corner_folder=Path("corners")):
    """Measure the cells at the 27 points, analyse them, and write reports/sensitivity.md, .csv and .png under build.

    build is the set's folder, build/SET. The corner files of corner_folder name the points that they equal.
    """
    build = Path(build)
    nominal = kit.header("R").number("nom_voltage")
    point_map = points(nominal, mission_corners(corner_folder, nominal))
    notes = temperature_notes(point_map, kit.shipped_temperatures())
    print(f"sensitivity: {len(cells)} cells at {len(point_map)} points, {len(notes)} of them with a temperature note", flush=True)

    # measure every point
    before = dataclasses.replace(pool.TALLY)
    values, references = measure(cells, list(point_map.values()), build, built_holds(build, cells, point_map))
    after = pool.TALLY
    runs = pool.Tally(after.cached - before.cached, after.simulated - before.simulated,
                      after.seconds - before.seconds, after.cached_seconds - before.cached_seconds)
    analysis = analyse(values)

    # write the report files
    folder = build / "reports"
    table = write_table(analysis, point_map, folder / f"{REPORT}.csv")
    image = write_heat_map(analysis, folder / f"{REPORT}.png")
    report = folder / f"{REPORT}.md"
    title = f"Sensitivity to supply, temperature and process, {build.name} set"
    lines = report_lines(analysis, point_map, notes, references, title, comment, runs, image, table)
    report.write_text("\n".join(lines) + "\n")
    print(f"sensitivity: {len(analysis.sensitivities)} figures in {report}; {runs.cached + runs.simulated} runs, "
          f"{runs.cached} from the cache, {runs.simulated} simulated in {runs.seconds / 60:.2f} CPU-min", flush=True)
    return Outcome(analysis, point_map, notes, references, runs, report, table, image)
