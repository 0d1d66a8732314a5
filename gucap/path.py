"""Gated paths against OpenSTA"""

import argparse
import dataclasses
import itertools
import re
import sys
import textwrap
from pathlib import Path

from . import characterise, corners, deck, kit, liberty_read, logic, pool, ranges, sta

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sta" / "path.tcl"
CORNERS = ROOT / "corners"
CORNER_NAMES = ("typical", "cold_start", "hot_soak", "brown_out", "overdrive")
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
# Time after each input edge for the path's delay and the output's settling: about 110 ps for the four-cell path
# and 180 ps for the fan-out path at brown_out. On the ci set both outputs lay within 0.02 mV of their rail at every
# window's end at every corner.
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


@dataclasses.dataclass(frozen=True)
class Load(Stage):
    """A cell off the path whose pin sits on a stage's output net, with its own side ties and output load."""
    on: str  # the instance of the stage whose output net drives the pin
    load: float  # fF on the cell's own output

    @property
    def output(self):
        """The design's output port on the cell's output."""
        return f"{self.instance}_{OUTPUT}".lower()


@dataclasses.dataclass(frozen=True)
class Design:
    """A gated path: its Verilog module, its stages from port in to port out, the loads that hang off its nets, and
    its input slews, output load, corners, step window and report name."""
    name: str
    title: str
    netlist: Path
    stages: tuple
    loads: tuple
    slews: tuple
    load: float
    corners: tuple
    # time from the end of each input edge to past the output's settling at the slowest corner, over which a
    # bounded deck takes its fine step; spice_timing checks that the output finished its edge a margin before
    window_ps: float
    report: str

    def nets(self):
        """(input net, output net) of each stage."""
        names = ["in"] + [f"{stage.instance}_{OUTPUT}".lower() for stage in self.stages[:-1]] + ["out"]
        return list(zip(names, names[1:]))

    def net(self, instance):
        """The output net of a stage."""
        return dict(zip((stage.instance for stage in self.stages), (leaving for _, leaving in self.nets())))[instance]

    def hung(self, instance):
        """The loads on a stage's output net."""
        return [load for load in self.loads if load.on == instance]

    def loaded(self):
        """The stages whose output nets carry loads."""
        return [stage for stage in self.stages if self.hung(stage.instance)]

    def cells(self):
        return list(dict.fromkeys(cell.cell for cell in self.stages + self.loads))


PATH4 = Design(
    name="path4", title="Four-cell path", netlist=CASES / "path4.v",
    # NOR3xp33 enters by C, whose rise and fall delays together are the largest of its pins at the path's slew and
    # load; each pin has one state, the other two at 0. XNOR2xp5 enters by A at B=0, the when !B arc, since the
    # two-stage case times the when B one; A's ranges are narrow, so OpenSTA's load on the first net is close to the
    # real one. OAI211xp5 enters by B at A1=1 A2=1 C=1, whose falling output, with both A transistors on, is the
    # fastest of B's states, so its tables lie furthest below the unconditioned arc's and a wrong arc would show.
    stages=(
        Stage("first", "NOR3xp33_ASAP7_75t_R", "C", (("A", 0), ("B", 0))),
        Stage("second", "XNOR2xp5_ASAP7_75t_R", "A", (("B", 0),)),
        Stage("third", "OAI211xp5_ASAP7_75t_R", "B", (("A1", 1), ("A2", 1), ("C", 1))),
        Stage("fourth", "BUFx8_ASAP7_75t_R", "A", ()),
    ),
    # the output passes its far slew threshold at most 137 ps after an input edge's start, at brown_out
    loads=(), slews=(SLEW_PS,), load=LOAD_FF, corners=CORNER_NAMES, window_ps=250, report="path")

