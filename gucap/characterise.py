"""Capacitance and timing of cells at corners"""

import dataclasses
import json
from pathlib import Path

from . import corners as corners_module
from . import deck, kit, logic, pool, tables

DRIVER = "INVx1_ASAP7_75t_R"
SETTLED_SHARE = 0.05
# largest drift of the output over a window's last quarter, as a share of the supply: over 184 swept arc decks it
# stayed within 0.093% at four output transitions, while at three 28 decks and at two 107 drifted further
DRIFT_LIMIT = 0.002
# An output settles to within 0.02% of its swing in four of its 10-90% transitions.
SETTLE_TRANSITIONS = 4
# times a point runs again with longer windows before its drift fails the build
RETRIES = 2
# The hold before each edge is the shortest of this ladder, 1 ns up by decades to 10 us, after which a hold ten times
# longer moves every measure of the cell's probes by less than HOLD_DELAY_PS and HOLD_CHARGE_SHARE. The ladder stops
# there for two reasons. Longer holds cost too much at -55 C: a MAJx2_R arc deck at cold_start took 0.35 s of CPU
# with 10 us holds, 7.2 s with 100 us and 82 s with 1 ms. Holds of a millisecond are also not trustworthy: NOR3xp33_R's
# fall charge at cold_start, pin A at B=0 C=1 and 320 ps, read 1.6429e-16 and 1.6669e-16 C after holds of 1 and 10 ms
# whose largest step was 5% of the hold, and 1.6475e-16 and 1.6416e-16 C at 0.5%.
HOLD_LADDER_PS = tuple(10.0 ** power for power in range(3, 8))
HOLD_DELAY_PS = 0.1
HOLD_CHARGE_SHARE = 0.001
HOLD_TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
HOLD_CHARGES = ("rise_capacitance", "fall_capacitance")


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


def common(prepared, corner):
    return dict(model=str(corner.model), netlist=str(prepared.netlist), temperature=deck.fmt(corner.temperature),
                vdd=corner.vdd, cell=prepared.info.name, ports=deck.ports(prepared.subcircuit))


def includes(prepared, corner):
    return (str(corner.model), str(prepared.netlist))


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


def drift_times(line):
    """Where the drift measures of a two-edge deck read the output: a span before each window's end."""
    ends = (line.rise_start, line.first_end, round(line.stop, 3) - 2)
    return {name: deck.moment(end - span) for name, end, span in zip(("drift_low", "drift_high", "drift_end"), ends, line.drift_spans)}


# Driver run

def driver_job(prepared, corner, hold=0.0):
    """INVx1_R driven at the header's second slew into the header's first load, each edge after a hold of hold ps."""
    header = prepared.header
    slew = header.delay_index_1[1]
    load = header.delay_index_2[0]
    volts = thresholds(header, corner.vdd)
    span = deck.window(header.waveform, slew, load, load, header.number("slew_derate_from_library"))
    line = deck.two_edges(header.waveform, slew, slew, corner.vdd, lambda _: span, header.number("slew_derate_from_library"), hold)
    nets = {"VSS": "vss", "VDD": "vdd", prepared.info.inputs[0]: "in", prepared.info.output: "out"}
    wiring = common(prepared, corner) | {"ports": " ".join(nets[port] for port in prepared.subcircuit.ports)}
    text = deck.render("driver.sp", title=f"capacitance slew: {DRIVER} at {corner.name}", **wiring,
                       pin_wave=line.wave, load=deck.fmt(load), rise_start=deck.moment(line.rise_start),
                       fall_start=deck.moment(line.fall_start), stop=round(line.stop, 3),
                       rise_first=deck.fmt(volts["slew_lower", "rise"]), rise_second=deck.fmt(volts["slew_upper", "rise"]),
                       fall_first=deck.fmt(volts["slew_upper", "fall"]), fall_second=deck.fmt(volts["slew_lower", "fall"]),
                       **deck.step_values(line))
    return pool.Job(text, includes(prepared, corner), ("rise_transition", "fall_transition", "settled_end"), DRIVER, corner.name, "driver")


