"""Liberty writer and merge"""

import re
from pathlib import Path

from . import ranges
from .liberty_read import LibertyError, parse

UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "slew_derate_from_library")
TEMPLATE = "delay_template"
WAVEFORM_TEMPLATE = "driver_waveform_template"
# capacitance in the library's load unit; 1 fF by the shipped header
FEMTOFARADS_PER_UNIT = {"1 ff": 1.0, "1 pf": 1000.0}


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def condition_name(corner):
    volts = f"{corner['vdd']:.3f}".rstrip("0").rstrip(".").replace(".", "P")
    temperature = f"{corner['temperature']:g}".replace("-", "M")
    return f"PVT_{volts}V_{temperature}C"


def template_name(first, second):
    return f"{TEMPLATE}_{first}x{second}"


def template_lines(header, first, second):
    """The delay template of one table size. A table's own index rules, so a size other than the header's takes a
    plain count as its index. abc rejects a table whose index is longer than its template's."""
    indexes = []
    for count, shipped in ((first, header.delay_index_1), (second, header.delay_index_2)):
        indexes.append(shipped if count == len(shipped) else list(range(1, count + 1)))
    return [f"  lu_table_template ({template_name(first, second)}) {{", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;", f"    index_1 ({row(indexes[0])});",
            f"    index_2 ({row(indexes[1])});", "  }"]


def table_sizes(result):
    """Each (index_1, index_2) size of a result's tables."""
    return {(len(entry["index_1"]), len(entry["index_2"])) for entry in result["pins"].values() if entry["arcs"]}


def header_lines(name, header, corner, note, comment, ranges_note, sizes):
    """A library's opening lines, down to the first cell, with a delay template for each table size of sizes.

    Its second and third lines are the two comments that a merge rewrites: what made the library, and up to which
    slew its capacitance ranges hold."""
    lines = [f"library ({name}) {{"]
    lines += [f"  /* {comment} */", f"  /* {ranges_note} */"]
    if note:
        lines += [f"  /* temperature note: {note} */"]
    lines += ["  delay_model : table_lookup;", f"  capacitive_load_unit ({header.load_unit.replace(' ', ',')});"]
    lines += [f'  {key} : "{header.attributes[key]}";' for key in UNIT_ATTRIBUTES]
    lines += [f"  {key} : {header.attributes[key]};" for key in THRESHOLDS]
    lines += [f"  default_max_transition : {header.attributes['default_max_transition']};"]
    lines += [f"  voltage_map (VDD, {number(corner['vdd'])});", "  voltage_map (VSS, 0);"]
    lines += [f"  nom_process : 1;", f"  nom_temperature : {number(corner['temperature'])};", f"  nom_voltage : {number(corner['vdd'])};"]
    condition = condition_name(corner)
    lines += [f"  operating_conditions ({condition}) {{", "    process : 1;", f"    temperature : {number(corner['temperature'])};",
              f"    voltage : {number(corner['vdd'])};", "  }", f"  default_operating_conditions : {condition};"]
    for first, second in sorted(sizes):
        lines += template_lines(header, first, second)
    waveform = header.waveform
    lines += [f"  lu_table_template ({WAVEFORM_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : normalized_voltage;", f"    index_1 ({row(waveform.slews)});", f"    index_2 ({row(waveform.shares)});", "  }"]
    for name_ in (waveform.rise_name, waveform.fall_name):
        lines += [f"  normalized_driver_waveform ({WAVEFORM_TEMPLATE}) {{", f'    driver_waveform_name : "{name_}";',
                  f"    index_1 ({row(waveform.slews)});", f"    index_2 ({row(waveform.shares)});", "    values ( \\"]
        lines += [f"      {row(times)}{', ' if at < len(waveform.times) - 1 else ''}\\" for at, times in enumerate(waveform.times)]
        lines += ["    );", "  }"]
    return lines


