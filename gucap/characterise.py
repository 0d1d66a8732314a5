"""Capacitance and timing of cells at corners"""

import dataclasses
import json
import math
import os
from pathlib import Path

from . import corners as corners_module
from . import deck, kit, logic, pool, tables

DRIVER = "INVx1_ASAP7_75t_R"
# The driver's load for the capacitance slew. With each cell at its own second load in the capacitance runs, it puts
# the written charges of the full set in the middle of playback's bound, as the guide's Capacitance slew describes.
DRIVER_LOAD_FF = 1.2
SETTLED_SHARE = 0.05
# largest drift of the output over a window's last quarter, as a share of the supply: over 184 swept arc decks it
# stayed within 0.093% at four output transitions, while at three 28 decks and at two 107 drifted further
DRIFT_LIMIT = 0.002
# An output settles to within 0.02% of its swing in four of its 10-90% transitions.
SETTLE_TRANSITIONS = 4
# times a point runs again with longer windows before its drift fails the build
RETRIES = 2
# Each vector's hold is the shortest of this ladder, 1 ns up by decades to 1 ms, after which a bracket's two starts,
# every node that can float from the low rail and from the high one, give each probe's measures within HOLD_DELAY_PS
# and the charge share. Past 1 ms a floating node at -55 C wanders by 1 to 12 mV with step and method, which puts a
# floor of 0.1% to 0.3% under every charge, so below the coldest shipped library the charges agree within 0.3%.
HOLD_LADDER_PS = tuple(10.0 ** power for power in range(3, 10))
HOLD_DELAY_PS = 0.1
HOLD_CHARGE_SHARE = 0.001
COLD_CHARGE_SHARE = 0.003
HOLD_TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# A second edge whose vector holds longer than this runs in a deck of its own from that vector's own start, since a
# long hold after an edge costs far more than one after the operating point: MAJx2_R pin B at A=0 C=1, cold_start,
# 5 ps and 11.52 fF took 0.75 s of CPU with a second hold of 100 us and 21.8 s with 1 ms.
SPLIT_HOLD_PS = 1e8
# the first edge's deck ends this long after its window, past the read of the output there
HEAD_MARGIN_PS = 4
HOLD_CHARGES = ("rise_capacitance", "fall_capacitance")
BRACKET = ("low", "high")


class CharacteriseError(Exception):
    pass


class UnsettledError(CharacteriseError):
    """The output still moves, or sits off its rail, at a window's end."""


@dataclasses.dataclass
class Prepared:
    info: kit.CellInfo
    subcircuit: kit.Subcircuit
    netlist: Path
    header: kit.Header


def check_function(info):
    """Raise where the cell's function does not parse or leaves a pin with no sensitising state."""
    for pin in info.inputs:
        logic.sensitising_states(info.function, info.inputs, pin, info.name)


def prepare(cell, build):
    """The kit step: the cell's netlist file, its pins, function and load index."""
    info = kit.cell_info(cell)
    check_function(info)
    subcircuit = kit.extract(cell)
    folder = Path(build) / "kit"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.sp"
    text = f"* {cell} from the kit's {kit.split_name(cell)[1]} netlist, with its PM_ parasitic subcircuits\n" + subcircuit.text
    if not netlist.exists() or netlist.read_text() != text:
        netlist.write_text(text)
    (folder / f"{cell}.json").write_text(json.dumps(dataclasses.asdict(info), indent=1) + "\n")
    return Prepared(info, subcircuit, netlist.resolve(), kit.header(kit.split_name(cell)[1]))


def thresholds(header, vdd):
    """Volts of each threshold, by name and edge."""
    found = {}
    for name in ("input", "output", "slew_lower", "slew_upper"):
        for edge in ("rise", "fall"):
            found[name, edge] = header.number(f"{name}_threshold_pct_{edge}") / 100 * vdd
    return found


def common(prepared, corner, start="uic"):
    return dict(model=str(corner.model), netlist=str(prepared.netlist), temperature=deck.fmt(corner.temperature),
                vdd=corner.vdd, cell=prepared.info.name, ports=deck.ports(prepared.subcircuit), start=start,
                rail_netlist=str(rail_netlist(prepared)) if start in BRACKET else "")


def includes(prepared, corner, start="uic"):
    return (str(corner.model), str(prepared.netlist)) + ((str(rail_netlist(prepared)),) if start in BRACKET else ())


def rail_netlist(prepared):
    """The file under the build's kit folder that holds the cell's subcircuit with every node that can float held at a
    rail, written where it is missing or differs."""
    path = pool.build_folder() / "kit" / f"{prepared.info.name}.rail.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = f"* {prepared.info.name} with every node that can float held at the rail port through the supply ramp\n"
    text += deck.rail_subcircuit(prepared.subcircuit)
    if not path.exists() or path.read_text() != text:
        partial = path.with_name(f"{path.name}.{os.getpid()}")
        partial.write_text(text)
        partial.replace(path)
    return path.resolve()


def vector(inputs, levels):
    """The label of an input vector, every input in the cell's order: A=1 B=0 C=1."""
    return " ".join(f"{name}={levels[name]}" for name in inputs)


def state_vectors(info, state):
    """The vectors before a pin's rising and its falling edge at a side state."""
    levels = state.level_map()
    return vector(info.inputs, levels | {state.pin: 0}), vector(info.inputs, levels | {state.pin: 1})


