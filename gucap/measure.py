"""ngspice log reading"""

import math
import re

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
FAILED = re.compile(r"^\s*(?:meas(?:ure)?\s+\w+\s+(\w+).*failed!|Error: measure\s+(\w+))", re.I | re.M)
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|no such command|"
                   r"Unable to open|Too (?:few|many) parameters for subcircuit|^Undefined", re.M)


# ngspice's words where a transient run finds no operating point
NO_OPERATING_POINT = re.compile(r"Transient op failed|initial timepoint|operating point could not be", re.I)


class MeasureError(Exception):
    pass


def errors(text):
    """Lines that void a run. Failed measures count apart; 'unrecognized parameter' warnings are expected."""
    failed = {name.lower() for pair in FAILED.findall(text) for name in pair if name}
    found = []
    for line in text.split("\n"):
        if ERROR.search(line):
            words = line.split()
            if "measure" in line.lower() and any(word.lower() in failed for word in words):
                continue
            found.append(line.strip())
    return found


def values(text):
    """{name: value} of every 'name = number' line; a name printed twice keeps its first value."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            found.setdefault(match[1].lower(), float(match[2]))
    return found


def failed(text):
    return sorted({name.lower() for pair in FAILED.findall(text) for name in pair if name})


def read(text, expected):
    """The expected measures of a log, or MeasureError naming what is wrong."""
    bad = errors(text)
    if bad:
        raise MeasureError(f"ngspice reported: {bad[0]}")
    found = values(text)
    missing = [name for name in expected if name not in found or not math.isfinite(found[name])]
    if missing:
        lost = [name for name in missing if name in failed(text)]
        raise MeasureError(f"measure {missing[0]} is {'failed' if lost else 'missing'}")
    return {name: found[name] for name in expected}


# a run that stops on a time step too small within its first picosecond started from no usable operating point
FIRST_STEP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
FIRST_STEP_S = 1e-12


def lacks_operating_point(text):
    """Whether a log shows that ngspice found no operating point, or one from which the run could not take its
    first steps."""
    if NO_OPERATING_POINT.search(text):
        return True
    return any(float(time) < FIRST_STEP_S for time in FIRST_STEP.findall(text))
