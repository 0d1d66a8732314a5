"""Mission corners"""

import dataclasses
import tomllib
from pathlib import Path

from . import kit

KEYS = {"name": str, "process": str, "supply": float, "temperature": float}
# the mission range of the Algorithm Driven Transistor sizing thesis, Section 3.5, which already reaches past
# the kit's shipped 0 to 100 C; nothing that gucap reads supports the models beyond it
TEMPERATURE_RANGE = (-55.0, 125.0)


class CornerError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: float
    temperature: float
    vdd: float

    @property
    def model(self):
        return kit.model_path(self.process)


def temperature_note(temperature, shipped):
    """The note a run at this temperature carries, against {process: nom_temperature} of the shipped headers."""
    coldest, hottest = min(shipped.values()), max(shipped.values())
    if temperature < coldest:
        return (f"{temperature:g} C lies below the coldest shipped library ({coldest:g} C), outside the models' range, "
                "and the settled state of each floating node rests on femtoampere leakage there")
    if temperature > hottest:
        return f"{temperature:g} C lies above the hottest shipped library ({hottest:g} C)"
    return None


def parse(table, where, nom_voltage):
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise CornerError(f"{where}: unknown key {unknown[0]}")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise CornerError(f"{where}: key {missing[0]} is missing")
    for key, kind in KEYS.items():
        value = table[key]
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise CornerError(f"{where}: {key} must be a number")
        if kind is str and not isinstance(value, str):
            raise CornerError(f"{where}: {key} must be a string")
    if table["process"] not in kit.PROCESSES:
        raise CornerError(f"{where}: process {table['process']!r} is none of {', '.join(kit.PROCESSES)}")
    if not 0.5 <= table["supply"] <= 1.5:
        raise CornerError(f"{where}: supply {table['supply']} is a fraction of nom_voltage, from 0.5 to 1.5")
    coldest, hottest = TEMPERATURE_RANGE
    if not coldest <= table["temperature"] <= hottest:
        raise CornerError(f"{where}: temperature {table['temperature']:g} C lies outside the range that corner files allow, "
                          f"{coldest:g} to {hottest:g} C")
    vdd = round(table["supply"] * nom_voltage, 9)
    return Corner(table["name"], table["process"], float(table["supply"]), float(table["temperature"]), vdd)


def load(path, nom_voltage):
    path = Path(path)
    if not path.exists():
        raise CornerError(f"corner file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: {error}") from error
    corner = parse(table, str(path), nom_voltage)
    if corner.name != path.stem:
        raise CornerError(f"{path}: name {corner.name!r} differs from the file's name")
    return corner


def load_named(folder, names, nom_voltage):
    return [load(Path(folder) / f"{name}.toml", nom_voltage) for name in names]