# Each load cell has 1 fF on its output, off the first load of every index.
SIDE_LOAD_FF = 1.0
# Sixteen pins of ci cells in all three flavours, whose charge at an 80 to 160 ps edge at brown_out adds up to
# about 11 fF: INVx1_R then brings the net's edge to 124 ps rising and 93 ps falling in ngspice. The pins' upper
# range ends, which OpenSTA puts on the net, add up to about 9.9 fF, since most of them draw 5% to 50% more charge
# on such an edge than at the capacitance slew. OpenSTA's edge on the net comes out 15% fast, yet its delay of
# INVx1_R 3% to 9% slow: up to the net's midpoint the pins load it less than over the whole 10% to 90% edge.
FANOUT_PINS = (
    ("INVx1_ASAP7_75t_R", "A", ()),
    ("INVx1_ASAP7_75t_L", "A", ()),
    ("INVx1_ASAP7_75t_SL", "A", ()),
    ("NAND2xp5_ASAP7_75t_R", "A", (("B", 1),)),
    ("NAND2xp5_ASAP7_75t_L", "A", (("B", 1),)),
    ("NAND2xp5_ASAP7_75t_L", "B", (("A", 1),)),
    ("NAND2xp5_ASAP7_75t_SL", "B", (("A", 1),)),
    ("XNOR2xp5_ASAP7_75t_R", "A", (("B", 0),)),
    ("XNOR2xp5_ASAP7_75t_R", "B", (("A", 1),)),
    ("XNOR2xp5_ASAP7_75t_L", "A", (("B", 0),)),
    ("XNOR2xp5_ASAP7_75t_SL", "A", (("B", 1),)),
    ("XNOR2xp5_ASAP7_75t_SL", "B", (("A", 0),)),
    ("NOR3xp33_ASAP7_75t_R", "C", (("A", 0), ("B", 0))),
    ("OAI211xp5_ASAP7_75t_R", "A1", (("A2", 0), ("B", 1), ("C", 1))),
    ("BUFx8_ASAP7_75t_R", "A", ()),
)
FANOUT = Design(
    name="fanout", title="Fan-out path", netlist=CASES / "fanout.v",
    # NAND2xp5_R takes the input edge at A=1. INVx1_R drives the fan-out net, whose sixteenth pin, B of XNOR2xp5_L
    # at A=1, carries the path on through NOR3xp33_R and BUFx8_R to the output load.
    stages=(
        Stage("first", "NAND2xp5_ASAP7_75t_R", "B", (("A", 1),)),
        Stage("second", "INVx1_ASAP7_75t_R", "A", ()),
        Stage("third", "XNOR2xp5_ASAP7_75t_L", "B", (("A", 1),)),
        Stage("fourth", "NOR3xp33_ASAP7_75t_R", "A", (("B", 0), ("C", 0))),
        Stage("fifth", "BUFx8_ASAP7_75t_R", "A", ()),
    ),
    loads=tuple(Load(f"load{number}", cell, pin, levels, "second", SIDE_LOAD_FF)
                for number, (cell, pin, levels) in enumerate(FANOUT_PINS, 1)),
    # the output passes its far slew threshold at most 240 ps after an input edge's start, at brown_out and 80 ps
    slews=(20.0, 80.0), load=LOAD_FF, corners=("brown_out", "cold_start"), window_ps=400, report="fanout")


def fanned_loads(stages, counts):
    """Load cells on each stage's net, counts[i] of them on stage i's, each like the next stage by the same pin at the
    same side state, and like the first stage on the last net."""
    found = []
    for at, count in enumerate(counts):
        like = stages[at + 1] if at + 1 < len(stages) else stages[0]
        for _ in range(count):
            number = len(found) + 1
            found.append(Load(f"load{number}", like.cell, like.pin, like.levels, stages[at].instance, SIDE_LOAD_FF))
    return tuple(found)


# A chain of slow nets at brown_out, whose first three nets carry edges of 102 to 352 ps in ngspice. The output
# drives two INVx1 pins and no capacitor of its own.
CHAIN_STAGES = (
    Stage("first", "INVx1_ASAP7_75t_R", "A", ()),
    Stage("second", "NOR3xp33_ASAP7_75t_R", "A", (("B", 0), ("C", 0))),
    Stage("third", "OAI211xp5_ASAP7_75t_R", "A1", (("A2", 0), ("B", 1), ("C", 1))),
    Stage("fourth", "MAJx2_ASAP7_75t_R", "B", (("A", 1), ("C", 0))),
    Stage("fifth", "XNOR2xp5_ASAP7_75t_R", "A", (("B", 1),)),
)
CHAIN = Design(
    name="chain", title="Slow-net chain", netlist=CASES / "chain.v", stages=CHAIN_STAGES,
    loads=fanned_loads(CHAIN_STAGES, (19, 11, 9, 7, 2)), slews=(80.0,), load=0.0, corners=("brown_out",),
    window_ps=1000, report="chain")

# Six ci cells with a fan-out of four on every net, at a 20 ps input edge, where no net is slow
FAST_STAGES = (
    Stage("first", "INVx1_ASAP7_75t_R", "A", ()),
    Stage("second", "NAND2xp5_ASAP7_75t_R", "A", (("B", 1),)),
    Stage("third", "NOR3xp33_ASAP7_75t_R", "A", (("B", 0), ("C", 0))),
    Stage("fourth", "XNOR2xp5_ASAP7_75t_R", "A", (("B", 1),)),
    Stage("fifth", "OAI211xp5_ASAP7_75t_R", "A1", (("A2", 0), ("B", 1), ("C", 1))),
    Stage("sixth", "INVx1_ASAP7_75t_R", "A", ()),
)
FAST = Design(
    name="fanout4", title="Fan-out-of-four path", netlist=CASES / "fanout4.v", stages=FAST_STAGES,
    loads=fanned_loads(FAST_STAGES, (3, 3, 3, 3, 3, 4)), slews=(20.0,), load=0.0, corners=CORNER_NAMES,
    window_ps=600, report="fanout4")
DESIGNS = {design.name: design for design in (PATH4, FANOUT, CHAIN, FAST)}


