"""Readback of merged libraries"""

import dataclasses
import json
from pathlib import Path

from . import attributes, liberty, liberty_read, ranges, tables

# The writer prints 6 significant digits, so a written value lies within half a unit of its sixth digit of the
# characterised one, which is at most 5e-6 of the value where its leading digit is 1. The added millionth of that
# covers the binary rounding of the unit scale and of the reading.
RELATIVE_BOUND = 5e-6 * (1 + 1e-6)
# ps per time unit of a library, as the characterised tables are in ps
PICOSECONDS_PER_UNIT = {"1ps": 1.0, "1ns": 1000.0}
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")
ENDS = ("low", "high")


@dataclasses.dataclass(frozen=True)
class Disagreement:
    """One place where a library differs from the characterised values. cell and pin are None for the whole library."""
    library: str
    cell: str | None
    pin: str | None
    what: str
    written: str
    characterised: str

    def text(self):
        place = ", ".join(part for part in (self.cell, f"pin {self.pin}" if self.pin else None) if part)
        return f"{self.library}: {place + ': ' if place else ''}{self.what}: written {self.written}, characterised {self.characterised}"


@dataclasses.dataclass
class Outcome:
    """The readback of one corner's library."""
    corner: str
    library: Path
    compared: int = 0
    cells: int = 0
    whole: bool = False
    problems: list = dataclasses.field(default_factory=list)

    def line(self):
        if self.whole:
            return f"{self.corner}: left out whole, so {self.library} is not read"
        return (f"{self.corner}: {self.cells} cells of {self.library}, {self.compared} values compared, "
                f"{counted(len(self.problems), 'disagreement')}")


def counted(number, word):
    return f"{number} {word}" + ("" if number == 1 else "s")


def within(written, characterised):
    """Whether two values differ by no more than the writer's rounding explains."""
    return abs(written - characterised) <= RELATIVE_BOUND * abs(characterised)


def show(value, unit=""):
    if value is None:
        return "none"
    if isinstance(value, float):
        return f"{value:.9g} {unit}".rstrip()
    return str(value)


def trailing(text):
    """Whether any token follows the group that opens a text."""
    depth, opened = 0, False
    for token in liberty_read._tokens(text):
        if opened and depth == 0:
            return True
        if token == ("mark", "{"):
            depth, opened = depth + 1, True
        elif token == ("mark", "}"):
            depth -= 1
    return False


def read_library(path):
    """The top group of a merged library. Raises LibertyError where the file is missing, unreadable or garbled."""
    path = Path(path)
    if not path.exists():
        raise liberty_read.LibertyError(f"{path.name} is missing")
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise liberty_read.LibertyError(f"{path.name} is not UTF-8 text: {error.reason} at byte {error.start}") from None
    except OSError as error:
        raise liberty_read.LibertyError(f"{path.name} cannot be read: {error.strerror or error}") from None
    library = liberty_read.parse(text, path.name)
    if library.kind != "library":
        raise liberty_read.LibertyError(f"{path.name} opens with a {library.kind} group, not a library")
    if trailing(text):
        raise liberty_read.LibertyError(f"{path.name} has text after the library's closing brace")
    return library


def read_result(path, cell, corner):
    """A raw result finished with its capacitance attributes. Raises LibertyError where it is missing or unreadable."""
    path = Path(path)
    if not path.exists():
        raise liberty_read.LibertyError(f"{path} is missing")
    try:
        raw = json.loads(path.read_text())
        result = attributes.finish(raw)
        named = (result["cell"], result["corner"]["name"])
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, attributes.CapacitanceError, ranges.RangeError) as error:
        raise liberty_read.LibertyError(f"{path}: {error}") from None
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise liberty_read.LibertyError(f"{path} is not laid out as a raw result: {error!r}") from None
    if named != (cell, corner):
        raise liberty_read.LibertyError(f"{path} holds {named[0]} at {named[1]}")
    return result


class Readback:
    """The comparisons of one library: how many values, and each disagreement."""

    def __init__(self, library):
        self.library = str(library)
        self.compared = 0
        self.problems = []

    def miss(self, cell, pin, what, written, characterised):
        self.problems.append(Disagreement(self.library, cell, pin, what, written, characterised))

    def text(self, cell, pin, what, written, characterised):
        self.compared += 1
        if written != characterised:
            self.miss(cell, pin, what, show(written), show(characterised))

    def number(self, cell, pin, what, written, characterised, unit):
        """Compare one written number, already in the characterised unit."""
        self.compared += 1
        if not within(written, characterised):
            self.miss(cell, pin, what, show(written, unit), show(characterised, unit))

    def numbers(self, cell, pin, what, written, characterised, unit, labels):
        """Compare two lists of numbers entry by entry, each entry named by its label."""
        if len(written) != len(characterised):
            self.miss(cell, pin, f"{what} length", str(len(written)), str(len(characterised)))
            return
        for label, one, other in zip(labels, written, characterised):
            self.number(cell, pin, f"{what} {label}", one, other, unit)