@dataclasses.dataclass(frozen=True)
class Settle:
    """How the edges from one vector start. hold (ps) comes before an edge that follows another edge in its deck. A
    deck whose first edge starts from the vector starts as start says (op, low or uic) and holds for opening (ps)."""
    hold: float
    start: str
    opening: float


def edge_settling(holds, prepared, corner, first, second):
    """((first start, second start), (first hold, second hold), second opening) of a measurement whose edges start from
    the vectors first and second, or ramped starts with no holds where holds is None. The first edge holds for its
    vector's opening and the second for its vector's hold. A deck of the second edge alone starts as the second vector
    does and holds for its opening."""
    if holds is None:
        return ("uic", "uic"), (0.0, 0.0), 0.0
    found = []
    for label in (first, second):
        key = (prepared.info.name, corner.name, label)
        if key not in holds:
            raise CharacteriseError(f"{prepared.info.name} at {corner.name} has no hold at {label}; find the holds first")
        found.append(holds[key])
    return (found[0].start, found[1].start), (found[0].opening, found[1].hold), found[1].opening


def measurement_decks(waveform, rise_slew, fall_slew, vdd, settle_window, derate, holds, opening, ramped):
    """[(line, input edges)] of a rise-then-fall measurement: one deck with both edges, or the first edge and the
    second in decks of their own where the second edge's hold passes SPLIT_HOLD_PS. The second edge's own deck holds
    for opening, and ramped says whether it starts from the supply ramp."""
    first, second = holds
    if second <= SPLIT_HOLD_PS:
        return [(deck.two_edges(waveform, rise_slew, fall_slew, vdd, settle_window, derate, holds), ("rise", "fall"))]
    head = deck.two_edges(waveform, rise_slew, fall_slew, vdd, settle_window, derate, (first, 0.0))
    head = dataclasses.replace(head, stop=head.first_end + HEAD_MARGIN_PS)
    tail = deck.one_edge(waveform, fall_slew, vdd, False, settle_window, derate, opening, ramped)
    return [(head, ("rise",)), (tail, ("fall",))]


def timeline_values(line, edges):
    """The times of a deck that measures the input edges given: each edge's start, the first window's end, the stop
    and the reads of the output's drift."""
    rising, falling = "rise" in edges, "fall" in edges
    spans = line.drift_spans
    values = dict(rise_start=deck.moment(line.rise_start) if rising else None,
                  fall_start=deck.moment(line.fall_start) if falling else None,
                  first_end=deck.moment(line.first_end), stop=round(line.stop, 3))
    if rising:
        values |= dict(drift_low=deck.moment(line.rise_start - spans[0]), drift_high=deck.moment(line.first_end - spans[1]))
    if falling:
        values["drift_end"] = deck.moment(round(line.stop, 3) - 2 - spans[2])
    return values


def charge_measures(edges):
    """The charge, level and drift measures of a deck that measures the input edges given."""
    found = ()
    if "rise" in edges:
        found += ("rise_charge", "settled_low", "settled_high", "drift_low", "drift_high")
    if "fall" in edges:
        found += ("fall_charge", "settled_end", "drift_end")
    return found


def joined(jobs):
    return jobs[0] if len(jobs) == 1 else pool.Joined(tuple(jobs))


def settled(result, expected, vdd, what):
    """Raise where the output has not reached its rail at the end of a window, or still drifts there.

    A window of two output transitions still ends within 5% of the rail, so the drift over the window's last
    quarter is what shows a window too short.
    """
    for name, level in expected.items():
        if abs(result[name] - level * vdd) > SETTLED_SHARE * vdd:
            raise UnsettledError(f"{what}: the output is at {result[name]:.3g} V at {name}, not at its rail; "
                                 "the window is too short or the side state is wrong")
        drift = name.replace("settled_", "drift_")
        if drift in result and abs(result[name] - result[drift]) > DRIFT_LIMIT * vdd:
            raise UnsettledError(f"{what}: the output still moves {1e3 * abs(result[name] - result[drift]):.3g} mV over "
                                 f"the last quarter of the window before {name}; the window is too short")


# Driver run

def driver_job(prepared, corner, holds=None):
    """INVx1_R driven at the header's second slew into DRIVER_LOAD_FF, each edge after the hold of its vector, where
    holds maps (cell, corner name, vector) to a Settle."""
    header = prepared.header
    slew = header.delay_index_1[1]
    load = DRIVER_LOAD_FF
    volts = thresholds(header, corner.vdd)
    pin = prepared.info.inputs[0]
    (start, _), hold, _ = edge_settling(holds, prepared, corner, f"{pin}=0", f"{pin}=1")
    span = deck.window(header.waveform, slew, load, load, header.number("slew_derate_from_library"))
    line = deck.two_edges(header.waveform, slew, slew, corner.vdd, lambda _: span, header.number("slew_derate_from_library"), hold)
    nets = {"VSS": "vss", "VDD": "vdd", pin: "in", prepared.info.output: "out"}
    wiring = common(prepared, corner, start) | {"ports": " ".join(nets[port] for port in prepared.subcircuit.ports)}
    text = deck.render("driver.sp", title=f"capacitance slew: {DRIVER} at {corner.name}", **wiring,
                       pin_wave=line.wave, load=deck.fmt(load), rise_start=deck.moment(line.rise_start),
                       fall_start=deck.moment(line.fall_start), stop=round(line.stop, 3),
                       rise_first=deck.fmt(volts["slew_lower", "rise"]), rise_second=deck.fmt(volts["slew_upper", "rise"]),
                       fall_first=deck.fmt(volts["slew_upper", "fall"]), fall_second=deck.fmt(volts["slew_lower", "fall"]),
                       **deck.step_values(line))
    return pool.Job(text, includes(prepared, corner, start), ("rise_transition", "fall_transition", "settled_end"), DRIVER, corner.name,
                    "driver")


