"""Four-cell path against OpenSTA"""

import dataclasses
import itertools
import re
from pathlib import Path

from . import characterise, corners, deck, kit, liberty_read, logic, pool, sta

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "path4.v"
SCRIPT = ROOT / "sta" / "path.tcl"
CORNERS = ROOT / "corners"
DESIGN = "path4"
CORNER = "brown_out"
EDGES = ("rise", "fall")
OUTPUT = "Y"
# The input transition lies off the index_1 grid, between 20 and 40 ps, among the 18 to 41 ps slews of the path's
# own nets at brown_out, so the first stage sees an edge like the others.
SLEW_PS = 25.0
# The load lies off the BUFx8 index too, between 11.52 and 23.04 fF. BUFx8 takes about 40% of the path's delay
# even here, and a heavier load would leave the when arcs of the three small cells a smaller share.
LOAD_FF = 15.0
# the architecture's largest step for path checks
MAX_STEP_PS = 0.25
# Time after each input edge for the path's delay, about 110 ps, and the output's settling. On the ci set's
# brown_out library the output lay within 0.01 mV of its rail at every window's end.
SETTLE_PS = 1000
BOUND_PCT = 10.0
STAGE_LINE = re.compile(r"^stage (?P<instance>\S+) (?P<pin>\S+)$")
ARC_LINE = re.compile(r"^(?P<source>\S+) -> (?P<target>\S+) \w+$")


class PathError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Stage:
    """One cell of the path: the pin that the path enters by, and the levels of its side inputs."""
    instance: str
    cell: str
    pin: str
    levels: tuple  # ((side pin, 0 or 1), ...)

    def port(self, pin):
        """The design's port that ties a side pin."""
        return f"{self.instance}_{pin}".lower()


# NOR3xp33 enters by C, whose rise and fall delays together are the largest of its pins at the path's slew and
# load; each pin has one state, the other two at 0. XNOR2xp5 enters by A at B=0, the when !B arc, since the
# two-stage case times the when B one; A's ranges are narrow, so OpenSTA's load on the first net is close to the
# real one. OAI211xp5 enters by B at A1=1 A2=1 C=1, whose falling output, with both A transistors on, is the
# fastest of B's states, so its tables lie furthest below the unconditioned arc's and a wrong arc would show.
STAGES = (
    Stage("first", "NOR3xp33_ASAP7_75t_R", "C", (("A", 0), ("B", 0))),
    Stage("second", "XNOR2xp5_ASAP7_75t_R", "A", (("B", 0),)),
    Stage("third", "OAI211xp5_ASAP7_75t_R", "B", (("A1", 1), ("A2", 1), ("C", 1))),
    Stage("fourth", "BUFx8_ASAP7_75t_R", "A", ()),
)


def nets(stages=STAGES):
    """(input net, output net) of each stage."""
    names = ["in"] + [f"{stage.instance}_{OUTPUT}".lower() for stage in stages[:-1]] + ["out"]
    return list(zip(names, names[1:]))


def selected_state(stage, function, inputs):
    """The sensitising side state of a stage's pin that its levels give."""
    wanted = dict(stage.levels)
    for state in logic.side_states(function, inputs, stage.pin, stage.cell):
        if state.level_map() == wanted:
            if not state.sensitising:
                raise PathError(f"{stage.instance}: {stage.cell} pin {stage.pin} at {state.label()} holds its output")
            return state
    raise PathError(f"{stage.instance}: {stage.cell} pin {stage.pin} has no side state {wanted}")


def stage_edges(states, input_edge):
    """(input edge, output edge) of each stage for one edge of the path's input."""
    found, edge = [], input_edge
    for state in states:
        output = edge if state.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        found.append((edge, output))
        edge = output
    return found


def output_low(states):
    """The path's output with its input low."""
    level = 0
    for state in states:
        level = state.output_low if level == 0 else 1 - state.output_low
    return level


def same_condition(first, second, inputs):
    """Whether two conditions agree on every assignment of the inputs; no condition matches only none."""
    if not first or not second:
        return not first and not second
    trees = logic.parse(first), logic.parse(second)
    return all(logic.evaluate(trees[0], dict(zip(inputs, values))) == logic.evaluate(trees[1], dict(zip(inputs, values)))
               for values in itertools.product((0, 1), repeat=len(inputs)))


# Library

def library_path(folder):
    """The merged brown_out library of a set's build folder, build/SET."""
    folder = Path(folder)
    return folder / "lib" / CORNER / f"gucap_{folder.name}_{CORNER}.lib"