def table_lines(kind, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template_name(len(index_1), len(index_2))}) {{", f"{pad}  index_1 ({row(index_1)});", f"{pad}  index_2 ({row(index_2)});", f"{pad}  values ( \\"]
    lines += [f"{pad}    {row(line)}{',' if at < len(values) - 1 else ''} \\" for at, line in enumerate(values)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def cell_lines(result, header, capacitance_scale=1.0):
    """The cell group of one characterised cell. capacitance_scale converts fF to the library's load unit."""
    output = result["output"]
    lines = [f"  cell ({result['cell']}) {{", f"    area : {number(result['area'])};",
             "    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
             "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    for pin, entry in result["pins"].items():
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        lines += [f"      capacitance : {number(entry['capacitance'] * capacitance_scale)};",
                  f"      rise_capacitance : {number(entry['rise_capacitance'] * capacitance_scale)};",
                  f"      rise_capacitance_range ({number(entry['rise_capacitance_range'][0] * capacitance_scale)}, "
                  f"{number(entry['rise_capacitance_range'][1] * capacitance_scale)});",
                  f"      fall_capacitance : {number(entry['fall_capacitance'] * capacitance_scale)};",
                  f"      fall_capacitance_range ({number(entry['fall_capacitance_range'][0] * capacitance_scale)}, "
                  f"{number(entry['fall_capacitance_range'][1] * capacitance_scale)});",
                  f'      driver_waveform_rise : "{header.waveform.rise_name}";',
                  f'      driver_waveform_fall : "{header.waveform.fall_name}";', "    }"]
    loads = result["index_2"]
    lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{result["function"]}";',
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      max_capacitance : {number(loads[-1] * capacitance_scale)};",
              f"      max_transition : {number(header.delay_index_1[-1])};"]
    for pin, entry in result["pins"].items():
        for arc in entry["arcs"]:
            lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {arc['sense']};",
                      "        timing_type : combinational;"]
            if arc["when"]:
                lines += [f'        when : "{arc["when"]}";', f'        sdf_cond : "{arc["sdf_cond"]}";']
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table_lines(kind, entry["index_1"], [load * capacitance_scale for load in entry["index_2"]], arc["tables"][kind], 8)
            lines += ["      }"]
    lines += ["    }", "  }"]
    return lines


def write_cell(path, result, header, comment):
    """One whole library that holds one cell at one corner."""
    name = f"gucap_{result['cell']}_{result['corner']['name']}"
    scale = 1 / FEMTOFARADS_PER_UNIT[header.load_unit.lower()]
    ranges_note = ranges.statement(result["holding_slew"], header.delay_index_1[-1])
    lines = header_lines(name, header, result["corner"], result["note"], comment, ranges_note, table_sizes(result))
    lines += cell_lines(result, header, scale) + ["}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def cell_block(text, where):
    """The text of every cell group in a library text, by name, each through the newline after its brace."""
    found = {}
    for match in re.finditer(r"^  cell \((\S+)\) \{$", text, re.M):
        end = text.find("\n  }\n", match.end())
        if end < 0:
            raise LibertyError(f"{where}: cell {match[1]} has no end")
        found[match[1]] = text[match.start():end + len("\n  }\n")]
    return found


def split_templates(head):
    """(head lines without delay templates, {template name: its lines}, where the templates stood)."""
    kept, templates, at = [], {}, None
    lines = iter(head)
    for line in lines:
        match = re.match(rf"^  lu_table_template \(({TEMPLATE}_\d+x\d+)\) \{{$", line)
        if not match:
            kept.append(line)
            continue
        at = len(kept) if at is None else at
        block = [line]
        for line in lines:
            block.append(line)
            if line == "  }":
                break
        templates[match[1]] = block
    return kept, templates, at


def merge(paths, out, name, comment, ranges_note):
    """One library of several per-cell files, with the first file's header, its two comments rewritten, and the
    delay templates of every file."""
    if not paths:
        raise LibertyError(f"no cell files to merge into {out}")
    texts = [Path(path).read_text() for path in paths]
    heads, templates = [], {}
    for path, text in zip(paths, texts):
        start = re.search(r"^  cell \(", text, re.M)
        if not start:
            raise LibertyError(f"{path} holds no cell")
        kept, found, at = split_templates(text[:start.start()].split("\n"))
        for template, block in found.items():
            if templates.setdefault(template, block) != block:
                raise LibertyError(f"{path} defines {template} unlike {paths[0]}")
        heads.append((kept, at))
    first, at = heads[0]
    if at is None:
        raise LibertyError(f"{paths[0]} has no delay template")
    for path, (kept, _) in zip(paths, heads):
        if kept[3:] != first[3:]:
            raise LibertyError(f"{path} has a header unlike {paths[0]}'s")
    union = [line for template in sorted(templates) for line in templates[template]]
    head = [f"library ({name}) {{", f"  /* {comment} */", f"  /* {ranges_note} */"] + first[3:at] + union + first[at:]
    blocks = []
    for path, text in zip(paths, texts):
        blocks += list(cell_block(text, path).values())
    merged = "\n".join(head) + "".join(blocks) + "}\n"
    parse(merged, str(out))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(merged)
    return merged
