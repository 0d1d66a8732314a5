"""Miller part of each pin's charge"""

import dataclasses
from pathlib import Path

from . import ranges

EDGES = ("rise", "fall")
NOT_DEFINED = "not defined: the pin has no holding state, so every side state switches the output"


class MillerError(Exception):
    pass


@dataclasses.dataclass
class Part:
    """The Miller part of one pin and edge, or None with the reason where it is not defined."""
    cell: str
    pin: str
    edge: str
    sensitising: list
    holding: list
    femtofarads: float | None
    share: float | None
    reason: str | None


def pin_parts(cell, pin, entry):
    """The Miller part of each edge of a per-cell JSON pin, from its states at the capacitance slew."""
    states = entry["states"]
    if not states:
        raise MillerError(f"{cell} pin {pin} has no side state")
    parts = []
    for at, edge in enumerate(EDGES):
        sensitising = [(state["levels"], state[edge]) for state in states if state["sense"] is not None]
        holding = [(state["levels"], state[edge]) for state in states if state["sense"] is None]
        if not sensitising:
            raise MillerError(f"{cell} pin {pin} has no sensitising state")
        written = entry[f"{edge}_capacitance"]
        if not written > 0:
            raise MillerError(f"{cell} pin {pin} has a {edge}_capacitance of {written}")
        if not holding:
            parts.append(Part(cell, pin, edge, sensitising, holding, None, None, NOT_DEFINED))
            continue
        value = max(charge for _, charge in sensitising) - max(charge for _, charge in holding)
        parts.append(Part(cell, pin, edge, sensitising, holding, value, value / written, None))
    return parts


def parts(results, corner):
    """Every pin's parts at one corner, in cell and pin order."""
    chosen = [(cell, result) for (cell, name), result in sorted(results.items()) if name == corner]
    if not chosen:
        raise MillerError(f"no cell was characterised at {corner}")
    return [part for cell, result in chosen for pin, entry in result["pins"].items() for part in pin_parts(cell, pin, entry)]


def states_text(states):
    return "; ".join(f"{levels}: {charge:.4f}" for levels, charge in states) or "none"


def report_lines(results, corner, comment):
    """The Miller report of one corner, in Markdown."""
    notes = {result["note"] for (_, name), result in results.items() if name == corner and result["note"]}
    lines = [f"# Miller part of the pin charge at {corner}", "", ranges.sentence(comment), ""]
    lines += [f"Temperature note: {note}." for note in sorted(notes)] + ([""] if notes else [])
    lines += ["Each charge is the pin's charge between its slew thresholds at the capacitance slew, over the voltage "
              "between them, in fF. The Miller part is the largest sensitising charge less the largest holding charge, "
              "in fF and as a share of the written rise_capacitance or fall_capacitance.", "",
              "| Cell | Pin | Edge | Sensitising states | Holding states | Miller part | Share |", "|---|---|---|---|---|---|---|"]
    for part in parts(results, corner):
        if part.femtofarads is None:
            value, share = part.reason, ""
        else:
            value, share = f"{part.femtofarads:.4f} fF", f"{100 * part.share:.1f}%"
        lines.append(f"| {part.cell} | {part.pin} | {part.edge} | {states_text(part.sensitising)} | "
                     f"{states_text(part.holding)} | {value} | {share} |")
    return lines


def write_report(results, corner, path, comment):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(report_lines(results, corner, comment)) + "\n")
