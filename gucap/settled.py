"""Settled-hold report"""

from pathlib import Path

from . import characterise, ranges


def report_lines(results, title, comment):
    """The holds and starts of every vector of a set, by corner, and every probe whose two starts still differ.

    results maps (cell, corner) to a characterised result with its settle, driver_settle and unsettled entries.
    """
    corners = list(dict.fromkeys(corner for _, corner in results))
    rungs = [characterise.hold_text(hold) for hold in characterise.HOLD_LADDER_PS]
    lines = [f"# {title}", "", ranges.sentence(comment), "",
             "Each vector that a measured edge starts from holds for the shortest hold of the ladder at which a bracket's "
             "two starts agree on every probe of that vector. One start has every node of the cell that can float at the low "
             "rail and the other at the high rail. They agree within "
             f"{characterise.HOLD_DELAY_PS:g} ps on delays and transitions and {100 * characterise.HOLD_CHARGE_SHARE:g}% on "
             f"charges, and {100 * characterise.COLD_CHARGE_SHARE:g}% on charges below the coldest shipped library. A deck "
             "whose first edge starts from the vector starts from ngspice's operating point (op) where it converges and "
             "agrees with the bracket, and else from the bracket's low start (low). It holds for the shortest hold of the "
             "ladder at which its run from that start meets the bracket, its opening.", "",
             "## Vectors by hold", "",
             "| Corner | " + " | ".join(rungs) + " | op | low |", "|---" * (len(rungs) + 3) + "|"]
    tables = {corner: [entry for (cell, place), result in sorted(results.items()) if place == corner
                       for entry in result["settle"].values()] for corner in corners}
    for corner, settles in tables.items():
        counts = [sum(1 for entry in settles if characterise.hold_text(entry["hold"]) == rung) for rung in rungs]
        starts = [sum(1 for entry in settles if entry["start"] == start) for start in ("op", "low")]
        lines.append(f"| {corner} | " + " | ".join(str(count) for count in counts + starts) + " |")

    # count the openings of the vectors that start from the operating point
    lines += ["", "## Openings from the operating point", "",
              "| Corner | " + " | ".join(rungs) + " |", "|---" * (len(rungs) + 1) + "|"]
    for corner, settles in tables.items():
        counts = [sum(1 for entry in settles if entry["start"] == "op" and characterise.hold_text(entry["opening"]) == rung)
                  for rung in rungs]
        lines.append(f"| {corner} | " + " | ".join(str(count) for count in counts) + " |")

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
