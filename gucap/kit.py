"""ASAP7 kit inputs"""

import dataclasses
import glob
import os
import re
import tomllib
from functools import lru_cache
from pathlib import Path

from . import liberty_read
from .liberty_read import numbers

KIT = "asap7"
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
PROCESSES = ("tt", "ss", "ff")
CELL_NAME = re.compile(r"(?P<base>\w+?)_ASAP7_75t_(?P<flavour>R|L|SL)")

# header attributes that gucap reads and never assumes
HEADER_ATTRIBUTES = (
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
    "default_max_transition",
)
DELAY_TEMPLATE = "delay_template_7x7_x1"
# the models that the kit's netlists name, which every model card must define
NETLIST_MODELS = tuple(f"{channel}mos_{threshold}" for channel in "np" for threshold in ("lvt", "rvt", "slvt"))
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class KitError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported: gucap characterises the {KIT} kit only")


def specification(path):
    """The locked specification, once its kit is the one gucap serves."""
    path = Path(path)
    if not path.exists():
        raise KitError(f"the specification {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"the specification {path} does not parse: {error}") from None
    if "kit" not in table:
        raise KitError(f"the specification {path} names no kit")
    check_kit(table["kit"])
    return table


def specified_kit(path):
    return specification(path)["kit"]


def arc_bound(path):
    """(percent, ps) of the specification's arc limits."""
    limits = specification(path).get("limits", {})
    missing = [key for key in ("arc_error_pct", "arc_error_ps") if key not in limits]
    if missing:
        raise KitError(f"the specification {path} sets no limit {missing[0]}")
    return float(limits["arc_error_pct"]), float(limits["arc_error_ps"])


def environment(name):
    """The folder that an environment variable names, made absolute, since decks run in folders of their own."""
    value = os.environ.get(name)
    if not value:
        raise KitError(f"${name} is not set; gucap finds the kit through $PDK_ROOT and $FLOW_HOME")
    return _absolute(value, os.getcwd())


@lru_cache(maxsize=None)
def _absolute(value, folder):
    return (Path(folder) / value).resolve()


def existing(path, what):
    path = Path(path)
    if not path.exists():
        raise KitError(f"the kit's {what} is missing: {path}")
    return path


def netlist_path(flavour):
    return existing(environment("PDK_ROOT") / KIT / "netlist" / f"asap7sc7p5t_28_{flavour}.sp", f"{flavour} netlist")


def model_path(process):
    """The model card of a process, once it reads as whole."""
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is none of {', '.join(PROCESSES)}")
    path = existing(environment("PDK_ROOT") / KIT / "models" / "ngspice" / f"7nm_{process.upper()}.pm", f"{process} model card")
    status = path.stat()
    check_card(path, status.st_size, status.st_mtime_ns)
    return path


@lru_cache(maxsize=None)
def check_card(path, size, modified):
    """Raise where a model card is garbled or cut short, naming the card.

    ngspice takes a card cut at the end of a line without a word: the model it cut short simply loses its last
    parameters to their defaults, and the runs go on with other devices. So each model must hold every parameter
    of the card's first model, every model that the netlists name must be there, and the card must end with a
    whole line. size and modified key the cache, so that a changed card is read again.
    """
    where = f"the model card {path}"
    text = Path(path).read_text(errors="replace")
    if not text.endswith("\n"):
        raise KitError(f"{where} ends partway through a line, so it is cut short")

    # read each model's parameters
    models, current = {}, None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".model":
            if len(words) < 3:
                raise KitError(f"{where}, line {number}: a .model line names no model and type")
            current = models.setdefault(words[1].lower(), {})
            rest = " ".join(words[3:])
        elif line.startswith("+"):
            if current is None:
                raise KitError(f"{where}, line {number}: a continuation line stands outside any model")
            rest = line[1:]
        else:
            current = None
            continue
        leftover = PARAMETER.sub("", rest).strip()
        if leftover:
            raise KitError(f"{where}, line {number}: {leftover.split()[0]!r} is no name = value pair, so the card is garbled or cut short")
        for name, value in PARAMETER.findall(rest):
            if not NUMBER.fullmatch(value):
                raise KitError(f"{where}, line {number}: {name} = {value} is no number")
            current[name.lower()] = value

    # hold every model to the first, then the card to the netlists
    if models:
        first, parameters = next(iter(models.items()))
        for model, found in models.items():
            lacking = [name for name in parameters if name not in found]
            if lacking:
                raise KitError(f"{where}: model {model} lacks {len(lacking)} of the parameters of {first}, {lacking[0]} first, "
                               f"so the card is cut short or garbled")
    missing = [model for model in NETLIST_MODELS if model not in models]
    if missing:
        raise KitError(f"{where} defines no model {missing[0]}, which the kit's netlists use, so it is cut short or not the kit's")


def osdi_path():
    return existing(environment("PDK_ROOT") / KIT / "models" / "osdi" / "bsimcmg.osdi", "BSIM-CMG OSDI model")


def lef_path(flavour):
    found = sorted(glob.glob(str(environment("FLOW_HOME") / "platforms" / KIT / "lef" / f"asap7sc7p5t_28_{flavour}_1x_*.lef")))
    if not found:
        raise KitError(f"the kit's {flavour} LEF is missing under $FLOW_HOME/platforms/{KIT}/lef")
    return Path(found[-1])


def liberty_paths(flavour, process="tt"):
    pattern = environment("FLOW_HOME") / "platforms" / KIT / "lib" / "NLDM" / f"asap7sc7p5t_*_{FLAVOURS[flavour]}_{process.upper()}_*.lib*"
    found = sorted(path for path in glob.glob(str(pattern)) if "FAKE" not in path)
    if not found:
        raise KitError(f"the kit ships no {FLAVOURS[flavour]} {process.upper()} Liberty under $FLOW_HOME/platforms/{KIT}/lib/NLDM")
    return [Path(path) for path in found]


def read_files(cells):
    """Every kit file that characterising these cells reads, with the INVx1_R driver and the shipped temperatures."""
    flavours = sorted({split_name(cell)[1] for cell in cells} | {"R"})
    found = [osdi_path()] + [model_path(process) for process in PROCESSES]
    for flavour in flavours:
        found += [netlist_path(flavour), lef_path(flavour)] + liberty_paths(flavour)
    found += [Path(header_file("R", process)) for process in PROCESSES if process != "tt"]
    return sorted(set(found))


def split_name(cell):
    match = CELL_NAME.fullmatch(cell)
    if not match:
        raise KitError(f"{cell!r} is no ASAP7 cell name (BASE_ASAP7_75t_R, _L or _SL)")
    return match["base"], match["flavour"]


# Netlist

@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    text: str


@lru_cache(maxsize=None)
def _netlist_text(flavour):
    return netlist_path(flavour).read_text(errors="replace")


def _blocks(text):
    """{lower-case subcircuit name: its lines from .subckt to .ends}, with continuation lines joined."""
    lines = text.split("\n")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = [line]
            found[words[1].lower()] = current
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return found


@lru_cache(maxsize=None)
def _netlist_blocks(flavour):
    return _blocks(_netlist_text(flavour))


def for_osdi(line):
    """An M line as an OSDI device: a leading N, and no W, since BSIM-CMG takes nfin."""
    words = line.split()
    name = words[0] if words[0][0] in "Nn" else "N" + words[0]
    kept = [word for word in words[1:] if not word.lower().startswith("w=") and not word.startswith("$")]
    return " ".join([name, *kept])


def extract(cell):
    """The cell's subcircuit and every PM_ subcircuit of its name, ready for ngspice."""
    _, flavour = split_name(cell)
    blocks = _netlist_blocks(flavour)
    if cell.lower() not in blocks:
        raise KitError(f"cell {cell} is not in the kit's {flavour} netlist {netlist_path(flavour)}")
    prefix = f"pm_{cell.lower()}%"
    parts = [lines for name, lines in blocks.items() if name.startswith(prefix)]
    own = blocks[cell.lower()]
    body = []
    for line in own:
        if line and line[0] in "Mm":
            body.append(for_osdi(line))
        elif line.startswith("*") or not line.strip():
            continue
        else:
            body.append(re.sub(r"\s\$\S+", "", line))
    cleaned = [[re.sub(r"\s\$\S+", "", line) for line in lines if line.strip() and not line.startswith("*")] for lines in parts]
    text = "\n".join(["\n".join(lines) for lines in cleaned] + ["\n".join(body)]) + "\n"
    ports = own[0].split()[2:]
    return Subcircuit(cell, ports, text)


# Liberty

@dataclasses.dataclass
class Waveform:
    """normalized_driver_waveform: times (ps) for each slew of index_1 (ps) at each voltage share of index_2."""
    slews: list
    shares: list
    times: list
    rise_name: str
    fall_name: str


@dataclasses.dataclass
class Header:
    attributes: dict
    load_unit: str
    delay_index_1: list
    delay_index_2: list
    waveform: Waveform
    path: str

    def number(self, key):
        return float(self.attributes[key])



def _waveform(library, where):
    groups = library.all("normalized_driver_waveform")
    named = {group.attributes.get("driver_waveform_name"): group for group in groups}
    rise = next((name for name in named if name and name.endswith(":rise")), None)
    fall = next((name for name in named if name and name.endswith(":fall")), None)
    if not groups or rise is None or fall is None:
        raise KitError(f"{where}: the header has no named rise and fall normalized_driver_waveform")
    tables = []
    for name in (rise, fall):
        group = named[name]
        for key in ("index_1", "index_2", "values"):
            if key not in group.complex:
                raise KitError(f"{where}: normalized_driver_waveform {name} has no {key}")
        tables.append([numbers(" ".join(group.complex[key][0])) for key in ("index_1", "index_2", "values")])
    if tables[0] != tables[1]:
        raise KitError(f"{where}: the rise and fall driver waveforms differ, which gucap does not model")
    slews, shares, values = tables[0]
    if len(values) != len(slews) * len(shares):
        raise KitError(f"{where}: the driver waveform's values do not fill its index")
    times = [values[row * len(shares):(row + 1) * len(shares)] for row in range(len(slews))]
    return Waveform(slews, shares, times, rise, fall)


def header_file(flavour, process="tt"):
    """The shipped library whose header gucap reads: the INVBUF one where it exists."""
    return next((path for path in liberty_paths(flavour, process) if "INVBUF" in path.name), liberty_paths(flavour, process)[0])


@lru_cache(maxsize=None)
def header(flavour, process="tt"):
    """The shipped header of a flavour and process."""
    path = header_file(flavour, process)
    text = liberty_read.read_text(path)
    first = text.find("cell (")
    library = liberty_read.parse(text[:first] + "}\n" if first >= 0 else text, str(path))
    where = f"shipped Liberty {path.name}"
    missing = [key for key in HEADER_ATTRIBUTES if key not in library.attributes]
    if missing:
        raise KitError(f"{where}: header attribute {missing[0]} is missing")
    if "capacitive_load_unit" not in library.complex:
        raise KitError(f"{where}: header attribute capacitive_load_unit is missing")
    template = library.first("lu_table_template", DELAY_TEMPLATE)
    if template is None or "index_1" not in template.complex or "index_2" not in template.complex:
        raise KitError(f"{where}: the template {DELAY_TEMPLATE} or its index is missing")
    return Header(
        attributes=dict(library.attributes),
        load_unit=" ".join(library.complex["capacitive_load_unit"][0]),
        delay_index_1=numbers(template.complex["index_1"][0][0]),
        delay_index_2=numbers(template.complex["index_2"][0][0]),
        waveform=_waveform(library, where),
        path=str(path),
    )


def shipped_temperatures(flavour="R"):
    """{process: nom_temperature} of the shipped headers."""
    return {process: header(flavour, process).number("nom_temperature") for process in PROCESSES}


@dataclasses.dataclass
class CellInfo:
    name: str
    inputs: list
    output: str
    function: str
    index_2: list
    area: float
    width: float
    height: float
    header_path: str


def _group_text(text, start):
    """The text of the group that opens at start, through its closing brace."""
    depth, at = 0, text.index("{", start)
    while at < len(text):
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return text[start:at + 1]
        at += 1
    raise KitError("a shipped cell group has no end")


def _shipped_cell(cell):
    """The cell's group in the shipped TT Liberty, parsed alone, since whole files take seconds."""
    _, flavour = split_name(cell)
    for path in liberty_paths(flavour):
        text = liberty_read.read_text(path)
        start = text.find(f"cell ({cell})")
        if start >= 0:
            return liberty_read.parse(_group_text(text, start), f"{path.name} cell {cell}"), path
    raise KitError(f"cell {cell} is in no shipped {FLAVOURS[flavour]} TT Liberty")


@lru_cache(maxsize=None)
def _lef_sizes(flavour):
    text = lef_path(flavour).read_text(errors="replace")
    return {match[1]: (float(match[2]), float(match[3])) for match in re.finditer(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)}


def lef_size(cell):
    _, flavour = split_name(cell)
    sizes = _lef_sizes(flavour)
    if cell not in sizes:
        raise KitError(f"cell {cell} is not in the kit's LEF {lef_path(flavour)}")
    return sizes[cell]


def refused_kind(group):
    """What kind of cell a shipped cell group is, where gucap does not take that kind yet, or None.

    gucap takes combinational cells with inputs and one output whose function it parses.
    """
    pins = group.all("pin")
    directions = [pin.attributes.get("direction") for pin in pins]
    if group.all("ff") or group.all("ff_bank"):
        return "a flip-flop"
    if group.all("latch") or group.all("latch_bank"):
        return "a latch"
    if "clock_gating_integrated_cell" in group.attributes:
        return "an integrated clock gate"
    if group.all("statetable"):
        return "a cell with a state table"
    if any("three_state" in pin.attributes for pin in pins):
        return "a three-state cell"
    if "inout" in directions:
        return "a cell with a bidirectional pin"
    if directions.count("output") > 1:
        return f"a cell with {directions.count('output')} outputs"
    outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
    if not outputs or "function" not in outputs[0].attributes:
        return "a cell with no output function"
    if "input" not in directions:
        return "a cell with no input"
    return None


def cell_info(cell):
    """Function, pins, the cell's own load index and its LEF size."""
    group, path = _shipped_cell(cell)
    kind = refused_kind(group)
    if kind:
        raise KitError(f"{cell} is {kind}; gucap takes only combinational cells with one output whose function it parses")
    pins = group.all("pin")
    output, = [pin for pin in pins if pin.attributes.get("direction") == "output"]
    inputs = [pin.name for pin in pins if pin.attributes.get("direction") == "input"]
    index_2 = None
    for timing in output.all("timing"):
        table = timing.first("cell_rise") or timing.first("cell_fall")
        if table is not None and "index_2" in table.complex:
            index_2 = numbers(table.complex["index_2"][0][0])
            break
    if not index_2:
        raise KitError(f"{cell}: the shipped cell has no delay table to take its load index from")
    subcircuit = extract(cell)
    ports = [port for port in subcircuit.ports if port.upper() not in ("VDD", "VSS")]
    if sorted(ports) != sorted(inputs + [output.name]):
        raise KitError(f"{cell}: netlist ports {ports} differ from the Liberty pins {inputs + [output.name]}")
    width, height = lef_size(cell)
    return CellInfo(cell, inputs, output.name, output.attributes["function"], index_2, round(width * height, 6), width, height, str(path))