def verilog(design, pins):
    """The Verilog of a design, its stages then its load cells, with each side input and each load cell's output on
    a port of its own. pins maps each cell to its pin names in the kit's order."""
    sides = [cell.port(pin) for cell in design.stages + design.loads for pin, _ in cell.levels]
    outputs = ["out"] + [hung.output for hung in design.loads]
    inner = [leaving for _, leaving in design.nets()[:-1]]

    def listed(head, words, tail):
        return textwrap.wrap(head + ", ".join(words) + tail, 118, subsequent_indent="    ", break_on_hyphens=False)

    def line(cell, named):
        return f"  {cell.cell} {cell.instance} ({', '.join(f'.{pin}({named[pin]})' for pin in pins[cell.cell])});"

    text = [f"// {design.title}, generated by python -m gucap.path netlist --design {design.name}"]
    text += listed(f"module {design.name} (", ["in"] + sides + outputs, ");")
    text += listed("  input ", ["in"] + sides, ";")
    text += listed("  output ", outputs, ";")
    text += listed("  wire ", inner, ";") if inner else []
    text.append("")
    for stage, (entry, leaving) in zip(design.stages, design.nets()):
        text.append(line(stage, {stage.pin: entry, OUTPUT: leaving} | {pin: stage.port(pin) for pin, _ in stage.levels}))
    for stage in design.loaded():
        net = design.net(stage.instance)
        text += ["", f"  // load cells on {net}"]
        for hung in design.hung(stage.instance):
            text.append(line(hung, {hung.pin: net, OUTPUT: hung.output} | {pin: hung.port(pin) for pin, _ in hung.levels}))
    text.append("endmodule")
    return "\n".join(text) + "\n"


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

def library_path(folder, corner=CORNER):
    """The merged library of a corner in a set's build folder, build/SET."""
    folder = Path(folder)
    return folder / "lib" / corner / f"gucap_{folder.name}_{corner}.lib"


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


def library_states(library, stages):
    return [selected_state(stage, *cell_logic(library, stage.cell)) for stage in stages]


def false_arcs(library, stages):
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


def written_load(library, design, instance, edge):
    """The sum of the upper range ends, for one edge, of every pin on a stage's output net, in fF."""
    stages = [stage.instance for stage in design.stages]
    at = stages.index(instance)
    pins = [design.stages[at + 1]] if at + 1 < len(stages) else []
    total = 0.0
    for receiver in pins + design.hung(instance):
        group = library.first("cell", receiver.cell)
        pin = group.first("pin", receiver.pin) if group else None
        if pin is None or f"{edge}_capacitance_range" not in pin.complex:
            raise PathError(f"the library has no {edge}_capacitance_range on {receiver.cell} pin {receiver.pin}")
        total += float(pin.complex[f"{edge}_capacitance_range"][0][1])
    return total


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


def environment(library_path, slew, load, library, design):
    """The settings that sta/path.tcl reads."""
    cells = design.stages + design.loads
    return {"GUCAP_LIBRARY": str(library_path), "GUCAP_NETLIST": str(design.netlist), "GUCAP_DESIGN": design.name,
            "GUCAP_SLEW": f"{slew:g}", "GUCAP_LOAD": f"{load:g}",
            "GUCAP_STAGES": tcl_list((stage.instance, stage.pin) for stage in design.stages),
            "GUCAP_TIES": tcl_list((cell.instance, pin, cell.port(pin), level) for cell in cells for pin, level in cell.levels),
            "GUCAP_FALSE_ARCS": tcl_list(false_arcs(library, design.stages)),
            "GUCAP_LOADS": tcl_list((load.output, f"{load.load:g}") for load in design.loads)}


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
    """OpenSTA's arrival (ps) at the output for each input edge, and by input edge and instance each stage's delay
    and output slew (ps) and the load (fF) on its output net, and the report."""
    arrivals: dict
    stages: dict
    slews: dict
    loads: dict
    text: str


def time_sta(library_path, slew=None, load=None, design=PATH4):
    """OpenSTA's timing of a design on a library, with the arcs and edges that it took checked. slew and load default
    to the design's first input slew and its output load."""
    slew = design.slews[0] if slew is None else slew
    load = design.load if load is None else load
    library = read_library(library_path)
    states = library_states(library, design.stages)

    # refuse a load cell whose ties hold its output
    library_states(library, design.loads)
    text = sta.run(SCRIPT, environment(library_path, slew, load, library, design))
    return read_report(text, library, states, design)


def read_report(text, library, states, design=PATH4):
    """The arrivals and stage delays of a path.tcl report, once each stage's enabled arc and edges are checked."""
    arcs = reported_arcs(text)
    for stage, state in zip(design.stages, states):
        enabled_arc(arcs.get(stage.instance, []), stage, state, cell_logic(library, stage.cell)[1])
    found = sta.paths(text)
    if len(found) != len(EDGES):
        raise PathError(f"the report holds {len(found)} paths, not {len(EDGES)}")
    arrivals, delays, slews, loads = {}, {}, {}, {}
    for reported, input_edge in zip(found, EDGES):
        start = reported.point("in")
        if start.edge != input_edge:
            raise PathError(f"the {input_edge} path starts with a {start.edge} edge")
        delays[input_edge], slews[input_edge], loads[input_edge] = {}, {}, {}
        for stage, (edge_in, edge_out) in zip(design.stages, stage_edges(states, input_edge)):
            entry, leaving = reported.point(f"{stage.instance}/{stage.pin}"), reported.point(f"{stage.instance}/{OUTPUT}")
            if (entry.edge, leaving.edge) != (edge_in, edge_out):
                raise PathError(f"the {input_edge} path takes {stage.instance} {entry.edge} to {leaving.edge}, "
                                f"not {edge_in} to {edge_out}")
            delays[input_edge][stage.instance] = leaving.delay
            slews[input_edge][stage.instance] = leaving.slew
            loads[input_edge][stage.instance] = leaving.capacitance
        arrivals[input_edge] = reported.arrival
    return StaTiming(arrivals, delays, slews, loads, text)