def capacitance_slews(result, header, vdd, what):
    """{edge: slew in ps} of the driver's output, by the library's slew derate."""
    derate = header.number("slew_derate_from_library")
    settled(result, {"settled_end": 1}, vdd, what)
    return {"rise": result["rise_transition"] * 1e12 / derate, "fall": result["fall_transition"] * 1e12 / derate}


# Capacitance runs

def capacitance_load(info):
    """The cell's own second load, which its output carries in every capacitance run."""
    return info.index_2[1]


def capacitance_job(prepared, corner, state, slews, stretch=1, holds=None):
    """Charge into pin at one side state, for a rising and then a falling edge, each after the hold of its vector.
    stretch multiplies the window's settling part, and holds is as for driver_job."""
    info, header = prepared.info, prepared.header
    derate = header.number("slew_derate_from_library")
    load = capacitance_load(info)
    volts = thresholds(header, corner.vdd)
    starts, hold, opening = edge_settling(holds, prepared, corner, *state_vectors(info, state))
    settle, fixed = stretch * deck.FULL_LOAD_SETTLE_PS, stretch * deck.SETTLE_PS
    settle_window = lambda slew: deck.window(header.waveform, slew, load, info.index_2[-1], derate, settle, fixed)
    jobs = []
    for start, (line, edges) in zip(starts, measurement_decks(header.waveform, slews["rise"], slews["fall"], corner.vdd,
                                                              settle_window, derate, hold, opening, starts[1] != "op")):
        text = deck.render("capacitance.sp", title=f"capacitance: {info.name} pin {state.pin} at {state.label()}, {corner.name}",
                           **common(prepared, corner, start), state=state.label(), sides=list(state.levels), pin=state.pin,
                           output=info.output, pin_wave=line.wave, load=deck.fmt(load), **pin_thresholds(volts),
                           **timeline_values(line, edges), **deck.step_values(line))
        jobs.append(pool.Job(text, includes(prepared, corner, start), charge_measures(edges), info.name, corner.name, "capacitance"))
    return joined(jobs)


def capacitance_points(requests, holds=None, what="capacitance runs"):
    """(rise, fall) capacitance in fF of each (prepared, corner, state, slews, label) request, in order, with
    longer windows where the output still moves. holds maps (cell, corner name, vector) to a Settle; without it the
    edges have no hold."""
    def job(request, stretch):
        prepared, corner, state, slews, _ = request
        return capacitance_job(prepared, corner, state, slews, stretch, holds)

    def value(request, result):
        prepared, corner, state, _, label = request
        return capacitances(result, state, prepared.header, corner.vdd, label)

    return with_longer_windows(requests, job, value, what)


def pin_thresholds(volts):
    """The pin's slew thresholds, between which a deck takes the charge of each edge."""
    return dict(rise_low=deck.fmt(volts["slew_lower", "rise"]), rise_high=deck.fmt(volts["slew_upper", "rise"]),
                fall_high=deck.fmt(volts["slew_upper", "fall"]), fall_low=deck.fmt(volts["slew_lower", "fall"]))


def capacitances(result, state, header, vdd, what):
    """(rise, fall) capacitance in fF from one capacitance run."""
    high = 1 - state.output_low if state.sensitising else state.output_low
    settled(result, {"settled_low": state.output_low, "settled_high": high, "settled_end": state.output_low}, vdd, what)
    return charge_capacitances(result, header, vdd, what)


def charge_capacitances(result, header, vdd, what):
    """(rise, fall) capacitance in fF from the pin's charges of a capacitance or arc run."""
    rise_swing = (header.number("slew_upper_threshold_pct_rise") - header.number("slew_lower_threshold_pct_rise")) / 100 * vdd
    fall_swing = (header.number("slew_upper_threshold_pct_fall") - header.number("slew_lower_threshold_pct_fall")) / 100 * vdd
    # the source's current is negative while it charges the pin
    rise, fall = -result["rise_charge"] / rise_swing * 1e15, result["fall_charge"] / fall_swing * 1e15
    if rise <= 0 or fall <= 0:
        raise CharacteriseError(f"{what}: a charge of the wrong sign ({rise:.4g} fF rising, {fall:.4g} fF falling)")
    return rise, fall


# Arc runs