def read_library(path):
    if not Path(path).exists():
        raise PathError(f"{path} is missing; build the set first")

    # parse the file itself, since liberty_read.read keeps what it read first at a path
    return liberty_read.parse(Path(path).read_text(), str(path))


def output_pin(library, cell):
    """The output pin group of a library cell."""
    group = library.first("cell", cell)
    if group is None:
        raise PathError(f"the library has no cell {cell}")
    output = group.first("pin", OUTPUT)
    if output is None or "function" not in output.attributes:
        raise PathError(f"{cell} has no output {OUTPUT} with a function")
    return output


def cell_logic(library, cell):
    """(function, inputs) of a library cell."""
    function = output_pin(library, cell).attributes["function"]
    return function, [pin.name for pin in library.first("cell", cell).all("pin") if pin.attributes.get("direction") == "input"]


def library_states(library, stages=STAGES):
    return [selected_state(stage, *cell_logic(library, stage.cell)) for stage in stages]


def false_arcs(library, stages=STAGES):
    """(instance, pin, when) of each arc from a stage's pin whose when its ties make false.

    Each stage with a when arc must have exactly one that they make true.
    """
    found = []
    for stage in stages:
        timings = [timing for timing in output_pin(library, stage.cell).all("timing")
                   if timing.attributes.get("related_pin") == stage.pin]
        conditioned = [timing.attributes["when"] for timing in timings if timing.attributes.get("when")]
        true = [when for when in conditioned if logic.evaluate(logic.parse(when), dict(stage.levels))]
        if conditioned and len(true) != 1:
            raise PathError(f"{stage.cell} pin {stage.pin} has {len(true)} when arcs true at {dict(stage.levels)}, not one")
        if not timings:
            raise PathError(f"{stage.cell} has no arc from pin {stage.pin}")
        found += [(stage.instance, stage.pin, when) for when in conditioned if when not in true]
    return found


def thresholds(library, vdd):
    """Volts of the library's thresholds, by name and edge."""
    found = {}
    for name in ("input", "output", "slew_lower", "slew_upper"):
        for edge in EDGES:
            key = f"{name}_threshold_pct_{edge}"
            if key not in library.attributes:
                raise PathError(f"the library sets no {key}")
            found[name, edge] = float(library.attributes[key]) / 100 * vdd
    return found


# OpenSTA

@dataclasses.dataclass
class ReportedArc:
    """One arc of report_edges: its condition, or None, and what disables it, or None."""
    source: str
    target: str
    condition: str | None
    disabled: str | None


def tcl_list(rows):
    return " ".join("{" + str(word) + "}" for row in rows for word in row)


def environment(library_path, slew, load, library, stages=STAGES):
    """The settings that sta/path.tcl reads."""
    return {"GUCAP_LIBRARY": str(library_path), "GUCAP_NETLIST": str(NETLIST), "GUCAP_SLEW": f"{slew:g}",
            "GUCAP_LOAD": f"{load:g}", "GUCAP_STAGES": tcl_list((stage.instance, stage.pin) for stage in stages),
            "GUCAP_TIES": tcl_list((stage.instance, pin, stage.port(pin), level) for stage in stages for pin, level in stage.levels),
            "GUCAP_FALSE_ARCS": tcl_list(false_arcs(library, stages))}


def reported_arcs(text):
    """{instance: [ReportedArc]} of the stage sections that sta/path.tcl prints before its paths."""
    found, arcs = {}, None
    for line in text.split("\n"):
        if line.startswith("Startpoint:"):
            break
        match = STAGE_LINE.match(line)
        if match:
            arcs = found.setdefault(match["instance"], [])
            continue
        match = ARC_LINE.match(line)
        if match and arcs is not None:
            arcs.append(ReportedArc(match["source"], match["target"], None, None))
            continue
        stripped = line.strip()
        if arcs and stripped.startswith("Condition:"):
            arcs[-1].condition = stripped.removeprefix("Condition:").strip()
        elif arcs and stripped.startswith("Disabled by"):
            arcs[-1].disabled = stripped.removeprefix("Disabled by").strip()
    return found


def enabled_arc(arcs, stage, state, inputs):
    """The one enabled arc of a stage, which must be the when arc of its state, or the only arc of a cell with one input."""
    if not arcs:
        raise PathError(f"the report shows no arc of {stage.instance}/{stage.pin}")
    enabled = [arc for arc in arcs if arc.disabled is None]
    if len(enabled) != 1:
        raise PathError(f"{stage.instance}/{stage.pin} has {len(enabled)} enabled arcs, not one: "
                        + ", ".join(arc.condition or "no condition" for arc in enabled))
    wanted = state.when() or None
    if not same_condition(enabled[0].condition, wanted, inputs):
        raise PathError(f"{stage.instance}/{stage.pin}: the enabled arc is the one when {enabled[0].condition or 'always'}, "
                        f"not the one when {wanted or 'always'}")
    return enabled[0]


