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
# An absolute current tolerance of 0.1 nA, far below the pins' microamperes, ends a stall in which ngspice's
# default of 1 pA kept a MAJx2_R capacitance run at typical crawling for minutes. With reltol 1e-3 and the 5 ps
# largest step, transitions came out up to 0.5 ps off a 0.25 ps reference and charges up to 1.4% off, so every
# deck takes these tighter tolerances.
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-17 trtol=1 abstol=1e-10"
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


def two_edges(waveform, rise_slew, fall_slew, vdd, settle_window, derate=1.0):
    """A pin that rises after settling and falls once the output has settled again."""
    rise_start = SUPPLY_RAMP_PS + settle_window(rise_slew)
    fall_start = rise_start + settle_window(rise_slew)
    stop = fall_start + settle_window(fall_slew)
    points = [(0.0, 0.0)]
    points += edge_points(waveform, rise_slew, rise_start, vdd, True, derate)
    points += edge_points(waveform, fall_slew, fall_start, vdd, False, derate)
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
