"""Kit capacitance at typical"""

import dataclasses
import json
import math
import statistics
from functools import lru_cache
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import kit, liberty, liberty_read, ranges

CORNER = "typical"
EDGES = ("rise", "fall")
# the bound on each median over the set, in percent
GATE_PCT = 25.0
# the locked reference limit for extracted netlists, which these are: the charge method itself agrees this closely
FLAVOUR_GATE_PCT = 10.0
SET = "set"
# histogram bin width, in percent
BIN_PCT = 2.5


class KitCapacitanceError(Exception):
    pass


def error_pct(value, shipped):
    """The signed error of a gucap value against the shipped one, in percent of the shipped value."""
    return 100 * (value - shipped) / shipped


def median(values):
    """The middle value, or the mean of the two middle values for an even count."""
    values = list(values)
    if not values:
        raise KitCapacitanceError("a median of no values")
    return statistics.median(values)


@dataclasses.dataclass
class Entry:
    """One pin and edge of a cell, in fF."""
    cell: str
    flavour: str
    pin: str
    edge: str
    shipped: float
    written: float
    like_for_like: float

    @property
    def written_error(self):
        return error_pct(self.written, self.shipped)

    @property
    def like_for_like_error(self):
        return error_pct(self.like_for_like, self.shipped)


@lru_cache(maxsize=None)
def femtofarads_per_unit(path):
    """fF per load unit of a shipped Liberty file, from its own header."""
    text = liberty_read.read_text(path)
    first = text.find("cell (")
    library = liberty_read.parse(text[:first] + "}\n" if first >= 0 else text, str(path))
    if "capacitive_load_unit" not in library.complex:
        raise KitCapacitanceError(f"shipped Liberty {Path(path).name}: header attribute capacitive_load_unit is missing")
    unit = " ".join(library.complex["capacitive_load_unit"][0]).lower()
    if unit not in liberty.FEMTOFARADS_PER_UNIT:
        raise KitCapacitanceError(f"shipped Liberty {Path(path).name}: capacitive_load_unit {unit} is none of "
                                  f"{', '.join(liberty.FEMTOFARADS_PER_UNIT)}")
    return liberty.FEMTOFARADS_PER_UNIT[unit]


@lru_cache(maxsize=None)
def shipped_cell(cell):
    """The cell's group in the shipped TT Liberty and that file's path."""
    try:
        return kit._shipped_cell(cell)
    except kit.KitError as error:
        raise KitCapacitanceError(f"no shipped value for {cell}: {error}") from None