@dataclasses.dataclass
class StaTiming:
    """OpenSTA's arrival (ps) at the output for each input edge, each stage's delay and output slew (ps) by input
    edge and instance, and the report."""
    arrivals: dict
    stages: dict
    slews: dict
    text: str


def time_sta(library_path, slew=SLEW_PS, load=LOAD_FF, stages=STAGES):
    """OpenSTA's timing of the path on a library, with the arcs and edges that it took checked."""
    library = read_library(library_path)
    states = library_states(library, stages)
    text = sta.run(SCRIPT, environment(library_path, slew, load, library, stages))
    return read_report(text, library, states, stages)


def read_report(text, library, states, stages=STAGES):
    """The arrivals and stage delays of a path.tcl report, once each stage's enabled arc and edges are checked."""
    arcs = reported_arcs(text)
    for stage, state in zip(stages, states):
        enabled_arc(arcs.get(stage.instance, []), stage, state, cell_logic(library, stage.cell)[1])
    found = sta.paths(text)
    if len(found) != len(EDGES):
        raise PathError(f"the report holds {len(found)} paths, not {len(EDGES)}")
    arrivals, delays, slews = {}, {}, {}
    for reported, input_edge in zip(found, EDGES):
        start = reported.point("in")
        if start.edge != input_edge:
            raise PathError(f"the {input_edge} path starts with a {start.edge} edge")
        delays[input_edge], slews[input_edge] = {}, {}
        for stage, (edge_in, edge_out) in zip(stages, stage_edges(states, input_edge)):
            entry, leaving = reported.point(f"{stage.instance}/{stage.pin}"), reported.point(f"{stage.instance}/{OUTPUT}")
            if (entry.edge, leaving.edge) != (edge_in, edge_out):
                raise PathError(f"the {input_edge} path takes {stage.instance} {entry.edge} to {leaving.edge}, "
                                f"not {edge_in} to {edge_out}")
            delays[input_edge][stage.instance] = leaving.delay
            slews[input_edge][stage.instance] = leaving.slew
        arrivals[input_edge] = reported.arrival
    return StaTiming(arrivals, delays, slews, text)


# ngspice

def crossing(name, source, target, source_edge, target_edge, start, source_level, target_level):
    """A measure from one net's crossing to another's, both after start (ps)."""
    return dict(name=name, source=source, target=target, source_edge=source_edge, target_edge=target_edge,
                start=deck.fmt(start), source_level=deck.fmt(source_level), target_level=deck.fmt(target_level))


