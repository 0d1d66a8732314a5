"""Rebuilds of make lib"""

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
EVERY_STEP = ["inputs", "characterise", "write", "playback", "merge", "summary"]
UNCHANGED = ["inputs", "summary"]
# the real interpreter runs gucap inputs and each step named in GUCAP_TEST_REAL; the other steps only leave their
# name in the log. A characterise step waits while GUCAP_TEST_GATE names a file that does not exist yet.
WRAPPER = """#!/bin/sh
echo "$3" >> {log}
if [ "$3" = characterise ] && [ -n "$GUCAP_TEST_GATE" ]; then
    waited=0
    while [ ! -e "$GUCAP_TEST_GATE" ] && [ $waited -lt 600 ]; do
        sleep 0.1
        waited=$((waited + 1))
    done
fi
case " inputs $GUCAP_TEST_REAL " in
    *" $3 "*) exec {python} "$@" ;;
esac
exit 0
"""
# stands in for ngspice: prints a version line, adds its process id to a file, and runs each deck for 5 s. gucap's
# runs inherit SIGINT blocked, so a run that an interrupted build leaves ends on its own.
NGSPICE = """#!/bin/sh
if [ "$1" = -v ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
echo $$ >> {started}
exec sleep 5
"""
THREE = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"]


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path)


