"""gucap command line"""

import signal

# block SIGINT before the imports below, which take most of a second and longer on loaded cores, so that an interrupt
# during them waits for main's watcher and does not raise inside an import
if __name__ == "__main__":
    signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})

import argparse
import fcntl
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

from . import (attributes, characterise, consistency, corners, deck, kit, liberty, liberty_read, logic, miller, pending, playback,
               pool, ranges, readback, reference, sensitivity, settled, tables)

SETS = ("ci", "full")
# a set names build/SET, the library gucap_SET_CORNER and signoff/cells-SET.toml
SET_NAME = re.compile(r"[A-Za-z0-9_-]+")
# folders of build/ that hold no set
RESERVED = ("cache", "failed", "fault_kit", "osdi", "runs", "signoff", "venv")
LOCK = "lock"
# abc maps nothing onto a library without an inverter, a two-input NAND and a buffer
INVERTERS = ("INVx",)
NANDS = ("NAND2",)
BUFFERS = ("BUFx",)
MAPPING_CELLS = ((INVERTERS, "inverter"), (NANDS, "two-input NAND"), (BUFFERS, "buffer"))


class SetError(Exception):
    pass


class Refused(Exception):
    """An error raised before the run may touch the set's folder, which therefore stays as it was."""


def check_set_name(name):
    if not SET_NAME.fullmatch(name):
        raise Refused(f"set name {name!r} is not a plain word of letters, digits, underscores and hyphens")
    if name in RESERVED:
        raise Refused(f"set name {name!r} is taken by build/{name}, which holds no set")


def set_table(name, root="."):
    """A set file's keys: cells, and corners where the set is built at some corners only."""
    check_set_name(name)
    path = Path(root) / "cells" / f"{name}.toml"
    if not path.exists():
        raise SetError(f"cell set {name} has no file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SetError(f"{path}: {error}") from None
    if "cells" not in table or not set(table) <= {"cells", "corners"} or not isinstance(table["cells"], list) \
            or not table["cells"]:
        raise SetError(f"{path}: a set file holds cells, a list of full cell names, and may hold corners, a list of "
                       "corner names")
    if "corners" in table:
        named = table["corners"]
        if not isinstance(named, list) or not named or not all(isinstance(corner, str) for corner in named):
            raise SetError(f"{path}: corners is not a list of corner names")
        unknown = [corner for corner in named if corner not in corner_names(root)]
        if unknown:
            raise SetError(f"{path}: corner {unknown[0]} has no file under corners/")
        twice = [corner for at, corner in enumerate(named) if corner in named[:at]]
        if twice:
            raise SetError(f"{path}: corner {twice[0]} is named twice")
    return path, table


def set_corners(name, root="."):
    """The corners a set file names, or None where it is built at every corner."""
    return set_table(name, root)[1].get("corners")


def read_set(name, root="."):
    """The cells of a set file, each named once, with an inverter, a two-input NAND and a buffer among them."""
    path, table = set_table(name, root)
    seen = set()
    for cell in table["cells"]:
        if not isinstance(cell, str):
            raise SetError(f"{path}: {cell!r} is no cell name")
        kit.split_name(cell)
        if cell in seen:
            raise SetError(f"{path}: cell {cell} is named twice")
        seen.add(cell)

    # keep what abc needs
    for prefixes, what in MAPPING_CELLS:
        if not any(cell.startswith(prefixes) for cell in table["cells"]):
            raise SetError(f"{path}: the set has no {what}, so Yosys could not map onto its libraries")
    return table["cells"]


def writable(folder):
    """Raise where folder cannot be made or written."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f".writable.{os.getpid()}"
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        raise SetError(f"build folder {folder} cannot be written: {error.strerror or error}") from None


def corner_names(root="."):
    """The name of each corner file under corners/, which make builds."""
    folder = Path(root) / "corners"
    names = sorted(path.stem for path in folder.glob("*.toml"))
    if not names:
        raise corners.CornerError(f"{folder} holds no corner file")
    return names


def chosen_corners(arguments):
    """The corners of --corners, else those of the set file, else every corner file."""
    if arguments.corners:
        return arguments.corners.split(",")
    return set_corners(arguments.set) or corner_names()


def process_start(pid):
    """The start time of a running process, from /proc, or None where no such process runs."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    return text.rsplit(")", 1)[1].split()[19]