def arc_job(prepared, corner, state, slew, load, full_transition=None, stretch=1, holds=None):
    """One sensitising state at one slew and load: delay and transition of both output edges, each after the hold of
    its vector, where holds is as for driver_job.

    full_transition is the pin's output transition (ps) at its full load and slowest slew, which sets the settling
    window. Without it the window is the generous default. stretch multiplies the window's settling part.
    """
    info, header = prepared.info, prepared.header
    derate = header.number("slew_derate_from_library")
    volts = thresholds(header, corner.vdd)
    full_load = info.index_2[-1]
    settle = deck.FULL_LOAD_SETTLE_PS if full_transition is None else SETTLE_TRANSITIONS * full_transition
    if stretch != 1:
        settle, fixed = stretch * settle, stretch * deck.SETTLE_PS
        settle_window = lambda edge_slew: deck.window(header.waveform, edge_slew, load, full_load, derate, settle, fixed)
    else:
        settle_window = lambda edge_slew: deck.window(header.waveform, edge_slew, load, full_load, derate, settle)
    starts, hold, opening = edge_settling(holds, prepared, corner, *state_vectors(info, state))
    positive = state.sense == "positive_unate"
    jobs = []
    for start, (line, inputs) in zip(starts, measurement_decks(header.waveform, slew, slew, corner.vdd, settle_window, derate, hold, opening,
                                                                     starts[1] != "op")):
        edges, expected = [], ()
        for input_edge in inputs:
            began = line.rise_start if input_edge == "rise" else line.fall_start
            output_edge = input_edge if positive else ("fall" if input_edge == "rise" else "rise")
            first, second = (("slew_lower", "slew_upper") if output_edge == "rise" else ("slew_upper", "slew_lower"))
            edges.append(dict(input=input_edge, output=output_edge, start=deck.moment(began),
                              input_mid=deck.fmt(volts["input", input_edge]), output_mid=deck.fmt(volts["output", output_edge]),
                              output_first=deck.fmt(volts[first, output_edge]), output_second=deck.fmt(volts[second, output_edge])))
            expected += (f"{output_edge}_delay", f"{output_edge}_transition")
        edge_starts = [line.rise_start if edge == "rise" else line.fall_start for edge in inputs]
        windows = deck.edge_windows(edge_starts, deck.duration(header.waveform, slew, derate), settle / SETTLE_TRANSITIONS, load,
                                    full_load)
        text = deck.render("arc.sp", title=f"arc: {info.name} pin {state.pin} at {state.label()}, slew {slew:g} ps, load {load:g} fF, {corner.name}",
                           **common(prepared, corner, start), state=state.label(), sides=list(state.levels), pin=state.pin,
                           output=info.output, pin_wave=line.wave, load=deck.fmt(load), edges=edges,
                           options=deck.ARC_OPTIONS, **deck.step_values(line, windows, deck.EDGE_STEP_PS, deck.QUIET_STEP_PS),
                           **pin_thresholds(volts), **timeline_values(line, inputs))
        jobs.append(pool.Job(text, includes(prepared, corner, start), expected + charge_measures(inputs), info.name, corner.name, "arc"))
    return joined(jobs)


def with_longer_windows(requests, job, value, what):
    """value(request, result) of each request, in order, where job(request, stretch) is its run.

    A request whose output still moves, or sits off its rail, at a window's end runs again with its windows'
    settling doubled, up to RETRIES times, and only then fails. Light loads need it most, where a slow cell's own
    delay outlasts a window scaled to the load.
    """
    answers = [None] * len(requests)
    waiting = list(range(len(requests)))
    for attempt in range(RETRIES + 1):
        stretch = 2 ** attempt
        jobs = [job(requests[at], stretch) for at in waiting]
        failed = []
        for at, result in zip(waiting, pool.run(jobs, what if attempt == 0 else f"{what} with windows {stretch} times longer")):
            try:
                answers[at] = value(requests[at], result)
            except UnsettledError:
                if attempt == RETRIES:
                    raise
                failed.append(at)
        waiting = failed
        if not waiting:
            break
    return answers


def arc_points(requests, holds=None, what="arc runs"):
    """{kind: ps} of each (prepared, corner, state, slew, load, full_transition) request, in order, with longer
    windows where the output still moves. holds is as for capacitance_points."""
    def job(request, stretch):
        return arc_job(*request, stretch=stretch, holds=holds)

    def value(request, result):
        prepared, corner, state, slew, load, _ = request
        label = f"{prepared.info.name} pin {state.pin} at {state.label()}, {corner.name}, slew {slew:g} ps, load {load:g} fF"
        return arc_values(result, state, prepared.header, corner.vdd, label)

    return with_longer_windows(requests, job, value, what)


def settling_job(prepared, corner, pin, holds=None):
    """The pin's first sensitising state at the slowest slew and the full load, in the generous window."""
    info = prepared.info
    state = logic.sensitising_states(info.function, info.inputs, pin, info.name)[0]
    return arc_job(prepared, corner, state, prepared.header.delay_index_1[-1], info.index_2[-1], holds=holds)


# Holds

@dataclasses.dataclass(frozen=True)
class Probe:
    """One edge of a pin at a side state, from the vector before it, at one slew and load."""
    state: logic.SideState
    rising: bool
    slew: float
    load: float

    @property
    def edge(self):
        return "rise" if self.rising else "fall"

    def output_edge(self):
        """The output's edge, or None where the state holds the output."""
        if not self.state.sensitising:
            return None
        return self.edge if self.state.sense == "positive_unate" else ("fall" if self.rising else "rise")

    def vector(self, info):
        return state_vectors(info, self.state)[0 if self.rising else 1]

    def text(self, info):
        return (f"{info.name} pin {self.state.pin} {'rising' if self.rising else 'falling'} at {self.state.label()}, "
                f"{self.slew:g} ps")