# ngspice

@dataclasses.dataclass(frozen=True)
class Steps:
    """How a path deck steps: one largest step over the whole run, or the arc decks' options with a fine step bound
    over each edge's window and a coarse one elsewhere."""
    name: str
    options: str
    max_step: float
    bounded: bool

    def text(self):
        if not self.bounded:
            return f"{self.name}: a {self.max_step:g} ps largest step over the whole run, `{self.options}`"
        return (f"{self.name}: a {deck.EDGE_STEP_PS:g} ps largest step from each input edge's start to past the output's "
                f"settling and {deck.QUIET_STEP_PS:g} ps elsewhere, `{self.options}`")


FIXED = Steps("fixed", deck.OPTIONS, MAX_STEP_PS, False)
BOUNDED = Steps("bounded", deck.ARC_OPTIONS, deck.QUIET_STEP_PS, True)
# Path checks take the arc decks' settings. On the ci set, the four-cell path at every corner and the fan-out path
# at both of its corners and slews came within 0.022 ps (0.021%) of the fixed step's delays, on 5 to 10 times less
# CPU over two runs on a busy machine: 9 to 12 s against 78 to 93 s for the four-cell path's five decks, 45 to 52 s
# against 267 to 353 s for the fan-out path's four.
STEPS = BOUNDED
STEP_SETTINGS = {steps.name: steps for steps in (FIXED, BOUNDED)}


def crossing(name, source, target, source_edge, target_edge, start, source_level, target_level):
    """A measure from one net's crossing to another's, both after start (ps)."""
    return dict(name=name, source=source, target=target, source_edge=source_edge, target_edge=target_edge,
                start=deck.moment(start), source_level=deck.fmt(source_level), target_level=deck.fmt(target_level))


def windows(line, duration, design):
    """(start, end) ps over which a bounded deck takes its fine step: from each input edge's start to the design's
    window past its end."""
    return [(start, start + duration + design.window_ps) for start in (line.rise_start, line.fall_start)]


def wiring(cell, entry, leaving, ready):
    """The deck line's ports of one cell, in its subcircuit's order."""
    named = {"VSS": "vss", "VDD": "vdd", cell.pin: entry, ready.info.output: leaving}
    named |= {pin: cell.port(pin) for pin, _ in cell.levels}
    missing = [port for port in ready.subcircuit.ports if port not in named]
    if missing:
        raise PathError(f"{cell.instance}: {cell.cell} port {missing[0]} is neither the path's pin nor a side input")
    return dict(instance=cell.instance, cell=cell.cell, ports=" ".join(named[port] for port in ready.subcircuit.ports))


@dataclasses.dataclass
class Deck:
    """A path's pool job, and the edge starts and step windows (ps) that its measures are read against."""
    job: pool.Job
    starts: dict
    windows: list


def job(prepared, corner, volts, slew=None, load=None, derate=1.0, design=PATH4, steps=None):
    """The path's kit subcircuits, and the loads on its nets, with the input rising and then falling.

    prepared maps each cell to characterise.prepare's result, and volts holds the library's thresholds.
    """
    return path_deck(prepared, corner, volts, slew, load, derate, design, steps).job