def owner():
    """The process whose run holds a set: the make run that exports GUCAP_OWNER, or else this one."""
    given = os.environ.get("GUCAP_OWNER", "")
    return int(given) if given.isdigit() else os.getpid()


def hold(build, name):
    """Take build/SET/lock for this run, or refuse where another run that still lives holds it.

    The lock names its holder's process id and start time. make's steps share the make run's id, so the lock holds
    from its first step to its end, and a holder that has ended leaves a lock that the next run takes over.
    """
    folder = Path(build) / name
    writable(folder)
    path = folder / LOCK
    holder = owner()
    with open(path, "a+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        handle.seek(0)
        words = handle.read().split()
        mine = [str(holder), str(process_start(holder))]
        if len(words) == 2 and words != mine and process_start(words[0]) == words[1]:
            raise Refused(f"{path} is held by process {words[0]}, another run on set {name}; "
                          "wait for it to end, or remove the lock if that process is no gucap run")
        handle.seek(0)
        handle.truncate()
        handle.write(" ".join(mine) + "\n")
    return path


def release(path):
    """Remove a lock that this process holds for itself. A make run's lock stays until make ends."""
    if path is None or owner() != os.getpid():
        return
    try:
        if path.read_text().split()[:1] == [str(os.getpid())]:
            path.unlink()
            path.parent.rmdir()
    except OSError:
        pass


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "uncommitted"


def left_out_path(build, name):
    return Path(build) / name / "left_out.txt"


def unsettled_path(build, name):
    return Path(build) / name / "unsettled.txt"


def read_unsettled(path):
    """[(cell, corner, text)] of an unsettled.txt."""
    if not Path(path).exists():
        raise SetError(f"{path} is missing; run the characterise step first")
    found = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split("\t")
        if len(parts) != 3:
            raise SetError(f"{path}:{number}: a row is cell, corner and the probe's move, separated by tabs")
        found.append(tuple(parts))
    return found


def read_left_out(path):
    """[(cell or *, corner, what, error)] of a left_out.txt."""
    found = []
    if not Path(path).exists():
        raise SetError(f"{path} is missing; run the characterise step first")
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split("\t")
        if len(parts) != 4:
            raise SetError(f"{path}:{number}: a row is cell, corner, part and error, separated by tabs")
        found.append(tuple(parts))
    return found


def missing_arcs(result):
    """[(pin, what)] for each arc that a pin of the result must have and lacks."""
    info = kit.CellInfo(result["cell"], result["inputs"], result["output"], result["function"], result["index_2"],
                        result["area"], 0.0, 0.0, "")
    found = []
    for pin in result["inputs"]:
        present = [arc["when"] for arc in result["pins"][pin]["arcs"]]
        for when in characterise.expected_arcs(info, pin):
            if when not in present:
                found.append((pin, "the arc with no when" if when is None else f"the arc when {when}"))
    return found


def left_out_rows(results):
    """A left_out.txt row for each pin that lacks an arc or whose final check missed, with its worst miss.

    A pin timed only through its when arcs loses a pairing of edges with any one of them, so the whole cell goes.
    """
    rows = []
    for (cell, corner), result in sorted(results.items()):
        for pin, what in missing_arcs(result):
            rows.append((cell, corner, f"arc {pin}", f"{what} is missing"))
        for pin, entry in result["pins"].items():
            if not entry["misses"]:
                continue
            worst = max(entry["misses"], key=lambda miss: abs(miss["table"] / miss["simulated"] - 1))
            error = (f"{worst['kind']} at {worst['levels']}, slew {worst['point'][0]:g} ps, load {worst['point'][1]:g} fF: "
                     f"table {worst['table']:.4g} ps, ngspice {worst['simulated']:.4g} ps "
                     f"({100 * (worst['table'] / worst['simulated'] - 1):+.1f}%), {len(entry['misses'])} of {entry['checked']} midpoints miss")
            rows.append((cell, corner, f"arc {pin}", error))
    return rows


def write_left_out(path, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("# cell, corner, part and measured error of each part left out; written by gucap characterise\n"
                          + "".join("\t".join(row) + "\n" for row in rows))


SPECIFICATION = Path("signoff/gucap.limits.toml")


def discard(build, name):
    """Remove a set's stamps, per-cell files, merged libraries, reports and left_out.txt, which a failed run must not leave."""
    folder = Path(build) / name
    for stamp in ("characterised.stamp", "written.stamp", "played.stamp", "lib.stamp", "sensitivity.stamp"):
        (folder / stamp).unlink(missing_ok=True)
    for part in ("raw", "cells", "lib", "reports"):
        shutil.rmtree(folder / part, ignore_errors=True)
    left_out_path(build, name).unlink(missing_ok=True)
    unsettled_path(build, name).unlink(missing_ok=True)


def command_characterise(arguments):
    bound = kit.arc_bound(SPECIFICATION)
    cells = read_set(arguments.set)
    nominal = kit.header("R").number("nom_voltage")
    corner_list = corners.load_named("corners", chosen_corners(arguments), nominal)
    build = Path(arguments.build)
    writable(build / arguments.set)
    writable(pool.build_folder())

    discard(build, arguments.set)
    results = characterise.characterise(cells, corner_list, build / arguments.set, bound)
    for (cell, corner), result in sorted(results.items()):
        folder = build / arguments.set / "raw" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.json").write_text(json.dumps(result, indent=1) + "\n")
    probes = [characterise.Unsettled(**probe) for _, result in sorted(results.items()) for probe in result["unsettled"]]
    probes.sort(key=lambda probe: (probe.cell, probe.corner, -probe.gap(), probe.text()))
    unsettled_path(build, arguments.set).write_text(
        "# cell, corner and gap of each probe whose bracket's two starts still differ after the ladder's last hold, the "
        "worst of each cell and corner first; written by gucap characterise\n"
        + "".join(f"{probe.cell}\t{probe.corner}\t{probe.text()}\n" for probe in probes))
    print(f"holds: {len(probes)} probe measures whose two starts still differ after the ladder's last hold "
          f"(see {unsettled_path(build, arguments.set)})")
    rows = left_out_rows(results)
    path = left_out_path(build, arguments.set)
    write_left_out(path, rows)
    print(f"characterised {len(results)} cells and corners; {len(rows)} parts left out (see {path})")
    tally = pool.TALLY
    print(f"runs: {tally.simulated} simulated in {tally.seconds / 60:.2f} CPU-min of ngspice, and {tally.cached} from the cache, "
          f"which took {tally.cached_seconds / 60:.2f} CPU-min when first run")


def command_write(arguments):
    """Take each characterised cell's capacitance attributes, and write its library, its results and the reports."""
    cells = read_set(arguments.set)
    build = Path(arguments.build)
    corner_names = chosen_corners(arguments)
    raw = read_results(build, arguments.set, cells, corner_names, "raw")
    results = {key: attributes.finish(result) for key, result in raw.items()}
    comment = f"generated by gucap, make lib SET={arguments.set}, commit {revision()}"
    for (cell, corner), result in sorted(results.items()):
        folder = build / arguments.set / "cells" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.json").write_text(json.dumps(result, indent=1) + "\n")
        liberty.write_cell(folder / f"{cell}.lib", result, kit.header(kit.split_name(cell)[1]), comment)
    for corner in corner_names:
        report = build / arguments.set / "reports" / f"capacitance_{corner}.md"
        ranges.write_report(results, corner, report, f"Capacitance against input slew, {arguments.set} set at {corner}", comment)
        print(f"{corner}: capacitance report {report}")
        report = build / arguments.set / "reports" / f"miller_{corner}.md"
        miller.write_report(results, corner, report, comment)
        print(f"{corner}: Miller report {report}")
    report = build / arguments.set / "reports" / "settled_holds.md"
    settled.write_report(raw, report, f"Settled holds, {arguments.set} set", comment)
    print(f"settled-hold report {report}")
    print(f"wrote {len(results)} libraries under {build / arguments.set / 'cells'}")


def merge_set(cells, left, build, name, corner_names, comment):
    """Merge each corner's per-cell files, less the cells left out. Returns {corner: path or None}."""
    written = {}
    for corner in corner_names:
        dropped = {cell for cell, place, _, _ in left if place == corner}
        kept = [cell for cell in cells if cell not in dropped]
        out = Path(build) / name / "lib" / corner / f"gucap_{name}_{corner}.lib"
        lacking = [what for prefixes, what in MAPPING_CELLS if not any(cell.startswith(prefixes) for cell in kept)]
        if lacking:
            if out.exists():
                out.unlink()
            print(f"{corner}: left out whole, since it would lack a {lacking[0]}")
            written[corner] = None
            continue
        paths = [Path(build) / name / "cells" / corner / f"{cell}.lib" for cell in kept]
        missing = [path for path in paths + [path.with_suffix(".json") for path in paths] if not path.exists()]
        if missing:
            raise SetError(f"{missing[0]} is missing; run the characterise step first")
        holding = ranges.smallest(json.loads(path.with_suffix(".json").read_text())["holding_slew"] for path in paths)
        last_slew = kit.header("R").delay_index_1[-1]
        liberty.merge(paths, out, f"gucap_{name}_{corner}", comment, ranges.statement(holding, last_slew))
        print(f"{corner}: {len(kept)} cells in {out}" + (f", {len(dropped)} left out" if dropped else ""))
        written[corner] = out
    return written


WHOLE_CORNER = "the merged library would lack an inverter, a two-input NAND or a buffer, so Yosys could not map onto it"


def command_merge(arguments):
    cells = read_set(arguments.set)
    build = Path(arguments.build)
    path = left_out_path(build, arguments.set)
    left = [row for row in read_left_out(path) if row[0] != "*"]
    comment = f"generated by gucap, make lib SET={arguments.set}, commit {revision()}"
    written = merge_set(cells, left, build, arguments.set, chosen_corners(arguments), comment)

    # list each corner left out whole
    whole = [("*", corner, "corner", WHOLE_CORNER) for corner, out in written.items() if out is None]
    write_left_out(path, left + whole)


def read_results(build, name, cells, corner_names, part="cells"):
    """The per-cell JSON results of a set, by (cell, corner): the written ones, or the characterise step's raw ones."""
    found = {}
    for corner in corner_names:
        for cell in cells:
            path = Path(build) / name / part / corner / f"{cell}.json"
            if not path.exists():
                raise SetError(f"{path} is missing; run the characterise step first")
            found[cell, corner] = json.loads(path.read_text())
    return found


def command_playback(arguments):
    """Drive every pin from INVx1_R at every side state, report, and list the cells that miss."""
    cells = read_set(arguments.set)
    nominal = kit.header("R").number("nom_voltage")
    corner_list = corners.load_named("corners", chosen_corners(arguments), nominal)
    build = Path(arguments.build)
    path = left_out_path(build, arguments.set)
    earlier = [row for row in read_left_out(path) if row[2] != "playback"]
    results = read_results(build, arguments.set, cells, [corner.name for corner in corner_list])
    checks, measured = playback.play(cells, corner_list, build / arguments.set)
    comment = f"generated by gucap, make lib SET={arguments.set}, commit {revision()}"
    for corner in corner_list:
        notes = {result["note"] for (_, name), result in results.items() if name == corner.name and result["note"]}
        report = build / arguments.set / "reports" / f"playback_{corner.name}.md"
        playback.write_report(checks, measured, corner.name, report, comment, "; ".join(sorted(notes)) or None)
        top = playback.worst([check for check in checks if check.corner == corner.name])
        print(f"{corner.name}: playback report {report}; worst {top.cell} {top.text()}")
    summary = build / arguments.set / "reports" / "playback_summary.md"
    summary.write_text("\n".join(playback.summary_lines(checks, [corner.name for corner in corner_list], comment)) + "\n")
    rows = playback.left_out_rows(checks)
    write_left_out(path, earlier + rows)
    print(f"playback: {len(checks)} checks, {sum(not check.passed for check in checks)} missed, {len(rows)} cells and corners left out")


def command_reference(arguments):
    """Compare the set's capacitances at typical with the kit's shipped values, and fail where a median is over."""
    cells = read_set(arguments.set)
    comment = f"generated by gucap, make checks SET={arguments.set}, commit {revision()}"
    outcome = reference.check_set(cells, Path(arguments.build), arguments.set, comment)
    whole = outcome.medians[reference.SET]
    print(f"{outcome.report}: median error {whole.written:.2f}% written and {whole.like_for_like:.2f}% like for like "
          f"over {whole.count} pin edges")
    for flavour, found in outcome.medians.items():
        if flavour != reference.SET:
            print(f"  {flavour}: {found.written:.2f}% written, {found.like_for_like:.2f}% like for like, {found.count} pin edges")
    print(outcome.verdict.text())
    return 0 if outcome.passed else 1


def command_sensitivity(arguments):
    """Run the set at the 27 points of supply, temperature and process, and report each figure's sensitivities."""
    cells = read_set(arguments.set)
    comment = f"generated by gucap, make sensitivity SET={arguments.set}, commit {revision()}"
    sensitivity.run_set(cells, Path(arguments.build) / arguments.set, comment)
    return 0


def command_consistency(arguments):
    """Fail where left_out.txt and signoff/pending disagree."""
    sets = {name: read_set(name) for name in SETS}
    rows = read_left_out(left_out_path(Path(arguments.build), arguments.set))
    listed = pending.read(arguments.pending)
    problems = consistency.check(arguments.set, rows, listed, sets)
    probes = read_unsettled(unsettled_path(Path(arguments.build), arguments.set))
    problems += consistency.unsettled(arguments.set, probes, listed, sets)
    problems += consistency.corner_libraries(arguments.set, rows, Path("signoff") / f"cells-{arguments.set}.toml")
    for problem in problems:
        print(f"gucap: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"{left_out_path(Path(arguments.build), arguments.set)}: {len(rows)} parts left out, each on signoff/pending, "
          f"and every {arguments.set} liberty row of the list names one; {len(probes)} unsettled probe measures, each on "
          f"signoff/pending under {consistency.UNSETTLED}")
    return 0


def command_readback(arguments):
    """Read every merged library of the set back, and fail where it differs from the characterised values."""
    cells = read_set(arguments.set)
    build = Path(arguments.build)
    rows = read_left_out(left_out_path(build, arguments.set))
    counts, problems = {}, 0
    for outcome in readback.check_set(build, arguments.set, cells, rows, chosen_corners(arguments)):
        print(outcome.line(), flush=True)
        for problem in outcome.problems:
            print(f"gucap: {problem.text()}", file=sys.stderr, flush=True)
        problems += len(outcome.problems)
        if not outcome.whole:
            counts[outcome.corner] = outcome.compared

    # a readback that compared nothing decides nothing
    total = sum(counts.values())
    each = ", ".join(f"{corner} {count}" for corner, count in counts.items())
    print(f"readback: {total} values compared" + (f" ({each})" if each else "") + f", {readback.counted(problems, 'disagreement')}")
    if total == 0:
        print("gucap: readback compared no value", file=sys.stderr)
        return 1
    return 1 if problems else 0


def inputs_text(cells):
    """What the characterise step reads from outside the project, the kit's place and each file's digest, and
    each corner file with its digest, so that a corner added or deleted builds the set again."""
    lines = ["# kit inputs and corners of the characterise step, written by gucap inputs; make rebuilds where this text changes"]
    lines += [f"{name} {kit.environment(name)}" for name in ("PDK_ROOT", "FLOW_HOME")]
    lines += [f"ngspice {pool.ngspice_version()}"]
    for path in kit.read_files(cells):
        lines.append(f"{path} {pool.file_digest(path)}")

    # load every corner, so that a garbled one stops the build here
    nominal = kit.header("R").number("nom_voltage")
    for corner in corners.load_named("corners", corner_names(), nominal):
        path = Path("corners") / f"{corner.name}.toml"
        lines.append(f"corner {path} {pool.file_digest(path)}")
    return "\n".join(lines) + "\n"


def command_inputs(arguments):
    """Write build/SET/inputs.txt where its text differs, so that its time changes only then."""
    text = inputs_text(read_set(arguments.set))
    path = Path(arguments.build) / arguments.set / "inputs.txt"
    if path.exists() and path.read_text() == text:
        print(f"{path}: the kit inputs are unchanged")
        return 0
    writable(path.parent)
    path.write_text(text)
    print(f"{path}: the kit inputs changed or are new")
    return 0


def command_summary(arguments):
    """Print each corner's merged library with its cells, and each part left out."""
    cells = read_set(arguments.set)
    build = Path(arguments.build)
    path = left_out_path(build, arguments.set)
    rows = read_left_out(path)
    whole = {corner: error for cell, corner, _, error in rows if cell == "*"}
    print(f"set {arguments.set}, {len(cells)} cells:")
    for corner in chosen_corners(arguments):
        if corner in whole:
            print(f"  {corner:12s} no library, left out whole: {whole[corner]}")
            continue
        library = readback.library_path(build, arguments.set, corner)
        if not library.exists():
            raise SetError(f"{library} is missing; run make lib SET={arguments.set} again")
        count = len(re.findall(r"^  cell \(", library.read_text(), re.M))
        print(f"  {corner:12s} {count} cells in {library}")
    parts = [row for row in rows if row[0] != "*"]
    print(f"{readback.counted(len(parts), 'part')} of cells left out at single corners, listed in {path}" + (":" if parts else ""))
    for cell, corner, what, error in parts:
        print(f"  {cell} at {corner}, {what}: {error}")
    return 0


def command_pending(arguments):
    rows = pending.read(arguments.file)
    faults = pending.accuracy_misses(rows)
    for row in rows:
        print(f"  {row.key:45s} {row.reason}")
    print(f"{len(rows)} pending rows")
    if faults:
        for row in faults:
            print(f"accuracy check held as a miss: {row.key}", file=sys.stderr)
        return 1
    return 0


def interrupt(number, frame):
    """Mark the run as interrupted, and raise KeyboardInterrupt at the first interrupt while the command runs.

    The mark comes before the raise, since a run that the signal also stopped may surface first as a failed run.
    A later interrupt, or one after the command has ended, is only marked, so that it cannot break off main's
    cleanup with a traceback.
    """
    raising = COMMAND_RUNNING.is_set() and not INTERRUPTED
    INTERRUPTED.append(number)
    if raising:
        raise KeyboardInterrupt


def watch(stop):
    """Take each SIGINT, which main blocks, and wake the main thread with SIGUSR1, whose handler raises there.

    Every process that gucap starts inherits the block, so the pool's workers and their ngspice runs leave the
    signal to gucap and end when the pool stops them. A thread that a library started before the block may take
    the signal instead, and then Python's handler runs in the main thread at its next step. Run as a program,
    gucap blocks SIGINT before its imports, so that no such thread exists.
    """
    while not stop.is_set():
        if signal.sigtimedwait({signal.SIGINT}, 0.2) is not None:
            signal.pthread_kill(threading.main_thread().ident, signal.SIGUSR1)


INTERRUPTED = []
# set while main runs a command, the only time that an interrupt raises
COMMAND_RUNNING = threading.Event()
ERRORS = (SetError, kit.KitError, corners.CornerError, characterise.CharacteriseError, pending.PendingError, pool.RunError,
          deck.DeckError, tables.TableError, liberty_read.LibertyError, logic.FunctionError, logic.NoSensitisingState,
          ranges.RangeError, playback.PlaybackError, miller.MillerError, consistency.ConsistencyError,
          reference.KitCapacitanceError, sensitivity.SensitivityError, attributes.CapacitanceError)
# the commands that write under build/SET, which a failure must leave with nothing that a later step trusts
WRITING = ("characterise", "write", "playback", "merge", "inputs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gucap", description="ASAP7 cell characterisation in ngspice")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("characterise", "write", "playback", "merge", "inputs", "consistency", "reference", "readback", "sensitivity",
                 "summary"):
        command = commands.add_parser(name)
        command.add_argument("--set", default="ci")
        command.add_argument("--corners", help="corner names separated by commas (default: the set file's corners, "
                                               "else every file of corners/)")
        command.add_argument("--build", default="build")
        if name == "consistency":
            command.add_argument("--pending", default="signoff/pending")
    command = commands.add_parser("pending")
    command.add_argument("--file", default="signoff/pending")
    arguments = parser.parse_args(argv)
    commands = {"characterise": command_characterise, "write": command_write, "playback": command_playback, "merge": command_merge,
                "inputs": command_inputs, "consistency": command_consistency, "reference": command_reference,
                "readback": command_readback, "sensitivity": command_sensitivity, "summary": command_summary,
                "pending": command_pending}
    INTERRUPTED.clear()
    mask = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    earlier = {number: signal.signal(number, interrupt) for number in (signal.SIGINT, signal.SIGUSR1)}
    stop = threading.Event()
    watcher = threading.Thread(target=watch, args=(stop,), name="interrupts", daemon=True)
    held = None
    try:
        try:
            try:
                COMMAND_RUNNING.set()

                # take an interrupt that the block held back during the imports, which the watcher might pass on
                # only after a short command has ended
                if signal.sigtimedwait({signal.SIGINT}, 0) is not None:
                    interrupt(signal.SIGINT, None)
                watcher.start()

                # refuse a bad set name, and take the set's lock, before anything under build/SET changes
                if arguments.command != "pending":
                    check_set_name(arguments.set)
                    held = hold(arguments.build, arguments.set)
                    read_set(arguments.set)
                return commands[arguments.command](arguments) or 0
            finally:
                COMMAND_RUNNING.clear()
        except Refused as error:
            print(f"gucap: {error}", file=sys.stderr)
            return 2
        except KeyboardInterrupt:
            INTERRUPTED.append(signal.SIGINT)
        except ERRORS as error:
            message = str(error)
        except OSError as error:
            message = (f"{error.filename}: " if error.filename else "") + str(error.strerror or error)
        print(f"gucap: {'interrupted' if INTERRUPTED else message}", file=sys.stderr)

        # leave nothing of the set that a later step would trust
        if arguments.command in WRITING and held is not None:
            try:
                discard(arguments.build, arguments.set)
            except OSError:
                pass
        return 130 if INTERRUPTED else 2
    finally:
        release(held)
        stop.set()
        if watcher.is_alive():
            watcher.join()

        # restore the mask first, so that an interrupt still pending meets interrupt, which now only marks it
        signal.pthread_sigmask(signal.SIG_SETMASK, mask)
        for number, handler in earlier.items():
            signal.signal(number, handler)

if __name__ == "__main__":
    sys.exit(main())