def hold_probes(prepared):
    """The edges that find a cell's holds: each pin's rising and falling edge at every side state, at the first and
    the last slew of index_1 and the first load. Each vector before an edge takes the longest hold of its probes."""
    info, index = prepared.info, prepared.header.delay_index_1
    return [Probe(state, rising, slew, info.index_2[0]) for pin in info.inputs
            for state in logic.side_states(info.function, info.inputs, pin, info.name)
            for rising in (True, False) for slew in (index[0], index[-1])]


def probe_job(prepared, corner, probe, hold, start, outcome=""):
    """One edge from its vector after a hold of hold ps, started as start says. outcome is as for pool.Job."""
    info, header = prepared.info, prepared.header
    derate = header.number("slew_derate_from_library")
    volts = thresholds(header, corner.vdd)
    settle_window = lambda slew: deck.window(header.waveform, slew, probe.load, info.index_2[-1], derate)
    line = deck.one_edge(header.waveform, probe.slew, corner.vdd, probe.rising, settle_window, derate, hold, start != "op")
    edge, output_edge = probe.edge, probe.output_edge()
    first, second = ("slew_lower", "slew_upper") if probe.rising else ("slew_upper", "slew_lower")
    values = dict(pin_first=deck.fmt(volts[first, edge]), pin_second=deck.fmt(volts[second, edge]))
    expected = ["charge", "settled_before", "settled_end"]
    windows = []
    if output_edge:
        near, far = ("slew_lower", "slew_upper") if output_edge == "rise" else ("slew_upper", "slew_lower")
        values |= dict(input_mid=deck.fmt(volts["input", edge]), output_mid=deck.fmt(volts["output", output_edge]),
                       output_first=deck.fmt(volts[near, output_edge]), output_second=deck.fmt(volts[far, output_edge]))
        expected += ["delay", "transition"]
        windows = deck.edge_windows((line.first_end,), deck.duration(header.waveform, probe.slew, derate),
                                    deck.FULL_LOAD_SETTLE_PS / SETTLE_TRANSITIONS, probe.load, info.index_2[-1])
    text = deck.render("edge.sp", title=f"hold probe: {probe.text(info)}, {corner.name}, hold {hold / 1000:g} ns from {start}",
                       **common(prepared, corner, start), state=probe.vector(info), sides=list(probe.state.levels),
                       pin=probe.state.pin, output=info.output, pin_wave=line.wave, load=deck.fmt(probe.load), edge=edge,
                       output_edge=output_edge, start_time=deck.moment(line.first_end), stop=round(line.stop, 3),
                       options=deck.ARC_OPTIONS if output_edge else deck.OPTIONS,
                       **deck.step_values(line, windows, deck.EDGE_STEP_PS, deck.QUIET_STEP_PS) if output_edge else deck.step_values(line),
                       **values)
    return pool.Job(text, includes(prepared, corner, start), tuple(expected), info.name, corner.name, "hold probe", outcome)


def probe_values(prepared, corner, probe, result, what):
    """{measure: value} of a probe's run, delays in ps and charges in fF, once its output sat at its rails."""
    info, header = prepared.info, prepared.header
    before = probe.state.output_low if probe.rising else (1 - probe.state.output_low if probe.state.sensitising else probe.state.output_low)
    after = before if not probe.state.sensitising else 1 - before
    for name, level in (("settled_before", before), ("settled_end", after)):
        if abs(result[name] - level * corner.vdd) > SETTLED_SHARE * corner.vdd:
            raise UnsettledError(f"{what}: the output is at {result[name]:.3g} V at {name}, not at its rail")
    swing = (header.number(f"slew_upper_threshold_pct_{probe.edge}")
             - header.number(f"slew_lower_threshold_pct_{probe.edge}")) / 100 * corner.vdd
    # the source's current is negative while it charges the pin
    charge = (-result["charge"] if probe.rising else result["charge"]) / swing * 1e15
    if charge <= 0:
        raise CharacteriseError(f"{what}: a charge of the wrong sign ({charge:.4g} fF)")
    found = {f"{probe.edge}_capacitance": charge}
    output_edge = probe.output_edge()
    if output_edge:
        transition = result["transition"] * 1e12 / header.number("slew_derate_from_library")
        if transition <= 0:
            raise CharacteriseError(f"{what}: a {output_edge}_transition of {transition:.4g} ps is not positive")
        found |= {f"cell_{output_edge}": result["delay"] * 1e12, f"{output_edge}_transition": transition}
    return found


def charge_share(temperature, shipped):
    """The share within which a bracket's charges agree: wider below the coldest shipped library, where the numerical
    floor lies."""
    return COLD_CHARGE_SHARE if temperature < min(shipped.values()) else HOLD_CHARGE_SHARE