def scalar(group, key):
    """A simple attribute as a float, or None where it is absent or no number."""
    try:
        return float(group.attributes[key])
    except (KeyError, ValueError):
        return None


def pair(group, key):
    """The two numbers of a complex attribute written once, or None."""
    found = group.complex.get(key, [])
    if len(found) != 1 or len(found[0]) != 2:
        return None
    try:
        return [float(word) for word in found[0]]
    except ValueError:
        return None


def index(group, key):
    """The numbers of a table's index, or None where it is absent, repeated or garbled."""
    found = group.complex.get(key, [])
    if len(found) != 1 or len(found[0]) != 1:
        return None
    try:
        return liberty_read.numbers(found[0][0])
    except liberty_read.LibertyError:
        return None


def compare_scalar(check, cell, pin, group, key, characterised, scale, unit):
    value = scalar(group, key)
    if value is None:
        check.miss(cell, pin, key, group.attributes.get(key, "absent"), show(characterised, unit))
        return
    check.number(cell, pin, key, value * scale, characterised, unit)


def compare_input(check, cell, pin, group, entry, load_scale):
    """Capacitance, both edges and both ends of both ranges of one input pin, in fF."""
    for key in CAPACITANCES:
        compare_scalar(check, cell, pin, group, key, entry[key], load_scale, "fF")
    for key in RANGES:
        found = pair(group, key)
        if found is None:
            check.miss(cell, pin, key, "absent or garbled", show(entry[key]))
            continue
        for end, value, characterised in zip(ENDS, found, entry[key]):
            check.number(cell, pin, f"{key} {end}", value * load_scale, characterised, "fF")


def compare_table(check, cell, pin, heading, kind, table, entry, values, scales):
    """index_1, index_2 and every value of one table, whose disagreements start with heading."""
    time_scale, load_scale = scales
    what = f"{heading} {kind}"
    first, second = index(table, "index_1"), index(table, "index_2")
    rows = table.complex.get("values", [])
    for name, found, characterised, scale, unit in (("index_1", first, entry["index_1"], time_scale, "ps"),
                                                    ("index_2", second, entry["index_2"], load_scale, "fF")):
        if found is None:
            check.miss(cell, pin, f"{what} {name}", "absent or garbled", show(characterised))
            continue
        check.numbers(cell, pin, f"{what} {name}", [value * scale for value in found], characterised, unit,
                      [f"[{at}]" for at in range(len(found))])
    try:
        written = [liberty_read.numbers(line) for line in rows[0]] if len(rows) == 1 else None
    except liberty_read.LibertyError:
        written = None
    if written is None:
        check.miss(cell, pin, f"{what} values", "absent or garbled", f"{len(values)} rows")
        return
    shape = [len(line) for line in written]
    wanted = [len(line) for line in values]
    if shape != wanted:
        check.miss(cell, pin, f"{what} values shape", f"rows of {shape}", f"rows of {wanted}")
        return
    for slew, line, characterised in zip(entry["index_1"], written, values):
        labels = [f"at slew {slew:g} ps, load {load:g} fF" for load in entry["index_2"]]
        check.numbers(cell, pin, what, [value * time_scale for value in line], characterised, "ps", labels)


def conditions(arc):
    """(when, sdf_cond) of an arc as a library holds them.

    A single-input cell's arc has the empty when and the sdf_cond "()", and Liberty leaves both out."""
    return (arc["when"], arc["sdf_cond"]) if arc["when"] else (None, None)


def arc_name(when):
    return "timing with no when" if when is None else f"timing when {when}"


def compare_timing(check, cell, pin, group, arc, entry, scales):
    """timing_sense, sdf_cond and the four tables of one timing group."""
    when, sdf_cond = conditions(arc)
    name = arc_name(when)
    check.text(cell, pin, f"{name} timing_sense", group.attributes.get("timing_sense"), arc["sense"])
    check.text(cell, pin, f"{name} sdf_cond", group.attributes.get("sdf_cond"), sdf_cond)
    for kind in tables.KINDS:
        found = group.all(kind)
        if len(found) != 1:
            check.miss(cell, pin, f"{name} {kind}", "absent" if not found else f"{len(found)} tables", "one table")
            continue
        compare_table(check, cell, pin, name, kind, found[0], entry, arc["tables"][kind], scales)
    extra = sorted({table.kind for table in group.groups} - set(tables.KINDS))
    for kind in extra:
        check.miss(cell, pin, f"{name} {kind}", "present", "absent")


def by_name(check, groups, kind, cell=None):
    """{name: group} of the groups of a kind in a cell or a library, with a name written twice as a disagreement."""
    found = {}
    for group in (group for group in groups if group.kind == kind):
        if group.name in found:
            check.miss(cell or group.name, group.name if cell else None, kind, "twice", "once")
        found[group.name] = group
    return found


