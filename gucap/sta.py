"""OpenSTA runs and their path reports"""

import dataclasses
import os
import re
import shutil
import subprocess

# a line of report_checks with the fields capacitance, slew and input_pins, at four digits
NUMBER = r"-?\d+\.\d+"
PATH_LINE = re.compile(rf"^\s*(?P<cap>{NUMBER})?\s+(?P<slew>{NUMBER})\s+(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+"
                       r"(?P<edge>[v^])\s+(?P<pin>\S+)(?:\s+\((?P<cell>[^)]+)\))?\s*$")
EXTERNAL = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+[v^]\s+input external delay\s*$")
ARRIVAL = re.compile(rf"^\s*(?P<time>{NUMBER})\s+data arrival time\s*$")
TROUBLE = re.compile(r"^\s*(?:Warning|Error)\b", re.I)


class StaError(Exception):
    pass


@dataclasses.dataclass
class Point:
    """One pin of a reported path."""
    pin: str
    edge: str
    capacitance: float | None
    slew: float
    delay: float
    time: float


@dataclasses.dataclass
class Path:
    points: list
    arrival: float

    def point(self, pin):
        found = [point for point in self.points if point.pin == pin]
        if len(found) != 1:
            raise StaError(f"the path names pin {pin} {len(found)} times, not once")
        return found[0]


def run(script, environment=None, timeout=600):
    """OpenSTA's output for a Tcl script. A missing sta, a non-zero exit, a time-out or a warning is an error."""
    if shutil.which("sta") is None:
        raise StaError("sta is not on PATH")
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                              env=dict(os.environ, **(environment or {})), timeout=timeout)
    except subprocess.TimeoutExpired:
        raise StaError(f"sta did not finish {script} within {timeout} s") from None
    text = done.stdout + done.stderr
    trouble = [line.strip() for line in text.split("\n") if TROUBLE.match(line)]
    if done.returncode != 0 or trouble:
        raise StaError(f"sta on {script}: " + (trouble[0] if trouble else f"exit {done.returncode}"))
    return text


def paths(text):
    """Each path of report_checks output, in order.

    Every line of a path's table must be read: a pin line, the input's external delay or the arrival. A report
    without a path, or a path without its arrival, is an error.
    """
    found, points, table = [], None, False
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("Startpoint:"):
            if points is not None:
                raise StaError("a path report ends without its data arrival time")
            points, table = [], False
            continue
        if points is None:
            continue
        if not table:
            table = line.startswith("-----")
            continue
        match = PATH_LINE.match(line)
        if match:
            cap = match["cap"]
            points.append(Point(match["pin"], "rise" if match["edge"] == "^" else "fall", None if cap is None else float(cap),
                                float(match["slew"]), float(match["delay"]), float(match["time"])))
            continue
        match = ARRIVAL.match(line)
        if match:
            if not points:
                raise StaError("a path report holds no pin line before its data arrival time")
            found.append(Path(points, float(match["time"])))
            points = None
            continue
        if not EXTERNAL.match(line):
            raise StaError(f"line {number} of the path report is not read: {line.strip()!r}")
    if points is not None:
        raise StaError("a path report ends without its data arrival time")
    if not found:
        raise StaError("the report holds no path")
    return found
