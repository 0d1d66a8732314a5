"""Settling of the arc decks' second edge"""

import dataclasses
import re
from pathlib import Path

import pytest

from gucap import characterise, corners, kit, logic, pool
import step_sweep

# gucap's arc deck drives a rising and then a falling edge in one transient. The falling edge comes a settling window
# after the rising one, when the output has settled but stacked nodes inside the cell still relax by leakage. These
# tests take MAJx2_ASAP7_75t_R pin B at A=0 C=1, brown_out, 5 ps and 11.52 fF, and run its deck as the build renders
# it and again with the falling edge held 100 ns longer.
#
# With the edge held 10 ns, 100 ns and 1 us longer, cell_fall read 59.69, 60.00 and 60.07 ps against 59.06 ps as
# built. The 1 us hold took 0.70 CPU-min of ngspice at the deck's 10 ps quiet step, so the tests hold 100 ns. That run
# takes 0.09 CPU-min and already moves cell_fall by 0.94 ps, over nine times the bound, and the module takes about
# 10 s of one core.
ROOT = Path(__file__).resolve().parent.parent
CELL = "MAJx2_ASAP7_75t_R"
CORNER = "brown_out"
PIN = "B"
STATE = "A=0 C=1"
SLEW = 5.0
LOAD = 11.52
HOLD_PS = 100_000
TIME = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)p\b")
# the lines of an arc deck that carry times of its edges
TIMED_LINES = (f"v{PIN} {PIN} 0 pwl(", "vbound bound 0 pwl(", "tran ", "meas tran ")


def second_window_start(text):
    """Where the step bound starts to rise for the deck's second window (ps)."""
    line = re.search(r"^vbound bound 0 pwl\((.*)\)$", text, re.M)
    if line is None:
        raise ValueError("the arc deck has no step bound source")
    times = [float(time.rstrip("p")) for time in line[1].split()[::2]]
    if len(times) != 9:
        raise ValueError(f"the step bound has {len(times)} points, not the 9 of two windows")
    return times[5]


def fall_start(text):
    """The falling edge's start (ps), from the td of its delay measure."""
    found = re.findall(r"^meas tran fall_delay .* td=([\d.]+)p$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"the arc deck has {len(found)} fall_delay measures, not one")
    return float(found[0])


def held(text, hold):
    """The deck with every time from the second step bound window on moved hold (ps) later.

    That moves the pin's falling edge, the second window, the stop and the measures read from the falling edge on,
    and leaves the rising edge and its window as they were.
    """
    cut = second_window_start(text)

    def move(match):
        value = float(match[1])
        return f"{value + hold:.3f}p" if value >= cut else match[0]

    # drift_high reads the output before the cut and stays there, so the high level's drift check spans the hold.
    lines = [TIME.sub(move, line) if line.startswith(TIMED_LINES) else line for line in text.split("\n")]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    """The point's deck as built and with its falling edge held, in a build folder of the module's own."""
    folder = tmp_path_factory.mktemp("history") / "build"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("GUCAP_BUILD", str(folder))
        pool.memory.cache_clear()

        # prepare the cell, corner and state
        prepared = characterise.prepare(CELL, folder)
        corner, = corners.load_named(ROOT / "corners", [CORNER], kit.header("R").number("nom_voltage"))
        info = prepared.info
        state = next(state for state in logic.sensitising_states(info.function, info.inputs, PIN, CELL) if state.label() == STATE)

        # settle as the build does, then render the point
        settling, = pool.run([characterise.settling_job(prepared, corner, PIN)], "settling run")
        transition = characterise.full_transition(prepared, corner, PIN, settling)
        built = characterise.arc_job(prepared, corner, state, SLEW, LOAD, transition)
        moved = dataclasses.replace(built, deck=held(built.deck, HOLD_PS))
        print(f"\n{CELL} pin {PIN} at {STATE}, {CORNER}, {SLEW:g} ps, {LOAD:g} fF: full transition {transition:.3f} ps, "
              f"falling edge at {fall_start(built.deck):.3f} ps as built and at {fall_start(moved.deck):.3f} ps held", flush=True)
        yield prepared, corner, state, built, moved
    pool.memory.cache_clear()


def test_held_deck_moves_only_the_falling_edge(point):
    _, _, _, built, moved = point
    start = fall_start(built.deck)
    cut = second_window_start(built.deck)
    assert fall_start(moved.deck) == pytest.approx(start + HOLD_PS, abs=1e-3)
    assert f"td={start + HOLD_PS:.3f}p" in moved.deck
    assert second_window_start(moved.deck) == pytest.approx(cut + HOLD_PS, abs=1e-3)

    # compare the lines before the cut
    for old, new in zip(built.deck.split("\n"), moved.deck.split("\n"), strict=True):
        times = [float(value) for value in TIME.findall(old)] if old.startswith(TIMED_LINES) else []
        if not any(time >= cut for time in times):
            assert new == old
    drift_high = re.compile(r"^meas tran drift_high .*$", re.M)
    assert drift_high.search(moved.deck)[0] == drift_high.search(built.deck)[0]
    print(f"held deck: every time from {cut:.3f} ps on moved {HOLD_PS / 1000:g} ns later", flush=True)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="own:arc-history: cell_fall reads 59.06 ps as built against 60.07 ps with the falling edge 1 us "
                          "later, 1.0 ps over an arc point's 0.1 ps, and 60.00 ps at the 100 ns hold run here")
def test_second_edge_starts_from_a_settled_cell(point):
    prepared, corner, state, built, moved = point

    # A failed run, a missing measure or an unsettled output raises an error other than AssertionError, which the
    # xfail does not take for its miss.
    found = {}
    for what, job in (("as built", built), (f"held {HOLD_PS / 1000:g} ns", moved)):
        result, = pool.run([job], f"arc run {what}")
        found[what] = characterise.arc_values(result, state, prepared.header, corner.vdd, f"{CELL} pin {PIN} {what}")["cell_fall"]
        print(f"cell_fall {what}: {found[what]:.3f} ps", flush=True)

    own, settled = found.values()
    print(f"gap {own - settled:+.3f} ps against the {step_sweep.DELAY_BOUND_PS:g} ps bound of an arc point", flush=True)
    assert abs(own - settled) <= step_sweep.DELAY_BOUND_PS
