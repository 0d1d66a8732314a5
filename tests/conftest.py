"""Shared unit-test fixtures"""

import pytest

from gucap import kit, liberty_read, pool

FIRST_SET = ("AOI222xp33", "MAJx2", "XNOR2xp5", "OAI211xp5", "NOR3xp33", "BUFx8", "INVx1", "NAND2xp5")
FLAVOURS = ("R", "L", "SL")


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of the test's own, for its runs, cache and failed runs, on two workers."""
    folder = tmp_path / "build"
    monkeypatch.setenv("GUCAP_BUILD", str(folder))
    monkeypatch.setenv("GUCAP_JOBS", "2")
    pool.memory.cache_clear()
    yield folder
    pool.memory.cache_clear()


@pytest.fixture(scope="session")
def first_set_infos():
    """kit.cell_info of every first-set cell in the R flavour, by full name."""
    return {f"{base}_ASAP7_75t_R": kit.cell_info(f"{base}_ASAP7_75t_R") for base in FIRST_SET}


def group_end(text, start):
    """The index just past the group that opens at or after start."""
    depth = 0
    at = text.index("{", start)
    while True:
        character = text[at]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return at + 1
        at += 1


def shipped_pins(flavour, bases=FIRST_SET):
    """{cell: (inputs, output, function)} from the cell groups of the shipped TT Liberty alone.

    This reads the shipped groups apart from kit.cell_info, so that the counts do not rest on the code they test.
    """
    wanted = [f"{base}_ASAP7_75t_{flavour}" for base in bases]
    found = {}
    for path in kit.liberty_paths(flavour):
        text = liberty_read.read_text(path)
        for cell in (cell for cell in wanted if cell not in found):
            start = text.find(f"cell ({cell})")
            if start < 0:
                continue
            group = liberty_read.parse(text[start:group_end(text, start)], f"{path.name}, cell {cell}")
            pins = group.all("pin")
            inputs = [pin.name for pin in pins if pin.attributes.get("direction") == "input"]
            outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
            assert len(outputs) == 1, f"{cell} has {len(outputs)} outputs in {path.name}"
            found[cell] = (inputs, outputs[0].name, outputs[0].attributes["function"])
    missing = [cell for cell in wanted if cell not in found]
    assert not missing, f"no shipped {flavour} Liberty holds {missing}"
    return found