def path_deck(prepared, corner, volts, slew=None, load=None, derate=1.0, design=PATH4, steps=None):
    """The Deck of job()."""
    slew = design.slews[0] if slew is None else slew
    load = design.load if load is None else load
    steps = steps or STEPS
    stages = design.stages
    waveform = prepared[stages[0].cell].header.waveform
    states = [selected_state(stage, prepared[stage.cell].info.function, prepared[stage.cell].info.inputs) for stage in stages]

    # refuse a load cell whose ties hold its output
    for hung in design.loads:
        selected_state(hung, prepared[hung.cell].info.function, prepared[hung.cell].info.inputs)

    duration = deck.duration(waveform, slew, derate)
    line = deck.two_edges(waveform, slew, slew, corner.vdd, lambda _: duration + SETTLE_PS, derate)

    # wire each stage, then each load on its stage's output net
    route = design.nets()
    cells = [wiring(stage, entry, leaving, prepared[stage.cell]) for stage, (entry, leaving) in zip(stages, route)]
    cells += [wiring(hung, design.net(hung.on), hung.output, prepared[hung.cell]) for hung in design.loads]
    sides = [(cell.port(pin), level) for cell in stages + design.loads for pin, level in cell.levels]
    capacitors = [("out", "out", deck.fmt(load))] if load else []
    capacitors += [(hung.instance, hung.output, deck.fmt(hung.load)) for hung in design.loads]

    # measure the path, each stage's delay and output slew, and the output's finish for both input edges
    measures, finishes = [], []
    starts = {"rise": line.rise_start, "fall": line.fall_start}
    for input_edge, start in starts.items():
        edges = stage_edges(states, input_edge)
        measures.append(crossing(f"{input_edge}_path", route[0][0], route[-1][1], input_edge, edges[-1][1], start,
                                 volts["input", input_edge], volts["output", edges[-1][1]]))
        for stage, (entry, leaving), (edge_in, edge_out) in zip(stages, route, edges):
            measures.append(crossing(f"{input_edge}_{stage.instance}", entry, leaving, edge_in, edge_out, start,
                                     volts["input", edge_in], volts["output", edge_out]))
            first, second = ("slew_lower", "slew_upper") if edge_out == "rise" else ("slew_upper", "slew_lower")
            measures.append(crossing(f"{input_edge}_{stage.instance}_slew", leaving, leaving, edge_out, edge_out, start,
                                     volts[first, edge_out], volts[second, edge_out]))
        far = "slew_upper" if edges[-1][1] == "rise" else "slew_lower"
        finishes.append(dict(name=f"{input_edge}_finish", edge=edges[-1][1], level=deck.fmt(volts[far, edges[-1][1]]),
                             start=deck.moment(start)))
    bounds = windows(line, duration, design) if steps.bounded else []
    netlists = [str(prepared[cell].netlist) for cell in design.cells()]
    text = deck.render("path.sp", title=f"path: {design.name} at {corner.name}, slew {slew:g} ps, load {load:g} fF, "
                                        f"{steps.name} steps",
                       model=str(corner.model), netlists=netlists, temperature=deck.fmt(corner.temperature), vdd=corner.vdd,
                       sides=sides, wave=line.wave, cells=cells, capacitors=capacitors, measures=measures,
                       finishes=finishes, saved=[entry for entry, _ in route] + [route[-1][1]],
                       options=steps.options, max_step=steps.max_step, bound=deck.step_bound_lines(bounds) if bounds else [],
                       **characterise.timeline_values(line, ("rise", "fall")))
    expected = tuple(measure["name"] for measure in measures + finishes) + (
        "settled_low", "settled_high", "settled_end", "drift_low", "drift_high", "drift_end")
    return Deck(pool.Job(text, (str(corner.model), *netlists), expected, design.name, corner.name, "path"),
                starts, bounds)


@dataclasses.dataclass
class SpiceTiming:
    """ngspice's path delay (ps) for each input edge, each stage's delay and output slew (ps) by input edge and
    instance, and the time (ps) from each input edge's start until the output passed its far slew threshold."""
    delays: dict
    stages: dict
    slews: dict
    finishes: dict = dataclasses.field(default_factory=dict)


def spice_timing(result, low, vdd, derate=1.0, design=PATH4, starts=None, bounds=()):
    """The delays of one path run, once its output has settled at each edge's start and at the end, and, in a
    bounded deck, finished each edge a margin before its step window closed."""
    characterise.settled(result, {"settled_low": low, "settled_high": 1 - low, "settled_end": low}, vdd, f"{design.name} run")
    delays = {edge: result[f"{edge}_path"] * 1e12 for edge in EDGES}
    stages = {edge: {stage.instance: result[f"{edge}_{stage.instance}"] * 1e12 for stage in design.stages} for edge in EDGES}
    slews = {edge: {stage.instance: result[f"{edge}_{stage.instance}_slew"] * 1e12 / derate for stage in design.stages}
             for edge in EDGES}
    finishes = {}
    if starts:
        finishes = {edge: result[f"{edge}_finish"] * 1e12 - starts[edge] for edge in EDGES}
    for edge, (start, end) in zip(EDGES, bounds):
        if start + finishes[edge] + deck.WINDOW_MARGIN_PS > end:
            raise PathError(f"{design.name} run: the output finished its {edge} input edge {finishes[edge]:.1f} ps after the "
                            f"edge's start, less than {deck.WINDOW_MARGIN_PS} ps before the step window closed at "
                            f"{end - start:.1f} ps; the design's window is too short")
    return SpiceTiming(delays, stages, slews, finishes)


# Comparison

@dataclasses.dataclass(frozen=True)
class EdgeError:
    """OpenSTA's arrival against ngspice's path delay for one input edge, in ps, at a corner and input slew where
    given."""
    edge: str
    sta: float
    ngspice: float
    corner: str | None = None
    slew: float | None = None

    @property
    def error(self):
        return 100 * (self.sta - self.ngspice) / self.ngspice

    @property
    def passed(self):
        return abs(self.error) <= BOUND_PCT

    def label(self):
        words = ([self.corner] if self.corner else []) + ([f"{self.slew:g} ps"] if self.slew is not None else [])
        return " ".join(words + [f"{self.edge} input"])


@dataclasses.dataclass(frozen=True)
class Comparison:
    """Every case of a gate, each corner, slew and input edge; the gate holds where all lie within the bound."""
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
        return f"worst case {self.worst.label()}, OpenSTA {self.error:+.2f}% against ngspice, {verdict} the {BOUND_PCT:g}% bound"


def compare(arrivals, delays, corner=None, slew=None):
    """OpenSTA's arrival against ngspice's path delay per input edge, each a {edge: ps}, for one corner and slew."""
    found = []
    for edge in EDGES:
        if edge not in arrivals or edge not in delays:
            raise PathError(f"the {edge} input edge lacks {'an arrival' if edge not in arrivals else 'an ngspice delay'}")
        if not delays[edge] > 0:
            raise PathError(f"ngspice's {edge} path delay of {delays[edge]:g} ps is not positive")
        found.append(EdgeError(edge, float(arrivals[edge]), float(delays[edge]), corner, slew))
    return Comparison(tuple(found))


