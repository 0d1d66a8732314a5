"""Table interpolation and grid refinement"""

import bisect
import dataclasses

import numpy as np

KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
PASSES = 2


class TableError(Exception):
    pass


def bracket(index, value):
    """(i, share) with index[i] <= value <= index[i + 1]; a value outside the index is an error."""
    if len(index) < 2:
        raise TableError("an index needs two points at least")
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    at = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return at, (value - index[at]) / (index[at + 1] - index[at])


def bilinear(index_1, index_2, values, first, second):
    """Bilinear interpolation of values[i][j] on index_1 x index_2, as a timer reads an NLDM table."""
    i, u = bracket(index_1, first)
    j, v = bracket(index_2, second)
    table = np.asarray(values, float)
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def bound(value, percent, picoseconds):
    """The larger of a share of the value and a fixed time."""
    return max(percent / 100 * abs(value), picoseconds)


def bend(index, line, at):
    """How far line[at] lies from the straight line through its neighbours."""
    if at <= 0 or at >= len(index) - 1:
        return 0.0
    share = (index[at] - index[at - 1]) / (index[at + 1] - index[at - 1])
    return abs(line[at] - (line[at - 1] + share * (line[at + 1] - line[at - 1])))


@dataclasses.dataclass
class Miss:
    state: int | None  # None for the unconditioned arc
    kind: str
    point: tuple
    table: float
    simulated: float


@dataclasses.dataclass
class Grid:
    """Every sensitising state of one pin on a shared grid. values[(state, slew, load)] = {kind: ps}.

    unconditioned says whether the pin also has an arc with no when, whose entries are the largest over the states.
    """
    states: int
    slews: list
    loads: list
    unconditioned: bool = False
    values: dict = dataclasses.field(default_factory=dict)
    misses: list = dataclasses.field(default_factory=list)
    checked: int = 0

    def table(self, state, kind):
        return np.array([[self.values[(state, slew, load)][kind] for load in self.loads] for slew in self.slews])

    def worst(self, kind):
        """The unconditioned arc's table: the largest over the states at each entry."""
        return np.max([self.table(state, kind) for state in range(self.states)], axis=0)

    def missing(self):
        return [(state, slew, load) for state in range(self.states) for slew in self.slews for load in self.loads
                if (state, slew, load) not in self.values]


def midpoints(grid, limit_pct, limit_ps):
    """For each interval of each axis, its midpoint on the line where the bend, over the local limit, is largest."""
    found = []
    tables = {(state, kind): grid.table(state, kind) for state in range(grid.states) for kind in KINDS}
    if grid.unconditioned:
        tables |= {(None, kind): grid.worst(kind) for kind in KINDS}
    for axis, (index, other) in enumerate(((grid.slews, grid.loads), (grid.loads, grid.slews))):
        for at in range(len(index) - 1):
            best, chosen = -1.0, 0
            for line in range(len(other)):
                ratio = 0.0
                for table in tables.values():
                    values = table[:, line] if axis == 0 else table[line, :]
                    middle = (values[at] + values[at + 1]) / 2
                    worst = max(bend(index, values, at), bend(index, values, at + 1))
                    ratio = max(ratio, worst / bound(middle, limit_pct / 2, limit_ps / 2))
                if ratio > best:
                    best, chosen = ratio, line
            middle = (index[at] + index[at + 1]) / 2
            point = (middle, other[chosen]) if axis == 0 else (other[chosen], middle)
            found.append((axis, at, point))
    return found


def predicted(grid, state, kind, point):
    return bilinear(grid.slews, grid.loads, grid.table(state, kind), *point)


def compare(grid, mids, results, limit_pct, limit_ps):
    """The misses of the midpoints against bilinear prediction: [(axis, at, point, Miss)].

    Where the pin has an unconditioned arc, it is compared too, against the slowest state simulated there,
    since the largest of the states at the grid points can interpolate above all of them in between.
    """
    found = []
    worst = {kind: grid.worst(kind) for kind in KINDS} if grid.unconditioned else {}
    for axis, at, point in mids:
        for kind in KINDS:
            simulated = [results[(state, *point)][kind] for state in range(grid.states)]
            cases = [(state, predicted(grid, state, kind, point), simulated[state]) for state in range(grid.states)]
            if worst:
                cases.append((None, bilinear(grid.slews, grid.loads, worst[kind], *point), max(simulated)))
            for state, table, value in cases:
                if abs(table - value) > bound(value, limit_pct, limit_ps):
                    found.append((axis, at, point, Miss(state, kind, point, table, value)))
    return found


def refine(grid, limit_pct, limit_ps, passes=PASSES):
    """A generator that asks for runs [(state, slew, load)] and is sent their values [{kind: ps}].

    Each pass splits an interval whose midpoint misses half the arc bound. After the last pass every interval
    is tried again against the whole bound, and what still misses stays in grid.misses.
    """
    asked = grid.missing()
    grid.values.update(zip(asked, (yield asked)))
    for _ in range(passes):
        mids = midpoints(grid, limit_pct, limit_ps)
        asked = [(state, *point) for _, _, point in mids for state in range(grid.states)]
        results = dict(zip(asked, (yield asked)))
        misses = compare(grid, mids, results, limit_pct / 2, limit_ps / 2)
        if not misses:
            break
        new_slews = {point[0] for axis, _, point, _ in misses if axis == 0}
        new_loads = {point[1] for axis, _, point, _ in misses if axis == 1}
        grid.slews = sorted(set(grid.slews) | new_slews)
        grid.loads = sorted(set(grid.loads) | new_loads)
        grid.values.update(results)
        asked = grid.missing()
        grid.values.update(zip(asked, (yield asked)))
    mids = midpoints(grid, limit_pct, limit_ps)
    asked = [(state, *point) for _, _, point in mids for state in range(grid.states)]
    results = dict(zip(asked, (yield asked)))
    grid.checked = len(asked)
    grid.misses = [miss for _, _, _, miss in compare(grid, mids, results, limit_pct, limit_ps)]
    return grid


def drive(generators, runner):
    """Drive refinement generators in lockstep; runner takes [(key, request)] and returns their values."""
    pending = {}
    for key, generator in generators.items():
        pending[key] = (generator, generator.send(None))
    finished = {}
    while pending:
        requests = [(key, request) for key, (_, asked) in pending.items() for request in asked]
        answers = runner(requests) if requests else []
        by_key = {}
        for (key, _), answer in zip(requests, answers):
            by_key.setdefault(key, []).append(answer)
        for key, (generator, asked) in list(pending.items()):
            try:
                pending[key] = (generator, generator.send(by_key.get(key, [])))
            except StopIteration as stop:
                finished[key] = stop.value
                del pending[key]
    return finished
