"""Bad inputs stop before any run"""

import dataclasses
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from gucap import __main__ as command, characterise, kit, liberty_read, pool

ROOT = Path(__file__).resolve().parent.parent
COMMANDS = ("characterise", "inputs", "merge")
# what a run leaves for make, merge or a later run to trust
LEFT_BEHIND = ("raw", "cells", "lib", "left_out.txt", "inputs.txt", "characterised.stamp", "written.stamp", "played.stamp",
               "lib.stamp", "sensitivity.stamp")
# stands in for ngspice -v, so that gucap inputs starts no ngspice
VERSION = "ngspice-45 : Circuit level simulation program"
THREE = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"]
CASES = ROOT / "tests" / "cases"
# runs gucap pending as python -m gucap does, and sends the process SIGINT in the middle of gucap's imports
INTERRUPTED_IMPORTS = """
import os, runpy, signal, sys

class Interrupter:
    def find_spec(self, name, path=None, target=None):
        if name == "gucap.pool":
            os.kill(os.getpid(), signal.SIGINT)
        return None

sys.meta_path.insert(0, Interrupter())
sys.argv = ["gucap", "pending"]
runpy.run_module("gucap", run_name="__main__", alter_sys=True)
"""


@pytest.fixture
def project(tmp_path, monkeypatch, build):
    """A project folder of the test's own, with the shipped cells, corners and limits, as the current folder."""
    folder = tmp_path / "project"
    shutil.copytree(ROOT / "cells", folder / "cells")
    shutil.copytree(ROOT / "corners", folder / "corners")
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "gucap.limits.toml", folder / "signoff")
    monkeypatch.chdir(folder)
    return folder


@pytest.fixture
def runs(monkeypatch):
    """Refuse every ngspice batch and run, keeping what was asked for."""
    asked = []

    def refuse(*arguments, **keywords):
        asked.append(arguments)
        raise AssertionError("a bad input reached ngspice")

    monkeypatch.setattr(pool, "run", refuse)
    monkeypatch.setattr(pool, "simulate", refuse)
    return asked


def say(capsys, text):
    with capsys.disabled():
        print(text, flush=True)


def write_set(name, cells):
    path = Path("cells") / f"{name}.toml"
    path.write_text("cells = [\n" + "".join(f'  "{cell}",\n' for cell in cells) + "]\n")
    return path


def write_corner(name, temperature):
    path = Path("corners") / f"{name}.toml"
    path.write_text(f'name = "{name}"\nprocess = "tt"\nsupply = 1.00\ntemperature = {temperature}\n')
    return path


def fails(capsys, argv, *named):
    """Run gucap in this process. Returns its one stderr line, once it exits 2 and the line names each of named."""
    status = command.main(argv)
    error = capsys.readouterr().err
    say(capsys, f"  gucap {argv[0]}: exit {status}, stderr {error!r}")
    assert status == 2
    assert error.endswith("\n") and len(error.splitlines()) == 1, "stderr is not one line"
    line = error.rstrip("\n")
    assert line.startswith("gucap: ")
    for name in named:
        assert str(name) in line
    return line


def assert_nothing_left(build, name, runs):
    assert runs == [], "ngspice was asked for"
    found = [build / name / part for part in LEFT_BEHIND] + [build / part for part in ("runs", "cache", "failed")]
    assert [str(path) for path in found if path.exists()] == []


def arguments(name, build, which="characterise"):
    return [which, "--set", name, "--build", str(build)]


def leave_an_earlier_build(build, name):
    """The stamps, a merged library and the list of a finished build of the set. Returns their paths."""
    folder = build / name
    paths = [folder / stamp for stamp in ("characterised.stamp", "written.stamp", "played.stamp", "lib.stamp")]
    paths += [folder / "lib" / corner / f"gucap_{name}_{corner}.lib" for corner in ("typical", "hot_soak")]
    paths += [folder / "left_out.txt"]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("# an earlier build's file\n")
    return paths