def shipped_pin(cell, pin):
    """{edge: fF} of an input pin's rise_capacitance and fall_capacitance in the kit's shipped TT Liberty."""
    group, path = shipped_cell(cell)
    where = f"{Path(path).name}, cell {cell}"
    found = [entry for entry in group.all("pin") if entry.name == pin and entry.attributes.get("direction") == "input"]
    if not found:
        raise KitCapacitanceError(f"{where}: pin {pin} is not a shipped input pin")
    scale = femtofarads_per_unit(path)
    values = {}
    for edge in EDGES:
        key = f"{edge}_capacitance"
        if key not in found[0].attributes:
            raise KitCapacitanceError(f"{where}: pin {pin} has no {key}")
        try:
            value = float(found[0].attributes[key]) * scale
        except ValueError:
            raise KitCapacitanceError(f"{where}: pin {pin} has {key} {found[0].attributes[key]!r}, not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise KitCapacitanceError(f"{where}: pin {pin} has {key} {value:g}, not a positive capacitance")
        values[edge] = value
    return values


def like_for_like(cell, pin, entry, edge):
    """The largest charge (fF) over a per-cell JSON pin's side states and index_1 slews, for one edge."""
    try:
        _, largest = ranges.pin_sweep(entry, edge)
    except ranges.RangeError as error:
        raise KitCapacitanceError(f"{cell} pin {pin}: {error}") from None
    return max(largest)


def entries(results, corner=CORNER):
    """An entry for each pin and edge of the results at one corner, by cell, then pin, then edge."""
    chosen = [(cell, result) for (cell, name), result in sorted(results.items()) if name == corner]
    if not chosen:
        raise KitCapacitanceError(f"no cell was characterised at {corner}")
    found = []
    for cell, result in chosen:
        _, flavour = kit.split_name(cell)
        for pin, entry in result["pins"].items():
            shipped = shipped_pin(cell, pin)
            for edge in EDGES:
                found.append(Entry(cell, flavour, pin, edge, shipped[edge], entry[f"{edge}_capacitance"],
                                   like_for_like(cell, pin, entry, edge)))
    return found


@dataclasses.dataclass
class Medians:
    """Medians of one flavour or of the whole set, in percent."""
    count: int
    written: float
    like_for_like: float
    written_signed: float
    like_for_like_signed: float


def medians(found):
    """{flavour or SET: Medians} over the entries, the flavours in the kit's order.

    The gated medians are of absolute errors, so that errors of opposite sign add up rather than cancel. The signed
    medians give the direction only.
    """
    if not found:
        raise KitCapacitanceError("no entries to take medians of")
    groups = {flavour: [entry for entry in found if entry.flavour == flavour] for flavour in kit.FLAVOURS}
    groups = {name: group for name, group in groups.items() if group} | {SET: list(found)}
    return {name: Medians(len(group), median(abs(entry.written_error) for entry in group),
                          median(abs(entry.like_for_like_error) for entry in group),
                          median(entry.written_error for entry in group),
                          median(entry.like_for_like_error for entry in group))
            for name, group in groups.items()}


@dataclasses.dataclass
class Verdict:
    passed: bool
    bound: float
    misses: list
    flavour_bound: float = 10.0

    def text(self):
        if self.passed:
            return (f"The gate passes. Both medians over the set lie within {self.bound:g}%, and each flavour's "
                    f"like-for-like median within {self.flavour_bound:g}%.")
        return "The gate fails. " + " ".join(f"{miss}." for miss in self.misses)


def gate(found_medians, bound=GATE_PCT, flavour_bound=FLAVOUR_GATE_PCT):
    """The verdict: the two medians over the set each at most bound percent, and each flavour's like-for-like median
    at most flavour_bound percent."""
    whole = found_medians[SET]
    misses = [f"The {name} median over the set, {value:.2f}%, exceeds {bound:g}%"
              for name, value in (("written", whole.written), ("like-for-like", whole.like_for_like)) if not value <= bound]
    misses += [f"The like-for-like median of the {flavour} flavour, {found.like_for_like:.2f}%, exceeds {flavour_bound:g}%"
               for flavour, found in found_medians.items() if flavour != SET and not found.like_for_like <= flavour_bound]
    return Verdict(not misses, bound, misses, flavour_bound)


def group_name(name):
    return "Whole set" if name == SET else f"{name} ({kit.FLAVOURS[name]})"


def report_lines(found, found_medians, verdict, title, comment, images=()):
    """The Markdown comparison table, its medians and the gate's verdict."""
    lines = [f"# {title}", ""] + ([ranges.sentence(comment), ""] if comment else [])
    lines += ["Each row compares one pin and edge with the kit's shipped TT Liberty at typical. Shipped is the kit's "
              "`rise_capacitance` or `fall_capacitance`. Written is gucap's value at the capacitance slew. Like for like "
              "is gucap's largest charge over the pin's side states and the seven `index_1` slews, since the shipped "
              "value is the top of a slew sweep. Capacitances are in fF, and each error is 100 (gucap - shipped) / shipped, "
              "in percent.", ""]
    lines += ["| Cell | Pin | Edge | Shipped | Written | Error | Like for like | Error |", "|---|---|---|---|---|---|---|---|"]
    for entry in found:
        lines.append(f"| {entry.cell} | {entry.pin} | {entry.edge} | {entry.shipped:.4f} | {entry.written:.4f} | "
                     f"{entry.written_error:+.1f}% | {entry.like_for_like:.4f} | {entry.like_for_like_error:+.1f}% |")
    lines += ["", "## Medians", "",
              "The gate takes the medians of the absolute errors, so that errors of opposite sign add up rather than "
              "cancel. The signed medians show on which side of the shipped values gucap lies.", "",
              "| Flavour | Entries | Written | Like for like | Written, signed | Like for like, signed |",
              "|---|---|---|---|---|---|"]
    for name, value in found_medians.items():
        lines.append(f"| {group_name(name)} | {value.count} | {value.written:.1f}% | {value.like_for_like:.1f}% | "
                     f"{value.written_signed:+.1f}% | {value.like_for_like_signed:+.1f}% |")
    lines += ["", "## Verdict", "", verdict.text()]
    if images:
        lines += ["", "## Histograms", ""]
        lines += [f"![{name}]({Path(path).name})" for name, path in images]
    return lines


def histogram_bins(values):
    """Bin edges BIN_PCT apart that cover the values and zero."""
    low = math.floor(min(min(values), 0) / BIN_PCT) * BIN_PCT
    high = math.ceil(max(max(values), 0) / BIN_PCT) * BIN_PCT
    count = max(1, round((high - low) / BIN_PCT))
    return [low + at * BIN_PCT for at in range(count + 1)]


def write_histogram(found, flavour, path):
    """One small PNG with the written and the like-for-like errors of one flavour side by side."""
    chosen = [entry for entry in found if entry.flavour == flavour]
    panels = (("Written", [entry.written_error for entry in chosen]),
              ("Like for like", [entry.like_for_like_error for entry in chosen]))
    bins = histogram_bins(panels[0][1] + panels[1][1])
    figure = Figure(figsize=(6.4, 2.4), dpi=80)
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, 2, sharey=True)
    for axis, (name, values) in zip(axes, panels):
        axis.hist(values, bins=bins, color="0.45", edgecolor="white")
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_title(f"{group_name(flavour)}, {name.lower()}", fontsize=9)
        axis.set_xlabel("error against shipped (%)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("pins and edges", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")
    return Path(path)


def read_typical(build, name, cells):
    """The per-cell JSON results of a set at typical, by (cell, corner)."""
    found = {}
    for cell in cells:
        path = Path(build) / name / "cells" / CORNER / f"{cell}.json"
        if not path.exists():
            raise KitCapacitanceError(f"{path} is missing; run the characterise step first")
        found[cell, CORNER] = json.loads(path.read_text())
    return found


@dataclasses.dataclass
class Outcome:
    medians: dict
    verdict: Verdict
    report: Path
    images: list

    @property
    def passed(self):
        return self.verdict.passed


def check_set(cells, build, name, comment, bound=GATE_PCT, flavour_bound=FLAVOUR_GATE_PCT):
    """Compare a built set at typical with the shipped values, write the report and histograms, and judge."""
    found = entries(read_typical(build, name, cells))
    found_medians = medians(found)
    verdict = gate(found_medians, bound, flavour_bound)

    # draw each flavour of the set
    folder = Path(build) / name / "reports"
    images = [(group_name(flavour), write_histogram(found, flavour, folder / f"kit_capacitance_{CORNER}_{flavour}.png"))
              for flavour in found_medians if flavour != SET]

    # write the table
    report = folder / f"kit_capacitance_{CORNER}.md"
    lines = report_lines(found, found_medians, verdict, f"Kit capacitance at {CORNER}, {name} set", comment, images)
    report.write_text("\n".join(lines) + "\n")
    return Outcome(found_medians, verdict, report, [path for _, path in images])
