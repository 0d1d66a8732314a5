"""Load-substitution playback"""

import dataclasses
import itertools
import json
from pathlib import Path

from . import characterise, deck, liberty_read, pool, ranges

DRIVER = characterise.DRIVER
EDGES = ("rise", "fall")
# bounds from the architecture, Checks that gucap owns
CHARGE_SHARE = 0.05
CHARGE_FEMTOFARADS = 0.05
TIME_SHARE = 0.05
TIME_PICOSECONDS = 2.0
FEMTOFARADS_PER_UNIT = {"ff": 1.0, "pf": 1000.0}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


class PlaybackError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Written:
    """One edge of a pin as the library gives it, in fF."""
    value: float
    low: float
    high: float


@dataclasses.dataclass
class Library:
    thresholds: dict
    pins: dict  # {pin: {edge: Written}}


def positive_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlaybackError(f"{what} is {text!r}, not a number") from None
    if not value > 0:
        raise PlaybackError(f"{what} is {value:g}, not a positive number")
    return value


def read_library(path, cell):
    """The thresholds and every input pin's capacitance attributes of a per-cell library, in fF."""
    where = f"{path}"
    if not Path(path).exists():
        raise PlaybackError(f"{where} is missing")

    # read afresh, since the reader's cache keeps a file that changed at the same path
    library = liberty_read.parse(Path(path).read_text(), where)
    units = library.complex.get("capacitive_load_unit")
    if not units or len(units[0]) != 2:
        raise PlaybackError(f"{where}: capacitive_load_unit is missing or garbled")
    count, unit = units[0]
    if unit.lower() not in FEMTOFARADS_PER_UNIT:
        raise PlaybackError(f"{where}: capacitive_load_unit {unit} is neither ff nor pf")
    scale = positive_number(count, f"{where}: capacitive_load_unit") * FEMTOFARADS_PER_UNIT[unit.lower()]
    missing = [key for key in THRESHOLDS if key not in library.attributes]
    if missing:
        raise PlaybackError(f"{where}: {missing[0]} is missing")
    thresholds = {key: positive_number(library.attributes[key], f"{where}: {key}") for key in THRESHOLDS}
    group = library.first("cell", cell)
    if group is None:
        raise PlaybackError(f"{where}: cell {cell} is missing")
    pins = {}
    for pin in group.all("pin"):
        if pin.attributes.get("direction") != "input":
            continue
        what = f"{where}: {cell} pin {pin.name}"
        pins[pin.name] = {}
        for edge in EDGES:
            value = positive_number(pin.attributes.get(f"{edge}_capacitance"), f"{what} {edge}_capacitance")
            ends = pin.complex.get(f"{edge}_capacitance_range")
            if not ends or len(ends[0]) != 2:
                raise PlaybackError(f"{what}: {edge}_capacitance_range is missing or garbled")
            low, high = (positive_number(end, f"{what} {edge}_capacitance_range") for end in ends[0])
            if low > high:
                raise PlaybackError(f"{what}: {edge}_capacitance_range runs from {low:g} down to {high:g}")
            pins[pin.name][edge] = Written(value * scale, low * scale, high * scale)
    if not pins:
        raise PlaybackError(f"{where}: {cell} has no input pin")
    return Library(thresholds, pins)


