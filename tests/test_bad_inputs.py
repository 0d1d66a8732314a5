"""Bad inputs stop before any run"""

import dataclasses
import shutil
from pathlib import Path

import pytest

from gucap import __main__ as command, characterise, kit, pool

ROOT = Path(__file__).resolve().parent.parent
COMMANDS = ("characterise", "inputs", "merge")
# what a run leaves for make, merge or a later run to trust
LEFT_BEHIND = ("raw", "cells", "lib", "left_out.txt", "inputs.txt", "characterised.stamp", "written.stamp", "played.stamp",
               "lib.stamp", "sensitivity.stamp")
# stands in for ngspice -v, so that gucap inputs starts no ngspice
VERSION = "ngspice-45 : Circuit level simulation program"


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


# Corner temperatures

class Reached(Exception):
    """Raised by the stand-in for the runs, once the corners have reached it."""


@pytest.mark.parametrize("temperature", ["-55", "125", "-55.0", "125.0"])
def test_temperature_at_a_limit_loads(project, build, runs, capsys, monkeypatch, temperature):
    say(capsys, f"\ncorner at {temperature} C")
    write_corner("edge", temperature)

    # stand in for the runs, keeping the corners and stopping there
    taken = []

    def reach(cells, corner_list, *rest):
        taken.extend(corner_list)
        raise Reached()

    monkeypatch.setattr(characterise, "characterise", reach)
    with pytest.raises(Reached):
        command.main(arguments("ci", build) + ["--corners", "typical,edge"])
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
