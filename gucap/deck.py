"""Deck rendering"""

import bisect
import dataclasses
import os
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

TEMPLATES = Path(__file__).parent / "decks"
ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                 trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)

SUPPLY_RAMP_PS = 50
# the fixed part of a window's settling, which must cover a two-stage cell's own delay at a light load: at 30 ps,
# BUFx8_R at 5 ps and its first load still drifted 0.77% of the supply at a window's end, at 60 ps 0.05%
SETTLE_PS = 60
MAX_STEP_PS = 5
PRINT_STEP_PS = 1
# An absolute current tolerance of 0.1 nA, far below the pins' microamperes, ends a stall in which ngspice's
# default of 1 pA kept a MAJx2_R capacitance run at typical crawling for minutes. With reltol 1e-3 and the 5 ps
# largest step, transitions came out up to 0.5 ps off a 0.25 ps reference and charges up to 1.4% off, so every
# deck takes these tighter tolerances.
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-17 trtol=1 abstol=1e-10"
# Arc decks bound the step inside each edge's window and take trap with a tighter truncation error, since with the
# options above and a 5 ps step 60 of 184 swept arc points lay over 0.1 ps from a 0.25 ps run, mostly transitions
# at the slowest slew, where the solution lags by up to half a millivolt.
ARC_OPTIONS = "method=trap reltol=1e-4 chgtol=1e-17 trtol=0.5 abstol=1e-10"
EDGE_STEP_PS = 2
QUIET_STEP_PS = 10
# an edge's window runs from its start past the input's edge, one and a half output transitions at the point's load,
# and this margin, which covers BUFx8_R ending its transition 42 ps after a 5 ps edge's start at its first load
WINDOW_TAIL_TRANSITIONS = 1.5
WINDOW_MARGIN_PS = 60
STEP_BOUND_SOURCE = TEMPLATES / "step_bound.va"
# each window's end reads the output's drift over this last share of its settling part
DRIFT_SPAN = 0.25
# Longest settling of the output after an edge, at the last load of the cell's index. A weak cell at brown-out
# settles within 1% in about 1.5 ns there; the deck checks that it did.
FULL_LOAD_SETTLE_PS = 4000


class DeckError(Exception):
    pass


def step_bound_model(build):
    """The step bound's OSDI model under build, compiled from its Verilog-A once by openvaf."""
    model = Path(build) / "osdi" / "step_bound.osdi"
    if model.exists():
        return model
    if shutil.which("openvaf") is None:
        raise DeckError("openvaf is not on PATH; it compiles the arc decks' step bound")
    # compile under the final name in a folder of this process, since openvaf writes the file's name into the
    # library, and the same name gives the same bytes, and so the same cache keys, in every build
    partial = model.parent / f"compiling.{os.getpid()}" / model.name
    partial.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(STEP_BOUND_SOURCE), "-o", str(partial)], capture_output=True, text=True)
    if done.returncode != 0 or not partial.exists():
        raise DeckError(f"openvaf failed on {STEP_BOUND_SOURCE.name}: {(done.stdout + done.stderr).strip()[:300]}")
    partial.replace(model)
    partial.parent.rmdir()
    return model


def edge_windows(starts, duration, transition, load, full_load):
    """(start, end) ps of each edge's window, in which the arc deck bounds its step."""
    tail = WINDOW_TAIL_TRANSITIONS * transition * load / full_load + WINDOW_MARGIN_PS
    return [(start, start + duration + tail) for start in starts]


def step_bound_lines(windows):
    """A source that is high over each window, and the step bound that it controls."""
    points = [(0.0, 0.0)]
    for start, end in windows:
        points += [(start - 1, 0.0), (start, 1.0), (end, 1.0), (end + 1, 0.0)]
    return [f"vbound bound 0 pwl({pwl(points)})", "nbound bound step_bound",
            f".model step_bound step_bound fine={EDGE_STEP_PS:g}p coarse={QUIET_STEP_PS:g}p"]


def waveform_times(waveform, slew, derate=1.0):
    """The driver waveform's times (ps) at a slew (ps), interpolated between the rows of its index."""
    slews = waveform.slews
    wanted = slew * derate
    if not slews[0] <= wanted <= slews[-1]:
        raise DeckError(f"slew {slew:g} ps lies outside the driver waveform's index, {slews[0]:g} to {slews[-1]:g} ps")
    return np.array(_row_at(tuple(slews), tuple(map(tuple, waveform.times)), wanted))


@lru_cache(maxsize=4096)
def _row_at(slews, times, wanted):
    """The waveform's row of times at a slew, interpolated between its two nearest rows; every deck asks for it."""
    at = min(max(bisect.bisect_right(slews, wanted) - 1, 0), len(slews) - 2)
    share = (wanted - slews[at]) / (slews[at + 1] - slews[at])
    return tuple(low + share * (high - low) for low, high in zip(times[at], times[at + 1]))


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


def window(waveform, slew, load, full_load, derate=1.0, full_load_settle=FULL_LOAD_SETTLE_PS, fixed=None):
    """Time (ps) from an edge's start until the output has settled: the edge, a fixed part (SETTLE_PS where fixed is
    None) and a part that grows with the load."""
    if full_load <= 0:
        raise DeckError("the full load of a cell's index must be positive")
    return duration(waveform, slew, derate) + (SETTLE_PS if fixed is None else fixed) + full_load_settle * load / full_load


@dataclasses.dataclass
class Timeline:
    """Edge starts and stop (ps), the pin's PWL text, and for each window's end the span (ps) over which the
    output's drift is read: the last quarter of the window's settling part."""
    rise_start: float
    fall_start: float
    stop: float
    wave: str
    drift_spans: tuple = ()


def two_edges(waveform, rise_slew, fall_slew, vdd, settle_window, derate=1.0):
    """A pin that rises after settling and falls once the output has settled again.

    The settling before the first edge follows the supply ramp, so it leaves out the time of the input's edge.
    """
    rise_settling = settle_window(rise_slew) - duration(waveform, rise_slew, derate)
    fall_settling = settle_window(fall_slew) - duration(waveform, fall_slew, derate)
    rise_start = SUPPLY_RAMP_PS + rise_settling
    fall_start = rise_start + settle_window(rise_slew)
    stop = fall_start + settle_window(fall_slew)
    points = [(0.0, 0.0)]
    points += edge_points(waveform, rise_slew, rise_start, vdd, True, derate)
    points += edge_points(waveform, fall_slew, fall_start, vdd, False, derate)
    spans = (rise_settling * DRIFT_SPAN, rise_settling * DRIFT_SPAN, fall_settling * DRIFT_SPAN)
    return Timeline(rise_start, fall_start, stop, pwl(points), spans)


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