def compare_cell(check, group, result, scales):
    """Every pin, capacitance and timing group of one cell against its finished result."""
    cell = result["cell"]
    time_scale, load_scale = scales
    output = result["output"]
    written = by_name(check, group.groups, "pin", cell)
    wanted = list(result["pins"]) + [output]
    for pin in wanted:
        if pin not in written:
            check.miss(cell, pin, "pin", "absent", "characterised")
    for pin in written:
        if pin not in wanted:
            check.miss(cell, pin, "pin", "present", "absent")

    # inputs
    for pin, entry in result["pins"].items():
        if pin in written:
            compare_input(check, cell, pin, written[pin], entry, load_scale)
    if output not in written:
        return
    out = written[output]
    compare_scalar(check, cell, output, out, "max_capacitance", result["index_2"][-1], load_scale, "fF")
    compare_scalar(check, cell, output, out, "max_transition", max(entry["index_1"][-1] for entry in result["pins"].values()),
                   time_scale, "ps")

    # timing groups by related pin and when
    groups = {}
    for timing in out.all("timing"):
        key = (timing.attributes.get("related_pin"), timing.attributes.get("when"))
        if key in groups:
            check.miss(cell, key[0], arc_name(key[1]), "twice", "once")
        groups[key] = timing
    arcs = {(pin, conditions(arc)[0]): (arc, entry) for pin, entry in result["pins"].items() for arc in entry["arcs"]}
    for key, (arc, entry) in arcs.items():
        if key not in groups:
            check.miss(cell, key[0], arc_name(key[1]), "absent", "characterised")
            continue
        compare_timing(check, cell, key[0], groups[key], arc, entry, (time_scale, load_scale))
    for key in groups:
        if key not in arcs:
            check.miss(cell, key[0], arc_name(key[1]), "present", "absent")


def units(check, library):
    """(ps per time unit, fF per load unit) of a library, or None where either is absent or unknown."""
    time = library.attributes.get("time_unit")
    loads = library.complex.get("capacitive_load_unit", [])
    load = " ".join(loads[0]).lower() if len(loads) == 1 else None
    found = True
    if time not in PICOSECONDS_PER_UNIT:
        check.miss(None, None, "time_unit", show(time), " or ".join(PICOSECONDS_PER_UNIT))
        found = False
    if load not in liberty.FEMTOFARADS_PER_UNIT:
        check.miss(None, None, "capacitive_load_unit", show(load), " or ".join(liberty.FEMTOFARADS_PER_UNIT))
        found = False
    return (PICOSECONDS_PER_UNIT[time], liberty.FEMTOFARADS_PER_UNIT[load]) if found else None


def check_corner(path, raw, cells, left_out, corner):
    """The readback of one merged library against the raw results in folder raw.

    cells are the set's cells, and left_out those left out at this corner, which the library must not hold.
    """
    outcome = Outcome(corner, Path(path))
    check = Readback(path)
    try:
        library = read_library(path)
    except liberty_read.LibertyError as error:
        check.miss(None, None, "library", f"unreadable ({error})", "a readable library")
        outcome.problems = check.problems
        return outcome
    scales = units(check, library)

    # cells of the library against the set
    written = by_name(check, library.groups, "cell")
    for cell in cells:
        if cell not in written and cell not in left_out:
            check.miss(cell, None, "cell", "absent", "characterised and not left out")
    for cell in written:
        if cell not in cells:
            check.miss(cell, None, "cell", "present", "no raw result in the set")
        elif cell in left_out:
            check.miss(cell, None, "cell", "present", "left out at this corner")

    # each cell against its raw result
    for cell, group in written.items():
        if cell not in cells or cell in left_out:
            continue
        try:
            result = read_result(Path(raw) / f"{cell}.json", cell, corner)
        except liberty_read.LibertyError as error:
            check.miss(cell, None, "raw result", "a cell in the library", f"unreadable ({error})")
            continue
        if scales is not None:
            compare_cell(check, group, result, scales)
            outcome.cells += 1
    outcome.compared, outcome.problems = check.compared, check.problems
    return outcome


def library_path(build, name, corner):
    return Path(build) / name / "lib" / corner / f"gucap_{name}_{corner}.lib"


def check_set(build, name, cells, rows, corner_names):
    """Yield the readback of each corner's merged library of a built set, given its left_out.txt rows."""
    for corner in corner_names:
        path = library_path(build, name, corner)
        if any(cell == "*" and place == corner for cell, place, _, _ in rows):
            outcome = Outcome(corner, path, whole=True)
            if path.exists():
                outcome.problems.append(Disagreement(str(path), None, None, "library", "present", "the corner is left out whole"))
            yield outcome
            continue
        left_out = {cell for cell, place, _, _ in rows if place == corner}
        yield check_corner(path, Path(build) / name / "raw" / corner, cells, left_out, corner)