def side_levels(inputs, pin):
    """Every assignment of the other inputs, in binary order, enumerated here apart from the vector code."""
    others = [name for name in inputs if name != pin]
    return [tuple(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]


def label(levels):
    return " ".join(f"{name}={level}" for name, level in levels) or "none"


def volts(thresholds, vdd):
    return {key: thresholds[key] / 100 * vdd for key in THRESHOLDS}


def job(driver, corner, thresholds, pin, prepared=None, levels=(), capacitance=None, settle=("uic", (0.0, 0.0)), share=None):
    """The driver into the pin of a cell at one side state, or into a capacitor of capacitance fF. settle is the
    deck's start and the hold (ps) before each edge, and share, where given, the hold's largest step as a share of
    the hold."""
    start, hold = settle
    header = driver.header
    slew = header.delay_index_1[1]
    derate = header.number("slew_derate_from_library")
    level = volts(thresholds, corner.vdd)
    if prepared is not None:
        load, full_load = prepared.info.index_2[0], prepared.info.index_2[-1]
    else:
        load = full_load = header.delay_index_2[0]
    line = deck.two_edges(header.waveform, slew, slew, corner.vdd,
                          lambda edge_slew: deck.window(header.waveform, edge_slew, load, full_load, derate), derate, hold)
    nets = {"VSS": "vss", "VDD": "vdd", driver.info.inputs[0]: "in", driver.info.output: "drive"}
    values = dict(title="", start=start, rail_netlist="", model=str(corner.model), driver_netlist=str(driver.netlist),
                  temperature=deck.fmt(corner.temperature),
                  vdd=corner.vdd, driver=driver.info.name, driver_ports=" ".join(nets[port] for port in driver.subcircuit.ports),
                  driver_wave=line.wave, pin=pin.lower(), stop=round(line.stop, 3),
                  fall_start=deck.moment(line.rise_start), rise_start=deck.moment(line.fall_start),
                  first_end=deck.moment(line.first_end), **deck.step_values(line, share=share),
                  in_rise_mid=deck.fmt(level["input_threshold_pct_rise"]), in_fall_mid=deck.fmt(level["input_threshold_pct_fall"]),
                  rise_mid=deck.fmt(level["output_threshold_pct_rise"]), fall_mid=deck.fmt(level["output_threshold_pct_fall"]),
                  rise_low=deck.fmt(level["slew_lower_threshold_pct_rise"]), rise_high=deck.fmt(level["slew_upper_threshold_pct_rise"]),
                  fall_high=deck.fmt(level["slew_upper_threshold_pct_fall"]), fall_low=deck.fmt(level["slew_lower_threshold_pct_fall"]))
    expected = ["rise_charge", "fall_charge", "rise_delay", "fall_delay", "rise_transition", "fall_transition"]
    if prepared is not None:
        info = prepared.info
        ports = deck.ports(prepared.subcircuit)
        values |= dict(cell=info.name, netlist=str(prepared.netlist), ports=ports, state=label(levels),
                       sides=[(name.lower(), value) for name, value in levels], output=info.output.lower(), load=deck.fmt(load),
                       title=f"playback: {DRIVER} into {info.name} pin {pin} at {label(levels)}, {corner.name}")
        expected += ["settled_first", "settled_second", "settled_end"]
        includes = tuple(dict.fromkeys((str(corner.model), str(driver.netlist), str(prepared.netlist))))
        if start in characterise.BRACKET:
            values["rail_netlist"] = str(characterise.rail_netlist(prepared))
            includes += (values["rail_netlist"],)
        name = info.name
    else:
        if start in characterise.BRACKET:
            raise PlaybackError(f"a run into a capacitor starts from the operating point or the supply ramp, not from the {start} rail")
        values |= dict(cell=None, capacitance=deck.fmt(capacitance),
                       title=f"playback: {DRIVER} into a capacitor of {capacitance:g} fF, {corner.name}")
        includes = (str(corner.model), str(driver.netlist))
        name = DRIVER
    return pool.Job(deck.render("playback.sp", **values), includes, tuple(expected), name, corner.name, "playback")


# Comparison

def charge_bound(measured):
    return max(CHARGE_SHARE * abs(measured), CHARGE_FEMTOFARADS)


def time_bound(measured):
    return max(TIME_SHARE * abs(measured), TIME_PICOSECONDS)


@dataclasses.dataclass
class Check:
    """One comparison of a written figure with playback's own."""
    cell: str
    corner: str
    pin: str
    edge: str
    what: str
    written: float
    measured: float
    bound: float
    unit: str
    state: str = ""

    @property
    def error(self):
        return self.written - self.measured

    @property
    def passed(self):
        return abs(self.error) <= self.bound

    def text(self):
        share = f" ({100 * self.error / self.measured:+.1f}%)" if self.measured else ""
        where = f" at {self.state}" if self.state else ""
        return (f"{self.pin} {self.edge}, {self.what}: written {self.written:.4g} {self.unit}, playback {self.measured:.4g} "
                f"{self.unit}{where}{share}, bound {self.bound:.3g} {self.unit}")


def state_capacitances(result, thresholds, vdd, what):
    """{edge: fF} of one playback run, from the pin's charge between its slew thresholds."""
    found = {}
    for edge, sign in (("rise", 1), ("fall", -1)):
        swing = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100 * vdd
        value = sign * result[f"{edge}_charge"] / swing * 1e15
        if value <= 0:
            raise PlaybackError(f"{what}: the {edge} charge has the wrong sign ({value:.4g} fF)")
        found[edge] = value
    return found


def charge_checks(cell, corner, pin, written, measured):
    """The three charge checks of a pin: written[edge] is a Written, measured[edge] is {state label: fF}."""
    found = []
    for edge in EDGES:
        states = measured[edge]
        if not states:
            raise PlaybackError(f"{cell} pin {pin} has no side state measured")
        largest = max(states, key=states.get)
        smallest = min(states, key=states.get)
        value = written[edge]
        for what, number, state in ((f"{edge}_capacitance", value.value, largest),
                                    (f"upper end of {edge}_capacitance_range", value.high, largest),
                                    (f"lower end of {edge}_capacitance_range", value.low, smallest)):
            found.append(Check(cell, corner, pin, edge, what, number, states[state], charge_bound(states[state]), "fF", state))
    return found


def timing_checks(cell, corner, pin, edge, state, into_pin, into_capacitor):
    """The driver's delay and transition into the pin against the same into a capacitor of the written value."""
    found = []
    for kind in ("delay", "transition"):
        real, substitute = into_pin[f"{edge}_{kind}"] * 1e12, into_capacitor[f"{edge}_{kind}"] * 1e12
        found.append(Check(cell, corner, pin, edge, f"driver {kind} into a capacitor of the written value", substitute, real,
                           time_bound(real), "ps", state))
    return found


def settled(result, vdd, what):
    """Raise where the cell's output sits at neither rail at an edge's start or at the end."""
    for name in ("settled_first", "settled_second", "settled_end"):
        level = result[name]
        if min(abs(level), abs(level - vdd)) > characterise.SETTLED_SHARE * vdd:
            raise PlaybackError(f"{what}: the output is at {level:.3g} V at {name}, at neither rail")


def driver_load_range(driver):
    return driver.info.index_2[0], driver.info.index_2[-1]


# Runs

# A real-pin run from the low rail that fails runs again with its hold's largest step at this share of the hold.
# INVx1_R driving MAJx2_R pin C at A=1 B=1, cold_start, stopped 119 us into its 1 ms hold on a time step too small
# with the step at 5% of the hold, and ran at 0.5%, in 15 s of CPU.
FINE_HOLD_SHARE = 0.005

def read_settle(path, cell, inputs, driver_pin):
    """{(pin, side state label): (start, {start: (first hold, second hold)})} of playback's decks, from a per-cell
    results file.

    The driver inverts, so the pin falls first: the first vector has the pin at 1 and the driver's input at 0. A deck
    starts from the operating point where the cell and the driver both start there, and else from the low rail. The
    first edge holds for the longer of the two openings of that start, and the second for the longer of the two
    holds at its vector, as the characterise step proved them. The runs into a capacitor take the holds from the
    operating point, so that only the load differs.
    """
    if not Path(path).exists():
        raise PlaybackError(f"{path} is missing; run the characterise step first")
    result = json.loads(Path(path).read_text())
    tables = [result.get(key) for key in ("settle", "driver_settle")]
    if not all(isinstance(table, dict) and table for table in tables):
        raise PlaybackError(f"{path}: the holds of the cell and the driver are missing")
    for table in tables:
        for vector, entry in table.items():
            good = isinstance(entry, dict) and all(isinstance(entry.get(key), (int, float)) and entry[key] > 0 for key in ("hold", "opening"))
            if not good or entry.get("start") not in deck.STARTS:
                raise PlaybackError(f"{path}: the hold at {vector} is {entry!r}, not positive numbers of picoseconds and a start")
    own, driver = tables
    found = {}
    for pin in inputs:
        for levels in side_levels(inputs, pin):
            steps = []
            for pin_level in (1, 0):
                vector = " ".join(f"{name}={pin_level if name == pin else dict(levels)[name]}" for name in inputs)
                driven = f"{driver_pin}={1 - pin_level}"
                if vector not in own or driven not in driver:
                    raise PlaybackError(f"{path}: no hold at {vector if vector not in own else driven}")
                steps.append((own[vector], driver[driven]))
            (cell_first, driver_first), (cell_second, driver_second) = steps
            second = max(cell_second["hold"], driver_second["hold"])
            holds = {"op": (max(cell_first["opening"], driver_first["opening"]), second),
                     "low": (max(cell_first["hold"], driver_first["hold"]), second)}
            start = "op" if cell_first["start"] == driver_first["start"] == "op" else "low"
            found[pin, label(levels)] = (start, holds)
    return found


def real_pin_runs(driver, prepared, libraries, requests):
    """The runs into the real pins of (cell, corner, pin, side levels, (start, holds)) requests, in order.

    The driver and the cell together may find no operating point where the cell alone found one, as NOR3xp33_R at
    cold_start did with pin B at A=0 C=1, so a run from the operating point that finds none runs again from the low
    rail. A run from the low rail that fails runs again with its hold's step at FINE_HOLD_SHARE. The cache keeps
    each outcome, so no later step tries it again.
    """
    def made(request, start, outcome, share=None):
        cell, corner, pin, levels, (_, holds) = request
        built = job(driver, corner, libraries[cell, corner.name].thresholds, pin, prepared[cell], levels, settle=(start, holds[start]),
                    share=share)
        return dataclasses.replace(built, outcome=outcome)

    # run each from its start, then from the low rail, then with the finer step
    first = {"op": pool.OPERATING_POINT, "low": pool.ANY_FAILURE}
    results = pool.run([made(request, request[-1][0], first[request[-1][0]]) for request in requests], "playback runs")
    again = [at for at, result in enumerate(results) if pool.NO_OPERATING_POINT in result]
    for at, result in zip(again, pool.run([made(requests[at], "low", pool.ANY_FAILURE) for at in again],
                                          "playback runs from the low rail")):
        results[at] = result
    finer = [at for at, result in enumerate(results) if pool.RUN_FAILED in result]
    for at, result in zip(finer, pool.run([made(requests[at], "low", "", FINE_HOLD_SHARE) for at in finer],
                                          f"playback runs from the low rail with a hold step of {100 * FINE_HOLD_SHARE:g}% of the hold")):
        results[at] = result
    return results


def play(cells, corner_list, folder):
    """Every playback check of the per-cell libraries under folder/cells/CORNER.

    Returns the checks, and {(cell, corner, pin): {edge: {side state: fF}}} of the runs into the real pins.
    """
    folder = Path(folder)
    driver = characterise.prepare(DRIVER, folder)
    prepared = {cell: characterise.prepare(cell, folder) for cell in cells}
    libraries, settles = {}, {}
    for cell in cells:
        for corner in corner_list:
            path = folder / "cells" / corner.name / f"{cell}.lib"
            if not path.exists():
                raise PlaybackError(f"{path} is missing; run the characterise step first")
            libraries[cell, corner.name] = read_library(path, cell)
            settles[cell, corner.name] = read_settle(path.with_suffix(".json"), cell, prepared[cell].info.inputs, driver.info.inputs[0])

    # drive every side state of every pin
    requests = []
    for cell in cells:
        info = prepared[cell].info
        for corner in corner_list:
            library = libraries[cell, corner.name]
            if sorted(library.pins) != sorted(info.inputs):
                raise PlaybackError(f"{cell} at {corner.name}: the library's inputs {sorted(library.pins)} are not the kit's {sorted(info.inputs)}")
            for pin in info.inputs:
                for levels in side_levels(info.inputs, pin):
                    requests.append((cell, corner, pin, levels, settles[cell, corner.name][pin, label(levels)]))
    print(f"playback: {len(requests)} runs into the real pins", flush=True)
    measured, runs = {}, {}
    for (cell, corner, pin, levels, _), result in zip(requests, real_pin_runs(driver, prepared, libraries, requests)):
        state = label(levels)
        what = f"{cell} pin {pin} at {state}, {corner.name} playback"
        settled(result, corner.vdd, what)
        for edge, value in state_capacitances(result, libraries[cell, corner.name].thresholds, corner.vdd, what).items():
            measured.setdefault((cell, corner.name, pin), {"rise": {}, "fall": {}})[edge][state] = value
        runs[cell, corner.name, pin, state] = result

    # compare the charges
    checks = []
    for (cell, corner_name, pin), found in measured.items():
        checks += charge_checks(cell, corner_name, pin, libraries[cell, corner_name].pins[pin], found)

    # time the driver into a capacitor of each written value that passed
    lowest, highest = driver_load_range(driver)
    substitutes = []
    for cell in cells:
        for corner in corner_list:
            library = libraries[cell, corner.name]
            for pin in prepared[cell].info.inputs:
                for edge in EDGES:
                    mine = [check for check in checks if (check.cell, check.corner, check.pin, check.edge) == (cell, corner.name, pin, edge)]
                    if not all(check.passed for check in mine):
                        continue
                    value = library.pins[pin][edge].value
                    state = max(measured[cell, corner.name, pin][edge], key=measured[cell, corner.name, pin][edge].get)
                    if value > highest:
                        checks.append(Check(cell, corner.name, pin, edge, f"value above the driver's largest load, {highest:g} fF",
                                            value, highest, 0.0, "fF"))
                        continue
                    _, holds = settles[cell, corner.name][pin, state]
                    substitutes.append((cell, corner, pin, edge, state, job(driver, corner, library.thresholds, pin, capacitance=value,
                                                                            settle=("op", holds["op"]))))
    print(f"playback: {len(substitutes)} runs into capacitors of the written values", flush=True)
    for (cell, corner, pin, edge, state, _), result in zip(substitutes, pool.run([item[-1] for item in substitutes], "capacitor runs")):
        checks += timing_checks(cell, corner.name, pin, edge, state, runs[cell, corner.name, pin, state], result)
    return checks, measured


# Reports

def worst(checks):
    """The check that uses most of its bound."""
    if not checks:
        raise PlaybackError("no playback check was made")
    return max(checks, key=lambda check: abs(check.error) / check.bound if check.bound else float("inf"))


def left_out_rows(checks):
    """A left_out.txt row for each cell and corner with a check that missed, naming its worst miss."""
    rows = []
    keys = sorted({(check.cell, check.corner) for check in checks if not check.passed})
    for cell, corner in keys:
        missed = [check for check in checks if (check.cell, check.corner) == (cell, corner) and not check.passed]
        rows.append((cell, corner, "playback", f"{worst(missed).text()}, {len(missed)} checks miss"))
    return rows


def report_lines(checks, measured, corner, comment, note=None):
    """The playback report of one corner: its worst check first, then every check, then every side state's charge."""
    mine = [check for check in checks if check.corner == corner]
    top = worst(mine)
    misses = [check for check in mine if not check.passed]
    lines = [f"# Playback at {corner}", "", ranges.sentence(comment)]
    if note:
        lines += ["", f"Temperature note: {note}."]
    share = f", {100 * abs(top.error) / top.bound:.0f}% of the bound" if top.bound else ""
    lines += ["", f"{len(mine)} checks, {len(misses)} missed. The check that used most of its bound: {top.text()}{share}.", "",
              "The driver is INVx1_ASAP7_75t_R, its input at the header's second slew. A charge is the pin's charge between "
              "its slew thresholds over the voltage between them. The charge bound is 5% or 0.05 fF and the timing bound "
              "5% or 2 ps, whichever is larger.", "", "## Checks", "",
              "| Cell | Pin | Edge | Check | Side state | Written | Playback | Error | Bound | Result |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for check in mine:
        lines.append(f"| {check.cell} | {check.pin} | {check.edge} | {check.what} | {check.state} | {check.written:.4f} {check.unit} | "
                     f"{check.measured:.4f} {check.unit} | {check.error:+.4f} | {check.bound:.4f} | {'pass' if check.passed else 'miss'} |")
    lines += ["", "## Driver charge at every side state", "", "| Cell | Pin | Side state | Rise | Fall |", "|---|---|---|---|---|"]
    for (cell, name, pin), found in sorted(measured.items()):
        if name != corner:
            continue
        for state in found["rise"]:
            lines.append(f"| {cell} | {pin} | {state} | {found['rise'][state]:.4f} fF | {found['fall'][state]:.4f} fF |")
    return lines


def write_report(checks, measured, corner, path, comment, note=None):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(report_lines(checks, measured, corner, comment, note)) + "\n")


def summary_lines(checks, corner_names, comment):
    """One line per corner: its checks, its misses, and the check that used most of its bound."""
    lines = ["# Playback summary", "", ranges.sentence(comment), "",
             "Each corner's full report is build/SET/reports/playback_CORNER.md.", "",
             "| Corner | Checks | Missed | Check that used most of its bound | Share of the bound |", "|---|---|---|---|---|"]
    for corner in corner_names:
        mine = [check for check in checks if check.corner == corner]
        top = worst(mine)
        share = f"{100 * abs(top.error) / top.bound:.0f}%" if top.bound else "value error"
        lines.append(f"| {corner} | {len(mine)} | {sum(not check.passed for check in mine)} | {top.cell} {top.text()} | {share} |")
    return lines