def copy_project(tmp_path):
    """A copy of the project's make inputs, with a wrapper for PYTHON that logs each gucap step."""
    folder = tmp_path / "project"
    shutil.copytree(ROOT / "gucap", folder / "gucap", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("cells", "corners", "signoff"):
        shutil.copytree(ROOT / name, folder / name)
    shutil.copy(ROOT / "Makefile", folder)
    wrapper = tmp_path / "python"
    wrapper.write_text(WRAPPER.format(log=tmp_path / "steps.log", python=sys.executable))
    wrapper.chmod(0o755)
    return folder


def settings(environment):
    """The environment of a make run: this one without make's own variables or a make run's lock owner."""
    found = {key: value for key, value in os.environ.items() if not key.startswith("MAKE") and key != "GUCAP_OWNER"}
    return found | {"PDK_ROOT": str(PDK_ROOT), "FLOW_HOME": str(FLOW_HOME)} | {key: str(value) for key, value in environment.items()}


def start(project, name="ci", target="lib", **environment):
    """Start make TARGET SET=name in project, in a session of its own, so that a signal reaches all it runs."""
    command = ["make", "--no-print-directory", target, f"SET={name}", f"PYTHON={project.parent / 'python'}"]
    return subprocess.Popen(command, cwd=project, env=settings(environment), stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, start_new_session=True)


def steps_run(project):
    log = project.parent / "steps.log"
    return log.read_text().split() if log.exists() else []


def make(project, what, name="ci", **environment):
    """Run make lib SET=name in project; returns the gucap steps it ran."""
    (project.parent / "steps.log").unlink(missing_ok=True)
    out, error = start(project, name, **environment).communicate(timeout=600)
    said = [line for line in out.splitlines() if "inputs.txt:" in line]
    print(f"  make lib after {what}: ran {', '.join(steps_run(project)) or 'nothing'}; {' '.join(said)}", flush=True)
    assert error.count("gucap:") == 0 and "Error" not in error, out + error
    return steps_run(project)


def make_fails(project, what, name="ci", **environment):
    """Run make lib SET=name in project, which must fail with one gucap line. Returns that line."""
    (project.parent / "steps.log").unlink(missing_ok=True)
    done = start(project, name, **environment)
    out, error = done.communicate(timeout=600)
    lines = [line for line in error.splitlines() if line.startswith("gucap:")]
    print(f"  make lib SET={name} after {what}: exit {done.returncode}, ran {', '.join(steps_run(project)) or 'nothing'}, "
          f"said {lines}", flush=True)
    assert done.returncode != 0
    assert len(lines) == 1, error
    assert "Traceback" not in error
    return lines[0]


def write_three(project):
    (project / "cells" / "three.toml").write_text("cells = [" + ", ".join(f'"{cell}"' for cell in THREE) + "]\n")


def mirror(source, target):
    """A folder of links, one to each entry of source."""
    target.mkdir(parents=True)
    for entry in source.iterdir():
        (target / entry.name).symlink_to(entry)


def change_a_byte(path):
    """Put a changed copy of a linked kit file in place of its link. The byte before the last changes, inside the
    closing comment line of a model card, since the card check refuses one whose last line has lost its newline."""
    data = bytearray(path.read_bytes())
    path.unlink()
    data[-2] ^= 1
    path.write_bytes(data)


def test_second_make_runs_nothing(project):
    print("\nfirst make, then a second", flush=True)
    assert make(project, "a fresh copy") == EVERY_STEP
    assert make(project, "nothing changed") == UNCHANGED
    assert (project / "build" / "ci" / "lib.stamp").exists()
    assert not (project / "build" / "venv").exists(), "make built the virtual environment for another PYTHON"


def test_changed_limits_characterise_again(project):
    print("\nlimits changed after the first make", flush=True)
    assert make(project, "a fresh copy") == EVERY_STEP
    limits = project / "signoff" / "gucap.limits.toml"
    limits.write_text(limits.read_text().replace("arc_error_ps = 2", "arc_error_ps = 1.5"))
    assert make(project, "arc_error_ps 2 to 1.5 ps") == EVERY_STEP
    assert make(project, "nothing changed") == UNCHANGED


def test_moved_or_changed_kit_characterises_again(project, tmp_path):
    print("\nPDK_ROOT moved to a copy of links, then one model card changed", flush=True)
    assert make(project, "a fresh copy") == EVERY_STEP

    # the same kit through links: real folders, a link for each file
    kit = tmp_path / "pdk"
    shutil.copytree(PDK_ROOT / "asap7", kit / "asap7", copy_function=os.symlink)
    assert make(project, "PDK_ROOT moved to links", PDK_ROOT=kit) == EVERY_STEP
    assert make(project, "nothing changed", PDK_ROOT=kit) == UNCHANGED

    # copy the tt model card in place of its link, first unchanged
    card = kit / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    data = card.read_bytes()
    card.unlink()
    card.write_bytes(data)
    assert make(project, "the tt model card copied unchanged", PDK_ROOT=kit) == UNCHANGED
    change_a_byte(card)
    assert make(project, "one byte of the tt model card changed", PDK_ROOT=kit) == EVERY_STEP


def test_moved_or_changed_flow_characterises_again(project, tmp_path):
    print("\nFLOW_HOME moved to links, then one LEF changed", flush=True)
    assert make(project, "a fresh copy") == EVERY_STEP

    # the same platform through links, with a real lef folder
    flow = tmp_path / "flow"
    platform = FLOW_HOME / "platforms" / "asap7"
    (flow / "platforms" / "asap7").mkdir(parents=True)
    for entry in platform.iterdir():
        if entry.name != "lef":
            (flow / "platforms" / "asap7" / entry.name).symlink_to(entry)
    mirror(platform / "lef", flow / "platforms" / "asap7" / "lef")
    assert make(project, "FLOW_HOME moved to links", FLOW_HOME=flow) == EVERY_STEP
    assert make(project, "nothing changed", FLOW_HOME=flow) == UNCHANGED

    lef, = (flow / "platforms" / "asap7" / "lef").glob("asap7sc7p5t_28_R_1x_*.lef")
    change_a_byte(lef)
    assert make(project, f"one byte of {lef.name} changed", FLOW_HOME=flow) == EVERY_STEP


def test_every_module_belongs_to_one_step():
    # a module that no list names would change nothing that make rebuilds
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    lists = {}
    for name in ("SIMULATION", "WRITING", "PLAYBACK", "SENSITIVITY", "CHECKING"):
        line = next(line for line in text.split("\n") if line.startswith(f"{name} :="))
        lists[name] = set(re.findall(r"gucap/\w+\.py", line))
    modules = {f"gucap/{path.name}" for path in (ROOT / "gucap").glob("*.py")}
    print(f"\n{len(modules)} modules; " + ", ".join(f"{name} {len(found)}" for name, found in lists.items()), flush=True)
    for module in sorted(modules):
        owners = [name for name, found in lists.items() if module in found]
        assert len(owners) == 1, f"{module} stands in {owners or 'no list'}"
    assert set().union(*lists.values()) == modules


# Corners

def test_deleted_corner_builds_again(project):
    print("\nhot_soak's corner file deleted after the first make", flush=True)
    assert make(project, "a fresh copy") == EVERY_STEP
    (project / "corners" / "hot_soak.toml").unlink()
    assert make(project, "corners/hot_soak.toml deleted") == EVERY_STEP
    inputs = (project / "build" / "ci" / "inputs.txt").read_text()
    assert "corners/hot_soak.toml" not in inputs and "corners/typical.toml" in inputs
    assert make(project, "nothing changed") == UNCHANGED


def test_new_corner_builds_again(project):
    print("\na valid corner file added after the first make", flush=True)
    assert make(project, "a fresh copy") == EVERY_STEP
    shutil.copy(project / "corners" / "typical.toml", project / "corners" / "warm.toml")
    (project / "corners" / "warm.toml").write_text((project / "corners" / "typical.toml").read_text()
                                                   .replace('"typical"', '"warm"').replace("25", "85"))
    assert make(project, "corners/warm.toml added") == EVERY_STEP
    assert "corners/warm.toml" in (project / "build" / "ci" / "inputs.txt").read_text()


@pytest.mark.parametrize("text", ['name = "garbled"\nprocess = tt\n', 'name = "garbled"\nprocess = "tt"\nsupply = 1.0\n'],
                         ids=["not_toml", "key_missing"])
def test_garbled_corner_stops_make(project, text):
    print(f"\na garbled corner file added after the first make: {text!r}", flush=True)
    assert make(project, "a fresh copy") == EVERY_STEP
    (project / "corners" / "garbled.toml").write_text(text)
    line = make_fails(project, "corners/garbled.toml added")
    assert "corners/garbled.toml" in line
    assert steps_run(project) == ["inputs"]
    left = [path.name for path in (project / "build" / "ci").iterdir() if path.name.endswith(".stamp")]
    assert left == [], f"stamps left: {left}"


# Set names

@pytest.mark.parametrize("name", ["sub/mine", "../cells/mine"])
def test_set_name_that_is_no_plain_word_stops_make(project, name):
    print(f"\nmake lib SET={name}, whose set file exists", flush=True)
    path = project / "cells" / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("cells = [" + ", ".join(f'"{cell}"' for cell in THREE) + "]\n")
    before = sorted(str(found.relative_to(project)) for found in (project / "cells").rglob("*"))
    line = make_fails(project, "a fresh copy", name)
    assert line == f"gucap: set name {name!r} is not a plain word of letters, digits, underscores and hyphens"
    assert not (project / "build").exists()
    assert sorted(str(found.relative_to(project)) for found in (project / "cells").rglob("*")) == before


# Two builds of one set

def wait_for(condition, what, seconds=120):
    end = time.monotonic() + seconds
    while not condition():
        assert time.monotonic() < end, f"waited {seconds} s for {what}"
        time.sleep(0.1)


def test_second_build_of_a_set_is_refused(project, tmp_path):
    print("\na second make lib SET=ci while the first waits in its characterise step", flush=True)
    gate = tmp_path / "gate"
    first = start(project, GUCAP_TEST_GATE=gate)
    try:
        wait_for(lambda: "characterise" in steps_run(project), "the first build's characterise step")
        began = time.monotonic()
        second = start(project, GUCAP_TEST_GATE=gate)
        out, error = second.communicate(timeout=120)
        lines = [line for line in error.splitlines() if line.startswith("gucap:")]
        print(f"  second make: exit {second.returncode} after {time.monotonic() - began:.1f} s, said {lines}", flush=True)
        assert second.returncode != 0 and len(lines) == 1
        assert re.fullmatch(r"gucap: build/ci/lock is held by process \d+, another run on set ci; .*", lines[0])
        assert time.monotonic() - began < 60
    finally:
        gate.touch()
        out, error = first.communicate(timeout=120)
    print(f"  first make: exit {first.returncode}; ran {', '.join(steps_run(project))}", flush=True)
    assert first.returncode == 0, out + error
    assert (project / "build" / "ci" / "lib.stamp").exists()


# Interrupts

def test_interrupted_build_ends_in_one_line(project, tmp_path):
    print("\nmake lib SET=three with a stand-in ngspice, interrupted in its first runs", flush=True)
    write_three(project)
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice = tools / "ngspice"
    started = tmp_path / "started"
    ngspice.write_text(NGSPICE.format(started=started))
    ngspice.chmod(0o755)
    running = start(project, "three", PATH=f"{tools}:{os.environ['PATH']}", GUCAP_TEST_REAL="characterise", GUCAP_JOBS=2,
                    GUCAP_BUILD=project / "build")
    try:
        wait_for(lambda: started.exists() and started.read_text().strip(), "the first ngspice run")
        first = int(started.read_text().split()[0])
        blocked = blocked_signals(first)
    finally:
        os.killpg(running.pid, signal.SIGINT)
    out, error = running.communicate(timeout=120)
    lines = [line for line in error.splitlines() if line.startswith("gucap:")]
    print(f"  first ngspice run {first} blocks {sorted(blocked)}", flush=True)
    print(f"  make: exit {running.returncode}; stderr {error!r}", flush=True)
    assert signal.SIGINT in blocked
    assert running.returncode != 0
    assert lines == ["gucap: interrupted"]
    assert "Traceback" not in error

    # nothing of the build that a later make would trust, and nothing still running
    folder = project / "build" / "three"
    left = [path.name for path in folder.iterdir() if path.name.endswith(".stamp") or path.name in ("raw", "cells", "lib")]
    assert left == [], f"left behind: {left}"
    wait_for(lambda: not group_alive(running.pid), "the interrupted build's processes to end", 30)


def blocked_signals(pid):
    """The signals that a running process blocks, from /proc."""
    line, = [line for line in Path(f"/proc/{pid}/status").read_text().splitlines() if line.startswith("SigBlk:")]
    mask = int(line.split()[1], 16)
    return {number for number in signal.Signals if mask & 1 << number - 1}


def group_alive(group):
    try:
        os.killpg(group, 0)
    except ProcessLookupError:
        return False
    return True


# Cleaning

def test_clean_keeps_only_the_cache_step_bound_and_environment(project):
    print("\nmake clean with two sets, run folders, failed runs and signoff reports", flush=True)
    for name in ("ci", "full", "mine", "runs", "failed", "signoff", "fault_kit", "cache", "osdi", "venv"):
        (project / "build" / name).mkdir(parents=True)
        (project / "build" / name / "file").write_text("kept or not\n")
    done = subprocess.run(["make", "--no-print-directory", "clean"], cwd=project, env=settings({}), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    kept = sorted(path.name for path in (project / "build").iterdir())
    print(f"  kept {kept}", flush=True)
    assert kept == ["cache", "osdi", "venv"]
    assert all((project / "build" / name / "file").exists() for name in kept)
