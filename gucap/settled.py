"""Settled-hold report"""

from pathlib import Path

from . import characterise


def rung_text(hold):
    """A hold of the ladder in its own unit: 1 ns, 10 us, 1 ms."""
    for unit, size in (("ms", 1e9), ("us", 1e6), ("ns", 1e3)):
        if hold >= size:
            return f"{hold / size:g} {unit}"
    return f"{hold:g} ps"


def report_lines(results, title, comment):
    """The holds and starts of every vector of a set, by corner, and every probe whose two starts still differ.

    results maps (cell, corner) to a characterised result with its settle, driver_settle and unsettled entries.
    """
    corners = list(dict.fromkeys(corner for _, corner in results))
    rungs = [rung_text(hold) for hold in characterise.HOLD_LADDER_PS]
    lines = [f"# {title}", "", f"Written by {comment}.", "",
             "Each vector that a measured edge starts from holds for the shortest hold of the ladder at which a bracket's "
             "two starts agree on every probe of that vector. One start has every internal node of the cell at the low "
             "rail and the other at the high rail. They agree within "
             f"{characterise.HOLD_DELAY_PS:g} ps on delays and transitions and {100 * characterise.HOLD_CHARGE_SHARE:g}% on "
             f"charges, and {100 * characterise.COLD_CHARGE_SHARE:g}% on charges below the coldest shipped library. A deck "
             "whose first edge starts from the vector starts from ngspice's operating point (op) where it converges and "
             "agrees with the bracket, and else from the bracket's low start (low).", "",
             "## Vectors by hold", "",
             "| Corner | " + " | ".join(rungs) + " | op | low |", "|---" * (len(rungs) + 3) + "|"]
    for corner in corners:
        settles = [entry for (cell, place), result in sorted(results.items()) if place == corner
                   for entry in result["settle"].values()]
        counts = [sum(1 for entry in settles if rung_text(entry["hold"]) == rung) for rung in rungs]
        starts = [sum(1 for entry in settles if entry["start"] == start) for start in ("op", "low")]
        lines.append(f"| {corner} | " + " | ".join(str(count) for count in counts + starts) + " |")

    # list the probes that stay apart
    probes = [characterise.Unsettled(**probe) for _, result in sorted(results.items()) for probe in result["unsettled"]]
    probes.sort(key=lambda probe: (probe.cell, probe.corner, -probe.gap(), probe.text()))
    lines += ["", "## Probes whose starts still differ after the last hold", ""]
    if not probes:
        lines.append("None.")
        return lines
    lines += [f"{len(probes)} probe measures, the worst of each cell and corner first.", "",
              "| Cell | Corner | Pin and edge | Side state | Slew (ps) | Measure | Low start | High start | Gap in bounds |",
              "|---|---|---|---|---|---|---|---|---|"]
    for probe in probes:
        unit = "ps" if probe.measure in characterise.HOLD_TIMES else "fF"
        lines.append(f"| {probe.cell} | {probe.corner} | {probe.pin} {probe.edge} | {probe.state} | {probe.slew:g} | "
                     f"{probe.measure} | {probe.low:.4f} {unit} | {probe.high:.4f} {unit} | {probe.gap():.2f} |")
    return lines


def write_report(results, path, title, comment):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(report_lines(results, title, comment)) + "\n")