def job(prepared, corner, volts, slew=SLEW_PS, load=LOAD_FF, derate=1.0, stages=STAGES):
    """The four kit subcircuits in series, the input rising and then falling.

    prepared maps each cell to characterise.prepare's result, and volts holds the library's thresholds.
    """
    waveform = prepared[stages[0].cell].header.waveform
    states = [selected_state(stage, prepared[stage.cell].info.function, prepared[stage.cell].info.inputs) for stage in stages]
    span = deck.duration(waveform, slew, derate) + SETTLE_PS
    line = deck.two_edges(waveform, slew, slew, corner.vdd, lambda _: span, derate)

    # wire each stage's ports
    wiring, sides = [], []
    for stage, (entry, leaving) in zip(stages, nets(stages)):
        ready = prepared[stage.cell]
        named = {"VSS": "vss", "VDD": "vdd", stage.pin: entry, ready.info.output: leaving}
        named |= {pin: stage.port(pin) for pin, _ in stage.levels}
        missing = [port for port in ready.subcircuit.ports if port not in named]
        if missing:
            raise PathError(f"{stage.instance}: {stage.cell} port {missing[0]} is neither the path's pin nor a side input")
        wiring.append(dict(instance=stage.instance, cell=stage.cell, ports=" ".join(named[port] for port in ready.subcircuit.ports)))
        sides += [(stage.port(pin), level) for pin, level in stage.levels]

    # measure the path, each stage's delay and each stage's output slew for both input edges
    route = nets(stages)
    measures = []
    for input_edge, start in zip(EDGES, (line.rise_start, line.fall_start)):
        edges = stage_edges(states, input_edge)
        measures.append(crossing(f"{input_edge}_path", route[0][0], route[-1][1], input_edge, edges[-1][1], start,
                                 volts["input", input_edge], volts["output", edges[-1][1]]))
        for stage, (entry, leaving), (edge_in, edge_out) in zip(stages, route, edges):
            measures.append(crossing(f"{input_edge}_{stage.instance}", entry, leaving, edge_in, edge_out, start,
                                     volts["input", edge_in], volts["output", edge_out]))
            first, second = ("slew_lower", "slew_upper") if edge_out == "rise" else ("slew_upper", "slew_lower")
            measures.append(crossing(f"{input_edge}_{stage.instance}_slew", leaving, leaving, edge_out, edge_out, start,
                                     volts[first, edge_out], volts[second, edge_out]))
    netlists = [str(prepared[cell].netlist) for cell in dict.fromkeys(stage.cell for stage in stages)]
    text = deck.render("path.sp", title=f"path: {DESIGN} at {corner.name}, slew {slew:g} ps, load {load:g} fF",
                       model=str(corner.model), netlists=netlists, temperature=deck.fmt(corner.temperature), vdd=corner.vdd,
                       sides=sides, wave=line.wave, stages=wiring, load=deck.fmt(load), measures=measures,
                       saved=[entry for entry, _ in route] + [route[-1][1]], max_step=MAX_STEP_PS,
                       rise_start=deck.fmt(line.rise_start), fall_start=deck.fmt(line.fall_start), stop=round(line.stop, 3),
                       **characterise.drift_times(line))
    expected = tuple(measure["name"] for measure in measures) + ("settled_low", "settled_high", "settled_end", "drift_low",
                                                                 "drift_high", "drift_end")
    return pool.Job(text, (str(corner.model), *netlists), expected, DESIGN, corner.name, "path")


@dataclasses.dataclass
class SpiceTiming:
    """ngspice's path delay (ps) for each input edge, and each stage's delay and output slew (ps) by input edge and
    instance."""
    delays: dict
    stages: dict
    slews: dict


def spice_timing(result, low, vdd, derate=1.0, stages=STAGES):
    """The delays of one path run, once its output has settled at each edge's start and at the end."""
    characterise.settled(result, {"settled_low": low, "settled_high": 1 - low, "settled_end": low}, vdd, f"{DESIGN} run")
    delays = {edge: result[f"{edge}_path"] * 1e12 for edge in EDGES}
    stage_delays = {edge: {stage.instance: result[f"{edge}_{stage.instance}"] * 1e12 for stage in stages} for edge in EDGES}
    slews = {edge: {stage.instance: result[f"{edge}_{stage.instance}_slew"] * 1e12 / derate for stage in stages} for edge in EDGES}
    return SpiceTiming(delays, stage_delays, slews)


# Comparison

@dataclasses.dataclass(frozen=True)
class EdgeError:
    """OpenSTA's arrival against ngspice's path delay for one input edge, in ps."""
    edge: str
    sta: float
    ngspice: float

    @property
    def error(self):
        return 100 * (self.sta - self.ngspice) / self.ngspice

    @property
    def passed(self):
        return abs(self.error) <= BOUND_PCT


@dataclasses.dataclass(frozen=True)
class Comparison:
    """Both input edges; the gate holds where both lie within the bound."""
    edges: tuple

    @property
    def worst(self):
        return max(self.edges, key=lambda found: abs(found.error))

    @property
    def edge(self):
        return self.worst.edge

    @property
    def error(self):
        return self.worst.error

    @property
    def passed(self):
        return all(found.passed for found in self.edges)

    def text(self):
        verdict = "within" if self.passed else "outside"
        return f"worse edge {self.edge}, OpenSTA {self.error:+.2f}% against ngspice, {verdict} the {BOUND_PCT:g}% bound"


def compare(arrivals, delays):
    """OpenSTA's arrival against ngspice's path delay per input edge, each a {edge: ps}."""
    found = []
    for edge in EDGES:
        if edge not in arrivals or edge not in delays:
            raise PathError(f"the {edge} input edge lacks {'an arrival' if edge not in arrivals else 'an ngspice delay'}")
        if not delays[edge] > 0:
            raise PathError(f"ngspice's {edge} path delay of {delays[edge]:g} ps is not positive")
        found.append(EdgeError(edge, float(arrivals[edge]), float(delays[edge])))
    return Comparison(tuple(found))