def combine(comparisons):
    """One comparison of every case of several."""
    found = tuple(case for comparison in comparisons for case in comparison.edges)
    if not found:
        raise PathError("no case to compare")
    return Comparison(found)


# Runs

@dataclasses.dataclass
class Run:
    """A design at one corner and input slew: OpenSTA's timing, where taken, ngspice's, the CPU seconds of the run
    that made ngspice's, and whether it came from the cache."""
    design: Design
    corner: corners.Corner
    slew: float
    library: Path
    steps: Steps
    timing: StaTiming | None
    measured: SpiceTiming
    seconds: float
    cached: bool
    written: dict  # {(instance, input edge): (net edge, fF)}, the upper range ends on each loaded net

    def comparison(self):
        if self.timing is None:
            raise PathError(f"{self.design.name} at {self.corner.name}, slew {self.slew:g} ps: OpenSTA did not time it")
        return compare(self.timing.arrivals, self.measured.delays, self.corner.name, self.slew)


def corner_library(folder, corner_name):
    """(library file, parsed library, corner) of a set at a corner, once the library is at the corner's supply."""
    library_file = library_path(folder, corner_name)
    library = read_library(library_file)
    corner = corners.load(CORNERS / f"{corner_name}.toml", kit.header("R").number("nom_voltage"))
    voltage = library.attributes.get("nom_voltage")
    if voltage is None or abs(float(voltage) - corner.vdd) > 1e-9:
        raise PathError(f"{library_file} is at {voltage} V, not at {corner_name}'s {corner.vdd:g} V")
    return library_file, library, corner


def run_jobs(jobs, what):
    """(measures, CPU seconds of the run that made them, whether they came from the cache) of each job."""
    build = str(pool.build_folder())
    cached = pool.cached_function(build)
    keys = [pool.cache_key(one, build=build) for one in jobs]
    before = [cached.check_call_in_cache(key, one, build) for key, one in zip(keys, jobs)]
    pool.run(jobs, what)

    # read each run's own CPU seconds back from the cache, which pool.run only sums
    return [(*cached(key, one, build), hit) for key, one, hit in zip(keys, jobs, before)]


def time_design(folder, design, corner_names=None, slews=None, steps=None, timed=True):
    """Runs of a design at each corner and input slew on a set's libraries, in ngspice and, where timed, in OpenSTA."""
    folder = Path(folder)
    corner_names = tuple(corner_names or design.corners)
    slews = tuple(slews or design.slews)
    steps = steps or STEPS
    settings = {name: corner_library(folder, name) for name in corner_names}

    # time in OpenSTA
    timings = {}
    for name, slew in itertools.product(corner_names, slews):
        library_file = settings[name][0]
        if timed:
            print(f"{design.name}: OpenSTA on {library_file}, slew {slew:g} ps, load {design.load:g} fF", flush=True)
            timings[name, slew] = time_sta(library_file, slew, design.load, design)

    # simulate in ngspice, every corner and slew in one batch
    prepared = {cell: characterise.prepare(cell, folder) for cell in design.cells()}
    decks = {}
    for name, slew in itertools.product(corner_names, slews):
        _, library, corner = settings[name]
        derate = float(library.attributes.get("slew_derate_from_library", 1))
        decks[name, slew] = path_deck(prepared, corner, thresholds(library, corner.vdd), slew, design.load, derate, design, steps)
    outcomes = run_jobs([made.job for made in decks.values()], f"{design.name} runs, {steps.name} steps")

    runs = []
    for (name, slew), made, (result, seconds, cached) in zip(decks, decks.values(), outcomes):
        library_file, library, corner = settings[name]
        states = library_states(library, design.stages)
        derate = float(library.attributes.get("slew_derate_from_library", 1))
        measured = spice_timing(result, output_low(states), corner.vdd, derate, design, made.starts, made.windows)
        written = {}
        for stage in design.loaded():
            at = [found.instance for found in design.stages].index(stage.instance)
            for input_edge in EDGES:
                net_edge = stage_edges(states, input_edge)[at][1]
                written[stage.instance, input_edge] = (net_edge, written_load(library, design, stage.instance, net_edge))
        runs.append(Run(design, corner, slew, library_file, steps, timings.get((name, slew)), measured, seconds, cached,
                        written))
    return runs


# Reports

