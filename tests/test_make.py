"""Rebuilds of make lib"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
EVERY_STEP = ["inputs", "characterise", "write", "playback", "merge"]
# the real interpreter runs gucap inputs; the other steps only leave their name in the log
WRAPPER = """#!/bin/sh
echo "$3" >> {log}
if [ "$3" = inputs ]; then
    exec {python} "$@"
fi
exit 0
"""


@pytest.fixture
def project(tmp_path):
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


def make(project, what, **environment):
    """Run make lib SET=ci in project; returns the gucap steps it ran."""
    log = project.parent / "steps.log"
    log.unlink(missing_ok=True)
    settings = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    settings |= {"PDK_ROOT": str(PDK_ROOT), "FLOW_HOME": str(FLOW_HOME)} | {key: str(value) for key, value in environment.items()}
    done = subprocess.run(["make", "--no-print-directory", "lib", "SET=ci", f"PYTHON={project.parent / 'python'}"],
                          cwd=project, env=settings, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    steps = log.read_text().split() if log.exists() else []
    said = [line for line in done.stdout.splitlines() if "inputs.txt:" in line]
    print(f"  make lib after {what}: ran {', '.join(steps) or 'nothing'}; {' '.join(said)}", flush=True)
    return steps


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
    assert make(project, "nothing changed") == ["inputs"]
    assert (project / "build" / "ci" / "lib.stamp").exists()
    assert not (project / "build" / "venv").exists(), "make built the virtual environment for another PYTHON"


def test_changed_limits_characterise_again(project):
    print("\nlimits changed after the first make", flush=True)
    assert make(project, "a fresh copy") == EVERY_STEP
    limits = project / "signoff" / "gucap.limits.toml"
    limits.write_text(limits.read_text().replace("arc_error_ps = 2", "arc_error_ps = 1.5"))
    assert make(project, "arc_error_ps 2 to 1.5 ps") == EVERY_STEP
    assert make(project, "nothing changed") == ["inputs"]


def test_moved_or_changed_kit_characterises_again(project, tmp_path):
    print("\nPDK_ROOT moved to a copy of links, then one model card changed", flush=True)
    assert make(project, "a fresh copy") == EVERY_STEP

    # the same kit through links: real folders, a link for each file
    kit = tmp_path / "pdk"
    shutil.copytree(PDK_ROOT / "asap7", kit / "asap7", copy_function=os.symlink)
    assert make(project, "PDK_ROOT moved to links", PDK_ROOT=kit) == EVERY_STEP
    assert make(project, "nothing changed", PDK_ROOT=kit) == ["inputs"]

    # copy the tt model card in place of its link, first unchanged
    card = kit / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    data = card.read_bytes()
    card.unlink()
    card.write_bytes(data)
    assert make(project, "the tt model card copied unchanged", PDK_ROOT=kit) == ["inputs"]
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
    assert make(project, "nothing changed", FLOW_HOME=flow) == ["inputs"]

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