def report_lines(comparison, timing, measured, corner, slew, load, comment, seconds, cached, library, stages=STAGES):
    """The path report in Markdown: both delays and errors, each stage beside its own ngspice delay."""
    lines = [f"# Four-cell path at {corner.name}", "", comment[:1].upper() + comment[1:] + ".", ""]
    lines += [f"The path {' > '.join(f'{stage.cell} {stage.pin}' for stage in stages)}, from `{NETLIST.name}`, timed by "
              f"OpenSTA on `{library}` through the when arc of each stage's side state, and by ngspice on the kit's "
              f"subcircuits at {corner.process}, {corner.vdd:g} V and {corner.temperature:g} C. The input transition is "
              f"{slew:g} ps and the output load {load:g} fF. Each delay runs from the input threshold to the output "
              "threshold, in ps; the error is 100 (OpenSTA - ngspice) / ngspice.", ""]
    lines += ["| Input edge | OpenSTA | ngspice | Error |", "|---|---|---|---|"]
    lines += [f"| {found.edge} | {found.sta:.2f} | {found.ngspice:.2f} | {found.error:+.2f}% |" for found in comparison.edges]
    lines += ["", comparison.text()[:1].upper() + comparison.text()[1:] + ".", ""]
    lines += ["Each stage's delay runs from its pin's input threshold to its output's output threshold, and its slew is "
              "that of its output, in ps.", ""]
    lines += ["| Input edge | Stage | Cell | Side state | OpenSTA delay | ngspice delay | Difference | OpenSTA slew | ngspice slew |",
              "|---|---|---|---|---|---|---|---|---|"]
    for edge in EDGES:
        for stage in stages:
            timed, simulated = timing.stages[edge][stage.instance], measured.stages[edge][stage.instance]
            state = " ".join(f"{pin}={level}" for pin, level in stage.levels) or "none"
            lines.append(f"| {edge} | {stage.instance} | {stage.cell} pin {stage.pin} | {state} | {timed:.2f} | {simulated:.2f} | "
                         f"{timed - simulated:+.2f} ({100 * (timed - simulated) / simulated:+.1f}%) | "
                         f"{timing.slews[edge][stage.instance]:.2f} | {measured.slews[edge][stage.instance]:.2f} |")
    source = "from the cache, where its first run took" if cached else "simulated in"
    lines += ["", f"ngspice: one run of both edges at a {MAX_STEP_PS:g} ps largest step, {source} {seconds:.1f} CPU-s."]
    return lines


def write_report(path, lines):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# Whole check

def check(folder, comment, slew=SLEW_PS, load=LOAD_FF):
    """Time the path on the set's brown_out library in OpenSTA and in ngspice, write
    folder/reports/path_brown_out.md, and return the comparison. folder is the set's build folder, build/SET."""
    folder = Path(folder)
    library_file = library_path(folder)
    library = read_library(library_file)
    corner = corners.load(CORNERS / f"{CORNER}.toml", kit.header("R").number("nom_voltage"))
    voltage = library.attributes.get("nom_voltage")
    if voltage is None or abs(float(voltage) - corner.vdd) > 1e-9:
        raise PathError(f"{library_file} is at {voltage} V, not at {CORNER}'s {corner.vdd:g} V")

    # time in OpenSTA
    print(f"path: OpenSTA on {library_file}, slew {slew:g} ps, load {load:g} fF", flush=True)
    timing = time_sta(library_file, slew, load)

    # simulate in ngspice
    prepared = {stage.cell: characterise.prepare(stage.cell, folder) for stage in STAGES}
    derate = float(library.attributes.get("slew_derate_from_library", 1))
    run = job(prepared, corner, thresholds(library, corner.vdd), slew, load, derate)
    before = dataclasses.replace(pool.TALLY)
    (result,) = pool.run([run], "path runs")
    seconds = (pool.TALLY.seconds - before.seconds) + (pool.TALLY.cached_seconds - before.cached_seconds)
    cached = pool.TALLY.cached > before.cached
    measured = spice_timing(result, output_low(library_states(library)), corner.vdd, derate)

    # compare and report
    comparison = compare(timing.arrivals, measured.delays)
    for found in comparison.edges:
        print(f"  {found.edge} input: OpenSTA {found.sta:.2f} ps, ngspice {found.ngspice:.2f} ps, {found.error:+.2f}%", flush=True)
    report = folder / "reports" / f"path_{CORNER}.md"
    write_report(report, report_lines(comparison, timing, measured, corner, slew, load, comment, seconds, cached, library_file.name))
    print(f"path: {comparison.text()}; report {report}", flush=True)
    return comparison
