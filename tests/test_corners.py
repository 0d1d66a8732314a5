"""Corner files and temperature notes"""

import math
import tomllib
from pathlib import Path

import pytest

from gucap import corners, kit

ROOT = Path(__file__).resolve().parent.parent
SHIPPED_CORNERS = {
    "typical": ("tt", 1.00, 25),
    "cold_start": ("tt", 1.00, -55),
    "hot_soak": ("tt", 1.00, 125),
    "brown_out": ("tt", 0.90, 25),
    "overdrive": ("tt", 1.10, 25),
}
GOOD = {"name": "unit_corner", "process": "tt", "supply": 0.9, "temperature": 25}


@pytest.fixture(scope="module")
def nom_voltage():
    return kit.header("R").number("nom_voltage")


def write_corner(folder, table):
    lines = [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}" for key, value in table.items()]
    path = Path(folder) / f"{GOOD['name']}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# Keys

def test_good_corner_loads(tmp_path, nom_voltage):
    corner = corners.load(write_corner(tmp_path, GOOD), nom_voltage)
    assert corner.vdd == pytest.approx(0.9 * nom_voltage, abs=1e-9)


@pytest.mark.parametrize("key", list(corners.KEYS))
def test_missing_key_fails(tmp_path, nom_voltage, key):
    table = {name: value for name, value in GOOD.items() if name != key}
    with pytest.raises(corners.CornerError, match=f"key {key} is missing"):
        corners.load(write_corner(tmp_path, table), nom_voltage)


def test_unknown_key_fails(tmp_path, nom_voltage):
    table = GOOD | {"unlike_kit": "no such key in a corner file"}
    with pytest.raises(corners.CornerError, match="unknown key unlike_kit"):
        corners.load(write_corner(tmp_path, table), nom_voltage)


# Shipped and locked corners

@pytest.mark.parametrize("name", list(SHIPPED_CORNERS))
def test_shipped_corner_loads(name, nom_voltage):
    corner = corners.load(ROOT / "corners" / f"{name}.toml", nom_voltage)
    assert (corner.process, corner.supply, corner.temperature) == pytest.approx(SHIPPED_CORNERS[name])
    assert corner.model.exists()


def test_locked_corners_agree_with_corner_files(nom_voltage):
    locked = tomllib.loads((ROOT / "signoff" / "gucap.limits.toml").read_text())["corner"]
    assert sorted(entry["name"] for entry in locked) == sorted(SHIPPED_CORNERS)
    for entry in locked:
        corner = corners.load(ROOT / "corners" / f"{entry['name']}.toml", nom_voltage)
        print(f"{corner.name}: {corner.supply:g} x {nom_voltage:g} V = {corner.vdd:g} V, locked {entry['vdd']:g} V, {entry['temp']:g} C")
        assert corner.vdd == pytest.approx(entry["vdd"], abs=1e-9)
        assert corner.vdd == pytest.approx(corner.supply * nom_voltage, abs=1e-9)
        assert corner.temperature == entry["temp"]
        assert corner.process == entry["process"]


# Temperature note

def test_temperature_note_at_each_end():
    shipped = kit.shipped_temperatures()
    coldest, hottest = min(shipped.values()), max(shipped.values())
    print(f"shipped temperatures {shipped}")

    for temperature in (math.nextafter(coldest, -math.inf), coldest - 0.01, -55):
        note = corners.temperature_note(temperature, shipped)
        assert note and "below the coldest" in note and "outside the models' range" in note, temperature
        assert "femtoampere leakage" in note

    for temperature in (math.nextafter(hottest, math.inf), hottest + 0.01, 125):
        note = corners.temperature_note(temperature, shipped)
        assert note and "above the hottest" in note, temperature

    for temperature in (coldest, math.nextafter(coldest, math.inf), 25, math.nextafter(hottest, -math.inf), hottest):
        assert corners.temperature_note(temperature, shipped) is None, temperature
