"""Capacitance attributes of characterised pins"""

import copy

from . import ranges

EDGES = ("rise", "fall")


class CapacitanceError(Exception):
    pass


def pin_attributes(states):
    """Liberty's capacitance attributes of one pin, from its side states as the characterise step keeps them.

    Each state is {"levels", "sense", "rise", "fall", "slews"}, with its rising and falling charge over the swing in
    fF at the capacitance slew, and in "slews" at each index_1 slew. Every attribute is taken at the capacitance slew.
    """
    if not states:
        raise CapacitanceError("a pin has no side state")
    sensitising = [state for state in states if state["sense"] is not None]
    if not sensitising:
        raise CapacitanceError("a pin has no sensitising state at the capacitance slew")
    slews = sorted({name for state in states for name in state["slews"]}, key=float)
    for state in states:
        missing = [name for name in slews if name not in state["slews"]]
        if missing:
            raise CapacitanceError(f"side state {state['levels']} has no charge at slew {missing[0]} ps")
    entry = {"rise_capacitance": max(state["rise"] for state in sensitising),
             "fall_capacitance": max(state["fall"] for state in sensitising), "range_set_by": {}}
    entry["capacitance"] = max(entry["rise_capacitance"], entry["fall_capacitance"])
    for edge in EDGES:
        least = min(states, key=lambda state: state[edge])
        most = max(states, key=lambda state: state[edge])
        entry[f"{edge}_capacitance_range"] = [least[edge], most[edge]]
        entry["range_set_by"] |= {f"{edge}_low": least["levels"], f"{edge}_high": most["levels"]}
    return entry


def finish(raw):
    """A characterised result with every pin's capacitance attributes and the slews up to which its ranges hold."""
    result = copy.deepcopy(raw)
    for pin, entry in result["pins"].items():
        try:
            entry |= pin_attributes(entry["states"])
        except CapacitanceError as error:
            raise CapacitanceError(f"{result['cell']} pin {pin} at {result['corner']['name']}: {error}") from None
        entry["holding_slew"] = ranges.pin_holding_slews(entry)
    result["holding_slew"] = ranges.cell_holding_slew(result)
    return result