def capacitance_slews(result, header, vdd, what):
    """{edge: slew in ps} of the driver's output, by the library's slew derate."""
    derate = header.number("slew_derate_from_library")
    settled(result, {"settled_end": 1}, vdd, what)
    return {"rise": result["rise_transition"] * 1e12 / derate, "fall": result["fall_transition"] * 1e12 / derate}


# Capacitance runs

def capacitance_job(prepared, corner, state, slews, stretch=1, hold=0.0):
    """Charge into pin at one side state, for a rising and then a falling edge, each after a hold of hold ps.
    stretch multiplies the window's settling part."""
    info, header = prepared.info, prepared.header
    derate = header.number("slew_derate_from_library")
    load = info.index_2[0]
    volts = thresholds(header, corner.vdd)
    settle, fixed = stretch * deck.FULL_LOAD_SETTLE_PS, stretch * deck.SETTLE_PS
    line = deck.two_edges(header.waveform, slews["rise"], slews["fall"], corner.vdd,
                          lambda slew: deck.window(header.waveform, slew, load, info.index_2[-1], derate, settle, fixed), derate,
                          hold)
    text = deck.render("capacitance.sp", title=f"capacitance: {info.name} pin {state.pin} at {state.label()}, {corner.name}",
                       **common(prepared, corner), state=state.label(), sides=list(state.levels), pin=state.pin,
                       output=info.output, pin_wave=line.wave, load=deck.fmt(load),
                       **pin_thresholds(volts),
                       rise_start=deck.moment(line.rise_start), fall_start=deck.moment(line.fall_start), stop=round(line.stop, 3),
                       first_end=deck.moment(line.first_end), **drift_times(line), **deck.step_values(line))
    expected = ("rise_charge", "fall_charge", "settled_low", "settled_high", "settled_end", "drift_low", "drift_high", "drift_end")
    return pool.Job(text, includes(prepared, corner), expected, info.name, corner.name, "capacitance")


def capacitance_points(requests, holds=None, what="capacitance runs"):
    """(rise, fall) capacitance in fF of each (prepared, corner, state, slews, label) request, in order, with
    longer windows where the output still moves. holds maps (cell, corner name) to the hold before each edge (ps);
    without it the edges have none."""
    def job(request, stretch):
        prepared, corner, state, slews, _ = request
        return capacitance_job(prepared, corner, state, slews, stretch, hold_of(holds, prepared, corner))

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