def report_lines(runs, comparison, comment):
    """The report of one design at one corner in Markdown: the path delays and errors at each input slew and edge, the
    slew and load of each net that carries loads, and each stage beside its own ngspice delay."""
    first = runs[0]
    design, corner = first.design, first.corner
    lines = [f"# {design.title} at {corner.name}", "", ranges.sentence(comment), ""]
    lines += [f"The path {' > '.join(f'{stage.cell} {stage.pin}' for stage in design.stages)}, from `{design.netlist.name}`, "
              f"timed by OpenSTA on `{first.library.name}` through the when arc of each stage's side state, and by ngspice "
              f"on the kit's subcircuits at {corner.process}, {corner.vdd:g} V and {corner.temperature:g} C. The input "
              f"transition is {' and '.join(f'{run.slew:g}' for run in runs)} ps"
              f"{f' and the output load {design.load:g} fF' if design.load else ', with no capacitor on the output'}. "
              "Each delay runs from the input threshold to the output threshold, in ps; the error is "
              "100 (OpenSTA - ngspice) / ngspice.", ""]
    loaded = design.loaded()
    for stage in loaded:
        hung = design.hung(stage.instance)
        loads = " or ".join(sorted({f"{load.load:g}" for load in hung}, key=float))
        last = stage is design.stages[-1]
        pins = (f"drives the {len(hung)} pins of load cells off the path" if last else
                f"drives {len(hung) + 1} pins, the path's next stage and {len(hung)} load cells off the path")
        lines += [f"The net `{design.net(stage.instance)}` of {stage.instance}, {stage.cell}, {pins}, each with its side "
                  f"inputs at a sensitising state and {loads} fF on its output. Its slew runs between the slew "
                  "thresholds, in ps. OpenSTA's load on it is the capacitance of its report, beside the sum of the "
                  "written upper range ends of its pins for the net's edge, in fF.", ""]
    header = "| Input slew | Input edge | OpenSTA | ngspice | Error |"
    rule = "|---|---|---|---|---|"
    for stage in loaded:
        net = design.net(stage.instance)
        header += f" `{net}` edge | OpenSTA slew | ngspice slew | OpenSTA load | Upper range ends |"
        rule += "---|---|---|---|---|"
    lines += [header, rule]
    for run in runs:
        for found in run.comparison().edges:
            row = f"| {run.slew:g} | {found.edge} | {found.sta:.2f} | {found.ngspice:.2f} | {found.error:+.2f}% |"
            for stage in loaded:
                net_edge, written = run.written[stage.instance, found.edge]
                row += (f" {net_edge} | {run.timing.slews[found.edge][stage.instance]:.2f} | "
                        f"{run.measured.slews[found.edge][stage.instance]:.2f} | "
                        f"{run.timing.loads[found.edge][stage.instance]:.4f} | {written:.4f} |")
            lines.append(row)
    lines += ["", ranges.sentence(comparison.text()), ""]
    lines += ["Each stage's delay runs from its pin's input threshold to its output's output threshold, and its slew is "
              "that of its output, in ps.", ""]
    lines += ["| Input slew | Input edge | Stage | Cell | Side state | OpenSTA delay | ngspice delay | Difference | "
              "OpenSTA slew | ngspice slew |", "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        for edge in EDGES:
            for stage in design.stages:
                timed, simulated = run.timing.stages[edge][stage.instance], run.measured.stages[edge][stage.instance]
                state = " ".join(f"{pin}={level}" for pin, level in stage.levels) or "none"
                lines.append(f"| {run.slew:g} | {edge} | {stage.instance} | {stage.cell} pin {stage.pin} | {state} | "
                             f"{timed:.2f} | {simulated:.2f} | {timed - simulated:+.2f} "
                             f"({100 * (timed - simulated) / simulated:+.1f}%) | {run.timing.slews[edge][stage.instance]:.2f} | "
                             f"{run.measured.slews[edge][stage.instance]:.2f} |")
    lines += ["", f"ngspice: one run of both edges for each input slew, {first.steps.text()}."]
    for run in runs:
        source = "from the cache, where its first run took" if run.cached else "simulated in"
        lines.append(f"- {run.slew:g} ps: {source} {run.seconds:.1f} CPU-s.")
    return lines


def write_report(path, lines):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# Whole check

def check(folder, comment, design=PATH4, corner_names=None, slews=None, steps=None):
    """Time a design on a set's libraries in OpenSTA and in ngspice at each corner and input slew, write
    folder/reports/REPORT_CORNER.md for each corner, and return the comparison of every case. folder is the set's build
    folder, build/SET; the corners and slews default to the design's own."""
    folder = Path(folder)
    runs = time_design(folder, design, corner_names, slews, steps)
    comparisons = []
    for name in dict.fromkeys(run.corner.name for run in runs):
        mine = [run for run in runs if run.corner.name == name]
        comparison = combine(run.comparison() for run in mine)
        for found in comparison.edges:
            print(f"  {found.label()}: OpenSTA {found.sta:.2f} ps, ngspice {found.ngspice:.2f} ps, {found.error:+.2f}%", flush=True)
        report = folder / "reports" / f"{design.report}_{name}.md"
        write_report(report, report_lines(mine, comparison, comment))
        print(f"{design.name} at {name}: {comparison.text()}; report {report}", flush=True)
        comparisons.append(comparison)
    comparison = combine(comparisons)
    print(f"{design.name}: {comparison.text()}", flush=True)
    return comparison


# Step settings

@dataclasses.dataclass(frozen=True)
class StepRow:
    """One case's path delay (ps) under both step settings, and the CPU seconds of each setting's run of its deck."""
    design: str
    corner: str
    slew: float
    edge: str
    fixed: float
    bounded: float
    fixed_seconds: float
    bounded_seconds: float

    @property
    def difference(self):
        return self.bounded - self.fixed

    @property
    def percent(self):
        return 100 * self.difference / self.fixed


def compare_steps(folder, comment, plans=None):
    """Run each design's decks under both step settings, write folder/reports/path_steps.md, and return the StepRows.
    plans is [(design, corner names, slews)], by default the four-cell path at every corner and the fan-out path at
    its own corners and slews."""
    folder = Path(folder)
    plans = plans or [(PATH4, CORNER_NAMES, PATH4.slews), (FANOUT, FANOUT.corners, FANOUT.slews)]
    rows = []
    for design, corner_names, slews in plans:
        found = {steps.name: time_design(folder, design, corner_names, slews, steps, timed=False) for steps in (FIXED, BOUNDED)}
        for fixed, bounded in zip(found[FIXED.name], found[BOUNDED.name]):
            for edge in EDGES:
                rows.append(StepRow(design.name, fixed.corner.name, fixed.slew, edge, fixed.measured.delays[edge],
                                    bounded.measured.delays[edge], fixed.seconds, bounded.seconds))
                print(f"  {design.name} {fixed.corner.name} {fixed.slew:g} ps {edge}: fixed {rows[-1].fixed:.2f} ps, "
                      f"bounded {rows[-1].bounded:.2f} ps, {rows[-1].difference:+.3f} ps ({rows[-1].percent:+.3f}%); "
                      f"CPU {fixed.seconds:.1f} s against {bounded.seconds:.1f} s", flush=True)
    report = folder / "reports" / "path_steps.md"
    write_report(report, step_lines(rows, comment))
    print(f"step settings: report {report}", flush=True)
    return rows


def step_lines(rows, comment):
    """The step settings' report in Markdown."""
    lines = ["# Path decks under both step settings", "", ranges.sentence(comment), ""]
    lines += [f"- {FIXED.text()}.", f"- {BOUNDED.text()}.", ""]
    lines += ["Each row is one input edge of one deck; both edges of a deck share its CPU seconds. The difference is "
              f"bounded minus fixed, in ps and as a share of the fixed delay, against the {BOUND_PCT:g}% gate.", ""]
    lines += ["| Design | Corner | Input slew | Input edge | Fixed | Bounded | Difference | CPU fixed | CPU bounded |",
              "|---|---|---|---|---|---|---|---|---|"]
    lines += [f"| {row.design} | {row.corner} | {row.slew:g} | {row.edge} | {row.fixed:.2f} | {row.bounded:.2f} | "
              f"{row.difference:+.3f} ({row.percent:+.3f}%) | {row.fixed_seconds:.1f} | {row.bounded_seconds:.1f} |" for row in rows]
    lines += ["", "| Design | Decks | CPU fixed | CPU bounded | Largest difference |", "|---|---|---|---|---|"]
    for name in dict.fromkeys(row.design for row in rows):
        mine = [row for row in rows if row.design == name]
        decks = {(row.corner, row.slew): row for row in mine}
        worst = max(mine, key=lambda row: abs(row.percent))
        lines.append(f"| {name} | {len(decks)} | {sum(row.fixed_seconds for row in decks.values()):.1f} | "
                     f"{sum(row.bounded_seconds for row in decks.values()):.1f} | {worst.difference:+.3f} ps "
                     f"({worst.percent:+.3f}%), {worst.corner} {worst.slew:g} ps {worst.edge} |")
    return lines


# Command line

def main(argv=None):
    """gucap.path check --folder build/SET --design NAME [--corners A,B] [--slews 20,80] [--steps NAME] --comment TEXT
    gucap.path steps --folder build/SET --comment TEXT
    gucap.path netlist --design NAME

    check exits 1 where a case lies outside the bound."""
    parser = argparse.ArgumentParser(prog="python -m gucap.path")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="gate a design against OpenSTA")
    checking.add_argument("--design", choices=sorted(DESIGNS), default=PATH4.name)
    checking.add_argument("--corners", help="comma-separated corner names; the design's own by default")
    checking.add_argument("--slews", help="comma-separated input slews in ps; the design's own by default")
    checking.add_argument("--steps", choices=sorted(STEP_SETTINGS), default=STEPS.name)
    writing = commands.add_parser("netlist", help="print a design's Verilog")
    writing.add_argument("--design", choices=sorted(DESIGNS), required=True)
    stepping = commands.add_parser("steps", help="run the path decks under both step settings")
    for command in (checking, stepping):
        command.add_argument("--folder", required=True, help="the set's build folder, build/SET")
        command.add_argument("--comment", required=True, help="what made the run, for the report's first line")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            design = DESIGNS[arguments.design]
            pins = {cell: [port for port in kit.extract(cell).ports if port not in ("VDD", "VSS")] for cell in design.cells()}
            print(verilog(design, pins), end="")
            return 0
        if arguments.command == "steps":
            compare_steps(arguments.folder, arguments.comment)
            return 0
        comparison = check(arguments.folder, arguments.comment, DESIGNS[arguments.design],
                           arguments.corners.split(",") if arguments.corners else None,
                           [float(slew) for slew in arguments.slews.split(",")] if arguments.slews else None,
                           STEP_SETTINGS[arguments.steps])
    except (PathError, sta.StaError, pool.RunError, characterise.CharacteriseError, corners.CornerError, kit.KitError) as error:
        print(f"gucap.path: {error}", file=sys.stderr)
        return 2
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main())
