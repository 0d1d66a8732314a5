"""Largest-step and hold sweep of arc and capacitance decks"""

# Run as a script for the whole sweep, which writes build/step_sweep/report.md. tests/test_step.py runs a part of it,
# the R cells at cold_start and 320 ps.

import dataclasses
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gucap import characterise, corners, kit, logic, pool, tables  # noqa: E402

# every cell of the ci set, and every corner
CELLS = ("INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NOR3xp33_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R", "OAI211xp5_ASAP7_75t_R",
         "BUFx8_ASAP7_75t_R", "INVx1_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L", "XNOR2xp5_ASAP7_75t_L", "INVx1_ASAP7_75t_SL",
         "NAND2xp5_ASAP7_75t_SL", "XNOR2xp5_ASAP7_75t_SL")
R_CELLS = CELLS[:6]
CORNERS = ("typical", "cold_start", "hot_soak", "brown_out", "overdrive")
SLEWS = (5.0, 40.0, 320.0)
CAPACITANCE_SLEWS = (5.0, 320.0)
FINE_STEP = 0.25
# bounds from gucap architecture, Decks
DELAY_BOUND_PS = 0.1
CAPACITANCE_BOUND = 0.005
BOUND_LINE = re.compile(r"^\.model step_bound step_bound fine=(\S+) coarse=(\S+) hold=(\S+)$", re.M)
OPTION_LINE = re.compile(r"^\.option (.*)$", re.M)
# the reference's Newton voltage tolerance, ngspice's default
FINE_VNTOL = "1e-6"
# a hold ten times longer must move a delay or transition by less than the bracket's bound, and a charge by less than
# its share at that corner's temperature
HOLD_BOUND_PS = characterise.HOLD_DELAY_PS
HOLD_CHARGE_SHARE = characterise.HOLD_CHARGE_SHARE
COLD_CHARGE_SHARE = characterise.COLD_CHARGE_SHARE
CHARGES = ("rise_capacitance", "fall_capacitance")
# references that kept the deck's own Newton tolerance, by sweep
KEPT_TOLERANCE = []


@dataclasses.dataclass
class Case:
    """One swept deck: an arc point or a capacitance run."""
    kind: str
    cell: str
    corner: str
    pin: str
    state: object
    slew: float
    load: float = 0.0

    def label(self):
        where = f"{self.cell} {self.corner} pin {self.pin} at {self.state.label()}, {self.slew:g} ps"
        return f"{where}, {self.load:g} fF" if self.kind == "arc" else f"{where}, capacitance"