def arc_job(prepared, corner, state, slew, load, full_transition=None, stretch=1, hold=0.0):
    """One sensitising state at one slew and load: delay and transition of both output edges, each after a hold of
    hold ps.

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
    line = deck.two_edges(header.waveform, slew, slew, corner.vdd, settle_window, derate, hold)
    positive = state.sense == "positive_unate"
    edges = []
    for input_edge, start in (("rise", line.rise_start), ("fall", line.fall_start)):
        output_edge = input_edge if positive else ("fall" if input_edge == "rise" else "rise")
        first, second = (("slew_lower", "slew_upper") if output_edge == "rise" else ("slew_upper", "slew_lower"))
        edges.append(dict(input=input_edge, output=output_edge, start=deck.moment(start),
                          input_mid=deck.fmt(volts["input", input_edge]), output_mid=deck.fmt(volts["output", output_edge]),
                          output_first=deck.fmt(volts[first, output_edge]), output_second=deck.fmt(volts[second, output_edge])))
    windows = deck.edge_windows((line.rise_start, line.fall_start), deck.duration(header.waveform, slew, derate),
                                settle / SETTLE_TRANSITIONS, load, full_load)
    text = deck.render("arc.sp", title=f"arc: {info.name} pin {state.pin} at {state.label()}, slew {slew:g} ps, load {load:g} fF, {corner.name}",
                       **common(prepared, corner), state=state.label(), sides=list(state.levels), pin=state.pin,
                       output=info.output, pin_wave=line.wave, load=deck.fmt(load), edges=edges,
                       options=deck.ARC_OPTIONS, **deck.step_values(line, windows, deck.EDGE_STEP_PS, deck.QUIET_STEP_PS),
                       **pin_thresholds(volts),
                       rise_start=deck.moment(line.rise_start), fall_start=deck.moment(line.fall_start), stop=round(line.stop, 3),
                       first_end=deck.moment(line.first_end), **drift_times(line))
    expected = ("rise_delay", "rise_transition", "fall_delay", "fall_transition", "rise_charge", "fall_charge",
                "settled_low", "settled_high", "settled_end", "drift_low", "drift_high", "drift_end")
    return pool.Job(text, includes(prepared, corner), expected, info.name, corner.name, "arc")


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
        return arc_job(*request, stretch=stretch, hold=hold_of(holds, request[0], request[1]))

    def value(request, result):
        prepared, corner, state, slew, load, _ = request
        label = f"{prepared.info.name} pin {state.pin} at {state.label()}, {corner.name}, slew {slew:g} ps, load {load:g} fF"
        return arc_values(result, state, prepared.header, corner.vdd, label)

    return with_longer_windows(requests, job, value, what)


def settling_job(prepared, corner, pin, hold=0.0):
    """The pin's first sensitising state at the slowest slew and the full load, in the generous window."""
    info = prepared.info
    state = logic.sensitising_states(info.function, info.inputs, pin, info.name)[0]
    return arc_job(prepared, corner, state, prepared.header.delay_index_1[-1], info.index_2[-1], hold=hold)


def hold_of(holds, prepared, corner):
    """The hold (ps) before each edge of a cell's decks at a corner, or none where holds is None."""
    if holds is None:
        return 0.0
    key = (prepared.info.name, corner.name)
    if key not in holds:
        raise CharacteriseError(f"{prepared.info.name} at {corner.name} has no hold; find the holds first")
    return holds[key]


# Holds

def hold_probes(prepared):
    """The runs that find a cell's hold: every sensitising state's arc deck at the first load, and every side state's
    capacitance deck, each at the first and the last slew of index_1, as (kind, state, slew, load)."""
    info, index = prepared.info, prepared.header.delay_index_1
    slews = (index[0], index[-1])
    probes = [("arc", state, slew, info.index_2[0]) for pin in info.inputs
              for state in logic.sensitising_states(info.function, info.inputs, pin, info.name) for slew in slews]
    probes += [("capacitance", state, slew, None) for pin in info.inputs
               for state in logic.side_states(info.function, info.inputs, pin, info.name) for slew in slews]
    return probes


def probe_job(prepared, corner, probe, hold):
    kind, state, slew, load = probe
    if kind == "arc":
        return arc_job(prepared, corner, state, slew, load, hold=hold)
    return capacitance_job(prepared, corner, state, {"rise": slew, "fall": slew}, hold=hold)


def probe_values(prepared, corner, probe, result, label):
    """{measure: value} of a probe's run, delays in ps and charges in fF."""
    kind, state, _, _ = probe
    if kind == "arc":
        return arc_values(result, state, prepared.header, corner.vdd, label)
    return dict(zip(HOLD_CHARGES, capacitances(result, state, prepared.header, corner.vdd, label)))


def hold_moves(shorter, longer):
    """The measures that a hold ten times longer moves past their bound: {kind: (shorter, longer)}."""
    moved = {}
    for kind in HOLD_TIMES:
        if kind in longer and abs(longer[kind] - shorter[kind]) >= HOLD_DELAY_PS:
            moved[kind] = (shorter[kind], longer[kind])
    for kind in HOLD_CHARGES:
        if kind in longer and abs(longer[kind] - shorter[kind]) >= HOLD_CHARGE_SHARE * abs(longer[kind]):
            moved[kind] = (shorter[kind], longer[kind])
    return moved