def bracket_gaps(low, high, share):
    """The measures on which the two starts differ by their bound or more: {kind: (low, high)}."""
    if set(low) != set(high):
        raise CharacteriseError(f"the two starts measured {sorted(low)} and {sorted(high)}, not the same measures")
    gaps = {}
    for kind in sorted(low):
        if kind not in HOLD_TIMES and kind not in HOLD_CHARGES:
            raise CharacteriseError(f"a bracket compares no measure named {kind}")
        values = (low[kind], high[kind])
        if not all(math.isfinite(value) for value in values):
            raise CharacteriseError(f"the two starts measured {kind} as {values[0]} and {values[1]}")
        bound = HOLD_DELAY_PS if kind in HOLD_TIMES else share * max(abs(values[0]), abs(values[1]))
        if not abs(values[1] - values[0]) < bound:
            gaps[kind] = values
    return gaps


def within_band(values, low, high, share):
    """Whether each measure of values lies between the two starts' values, widened by its bound."""
    if set(values) != set(low) or set(low) != set(high):
        raise CharacteriseError(f"the runs measured {sorted(values)}, {sorted(low)} and {sorted(high)}, not the same measures")
    for kind, value in values.items():
        edges = (low[kind], high[kind])
        bound = HOLD_DELAY_PS if kind in HOLD_TIMES else share * max(abs(edge) for edge in edges)
        if not min(edges) - bound < value < max(edges) + bound:
            return False
    return True


def find_holds(cells, corner_list, what="hold runs", probes=None):
    """({(cell, corner name, vector): Settle}, [Unsettled]) of each prepared cell at each corner.

    Stacked nodes that no transistor drives relax only by leakage, far more slowly when cold, so each vector's hold
    is proven from the cell's own runs. A bracket runs each probe twice at each hold of the ladder, once with every
    internal node started at the low rail and once at the high one, and the probe settles at the first hold where
    the two agree. A vector takes the longest hold of its probes. Then the probe that needed it runs from ngspice's
    own operating point up the ladder to that hold, and the vector starts there, holding until the run agrees with
    either start of the bracket. Where the operating point fails, or never agrees, the vector starts as the bracket's
    low start. A probe whose starts still differ at the ladder's last hold keeps that hold and is named in the list,
    and its vector opens where the run from the operating point first lies in the band between the two starts at
    that hold. probes(prepared, corner), where given, replaces hold_probes with the runs of a stage of its own.
    """
    chosen = probes or (lambda prepared, corner: hold_probes(prepared))
    entries = [(prepared, corner, probe) for prepared in cells for corner in corner_list for probe in chosen(prepared, corner)]
    shipped = kit.shipped_temperatures()
    shares = {corner.name: charge_share(corner.temperature, shipped) for corner in corner_list}

    def label(at, hold, start):
        prepared, corner, probe = entries[at]
        return f"{probe.text(prepared.info)}, {corner.name}, hold {hold_text(hold)} from the {start} start"

    # climb the ladder with both starts
    found, needed = {}, {}
    waiting = list(range(len(entries)))
    for hold in HOLD_LADDER_PS:
        wanted = [(at, start) for at in waiting for start in BRACKET]
        jobs = [probe_job(*entries[at], hold, start) for at, start in wanted]
        for (at, start), result in zip(wanted, pool.run(jobs, f"{what} at {hold / 1000:g} ns")):
            found[at, hold, start] = probe_values(*entries[at], result, label(at, hold, start))
        still = []
        for at in waiting:
            if bracket_gaps(found[at, hold, "low"], found[at, hold, "high"], shares[entries[at][1].name]):
                still.append(at)
            else:
                needed[at] = hold
        waiting = still
        if not waiting:
            break

    # keep the last hold where the starts still differ, and name what differs
    last = HOLD_LADDER_PS[-1]
    apart = set(waiting)
    unsettled = []
    for at in waiting:
        prepared, corner, probe = entries[at]
        needed[at] = last
        for measure, (low, high) in bracket_gaps(found[at, last, "low"], found[at, last, "high"], shares[corner.name]).items():
            bound = HOLD_DELAY_PS if measure in HOLD_TIMES else shares[corner.name] * max(abs(low), abs(high))
            unsettled.append(Unsettled(prepared.info.name, corner.name, probe.state.pin, probe.state.label(), probe.edge,
                                       probe.slew, measure, last, low, high, bound))

    # take each vector's longest hold, and the probe that needed it
    vectors = {}
    for at, (prepared, corner, probe) in enumerate(entries):
        key = (prepared.info.name, corner.name, probe.vector(prepared.info))
        if key not in vectors or needed[at] > needed[vectors[key]]:
            vectors[key] = at

    # climb the ladder from ngspice's own operating point at each vector, up to the vector's hold
    holds = {}
    climbing = sorted(vectors)
    for hold in HOLD_LADDER_PS:
        trying = [key for key in climbing if hold <= needed[vectors[key]]]
        jobs = [probe_job(*entries[vectors[key]], hold, "op", pool.OPERATING_POINT) for key in trying]
        for key, result in zip(trying, pool.run(jobs, f"{what} from the operating point at {hold / 1000:g} ns")):
            at = vectors[key]
            if pool.NO_OPERATING_POINT in result:
                holds[key] = Settle(needed[at], "low", needed[at])
                continue

            # Take the operating point where it meets the bracket. Where the bracket never met, the settled state lies
            # between its two starts at the last hold, and the operating point meets the band between them.
            values = probe_values(*entries[at], result, label(at, hold, "op"))
            low, high = found[at, needed[at], "low"], found[at, needed[at], "high"]
            if at in apart:
                meets = within_band(values, low, high, shares[key[1]])
            else:
                meets = any(not bracket_gaps(values, start, shares[key[1]]) for start in (low, high))
            if meets:
                holds[key] = Settle(needed[at], "op", hold)
            elif hold == needed[at]:
                holds[key] = Settle(needed[at], "low", needed[at])
        climbing = [key for key in climbing if key not in holds]
    return holds, unsettled