def selection(cells=CELLS, corner_names=CORNERS, slews=SLEWS, capacitance_slews=CAPACITANCE_SLEWS, build=None):
    """The swept cases in a fixed order, with the pin and state rotating through each cell's arcs.

    Arc points take each cell, corner and slew at the first, middle and last load of the cell's index. Capacitance
    runs take each cell and corner at each capacitance slew, the side state rotating.
    """
    build = Path(build or pool.build_folder())
    prepared = {cell: characterise.prepare(cell, build) for cell in cells}
    corner_list = corners.load_named(ROOT / "corners", list(corner_names), kit.header("R").number("nom_voltage"))
    cases, turn = [], 0
    for cell, ready in prepared.items():
        info = ready.info
        arcs = [(pin, state) for pin in info.inputs for state in logic.sensitising_states(info.function, info.inputs, pin, cell)]
        sides = [state for pin in info.inputs for state in logic.side_states(info.function, info.inputs, pin, cell)]
        for corner in corner_list:
            for slew in slews:
                for load in (info.index_2[0], info.index_2[len(info.index_2) // 2], info.index_2[-1]):
                    pin, state = arcs[turn % len(arcs)]
                    cases.append(Case("arc", cell, corner.name, pin, state, slew, load))
                    turn += 1
            for slew in capacitance_slews:
                state = sides[turn % len(sides)]
                cases.append(Case("capacitance", cell, corner.name, state.pin, state, slew))
                turn += 1
    return cases, prepared, {corner.name: corner for corner in corner_list}


def at_step(job, step, vntol=FINE_VNTOL):
    """The same deck with its step bound at step (ps) everywhere but in its holds, and by default ngspice's own
    Newton voltage tolerance, so that the reference also shows what the deck's looser tolerance costs. Each deck of a
    joined measurement changes alike. A reference from an operating point takes one that fails as an outcome."""
    if isinstance(job, pool.Joined):
        return pool.Joined(tuple(at_step(part, step, vntol) for part in job.parts))
    text, count = BOUND_LINE.subn(lambda line: f".model step_bound step_bound fine={step:g}p coarse={step:g}p hold={line[3]}", job.deck)
    if count != 1:
        raise ValueError(f"{job.cell} {job.kind} deck has {count} step bound models, not one")
    if vntol is not None:
        text, count = OPTION_LINE.subn(lambda line: ".option " + re.sub(r"\bvntol=\S+", f"vntol={vntol}", line[1]), text)
        if count != 1 or f"vntol={vntol}" not in text:
            raise ValueError(f"{job.cell} {job.kind} deck has no option line with vntol")
    return dataclasses.replace(job, deck=text, outcome=pool.OPERATING_POINT if "\noptran " in text else "")


def fine_references(jobs):
    """The fine-step reference of each job, and how many kept the deck's own Newton tolerance. A reference whose
    operating point fails at ngspice's own tolerance, as OAI211xp5_R's at cold_start did at A1=0 A2=0 B=0 C=0, runs
    again at the deck's."""
    found = pool.run([at_step(made, FINE_STEP) for made in jobs], f"swept decks at {FINE_STEP:g} ps")
    again = [at for at, result in enumerate(found) if pool.NO_OPERATING_POINT in result]
    for at, result in zip(again, pool.run([at_step(jobs[at], FINE_STEP, None) for at in again],
                                          f"swept decks at {FINE_STEP:g} ps at their own Newton tolerance")):
        found[at] = result
    return found, len(again)


def sweep(cases, prepared, corner_map, stretch=1, costs=None):
    """[(case, kind, value, value of the reference, gap)] of every case, gaps in ps for arcs and as shares for charges.

    The reference is the same deck at the fine step, or with every hold stretch times longer where stretch is not 1,
    so that a stretch of 0 runs the deck from the supply ramp without holds. costs, where given, gains the CPU
    seconds of the decks and of the references, each counting runs that the cache served at their first cost.
    """
    holds, _ = characterise.find_holds(list(prepared.values()), list(corner_map.values()))
    settle_keys = sorted({(case.cell, case.corner, case.pin) for case in cases if case.kind == "arc"})
    settling = pool.run([characterise.settling_job(prepared[cell], corner_map[corner], pin, holds)
                         for cell, corner, pin in settle_keys], "settling runs")
    transitions = {key: characterise.full_transition(prepared[key[0]], corner_map[key[1]], key[2], result)
                   for key, result in zip(settle_keys, settling)}

    def job(case, chosen):
        ready, corner = prepared[case.cell], corner_map[case.corner]
        if case.kind == "arc":
            return characterise.arc_job(ready, corner, case.state, case.slew, case.load, transitions[case.cell, case.corner, case.pin],
                                        holds=chosen)
        return characterise.capacitance_job(ready, corner, case.state, {"rise": case.slew, "fall": case.slew}, holds=chosen)

    jobs = [job(case, holds) for case in cases]
    before = pool.TALLY.seconds + pool.TALLY.cached_seconds
    found = pool.run(jobs, "swept decks")
    middle = pool.TALLY.seconds + pool.TALLY.cached_seconds
    if stretch == 1:
        fine, kept = fine_references(jobs)
        KEPT_TOLERANCE.append(kept)
    else:
        fine = pool.run([job(case, stretched(holds, stretch)) for case in cases], f"swept decks with holds {stretch} times longer")
    if costs is not None:
        costs += [middle - before, pool.TALLY.seconds + pool.TALLY.cached_seconds - middle]
    rows = []
    for case, own, reference in zip(cases, found, fine):
        ready, corner = prepared[case.cell], corner_map[case.corner]
        if case.kind == "arc":
            values = [characterise.arc_values(result, case.state, ready.header, corner.vdd, case.label()) for result in (own, reference)]
            rows += [(case, kind, values[0][kind], values[1][kind], values[0][kind] - values[1][kind]) for kind in tables.KINDS]
            rows += [(case, kind, values[0][kind], values[1][kind], values[0][kind] / values[1][kind] - 1) for kind in CHARGES]
        else:
            values = [characterise.capacitances(result, case.state, ready.header, corner.vdd, case.label()) for result in (own, reference)]
            rows += [(case, kind, values[0][at], values[1][at], values[0][at] / values[1][at] - 1) for at, kind in enumerate(CHARGES)]
    return rows


def unsettled_vectors(prepared, corner_map):
    """{(cell, corner, vector)} of each vector with a probe whose bracket's starts still differ at the last hold. The
    holds come from the cache where the sweep has run."""
    _, unsettled = characterise.find_holds(list(prepared.values()), list(corner_map.values()), "hold runs")
    found = set()
    for probe in unsettled:
        info = prepared[probe.cell].info
        levels = dict(pair.split("=") for pair in probe.state.split()) if probe.state != "none" else {}
        levels[probe.pin] = 0 if probe.edge == "rise" else 1
        found.add((probe.cell, probe.corner, characterise.vector(info.inputs, levels)))
    return found


def row_vector(row, prepared):
    """(cell, corner, vector) of the vector that the row's edge starts from."""
    case, kind = row[0], row[1]
    rising, falling = characterise.state_vectors(prepared[case.cell].info, case.state)
    if kind in CHARGES:
        vector = rising if kind == "rise_capacitance" else falling
    else:
        output_rises = kind in ("cell_rise", "rise_transition")
        vector = rising if output_rises == (case.state.sense == "positive_unate") else falling
    return case.cell, case.corner, vector


def stretched(holds, stretch):
    """Every hold stretch times longer at the same start, or no holds from the supply ramp where stretch is 0."""
    if stretch == 0:
        return None
    return {key: dataclasses.replace(settle, hold=stretch * settle.hold) for key, settle in holds.items()}


def step_limit(case, kind):
    """The bound against the fine step: 0.1 ps for a delay or transition, 0.5% for a charge."""
    return DELAY_BOUND_PS if kind in tables.KINDS else CAPACITANCE_BOUND


def hold_limit(case, kind):
    """The bound against holds ten times longer: the bracket's own, with its wider share for charges below the
    coldest shipped library."""
    if kind in tables.KINDS:
        return HOLD_BOUND_PS
    temperature = corners.load_named(ROOT / "corners", [case.corner], kit.header("R").number("nom_voltage"))[0].temperature
    return characterise.charge_share(temperature, kit.shipped_temperatures())


def misses(rows, limit=step_limit):
    """The rows over their bound."""
    return [row for row in rows if abs(row[4]) > limit(row[0], row[1])]


def worst(rows, kinds):
    chosen = [row for row in rows if row[1] in kinds]
    return max(chosen, key=lambda row: abs(row[4])) if chosen else None


def summary_rows(rows, limit, unit_label):
    """The table rows of one comparison: delays and transitions, then charges."""
    times = [row for row in rows if row[1] in tables.KINDS]
    charges = [row for row in rows if row[1] in CHARGES]
    slowest, heaviest = worst(rows, tables.KINDS), worst(rows, CHARGES)
    return [f"| {unit_label}, delay and transition | {len(times)} | {len(misses(times, limit))} | "
            f"{slowest[4]:+.3f} ps, {slowest[1]} of {slowest[0].label()} |",
            f"| {unit_label}, pin charge | {len(charges)} | {len(misses(charges, limit))} | "
            f"{100 * heaviest[4]:+.3f}%, {heaviest[1]} of {heaviest[0].label()} |"]


def close_rows(rows, limit):
    """A table line for each entry over half its bound."""
    lines = []
    for case, kind, value, reference, gap in rows:
        delay = kind in tables.KINDS
        if abs(gap) > limit(case, kind) / 2:
            shown = f"{gap:+.3f} ps" if delay else f"{100 * gap:+.3f}%"
            lines.append(f"| {case.label()} | {kind} | {value:.4f} | {reference:.4f} | {shown} |")
    return lines


def report_lines(rows, held, seconds):
    """The sweep's report: rows against the fine step, held against holds ten times longer."""
    arcs = len({id(row[0]) for row in rows if row[1] in tables.KINDS})
    decks = len({id(row[0]) for row in rows})
    lines = ["# Largest-step and hold sweep", "",
             f"{arcs} arc decks and {decks - arcs} capacitance decks of the ci set's cells at every corner, from "
             f"`python tests/step_sweep.py` at commit {revision()}. Each deck, with the holds and the start that the "
             f"build's bracket proves for its vectors, is compared twice. The first reference is the same deck at a {FINE_STEP:g} ps largest step "
             f"everywhere but in its holds, with ngspice's own Newton voltage tolerance of {FINE_VNTOL} V. The second is the "
             "same deck with every hold ten times longer.", "",
             "| Comparison | Entries | Over the bound | Worst |", "|---|---|---|---|"]
    lines += summary_rows(rows, step_limit, f"{FINE_STEP:g} ps step")
    lines += summary_rows(held, hold_limit, "Ten times the hold")
    lines += ["", f"The bounds are {DELAY_BOUND_PS:g} ps and {100 * CAPACITANCE_BOUND:g}% of a charge against the fine step, and "
              f"{HOLD_BOUND_PS:g} ps and {100 * HOLD_CHARGE_SHARE:g}% against the longer holds, {100 * COLD_CHARGE_SHARE:g}% "
              f"for a charge below the coldest shipped library. {sum(KEPT_TOLERANCE)} references kept the deck's own Newton "
              "tolerance, since their operating point failed at ngspice's own. Its runs took "
              f"{seconds / 60:.1f} CPU-min of ngspice, counting those that an earlier run left in the cache.", "",
              "## Entries over half the bound of the fine step", "",
              "| Deck | Figure | As built | At the fine step | Gap |", "|---|---|---|---|---|"]
    lines += close_rows(rows, step_limit)
    lines += ["", "## Entries over half the bound of the longer holds", "",
              "| Deck | Figure | As built | With longer holds | Gap |", "|---|---|---|---|---|"]
    lines += close_rows(held, hold_limit)
    return lines


def hold_lines(unheld, costs):
    """What the holds cost and change: the CPU of the decks with and without them, and the largest moves."""
    with_holds, without = costs
    lines = ["", "## What the holds cost and change", "",
             f"The same decks without holds took {without / 60:.2f} CPU-min of ngspice, and with them {with_holds / 60:.2f}, "
             f"{100 * (with_holds / without - 1):+.1f}%. Each deck holds before each of its two edges, and without holds it starts from the supply ramp. The largest moves that the holds make are these.", "",
             "| Deck | Figure | With holds | Without | Move |", "|---|---|---|---|---|"]
    ranked = sorted(unheld, key=lambda row: -abs(row[4]) / (DELAY_BOUND_PS if row[1] in tables.KINDS else CAPACITANCE_BOUND))
    for case, kind, value, reference, gap in ranked[:12]:
        shown = f"{gap:+.3f} ps" if kind in tables.KINDS else f"{100 * gap:+.3f}%"
        lines.append(f"| {case.label()} | {kind} | {value:.4f} | {reference:.4f} | {shown} |")
    return lines


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, cwd=ROOT)
    return (done.stdout.strip() or "unknown") + (" with changes" if dirty.stdout.strip() else "")


def main():
    start = pool.TALLY.seconds + pool.TALLY.cached_seconds
    cases, prepared, corner_map = selection()
    print(f"sweep: {sum(case.kind == 'arc' for case in cases)} arc decks and {sum(case.kind == 'capacitance' for case in cases)} "
          "capacitance decks", flush=True)
    rows = sweep(cases, prepared, corner_map)
    held = sweep(cases, prepared, corner_map, stretch=10)
    costs = []
    unheld = sweep(cases, prepared, corner_map, stretch=0, costs=costs)
    path = pool.build_folder() / "step_sweep" / "report.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = report_lines(rows, held, pool.TALLY.seconds + pool.TALLY.cached_seconds - start)
    path.write_text("\n".join(lines + hold_lines(unheld, costs)) + "\n")
    over = misses(rows) + misses(held, hold_limit)
    print(f"sweep: {len(over)} entries over their bound; report {path}", flush=True)
    return 1 if over else 0


if __name__ == "__main__":
    started = time.monotonic()
    status = main()
    print(f"sweep took {time.monotonic() - started:.0f} s", flush=True)
    sys.exit(status)
