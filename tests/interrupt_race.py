"""Interrupt race of make lib on loaded cores"""

# Run as a script, for example build/venv/bin/python tests/interrupt_race.py --runs 100 --cores 6,7. It repeats the
# interrupt test of tests/test_make.py, with make and busy loops pinned to the same cores, and counts the runs whose
# end breaks a rule of an interrupted build. A run takes several seconds on two loaded cores, so the loop stays out of
# the unit tests.

import argparse
import os
import random
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_make import NGSPICE, copy_project, group_alive, start, steps_run, wait_for, write_three  # noqa: E402

# the moments after which a run is interrupted
MOMENTS = {"first-run": "the first ngspice run", "step-start": "the start of the characterise step"}
# what a run may break, in the order of the summary
FAULTS = ("traceback", "lines", "status", "left", "running")
FAULT_TEXT = {"traceback": "a Python traceback on stderr", "lines": "other than the one line gucap: interrupted",
              "status": "exit status 0", "left": "stamps or results left under build/three",
              "running": "processes still running 30 s after the interrupt"}


def busy_loops(count):
    """Start count processes that spin on the cores this process may run on."""
    return [subprocess.Popen([sys.executable, "-c", "while True: pass"]) for _ in range(count)]


def one_run(project, tools, started, moment, delay):
    """Interrupt one make lib SET=three delay seconds after a moment of its characterise step. Returns its faults,
    its stderr and the seconds that its processes took to end."""
    started.unlink(missing_ok=True)
    (project.parent / "steps.log").unlink(missing_ok=True)
    subprocess.run(["rm", "-rf", str(project / "build" / "three")], check=True)
    running = start(project, "three", PATH=f"{tools}:{os.environ['PATH']}", GUCAP_TEST_REAL="characterise", GUCAP_JOBS=2,
                    GUCAP_BUILD=project / "build")
    reached = {"first-run": lambda: started.exists(), "step-start": lambda: "characterise" in steps_run(project)}[moment]
    try:
        wait_for(reached, MOMENTS[moment])
        time.sleep(delay)
    finally:
        os.killpg(running.pid, signal.SIGINT)
    interrupted = time.monotonic()
    out, error = running.communicate(timeout=120)
    faults = []

    # check the end against each rule
    if "Traceback" in error:
        faults.append("traceback")
    if [line for line in error.splitlines() if line.startswith("gucap:")] != ["gucap: interrupted"]:
        faults.append("lines")
    if running.returncode == 0:
        faults.append("status")
    folder = project / "build" / "three"
    if folder.exists() and any(path.name.endswith(".stamp") or path.name in ("raw", "cells", "lib") for path in folder.iterdir()):
        faults.append("left")

    # wait for the group to end, and kill what is left so that the next run starts clean
    while group_alive(running.pid) and time.monotonic() - interrupted < 30:
        time.sleep(0.1)
    if group_alive(running.pid):
        faults.append("running")
        os.killpg(running.pid, signal.SIGKILL)
    return faults, error, time.monotonic() - interrupted


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=int, default=100, help="interrupted builds to run")
    parser.add_argument("--cores", default="6,7", help="the cores, separated by commas, that make and the busy loops share")
    parser.add_argument("--busy", type=int, default=2, help="busy loops on those cores")
    parser.add_argument("--moment", choices=MOMENTS, default="first-run", help="the moment after which each run is interrupted")
    parser.add_argument("--delay", type=float, default=0.0, help="seconds between that moment and the interrupt")
    parser.add_argument("--spread", type=float, default=0.0, help="seconds of a random delay added to --delay")
    parser.add_argument("--keep", type=Path, help="a folder for the stderr of each run with a fault")
    arguments = parser.parse_args()

    # pin this process, and so make and the busy loops, to the chosen cores
    cores = {int(core) for core in arguments.cores.split(",")}
    os.sched_setaffinity(0, cores)
    folder = Path(tempfile.mkdtemp(prefix="interrupt_race."))
    project = copy_project(folder)
    write_three(project)
    tools = folder / "tools"
    tools.mkdir()
    started = folder / "started"
    ngspice = tools / "ngspice"
    ngspice.write_text(NGSPICE.format(started=started))
    ngspice.chmod(0o755)
    if arguments.keep:
        arguments.keep.mkdir(parents=True, exist_ok=True)
    spread = f" to {arguments.delay + arguments.spread:g}" if arguments.spread else ""
    print(f"{arguments.runs} interrupted builds on cores {sorted(cores)} beside {arguments.busy} busy loops, "
          f"{arguments.delay:g}{spread} s after {MOMENTS[arguments.moment]}, in {folder}", flush=True)

    began = time.monotonic()
    loops = busy_loops(arguments.busy)
    counts = dict.fromkeys(FAULTS, 0)
    failed = 0
    try:
        for number in range(1, arguments.runs + 1):
            delay = arguments.delay + random.uniform(0, arguments.spread)
            faults, error, seconds = one_run(project, tools, started, arguments.moment, delay)
            for fault in faults:
                counts[fault] += 1
            failed += bool(faults)
            print(f"  run {number} of {arguments.runs}, interrupted at {delay:.2f} s: {', '.join(faults) or 'clean'}, "
                  f"ended {seconds:.1f} s after the interrupt", flush=True)
            if faults and arguments.keep:
                (arguments.keep / f"run{number}.txt").write_text(error)
    finally:
        for loop in loops:
            loop.kill()
            loop.wait()
        shutil.rmtree(folder, ignore_errors=True)

    # report the counts as a table
    print(f"\n{arguments.runs} runs in {(time.monotonic() - began) / 60:.1f} min")
    print(f"\n| fault | runs of {arguments.runs} |\n| --- | --- |")
    for fault in FAULTS:
        print(f"| {FAULT_TEXT[fault]} | {counts[fault]} |")
    print(f"| any fault | {failed} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