def find_holds(cells, corner_list, what="hold runs", probes=None):
    """({(cell, corner name): ps}, [Unsettled]) of each prepared cell at each corner.

    Stacked nodes that no transistor drives relax only by leakage, far more slowly when cold, so the hold is found
    from the cell's own runs. Each probe climbs the ladder until a hold ten times longer moves none of its measures
    past the bound, and a cell takes the longest hold that any of its probes needs. A probe that the ladder's last
    hold leaves moving takes that hold and is named in the list. probes(prepared, corner), where given, replaces
    hold_probes with the runs of a stage of its own.
    """
    chosen = probes or (lambda prepared, corner: hold_probes(prepared))
    probes = [(prepared, corner, probe) for prepared in cells for corner in corner_list for probe in chosen(prepared, corner)]
    needed = {}
    found = {}
    waiting = list(range(len(probes)))
    for rung, hold in enumerate(HOLD_LADDER_PS):
        wanted = [(at, rung_hold) for at in waiting for rung_hold in ((hold, 10 * hold) if rung == 0 else (10 * hold,))]
        jobs = [probe_job(*probes[at], rung_hold) for at, rung_hold in wanted]
        for (at, rung_hold), result in zip(wanted, pool.run(jobs, f"{what} up to {10 * hold / 1000:g} ns")):
            prepared, corner, probe = probes[at]
            label = (f"{prepared.info.name} pin {probe[1].pin} at {probe[1].label()}, {corner.name}, {probe[0]} probe at "
                     f"{probe[2]:g} ps, hold {rung_hold / 1000:g} ns")
            found[at, rung_hold] = probe_values(prepared, corner, probe, result, label)
        still = []
        for at in waiting:
            if hold_moves(found[at, hold], found[at, 10 * hold]):
                still.append(at)
            else:
                needed[at] = hold
        waiting = still
        if not waiting:
            break
    # keep the ladder's last hold where a probe still moves, and name what moves
    last = HOLD_LADDER_PS[-1]
    unsettled = []
    for at in waiting:
        prepared, corner, (kind, state, slew, _) = probes[at]
        needed[at] = last
        for measure, (shorter, longer) in hold_moves(found[at, last], found[at, 10 * last]).items():
            unsettled.append(Unsettled(prepared.info.name, corner.name, state.pin, state.label(), kind, slew, measure,
                                       last, shorter, longer))
    holds = {}
    for at, (prepared, corner, _) in enumerate(probes):
        key = (prepared.info.name, corner.name)
        holds[key] = max(holds.get(key, 0.0), needed[at])
    return holds, unsettled


@dataclasses.dataclass(frozen=True)
class Unsettled:
    """A probe whose measure a hold ten times the ladder's last still moves past its bound."""
    cell: str
    corner: str
    pin: str
    state: str
    kind: str
    slew: float
    measure: str
    hold: float
    shorter: float
    longer: float

    def text(self):
        unit = "ps" if self.measure in HOLD_TIMES else "fF"
        return (f"{self.cell} pin {self.pin} at {self.state}, {self.corner}, {self.kind} run at {self.slew:g} ps: {self.measure} "
                f"{self.shorter:.4f} {unit} after {self.hold / 1e6:g} us and {self.longer:.4f} {unit} after {10 * self.hold / 1e6:g} us")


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
    jobs = [driver_job(driver, corner, holds[DRIVER, corner.name]) for corner in corner_list]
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
    jobs = [settling_job(prepared[cell], corner, pin, holds[cell, corner.name]) for cell, corner, pin in calibration]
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
        load = ready.info.index_2[0]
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
            "capacitance_slew": slews[corner.name], "hold": holds[cell, corner.name],
            "driver_hold": holds[DRIVER, corner.name], "pins": pins,
            "unsettled": [dataclasses.asdict(probe) for probe in unsettled if (probe.cell, probe.corner) == (cell, corner.name)],
        }
    return results
