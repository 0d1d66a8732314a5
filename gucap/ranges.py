"""Capacitance ranges against slow edges"""

import math
from pathlib import Path

# a range holds while the pin's largest charge stays within this share above its upper end
HOLD_SHARE = 0.05
EDGES = ("rise", "fall")


class RangeError(Exception):
    pass


def holding_slew(slews, charges, upper, share=HOLD_SHARE):
    """The slew (ps) at which charges first exceed upper by share, or None where they never do.

    charges[i] is the pin's largest charge (fF) at slews[i]. Between two slews the crossing is interpolated
    linearly, and a crossing at the first slew returns that slew.
    """
    if len(slews) != len(charges) or not slews:
        raise RangeError(f"{len(slews)} slews and {len(charges)} charges do not make a slew table")
    if any(later <= earlier for earlier, later in zip(slews, slews[1:])):
        raise RangeError(f"the slews {slews} do not rise")
    if not all(math.isfinite(value) and value > 0 for value in list(charges) + [upper]):
        raise RangeError("a charge or an upper end is not a positive number")
    limit = (1 + share) * upper
    for at, charge in enumerate(charges):
        if charge > limit:
            if at == 0:
                return float(slews[0])
            before, after = charges[at - 1], charges[at]
            return float(slews[at - 1] + (limit - before) / (after - before) * (slews[at] - slews[at - 1]))
    return None


def pin_sweep(entry, edge):
    """(slews, largest charge over the pin's side states at each slew) of one edge, from a per-cell JSON pin."""
    at = EDGES.index(edge)
    names = sorted({name for state in entry["states"] for name in state["slews"]}, key=float)
    if not names:
        raise RangeError("a pin has no charge at any index_1 slew")
    largest = []
    for name in names:
        found = [state["slews"][name][at] for state in entry["states"] if name in state["slews"]]
        if len(found) != len(entry["states"]):
            raise RangeError(f"a side state has no charge at slew {name} ps")
        largest.append(max(found))
    return [float(name) for name in names], largest


def pin_holding_slews(entry):
    """{edge: holding slew or None} of one pin."""
    found = {}
    for edge in EDGES:
        slews, largest = pin_sweep(entry, edge)
        found[edge] = holding_slew(slews, largest, entry[f"{edge}_capacitance_range"][1])
    return found


def cell_holding_slew(result):
    """The smallest holding slew over a cell's pins and edges, or None where no pin crosses."""
    found = [slew for entry in result["pins"].values() for slew in entry["holding_slew"].values() if slew is not None]
    return min(found) if found else None


def smallest(values):
    """The smallest of several holding slews, None standing for none found."""
    found = [value for value in values if value is not None]
    return min(found) if found else None


def statement(slew, last_slew):
    """The sentence that a library's header comment gives about its ranges."""
    if slew is None:
        return (f"capacitance ranges hold within {100 * HOLD_SHARE:g}% for input slews up to {last_slew:g} ps, "
                "the last index_1 slew")
    return f"capacitance ranges hold within {100 * HOLD_SHARE:g}% for input slews up to {slew:.3g} ps"


def sentence(text):
    """The text as a sentence: a capital first, a period last."""
    return text[:1].upper() + text[1:] + ("" if text.endswith(".") else ".")


def report_lines(results, corner, title, comment=""):
    """A Markdown slew table per pin and edge of the cells at one corner, with a line that names its run."""
    lines = [f"# {title}", ""] + ([sentence(comment), ""] if comment else [])
    lines += [f"Corner {corner}. Each row gives a pin's largest charge over its side states at each "
             f"`index_1` slew, in fF, against the upper end of its range at the capacitance slew. The last column is the "
             f"slew at which the charge first exceeds that end by {100 * HOLD_SHARE:g}%, interpolated between slews.", ""]
    chosen = [(cell, result) for (cell, name), result in sorted(results.items()) if name == corner]
    if not chosen:
        raise RangeError(f"no cell was characterised at {corner}")
    slews = pin_sweep(next(iter(chosen[0][1]["pins"].values())), "rise")[0]
    lines += ["| Cell | Pin | Edge | Upper end | " + " | ".join(f"{slew:g} ps" for slew in slews) + " | Holds to |",
              "|---|---|---|---|" + "---|" * len(slews) + "---|"]
    for cell, result in chosen:
        for pin, entry in result["pins"].items():
            for edge in EDGES:
                found, largest = pin_sweep(entry, edge)
                if found != slews:
                    raise RangeError(f"{cell} pin {pin} has another slew index than {slews}")
                holds = entry["holding_slew"][edge]
                lines.append(f"| {cell} | {pin} | {edge} | {entry[f'{edge}_capacitance_range'][1]:.4f} | "
                             + " | ".join(f"{value:.4f}" for value in largest)
                             + f" | {'beyond the index' if holds is None else f'{holds:.3g} ps'} |")
    lines += ["", sentence(statement(smallest(cell_holding_slew(result) for _, result in chosen), slews[-1]))]
    return lines


def write_report(results, corner, path, title, comment=""):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(report_lines(results, corner, title, comment)) + "\n")
