"""Deck rendering"""

import dataclasses
from pathlib import Path

import jinja2
import numpy as np

from . import kit

TEMPLATES = Path(__file__).parent / "decks"
ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                 trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)

SUPPLY_RAMP_PS = 50
SETTLE_PS = 30
MAX_STEP_PS = 5
PRINT_STEP_PS = 1
# Arc decks take tighter tolerances than ngspice's: with reltol 1e-3 and the 5 ps largest step, transitions came
# out up to 0.5 ps off a 0.25 ps reference; with these, within 0.04 ps.
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16"
ARC_OPTIONS = "method=gear reltol=1e-4 chgtol=1e-17 trtol=1"
# Longest settling of the output after an edge, at the last load of the cell's index. A weak cell at brown-out
# settles within 1% in about 1.5 ns there; the deck checks that it did.
FULL_LOAD_SETTLE_PS = 4000


class DeckError(Exception):
    pass


def waveform_times(waveform, slew, derate=1.0):
    """The driver waveform's times (ps) at a slew (ps), interpolated between the rows of its index."""
    slews = np.array(waveform.slews, float)
    wanted = slew * derate
    if not slews[0] <= wanted <= slews[-1]:
        raise DeckError(f"slew {slew:g} ps lies outside the driver waveform's index, {slews[0]:g} to {slews[-1]:g} ps")
    times = np.array(waveform.times, float)
    return np.array([np.interp(wanted, slews, column) for column in times.T])


def edge_points(waveform, slew, start, vdd, rising, derate=1.0):
    """PWL (time ps, volts) pairs of one edge that starts at start (ps)."""
    times = waveform_times(waveform, slew, derate)
    shares = np.array(waveform.shares, float)
    shares = (shares - shares[0]) / (shares[-1] - shares[0])
    volts = shares * vdd if rising else (1 - shares) * vdd
    return [(start + time, level) for time, level in zip(times, volts)]


def pwl(points):
    return " ".join(f"{time:.6g}p {level:.6g}" for time, level in points)


def duration(waveform, slew, derate=1.0):
    return float(waveform_times(waveform, slew, derate)[-1])


def window(waveform, slew, load, full_load, derate=1.0, full_load_settle=FULL_LOAD_SETTLE_PS):
    """Time (ps) from an edge's start until the output has settled."""
    if full_load <= 0:
        raise DeckError("the full load of a cell's index must be positive")
    return duration(waveform, slew, derate) + SETTLE_PS + full_load_settle * load / full_load


@dataclasses.dataclass
class Timeline:
    rise_start: float
    fall_start: float
    stop: float
    wave: str


def two_edges(waveform, rise_slew, fall_slew, vdd, settle_window, first_rising=True, derate=1.0):
    """A pin that rises (or falls) after settling and turns back after the output has settled again."""
    first_slew, second_slew = (rise_slew, fall_slew) if first_rising else (fall_slew, rise_slew)
    first = SUPPLY_RAMP_PS + settle_window(first_slew)
    second = first + settle_window(first_slew)
    stop = second + settle_window(second_slew)
    start_level = 0.0 if first_rising else vdd
    points = [(0.0, start_level)]
    if not first_rising:
        points = [(0.0, 0.0), (float(SUPPLY_RAMP_PS), vdd)]
    points += edge_points(waveform, first_slew, first, vdd, first_rising, derate)
    points += edge_points(waveform, second_slew, second, vdd, not first_rising, derate)
    rise_start, fall_start = (first, second) if first_rising else (second, first)
    return Timeline(rise_start, fall_start, stop, pwl(points))


def render(template, **values):
    values.setdefault("ramp", SUPPLY_RAMP_PS)
    values.setdefault("max_step", MAX_STEP_PS)
    values.setdefault("print_step", PRINT_STEP_PS)
    values.setdefault("options", OPTIONS)
    return ENVIRONMENT.get_template(template).render(**values)


def ports(subcircuit):
    return " ".join(port.lower() for port in subcircuit.ports)


def fmt(value):
    return f"{value:.6g}"
