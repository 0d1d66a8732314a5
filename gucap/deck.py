"""Deck rendering"""

import bisect
import dataclasses
import hashlib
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
# deck takes these tighter tolerances. Newton's voltage tolerance is 100 uV in place of 1 uV: with 1 uV a settled
# cell chattered by a nanovolt through a hold and held the step near 30 ns, and a 1 ms hold of a MAJx2_R arc deck at
# brown_out took 21,751 time points and 85 s, against 767 points and 0.4 s at 100 uV, with the delays 0.001 ps apart.
#
# A DC iteration limit of 3000, as signoff's own runs take, finds the operating point of OAI211xp5_R at -55 C, pin B
# falling at A1=0 A2=0 C=0, where the default of 100 and then gmin and source stepping failed.
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-17 trtol=1 abstol=1e-10 vntol=1e-4 itl1=3000"
# Arc decks bound the step inside each edge's window and take trap with a tighter truncation error, since with the
# options above and a 5 ps step 60 of 184 swept arc points lay over 0.1 ps from a 0.25 ps run, mostly transitions
# at the slowest slew, where the solution lags by up to half a millivolt.
ARC_OPTIONS = "method=trap reltol=1e-4 chgtol=1e-17 trtol=0.5 abstol=1e-10 vntol=1e-4 itl1=3000"
EDGE_STEP_PS = 2
QUIET_STEP_PS = 10
# an edge's window runs from its start past the input's edge, one and a half output transitions at the point's load,
# and this margin, which covers BUFx8_R ending its transition 42 ps after a 5 ps edge's start at its first load
WINDOW_TAIL_TRANSITIONS = 1.5
WINDOW_MARGIN_PS = 60
STEP_BOUND_SOURCE = TEMPLATES / "step_bound.va"
# A hold's step grows to this share of the hold, since nothing switches there; ngspice's own truncation error
# control still sets the step while the cell relaxes.
HOLD_STEP_SHARE = 0.05
# quiet time at the coarse step between the second hold's end and the second edge
HOLD_LEAD_PS = 20
# each window's end reads the output's drift over this last share of its settling part
DRIFT_SPAN = 0.25
# How an edge's deck starts: from ngspice's operating point at its first vector, or from 0 V with the supply ramped
# up and uic, with every node of the cell that can float held at the low or the high rail through the ramp, or free. An
# operating point takes Newton's method, then gmin and source stepping, and not ngspice's transient fallback (optran),
# which ran for minutes on NOR3xp33_R at A=1 B=0 C=1 and cold_start, where the other three fail, and which ends in no
# DC solution but in the state after a run from 0 V.
STARTS = ("op", "low", "high", "uic")
# A held node takes 10 mS towards its rail, which outdrives any transistor of a cell through the supply ramp, and the
# hold fades to nothing over the ramp's time, so that the node is free from the hold's start on. At 1 uS the ramp
# itself set NAND2xp5_R's NMOS stack node at A=0 B=1 and typical: it stood at 0.57 V 1 ns after the ramp from
# either rail, against 0.67 V settled, so the two starts agreed on a state that was not the settled one. .ic cannot start a node at a rail,
# since ngspice gives no initial condition to the BSIM-CMG devices' internal nodes, and the charge that NOR3xp33_L's
# PMOS stack node shared with them in the first femtoseconds left it at 0.08 V, not the 0.7 V it was given. Nor can
# an operating point with the nodes held: at the ss point at 90% supply and -55 C, NAND2xp5_L's ended with its
# output at 1.5e18 V, and the run stopped on its first time step.
RAIL_SIEMENS = 1e-2
# Longest settling of the output after an edge, at the last load of the cell's index. A weak cell at brown-out
# settles within 1% in about 1.5 ns there; the deck checks that it did.
FULL_LOAD_SETTLE_PS = 4000


class DeckError(Exception):
    pass


def step_bound_model(build):
    """The step bound's OSDI model under build, compiled from its Verilog-A once by openvaf.

    The model lies in a folder named by its source's digest, so that a changed source compiles again.
    """
    source = hashlib.sha256(STEP_BOUND_SOURCE.read_bytes()).hexdigest()[:16]
    model = Path(build) / "osdi" / source / "step_bound.osdi"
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