def hold_text(hold):
    """A hold (ps) in the unit of its size: 1 ns, 10 us, 1 ms."""
    for unit, size in (("ms", 1e9), ("us", 1e6), ("ns", 1e3)):
        if hold >= size:
            return f"{hold / size:g} {unit}"
    return f"{hold:g} ps"


@dataclasses.dataclass(frozen=True)
class Unsettled:
    """A probe whose two starts still differ past their bound at the ladder's last hold."""
    cell: str
    corner: str
    pin: str
    state: str
    edge: str
    slew: float
    measure: str
    hold: float
    low: float
    high: float
    bound: float

    def text(self):
        unit = "ps" if self.measure in HOLD_TIMES else "fF"
        return (f"{self.cell} pin {self.pin} {'rising' if self.edge == 'rise' else 'falling'} at {self.state}, {self.corner}, "
                f"{self.slew:g} ps: {self.measure} {self.low:.4f} {unit} from the low start and {self.high:.4f} {unit} from "
                f"the high start after {hold_text(self.hold)}")

    def gap(self):
        """The gap between the starts in bounds, which orders the probes from worst to least."""
        return abs(self.high - self.low) / self.bound


def full_transition(prepared, corner, pin, result):
    """The slower output transition (ps) of a settling run."""
    info = prepared.info
    state = logic.sensitising_states(info.function, info.inputs, pin, info.name)[0]
    found = arc_values(result, state, prepared.header, corner.vdd, f"{info.name} pin {pin} settling run at {corner.name}")
    return max(found["rise_transition"], found["fall_transition"])


def arc_values(result, state, header, vdd, what):
    """{kind: ps} of one arc run."""
    high = 1 - state.output_low
    settled(result, {"settled_low": state.output_low, "settled_high": high, "settled_end": state.output_low}, vdd, what)
    derate = header.number("slew_derate_from_library")
    found = {"cell_rise": result["rise_delay"] * 1e12, "rise_transition": result["rise_transition"] * 1e12 / derate,
             "cell_fall": result["fall_delay"] * 1e12, "fall_transition": result["fall_transition"] * 1e12 / derate}
    for kind in ("rise_transition", "fall_transition"):
        if found[kind] <= 0:
            raise CharacteriseError(f"{what}: {kind} of {found[kind]:.4g} ps is not positive")
    found["rise_capacitance"], found["fall_capacitance"] = charge_capacitances(result, header, vdd, what)
    return found


# Whole cells

def settle_table(holds, cell, corner_name):
    """{vector: {"hold": ps, "start": start}} of a cell at a corner, for the results file."""
    return {vector: dataclasses.asdict(settle) for (name, place, vector), settle in sorted(holds.items())
            if (name, place) == (cell, corner_name)}


def has_unconditioned(info, states):
    """Whether a pin gets an arc with no when: a pin of a cell with more inputs, whose states share one sense.

    Where the senses differ, as on XNOR2xp5, the largest entries over the states would pair an output edge with
    the wrong input edge, so such a pin is timed through its when arcs alone, as in the kit's libraries.
    """
    return len(info.inputs) > 1 and logic.common_sense(states) != "non_unate"


def expected_arcs(info, pin):
    """The when strings of every arc that a pin must have, None for the arc with no when."""
    states = logic.sensitising_states(info.function, info.inputs, pin, info.name)
    return [state.when() for state in states] + ([None] if has_unconditioned(info, states) else [])


def worst_tables(grid):
    """Each entry of the unconditioned arc: the largest over the pin's sensitising states."""
    return {kind: grid.worst(kind).tolist() for kind in tables.KINDS}