# Set files

@pytest.mark.parametrize("which", COMMANDS)
def test_cell_named_twice_fails(project, build, runs, capsys, which):
    say(capsys, f"\nset naming INVx1_R twice, three cells apart, through gucap {which}")
    cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NOR3xp33_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
    path = write_set("twice", cells)
    line = fails(capsys, arguments("twice", build, which))
    assert line == f"gucap: {path}: cell INVx1_ASAP7_75t_R is named twice"
    assert_nothing_left(build, "twice", runs)


@pytest.mark.parametrize("which", COMMANDS)
@pytest.mark.parametrize("cells, missing", [
    # a NAND3 and a buffer stand next to the missing cell
    (["INVx1_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "NOR3xp33_ASAP7_75t_R"], "two-input NAND"),
    (["BUFx8_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_L", "NOR3xp33_ASAP7_75t_R"], "inverter"),
    (["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_L", "NOR3xp33_ASAP7_75t_R"], "buffer"),
], ids=["no_nand2", "no_inverter", "no_buffer"])
def test_set_without_a_mapping_cell_fails(project, build, runs, capsys, which, cells, missing):
    say(capsys, f"\nset of {', '.join(cells)} through gucap {which}")
    path = write_set("unmapped", cells)
    line = fails(capsys, arguments("unmapped", build, which), path)
    assert f"the set has no {missing}" in line
    assert_nothing_left(build, "unmapped", runs)


@pytest.mark.parametrize("place, text", [
    ("cells/garbled.toml", b'cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"\n'),
    ("cells/garbled.toml", b'cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_\xff"]\n'),
    ("corners/garbled.toml", b'name = "garbled"\nprocess = tt\n'),
    ("corners/garbled.toml", b'name = "garbled\xff"\n'),
    ("signoff/gucap.limits.toml", b'kit = "asap7\n'),
], ids=["set", "set_not_utf8", "corner", "corner_not_utf8", "limits"])
def test_garbled_file_fails(project, build, runs, capsys, place, text):
    say(capsys, f"\ngarbled {place}: {text!r}")
    write_set("garbled", ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"])
    Path(place).write_bytes(text)
    line = fails(capsys, arguments("garbled", build) + ["--corners", "typical,garbled"])
    assert place in line
    assert_nothing_left(build, "garbled", runs)


@pytest.mark.parametrize("which", COMMANDS)
@pytest.mark.parametrize("corners, fault", [
    ('["brown_out", "nowhere"]', "corner nowhere has no file under corners/"),
    ('["typical", "brown_out", "typical"]', "corner typical is named twice"),
    ('[]', "corners is not a list of corner names"),
    ('"brown_out"', "corners is not a list of corner names"),
], ids=["unknown", "twice", "empty", "no_list"])
def test_bad_set_corners_fail(project, build, runs, capsys, which, corners, fault):
    say(capsys, f"\nset with corners = {corners} through gucap {which}")
    path = write_set("cornered", THREE)
    path.write_text(path.read_text() + f"corners = {corners}\n")
    line = fails(capsys, arguments("cornered", build, which), path)
    assert fault in line
    assert_nothing_left(build, "cornered", runs)


def test_set_with_a_key_of_its_own_fails(project, build, runs, capsys):
    say(capsys, "\nset with a key that no set file holds")
    path = write_set("keyed", THREE)
    path.write_text(path.read_text() + 'corner = ["brown_out"]\n')
    line = fails(capsys, arguments("keyed", build), path)
    assert "may hold corners" in line
    assert_nothing_left(build, "keyed", runs)


@pytest.mark.parametrize("written, given, expected", [
    ('["brown_out"]', None, ["brown_out"]),
    ('["overdrive", "cold_start"]', None, ["overdrive", "cold_start"]),
    (None, None, ["brown_out", "cold_start", "hot_soak", "overdrive", "typical"]),
    ('["brown_out"]', "typical", ["typical"]),
], ids=["one", "two_in_their_order", "every_corner_file", "command_line_first"])
def test_set_corners_choose_the_corners_built(project, build, runs, capsys, monkeypatch, written, given, expected):
    say(capsys, f"\nset with corners = {written}, --corners {given}")
    path = write_set("cornered", THREE)
    if written:
        path.write_text(path.read_text() + f"corners = {written}\n")

    taken = corners_reached(monkeypatch, arguments("cornered", build) + (["--corners", given] if given else []))
    say(capsys, f"  gucap characterise reached its runs with corners {[corner.name for corner in taken]}")
    assert [corner.name for corner in taken] == expected
    assert runs == []


# Corner temperatures

class Reached(Exception):
    """Raised by the stand-in for the runs, once the corners have reached it."""


def corners_reached(monkeypatch, argv):
    """The corners that gucap characterise hands to its runs, from a stand-in that stops it there."""
    taken = []

    def reach(cells, corner_list, *rest):
        taken.extend(corner_list)
        raise Reached()

    monkeypatch.setattr(characterise, "characterise", reach)
    with pytest.raises(Reached):
        command.main(argv)
    return taken


@pytest.mark.parametrize("temperature", ["-55", "125", "-55.0", "125.0"])
def test_temperature_at_a_limit_loads(project, build, runs, capsys, monkeypatch, temperature):
    say(capsys, f"\ncorner at {temperature} C")
    write_corner("edge", temperature)

    taken = corners_reached(monkeypatch, arguments("ci", build) + ["--corners", "typical,edge"])
    error = capsys.readouterr().err
    say(capsys, f"  gucap characterise reached its runs with corners {[(corner.name, corner.temperature) for corner in taken]}")
    assert error == ""
    assert taken[-1].temperature == float(temperature)
    assert runs == []


@pytest.mark.parametrize("temperature", ["-55.5", "125.5", "-55.001", "125.001"])
def test_temperature_past_a_limit_fails(project, build, runs, capsys, temperature):
    say(capsys, f"\ncorner at {temperature} C")
    path = write_corner("edge", temperature)
    line = fails(capsys, arguments("ci", build) + ["--corners", "typical,edge"], path, f"temperature {temperature} C")
    assert "-55 to 125 C" in line
    assert_nothing_left(build, "ci", runs)


# Cell functions

@pytest.fixture(scope="module")
def shipped_infos():
    return {cell: kit.cell_info(cell) for cell in ("INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R")}


@pytest.mark.parametrize("function, fault", [
    ("(!A", "unbalanced parentheses"),
    ("!A +", "unexpected"),
    ("!(A * C)", "C, which is no input"),
    ("!A", "pin B has no sensitising side state"),
])
def test_garbled_function_fails(project, build, runs, capsys, monkeypatch, shipped_infos, function, fault):
    say(capsys, f"\nNAND2xp5_R with function {function!r}")
    write_set("garbled", list(shipped_infos))
    monkeypatch.setattr(kit, "cell_info", lambda cell: (dataclasses.replace(shipped_infos[cell], function=function)
                                                        if cell.startswith("NAND2") else shipped_infos[cell]))

    # leave the library and list of an earlier run
    earlier = build / "garbled" / "lib" / "typical" / "gucap_garbled_typical.lib"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("library (gucap_garbled_typical) {\n}\n")
    (build / "garbled" / "left_out.txt").write_text("# an earlier run's list\n")

    line = fails(capsys, arguments("garbled", build), "NAND2xp5_ASAP7_75t_R", fault)
    assert "INVx1" not in line
    assert_nothing_left(build, "garbled", runs)


# Build folders

@pytest.mark.parametrize("which, place", [
    ("characterise", "under_a_file"),
    ("characterise", "under_proc"),
    ("characterise", "gucap_build"),
    ("inputs", "under_a_file"),
], ids=["characterise", "proc", "gucap_build", "inputs"])
def test_unwritable_build_folder_fails(project, build, runs, capsys, monkeypatch, tmp_path, which, place):
    say(capsys, f"\ngucap {which} with its build folder {place}")
    monkeypatch.setattr(pool, "ngspice_version", lambda: VERSION)
    (tmp_path / "file").write_text("a regular file\n")
    blocked = Path("/proc/gucap") if place == "under_proc" else tmp_path / "file" / "build"
    if place == "gucap_build":
        monkeypatch.setenv("GUCAP_BUILD", str(blocked))
        given, named = build, blocked
    else:
        given, named = blocked, blocked / "ci"
    fails(capsys, arguments("ci", given, which), f"build folder {named} cannot be written")
    assert_nothing_left(build, "ci", runs)


# Set names

@pytest.mark.parametrize("name, fault", [
    ("sub/mine", "is not a plain word"),
    ("../cells/mine", "is not a plain word"),
    ("mine.lib", "is not a plain word"),
    ("my set", "is not a plain word"),
    ("cache", "is taken by build/cache, which holds no set"),
    ("venv", "is taken by build/venv, which holds no set"),
])
@pytest.mark.parametrize("which", COMMANDS)
def test_set_name_that_is_no_plain_word_fails(project, build, runs, capsys, monkeypatch, which, name, fault):
    say(capsys, f"\nset named {name!r}, with a valid set file, through gucap {which}")
    monkeypatch.setattr(pool, "ngspice_version", lambda: VERSION)
    path = Path("cells") / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_set(name, THREE)
    before = sorted(str(found) for found in Path("cells").rglob("*"))
    line = fails(capsys, arguments(name, build, which))
    assert line.startswith(f"gucap: set name {name!r} ") and fault in line
    assert not build.exists(), "the build folder was made"
    assert sorted(str(found) for found in Path("cells").rglob("*")) == before
    assert runs == []


# Model cards

@pytest.fixture
def card(tmp_path, monkeypatch):
    """The tt model card of a copy of the kit made of links, for the test to replace with a cut copy."""
    copy = tmp_path / "pdk"
    shutil.copytree(kit.environment("PDK_ROOT") / "asap7", copy / "asap7", copy_function=os.symlink)
    monkeypatch.setenv("PDK_ROOT", str(copy))
    return copy / "asap7" / "models" / "ngspice" / "7nm_TT.pm"


def cut(data, where):
    """The card's bytes cut short: halfway through, partway into the second model that the R cells use, or inside
    the last model, the last two at the end of a line."""
    lines = data.split(b"\n")
    if where == "partway_through_a_line":
        return data[:len(data) // 2]
    if where == "inside_pmos_rvt":
        start = next(at for at, line in enumerate(lines) if line.startswith(b".model pmos_rvt"))
        return b"\n".join(lines[:start + 20]) + b"\n"
    return b"\n".join(lines[:-12]) + b"\n"


def test_shipped_model_cards_read_whole():
    for process in kit.PROCESSES:
        path = kit.model_path(process)
        print(f"\n{path}: read whole", end="", flush=True)


@pytest.mark.parametrize("where", ["partway_through_a_line", "inside_pmos_rvt", "inside_the_last_model"])
@pytest.mark.parametrize("which", ["characterise", "inputs"])
def test_cut_model_card_fails_before_any_run(project, build, runs, capsys, monkeypatch, card, which, where):
    say(capsys, f"\ntt model card cut {where.replace('_', ' ')}, through gucap {which}")
    monkeypatch.setattr(pool, "ngspice_version", lambda: VERSION)
    data = card.read_bytes()
    card.unlink()
    card.write_bytes(cut(data, where))
    write_set("three", THREE)
    leave_an_earlier_build(build, "three")
    line = fails(capsys, arguments("three", build, which), card, "cut short")
    assert "7nm_TT.pm" in line
    assert_nothing_left(build, "three", runs)


def test_ngspice_runs_on_a_card_cut_inside_a_model(tmp_path, card):
    """Why a short ngspice run is no check of a card: cut at the end of a line, a model loses its last parameters to
    their defaults without a word."""
    whole = card.resolve()
    card.unlink()
    card.write_bytes(cut(whole.read_bytes(), "inside_pmos_rvt"))
    inverter = kit.extract("INVx1_ASAP7_75t_R")
    (tmp_path / "inverter.sp").write_text(inverter.text)
    (tmp_path / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\n")
    delays = {}
    for name, model in (("whole", whole), ("cut", card)):
        (tmp_path / f"{name}.sp").write_text(f"""* INVx1_ASAP7_75t_R on the {name} tt card
.include {model}
.include {tmp_path / 'inverter.sp'}
.temp 25
VDD VDD 0 0.7
VSS VSS 0 0
VIN A 0 PWL(0 0 100p 0 120p 0.7)
X1 {' '.join(inverter.ports)} INVx1_ASAP7_75t_R
C1 Y 0 1f
.control
tran 1p 400p
meas tran fall_delay trig v(A) val=0.35 rise=1 targ v(Y) val=0.35 fall=1
.endc
.end
""")
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
        found = [line for line in done.stdout.split("\n") if line.startswith("fall_delay")]
        assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
        delays[name] = float(found[0].split("=")[1].split()[0]) * 1e12
    print(f"\nINVx1_R falling delay into 1 fF: {delays['whole']:.3f} ps on the whole card, {delays['cut']:.3f} ps on the cut one, "
          "and ngspice exited 0 on both", flush=True)
    assert delays["whole"] != pytest.approx(delays["cut"], abs=0.01)
    with pytest.raises(kit.KitError, match="model pmos_rvt lacks"):
        kit.model_path("tt")


# Cell kinds

@pytest.mark.parametrize("cell, kind", [
    ("DFFHQNx1_ASAP7_75t_R", "a flip-flop"),
    ("DHLx1_ASAP7_75t_R", "a latch"),
    ("ICGx1_ASAP7_75t_R", "an integrated clock gate"),
    ("FAx1_ASAP7_75t_R", "a cell with 2 outputs"),
    ("TIEHIx1_ASAP7_75t_R", "a cell with no input"),
])
def test_cell_of_a_kind_not_taken_fails(project, build, runs, capsys, cell, kind):
    say(capsys, f"\nset with {cell}")
    write_set("kinds", THREE + [cell])
    leave_an_earlier_build(build, "kinds")
    line = fails(capsys, arguments("kinds", build), f"{cell} is {kind};", "combinational cells with one output")
    assert "INVx1" not in line
    assert_nothing_left(build, "kinds", runs)


@pytest.mark.parametrize("cell, kind", [("TBUFx1_UNIT", "a three-state cell"), ("PADx1_UNIT", "a cell with a bidirectional pin"),
                                        ("NAND2x1_UNIT", None)])
def test_hand_cell_kinds(cell, kind):
    library = liberty_read.parse((CASES / "cell_kinds.lib").read_text(), "cell_kinds.lib")
    found = kit.refused_kind(library.first("cell", cell))
    print(f"\n{cell}: {found or 'taken'}", end="", flush=True)
    assert found == kind


# Corner files

def test_new_corner_file_is_built(project, build, runs, capsys, monkeypatch):
    say(capsys, "\na valid corner file warm.toml added, with no corners named")
    write_corner("warm", "85")
    taken = []

    def reach(cells, corner_list, *rest):
        taken.extend(corner.name for corner in corner_list)
        raise Reached()

    monkeypatch.setattr(characterise, "characterise", reach)
    with pytest.raises(Reached):
        command.main(arguments("ci", build))
    say(capsys, f"  gucap characterise reached its runs with corners {taken}")
    assert taken == sorted(path.stem for path in Path("corners").glob("*.toml"))
    assert "warm" in taken and len(taken) == 6


@pytest.mark.parametrize("text", [b'name = "garbled"\nprocess = tt\n', b'name = "garbled"\nprocess = "tt"\n'],
                         ids=["not_toml", "keys_missing"])
@pytest.mark.parametrize("which", ["inputs", "characterise"])
def test_garbled_new_corner_file_fails(project, build, runs, capsys, monkeypatch, which, text):
    say(capsys, f"\na garbled corner file added, with no corners named, through gucap {which}: {text!r}")
    monkeypatch.setattr(pool, "ngspice_version", lambda: VERSION)
    Path("corners/garbled.toml").write_bytes(text)
    leave_an_earlier_build(build, "ci")
    fails(capsys, arguments("ci", build, which), "corners/garbled.toml")
    assert_nothing_left(build, "ci", runs)


def test_deleted_corner_leaves_no_library(project, build, runs, capsys, monkeypatch):
    say(capsys, "\nhot_soak's corner file deleted after a build")
    leave_an_earlier_build(build, "ci")
    Path("corners/hot_soak.toml").unlink()
    taken = []

    def nothing(cells, corner_list, *rest):
        taken.extend(corner.name for corner in corner_list)
        return {}

    monkeypatch.setattr(characterise, "characterise", nothing)
    assert command.main(arguments("ci", build)) == 0
    say(capsys, f"  gucap characterise ran corners {taken}")
    assert "hot_soak" not in taken and len(taken) == 4
    assert not (build / "ci" / "lib" / "hot_soak").exists()


# Interrupts

def interrupt_and_wait():
    """Send this process SIGINT, as Ctrl-C does, and wait in short steps, as the pool does, for gucap to raise
    KeyboardInterrupt."""
    os.kill(os.getpid(), signal.SIGINT)
    for _ in range(100):
        time.sleep(0.1)
    raise AssertionError("no KeyboardInterrupt within 10 s of SIGINT")


def test_interrupt_ends_in_one_line(project, build, runs, capsys, monkeypatch):
    say(capsys, "\nSIGINT during the characterise step")
    leave_an_earlier_build(build, "ci")
    handlers = signal.getsignal(signal.SIGINT), signal.getsignal(signal.SIGUSR1)
    monkeypatch.setattr(characterise, "characterise", lambda *given: interrupt_and_wait())
    began = time.monotonic()
    status = command.main(arguments("ci", build))
    error = capsys.readouterr().err
    say(capsys, f"  exit {status} after {time.monotonic() - began:.2f} s, stderr {error!r}")
    assert (status, error) == (130, "gucap: interrupted\n")
    assert time.monotonic() - began < 2
    assert (signal.getsignal(signal.SIGINT), signal.getsignal(signal.SIGUSR1)) == handlers
    assert signal.SIGINT not in signal.pthread_sigmask(signal.SIG_BLOCK, [])
    assert_nothing_left(build, "ci", runs)


def test_interrupt_that_fails_a_run_first_says_interrupted(project, build, runs, capsys, monkeypatch):
    say(capsys, "\nSIGINT that fails a run before gucap sees the interrupt")

    def interrupted(*given):
        try:
            interrupt_and_wait()
        except KeyboardInterrupt:
            raise pool.RunError("INVx1_ASAP7_75t_R at typical, driver deck: ngspice exited with -2") from None

    monkeypatch.setattr(characterise, "characterise", interrupted)
    status = command.main(arguments("ci", build))
    error = capsys.readouterr().err
    say(capsys, f"  exit {status}, stderr {error!r}")
    assert (status, error) == (130, "gucap: interrupted\n")


def test_interrupt_during_the_cleanup_is_only_marked(project, build, runs, capsys, monkeypatch):
    say(capsys, "\nSIGINT during the characterise step, and again while gucap removes the set's files")
    leave_an_earlier_build(build, "ci")
    monkeypatch.setattr(characterise, "characterise", lambda *given: interrupt_and_wait())
    discard = command.discard

    def interrupted_discard(*given):
        os.kill(os.getpid(), signal.SIGINT)
        time.sleep(0.5)
        discard(*given)

    monkeypatch.setattr(command, "discard", interrupted_discard)
    try:
        status = command.main(arguments("ci", build))
    except KeyboardInterrupt:
        pytest.fail("the second SIGINT raised out of gucap's cleanup")
    error = capsys.readouterr().err
    say(capsys, f"  exit {status}, stderr {error!r}, {len(command.INTERRUPTED)} marks")
    assert (status, error) == (130, "gucap: interrupted\n")
    # the first interrupt, main's catch of it, and the second
    assert len(command.INTERRUPTED) == 3
    assert_nothing_left(build, "ci", runs)


def test_interrupt_during_the_imports_ends_in_one_line():
    print("\npython -m gucap pending, sent SIGINT while it imports gucap.pool", flush=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", INTERRUPTED_IMPORTS], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)
    print(f"  exit {done.returncode}, stderr {done.stderr!r}", flush=True)
    assert (done.returncode, done.stderr) == (130, "gucap: interrupted\n")


# Two runs on one set

@pytest.fixture
def other_run():
    """A live process that stands in for the make run of another build."""
    process = subprocess.Popen(["sleep", "120"])
    yield process
    process.kill()
    process.wait()


def write_lock(build, name, pid, start):
    path = build / name / "lock"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{pid} {start}\n")
    return path


@pytest.mark.parametrize("which", COMMANDS + ("write", "playback", "summary", "readback"))
def test_set_held_by_another_run_fails(project, build, runs, capsys, monkeypatch, other_run, which):
    say(capsys, f"\nthe ci set's lock held by process {other_run.pid}, through gucap {which}")
    monkeypatch.delenv("GUCAP_OWNER", raising=False)
    monkeypatch.setattr(pool, "ngspice_version", lambda: VERSION)
    earlier = leave_an_earlier_build(build, "ci")
    lock = write_lock(build, "ci", other_run.pid, command.process_start(other_run.pid))
    fails(capsys, arguments("ci", build, which), f"{lock} is held by process {other_run.pid}, another run on set ci")
    assert [path for path in earlier if not path.exists()] == [], "the other run's files were removed"
    assert lock.read_text().split()[0] == str(other_run.pid)
    assert runs == []


def test_lock_of_an_ended_run_is_taken(project, build, runs, capsys, monkeypatch):
    ended = subprocess.Popen(["sleep", "120"])
    start = command.process_start(ended.pid)
    ended.kill()
    ended.wait()
    say(capsys, f"\nthe ci set's lock left by process {ended.pid}, which has ended")
    monkeypatch.delenv("GUCAP_OWNER", raising=False)
    lock = write_lock(build, "ci", ended.pid, start)
    held = []

    def reach(*given):
        held.append(lock.read_text().split()[0])
        raise Reached()

    monkeypatch.setattr(characterise, "characterise", reach)
    with pytest.raises(Reached):
        command.main(arguments("ci", build))
    say(capsys, f"  held by {held} during the run; lock left afterwards: {lock.exists()}")
    assert held == [str(os.getpid())]
    assert not lock.exists(), "a run outside make left its lock"


def test_later_step_of_the_same_make_run_passes(project, build, runs, capsys, monkeypatch, other_run):
    say(capsys, f"\nthe ci set's lock held by make run {other_run.pid}, and a step of that run")
    monkeypatch.setenv("GUCAP_OWNER", str(other_run.pid))
    lock = write_lock(build, "ci", other_run.pid, command.process_start(other_run.pid))
    monkeypatch.setattr(characterise, "characterise", lambda *given: {})
    assert command.main(arguments("ci", build)) == 0
    assert lock.read_text().split()[0] == str(other_run.pid), "the make run's lock did not stay"