def rail_subcircuit(subcircuit):
    """The cell's subcircuit as NAME_from_rail with one more port, RAIL, and every node that can float held at RAIL
    through the supply ramp. The kit's PM_ subcircuits stay as they are, so a deck includes this file beside the cell's
    own.

    A node can float where no port, no gate and no source joins its wiring, as a stack node between two transistors.
    Holding the others too kicks the floating ones when they let go: XNOR2xp5_R's PMOS stack node at A=1 B=0 and
    typical, held at 0 V, jumped to 0.054 V as pin A's gate wiring came back from the low rail, above its settled
    0.029 V, so the low start no longer lay below it.
    """
    lines = [line for line in subcircuit.text.split("\n") if line.strip() and not line.startswith("*")]
    opening = [at for at, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", subcircuit.name.lower()]]
    if len(opening) != 1:
        raise DeckError(f"{subcircuit.name}: the netlist holds {len(opening)} subcircuits of that name")
    body = []
    for line in lines[opening[0] + 1:]:
        if line.split()[0].lower() == ".ends":
            break
        body.append(line)
    else:
        raise DeckError(f"{subcircuit.name}: the subcircuit has no .ends")

    # group the nets that wiring joins, a PM_ instance's nets past its reference and a resistor's two ends
    names, parent, driven = {}, {}, set()

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == ".":
            continue
        if kind in "nm":
            terminals = words[1:5]
            driven.add(words[2].lower())
        elif kind == "x":
            terminals = words[2:-1]
        elif kind in "rc":
            terminals = words[1:3]
        elif kind in "eg":
            terminals = words[1:5]
            driven.update(word.lower() for word in terminals)
        elif kind in "ldvib":
            terminals = words[1:3]
            driven.update(word.lower() for word in terminals)
        else:
            raise DeckError(f"{subcircuit.name}: no rule names the nets of the line {line!r}")
        for net in terminals:
            names.setdefault(net.lower(), net)
        if kind in "xr":
            for net in terminals[1:]:
                parent[root(net.lower())] = root(terminals[0].lower())

    # hold the groups that can float: no port, no gate and nothing that a source drives
    driven |= {port.lower() for port in subcircuit.ports} | {"0", "gnd"}
    groups = {}
    for net in names:
        groups.setdefault(root(net), []).append(net)
    nets = {net: names[net] for members in groups.values() if not set(members) & driven for net in members}
    fade = f"max(0, 1 - time/{SUPPLY_RAMP_PS:g}e-12)"
    sources = [f"brail{number} rail {net} i={RAIL_SIEMENS:g}*{fade}*(v(rail)-v({net}))"
               for number, net in enumerate(sorted(nets.values(), key=str.lower))]
    head = f".subckt {subcircuit.name}_from_rail {' '.join(subcircuit.ports)} rail"
    return "\n".join([head, *body, *sources, ".ends"]) + "\n"


def edge_windows(starts, duration, transition, load, full_load):
    """(start, end) ps of each edge's window, in which the arc deck bounds its step."""
    tail = WINDOW_TAIL_TRANSITIONS * transition * load / full_load + WINDOW_MARGIN_PS
    return [(start, start + duration + tail) for start in starts]


def step_bound_lines(windows, holds=(), fine=EDGE_STEP_PS, coarse=QUIET_STEP_PS, share=None):
    """A source that is high over each edge window and low over each hold, and the step bound that it controls.

    The step is fine (ps) in a window, the hold's own step in a hold, and coarse elsewhere.
    """
    marks = [(start, end, 1.0) for start, end in windows] + [(start, end, -1.0) for start, end in holds]
    points = [(0.0, 0.0)]
    for start, end, level in sorted(marks):
        # a hold that meets the window before it starts a step later, so that the source's times keep rising
        start = max(start, points[-1][0] + 2)
        points += [(start - 1, 0.0), (start, level), (end, level), (end + 1, 0.0)]
    step = max([hold_step(end - start, share) for start, end in holds] + [coarse])
    return [f"vbound bound 0 pwl({pwl(points)})", "nbound bound step_bound",
            f".model step_bound step_bound fine={fine:g}p coarse={coarse:g}p hold={step:g}p"]


def hold_step(hold, share=None):
    """The largest step (ps) of a hold of hold ps, by default HOLD_STEP_SHARE of it."""
    return max(QUIET_STEP_PS, (HOLD_STEP_SHARE if share is None else share) * hold)


def step_values(line, windows=(), fine=MAX_STEP_PS, coarse=MAX_STEP_PS, share=None):
    """The template values that bound a deck's step: the bound's lines over the edge windows and the timeline's
    holds, and tran's largest step, which the bound narrows everywhere but in a hold. share, where given, replaces
    HOLD_STEP_SHARE."""
    holds = [hold_step(end - start, share) for start, end in line.holds]
    return dict(bound=step_bound_lines(windows, line.holds, fine, coarse, share), max_step=max([coarse] + holds))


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
    return " ".join(f"{moment(time)}p {level:.6g}" for time, level in points)


def duration(waveform, slew, derate=1.0):
    return float(waveform_times(waveform, slew, derate)[-1])


def window(waveform, slew, load, full_load, derate=1.0, full_load_settle=FULL_LOAD_SETTLE_PS, fixed=None):
    """Time (ps) from an edge's start until the output has settled: the edge, a fixed part (SETTLE_PS where fixed is
    None) and a part that grows with the load."""
    if full_load <= 0:
        raise DeckError("the full load of a cell's index must be positive")
    return duration(waveform, slew, derate) + (SETTLE_PS if fixed is None else fixed) + full_load_settle * load / full_load


def check_start(start):
    if start not in STARTS:
        raise DeckError(f"start {start!r} is none of {', '.join(STARTS)}")
    return start


@dataclasses.dataclass
class Timeline:
    """Edge starts, the first window's end and the stop (ps), the pin's PWL text, each hold as (start, end) ps, and
    for the reads before the first edge, at the first window's end and at the stop the span (ps) over which the
    output's drift is read."""
    rise_start: float
    fall_start: float
    stop: float
    wave: str
    drift_spans: tuple = ()
    first_end: float = 0.0
    holds: tuple = ()


def two_edges(waveform, rise_slew, fall_slew, vdd, settle_window, derate=1.0, holds=(0.0, 0.0)):
    """A pin that rises after settling and falls once the output has settled again.

    holds gives the hold (ps) before each edge, at that edge's vector, so that each starts from its own settled state.
    The first edge also waits out the window's settling part after its hold, and the second a short lead. The step
    grows through a hold, where nothing switches. Without holds, the settling before the first edge follows the
    supply ramp and leaves out the time of the input's edge, and the second edge follows the first window at once.
    """
    first, second = holds
    if first < 0 or second < 0:
        raise DeckError(f"holds of {first:g} and {second:g} ps; a hold is never negative")
    rise_settling = settle_window(rise_slew) - duration(waveform, rise_slew, derate)
    fall_settling = settle_window(fall_slew) - duration(waveform, fall_slew, derate)
    spans = (rise_settling * DRIFT_SPAN, rise_settling * DRIFT_SPAN, fall_settling * DRIFT_SPAN)
    if first > 0 or second > 0:
        # the output settles after the supply ramp over the window's settling part, since the hold may be shorter
        rise_start = SUPPLY_RAMP_PS + first + rise_settling
        first_end = rise_start + settle_window(rise_slew)
        fall_start = first_end + second + HOLD_LEAD_PS
        spells = ((SUPPLY_RAMP_PS, SUPPLY_RAMP_PS + first), (first_end, first_end + second))
    else:
        rise_start = SUPPLY_RAMP_PS + rise_settling
        first_end = fall_start = rise_start + settle_window(rise_slew)
        spells = ()
    stop = fall_start + settle_window(fall_slew)
    points = [(0.0, 0.0)]
    points += edge_points(waveform, rise_slew, rise_start, vdd, True, derate)
    points += edge_points(waveform, fall_slew, fall_start, vdd, False, derate)
    return Timeline(rise_start, fall_start, stop, pwl(points), spans, first_end,
                    tuple((start, end) for start, end in spells if end > start))


def one_edge(waveform, slew, vdd, rising, settle_window, derate=1.0, hold=0.0, ramped=False):
    """A pin that holds at its level and then makes one edge, a short lead after the hold, as a second edge does.
    A ramped pin starts at 0 V and reaches its level with the supply ramp.

    rise_start or fall_start is the edge's start and the other is None.
    """
    if hold < 0:
        raise DeckError(f"a hold of {hold:g} ps; a hold is never negative")
    start = SUPPLY_RAMP_PS + hold + HOLD_LEAD_PS
    stop = start + settle_window(slew)
    level = 0.0 if rising else vdd
    points = ([(0.0, 0.0), (SUPPLY_RAMP_PS, level)] if ramped else [(0.0, level)]) + edge_points(waveform, slew, start, vdd, rising, derate)
    spells = ((SUPPLY_RAMP_PS, SUPPLY_RAMP_PS + hold),) if hold > 0 else ()
    span = (settle_window(slew) - duration(waveform, slew, derate)) * DRIFT_SPAN
    return Timeline(start if rising else None, None if rising else start, stop, pwl(points), (span, span, span), start, spells)


def render(template, **values):
    check_start(values.setdefault("start", "uic"))
    values.setdefault("ramp", SUPPLY_RAMP_PS)
    values.setdefault("max_step", MAX_STEP_PS)
    values.setdefault("print_step", PRINT_STEP_PS)
    values.setdefault("options", OPTIONS)
    return ENVIRONMENT.get_template(template).render(**values)


def ports(subcircuit):
    return " ".join(port.lower() for port in subcircuit.ports)


def fmt(value):
    return f"{value:.6g}"


def moment(time):
    """A time in ps to 1 fs, since a hold puts edges microseconds into a deck, where six digits lose picoseconds."""
    return f"{round(time, 3):.15g}"
