"""Largest-step sweep of arc and capacitance decks

Run as a script for the whole sweep, which writes build/step_sweep/report.md. tests/test_step.py runs a part of it,
the R cells at cold_start and 320 ps.
"""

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
TRAN_LINE = re.compile(r"^tran (\S+) (\S+) (\S+) (\S+) uic$", re.M)
CHARGES = ("rise_capacitance", "fall_capacitance")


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


def at_step(job, step):
    """The same deck with only its largest step changed."""
    text, count = TRAN_LINE.subn(lambda line: f"tran {line[1]} {line[2]} {line[3]} {step:g}p uic", job.deck)
    if count != 1:
        raise ValueError(f"{job.cell} {job.kind} deck has {count} tran lines, not one")
    return dataclasses.replace(job, deck=text)


def sweep(cases, prepared, corner_map):
    """[(case, kind, value, value at the fine step, gap)] of every case, gaps in ps for arcs and as shares for charges."""
    settle_keys = sorted({(case.cell, case.corner, case.pin) for case in cases if case.kind == "arc"})
    settling = pool.run([characterise.settling_job(prepared[cell], corner_map[corner], pin) for cell, corner, pin in settle_keys],
                        "settling runs")
    transitions = {key: characterise.full_transition(prepared[key[0]], corner_map[key[1]], key[2], result)
                   for key, result in zip(settle_keys, settling)}
    jobs = []
    for case in cases:
        ready, corner = prepared[case.cell], corner_map[case.corner]
        if case.kind == "arc":
            jobs.append(characterise.arc_job(ready, corner, case.state, case.slew, case.load, transitions[case.cell, case.corner, case.pin]))
        else:
            jobs.append(characterise.capacitance_job(ready, corner, case.state, {"rise": case.slew, "fall": case.slew}))
    found = pool.run(jobs, "swept decks")
    fine = pool.run([at_step(job, FINE_STEP) for job in jobs], f"swept decks at {FINE_STEP:g} ps")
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


def misses(rows):
    """The rows over their bound: 0.1 ps for a delay or transition, 0.5% for a charge."""
    return [row for row in rows if abs(row[4]) > (DELAY_BOUND_PS if row[1] in tables.KINDS else CAPACITANCE_BOUND)]


def worst(rows, kinds):
    chosen = [row for row in rows if row[1] in kinds]
    return max(chosen, key=lambda row: abs(row[4])) if chosen else None


def report_lines(rows, seconds):
    times = [row for row in rows if row[1] in tables.KINDS]
    charges = [row for row in rows if row[1] in CHARGES]
    slowest, heaviest = worst(rows, tables.KINDS), worst(rows, CHARGES)
    arcs = len({id(row[0]) for row in times})
    lines = ["# Largest-step sweep", "",
             f"{arcs} arc decks and {len({id(row[0]) for row in charges}) - arcs} capacitance decks of the ci set's cells at every "
             f"corner, each against the same deck at a {FINE_STEP:g} ps largest step, from `python tests/step_sweep.py` at "
             f"commit {revision()}.", "",
             f"| Figure | Entries | Over the bound | Worst |", "|---|---|---|---|",
             f"| Delay and transition | {len(times)} | {len(misses(times))} | {slowest[4]:+.3f} ps, {slowest[1]} of {slowest[0].label()} |",
             f"| Pin charge | {len(charges)} | {len(misses(charges))} | {100 * heaviest[4]:+.3f}%, {heaviest[1]} of {heaviest[0].label()} |",
             "", f"Its runs took {seconds / 60:.1f} CPU-min of ngspice, counting those that an earlier run left in the cache.", "",
             "## Entries over half the bound", "",
             "| Deck | Figure | As built | At the fine step | Gap |", "|---|---|---|---|---|"]
    for case, kind, value, reference, gap in rows:
        delay = kind in tables.KINDS
        if abs(gap) > (DELAY_BOUND_PS if delay else CAPACITANCE_BOUND) / 2:
            shown = f"{gap:+.3f} ps" if delay else f"{100 * gap:+.3f}%"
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
    path = pool.build_folder() / "step_sweep" / "report.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(report_lines(rows, pool.TALLY.seconds + pool.TALLY.cached_seconds - start)) + "\n")
    print(f"sweep: {len(misses(rows))} entries over their bound; report {path}", flush=True)
    return 1 if misses(rows) else 0


if __name__ == "__main__":
    started = time.monotonic()
    status = main()
    print(f"sweep took {time.monotonic() - started:.0f} s", flush=True)
    sys.exit(status)