def characterise(cells, corner_list, build, arc_bound, passes=tables.PASSES):
    """Characterise cells at corners. Returns {(cell, corner name): result dict}, each pin with its side states' charges
    and its arcs; gucap.attributes.finish adds the capacitance attributes.

    arc_bound is the specification's (arc_error_pct, arc_error_ps), which the grid refinement holds to.
    """
    build = Path(build)
    prepared = {cell: prepare(cell, build) for cell in cells}
    driver = prepare(DRIVER, build)
    shipped = kit.shipped_temperatures()

    # hold of each cell and the driver at each corner
    held = [prepared[cell] for cell in cells] + ([] if DRIVER in prepared else [driver])
    print(f"holds: {len(held)} cells at {len(corner_list)} corners", flush=True)
    holds, unsettled = find_holds(held, corner_list)
    for probe in unsettled:
        print(f"  hold: {probe.text()}", flush=True)

    # capacitance slew of each corner
    print(f"capacitance slew at {len(corner_list)} corners", flush=True)
    slews = {}
    jobs = [driver_job(driver, corner, holds) for corner in corner_list]
    for corner, result in zip(corner_list, pool.run(jobs, "driver runs")):
        slews[corner.name] = capacitance_slews(result, driver.header, corner.vdd, f"{DRIVER} driver run at {corner.name}")

    # capacitance where no arc run serves it: every state at the capacitance slew, holding states at index_1 slews
    requests = []
    for cell, corner in ((cell, corner) for cell in cells for corner in corner_list):
        ready = prepared[cell]
        index = ready.header.delay_index_1
        for pin in ready.info.inputs:
            for state in logic.side_states(ready.info.function, ready.info.inputs, pin, cell):
                wanted = [("capacitance", slews[corner.name])]
                if not state.sensitising:
                    wanted += [(f"{slew:g}", {"rise": slew, "fall": slew}) for slew in index]
                for slew_name, pair in wanted:
                    requests.append((cell, corner, state, slew_name, pair))
    print(f"capacitance: {len(requests)} runs", flush=True)
    points = [(prepared[cell], corner, state, pair, f"{cell} pin {state.pin} at {state.label()}, {corner.name}, slew {slew_name}")
              for cell, corner, state, slew_name, pair in requests]
    charges = {}
    for (cell, corner, state, slew_name, _), found in zip(requests, capacitance_points(points, holds)):
        charges[cell, corner.name, state, slew_name] = found

    # settling time of each pin at its full load, from one run at the slowest slew
    calibration = [(cell, corner, pin) for cell in cells for corner in corner_list for pin in prepared[cell].info.inputs]
    jobs = [settling_job(prepared[cell], corner, pin, holds) for cell, corner, pin in calibration]
    settle = {}
    for (cell, corner, pin), result in zip(calibration, pool.run(jobs, "settling runs")):
        settle[cell, corner.name, pin] = full_transition(prepared[cell], corner, pin, result)

    # arcs on a refined grid
    generators, contexts = {}, {}
    for cell, corner in ((cell, corner) for cell in cells for corner in corner_list):
        ready = prepared[cell]
        for pin in ready.info.inputs:
            states = logic.sensitising_states(ready.info.function, ready.info.inputs, pin, cell)
            grid = tables.Grid(len(states), list(ready.header.delay_index_1), list(ready.info.index_2),
                               unconditioned=has_unconditioned(ready.info, states))
            key = (cell, corner.name, pin)
            contexts[key] = (ready, corner, states, grid, settle[key])
            generators[key] = tables.refine(grid, *arc_bound, passes)

    def runner(requests):
        return arc_points([(contexts[key][0], contexts[key][1], contexts[key][2][state], slew, load, contexts[key][4])
                           for key, (state, slew, load) in requests], holds)

    print(f"arcs: {len(generators)} pins", flush=True)
    grids = tables.drive(generators, runner)

    # charge of each sensitising state at the index_1 slews, from its arc runs at the capacitance deck's load
    for (cell, corner_name, pin), (ready, corner, states, grid, _) in contexts.items():
        load = capacitance_load(ready.info)
        for number, state in enumerate(states):
            for slew in ready.header.delay_index_1:
                found = grids[cell, corner_name, pin].values[number, slew, load]
                charges[cell, corner_name, state, f"{slew:g}"] = (found["rise_capacitance"], found["fall_capacitance"])

    # results per cell and corner
    results = {}
    for cell, corner in ((cell, corner) for cell in cells for corner in corner_list):
        ready = prepared[cell]
        note = corners_module.temperature_note(corner.temperature, shipped)
        pins = {}
        for pin in ready.info.inputs:
            every = logic.side_states(ready.info.function, ready.info.inputs, pin, cell)
            slew_names = [f"{slew:g}" for slew in ready.header.delay_index_1]
            entry = {"states": [{"levels": state.label(), "sense": state.sense,
                                 "rise": charges[cell, corner.name, state, "capacitance"][0],
                                 "fall": charges[cell, corner.name, state, "capacitance"][1],
                                 "slews": {name: list(charges[cell, corner.name, state, name]) for name in slew_names}}
                                for state in every]}
            grid = grids[cell, corner.name, pin]
            states = logic.sensitising_states(ready.info.function, ready.info.inputs, pin, cell)
            entry |= {
                "arcs": [],
                "index_1": grid.slews,
                "index_2": grid.loads,
                "misses": [dataclasses.asdict(miss) | {"levels": "the unconditioned arc" if miss.state is None else states[miss.state].label()}
                           for miss in grid.misses],
                "checked": grid.checked,
            }
            for number, state in enumerate(states):
                entry["arcs"].append({"when": state.when(), "sdf_cond": state.sdf_cond(), "sense": state.sense,
                                      "tables": {kind: grid.table(number, kind).tolist() for kind in tables.KINDS}})
            if grid.unconditioned:
                entry["arcs"].append({"when": None, "sdf_cond": None, "sense": logic.common_sense(states), "tables": worst_tables(grid)})
            pins[pin] = entry
        results[cell, corner.name] = {
            "cell": cell, "corner": dataclasses.asdict(corner), "note": note, "function": ready.info.function,
            "output": ready.info.output, "inputs": ready.info.inputs, "area": ready.info.area, "index_2": ready.info.index_2,
            "capacitance_slew": slews[corner.name], "settle": settle_table(holds, cell, corner.name),
            "driver_settle": settle_table(holds, DRIVER, corner.name), "pins": pins,
            "unsettled": [dataclasses.asdict(probe) for probe in unsettled if (probe.cell, probe.corner) == (cell, corner.name)],
        }
    return results
