"""Largest time step of the decks"""

import re
from pathlib import Path

import pytest

from gucap import characterise, corners, deck, kit, logic, pool, tables

ROOT = Path(__file__).resolve().parent.parent
CELL = "XNOR2xp5_ASAP7_75t_R"
PIN = "B"
SLEW = 20.0
FINE_STEP = 0.25
# bounds from gucap architecture, Decks
DELAY_BOUND_PS = 0.1
CAPACITANCE_BOUND = 0.005
TRAN_LINE = re.compile(r"^tran (\S+) (\S+) (\S+) (\S+) uic$", re.M)


def largest_step(text):
    """The largest step (ps) of a deck's tran line."""
    found = TRAN_LINE.findall(text)
    assert len(found) == 1, "a deck has one tran line"
    return float(found[0][3].removesuffix("p"))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The arc point and the capacitance run, at the decks' own largest step and at 0.25 ps."""
    folder = tmp_path_factory.mktemp("step") / "build"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("GUCAP_BUILD", str(folder))
        patch.setenv("GUCAP_JOBS", "2")
        pool.memory.cache_clear()


        # pick state, load and corner
        prepared = characterise.prepare(CELL, folder)
        state = logic.sensitising_states(prepared.info.function, prepared.info.inputs, PIN, CELL)[1]
        load = prepared.info.index_2[len(prepared.info.index_2) // 2]
        nominal = kit.header("R").number("nom_voltage")
        corner = corners.load_named(ROOT / "corners", ["typical"], nominal)[0]

        # the capacitance run takes the arc's 20 ps slew on both edges, one of the seven slews the flow sweeps
        slews = {"rise": SLEW, "fall": SLEW}
        print(f"\n{CELL} pin {PIN} at {state.label()}, {SLEW:g} ps, {load:g} fF, {corner.name}", flush=True)

        # settle as the flow does
        settling, = pool.run([characterise.settling_job(prepared, corner, PIN)], "settling run")
        transition = characterise.full_transition(prepared, corner, PIN, settling)
        print(f"full-load transition {transition:.1f} ps", flush=True)

        # render at the default largest step
        coarse = [characterise.arc_job(prepared, corner, state, SLEW, load, transition),
                  characterise.capacitance_job(prepared, corner, state, slews)]

        # render again with deck.MAX_STEP_PS, render's default largest step, at 0.25 ps
        with pytest.MonkeyPatch.context() as step:
            step.setattr(deck, "MAX_STEP_PS", FINE_STEP)
            fine = [characterise.arc_job(prepared, corner, state, SLEW, load, transition),
                    characterise.capacitance_job(prepared, corner, state, slews)]

        # run all four in one batch
        results = pool.run(coarse + fine, "step runs")
    pool.memory.cache_clear()
    return dict(prepared=prepared, state=state, corner=corner, coarse=coarse, fine=fine, results=results)


def test_fine_decks_differ_only_in_their_largest_step(runs):
    for coarse, fine in zip(runs["coarse"], runs["fine"]):
        print(f"{coarse.kind}: largest step {largest_step(coarse.deck):g} ps and {largest_step(fine.deck):g} ps", flush=True)
        assert largest_step(coarse.deck) == deck.MAX_STEP_PS
        assert largest_step(fine.deck) == FINE_STEP
        assert TRAN_LINE.sub("", coarse.deck) == TRAN_LINE.sub("", fine.deck)


def test_arc_point_matches_a_fine_step(runs):
    prepared, state, corner = runs["prepared"], runs["state"], runs["corner"]
    coarse, fine = (characterise.arc_values(result, state, prepared.header, corner.vdd, f"{CELL} arc")
                    for result in (runs["results"][0], runs["results"][2]))

    # compare every delay and transition
    gaps = {kind: abs(coarse[kind] - fine[kind]) for kind in tables.KINDS}
    for kind in tables.KINDS:
        print(f"arc {kind}: {coarse[kind]:.3f} ps at {deck.MAX_STEP_PS:g} ps, {fine[kind]:.3f} ps at {FINE_STEP:g} ps, "
              f"{gaps[kind]:.3f} ps apart", flush=True)
    assert max(gaps.values()) <= DELAY_BOUND_PS, f"largest difference {max(gaps.values()):.3f} ps"


def test_arc_charge_matches_a_fine_step(runs):
    prepared, state, corner = runs["prepared"], runs["state"], runs["corner"]
    coarse, fine = (characterise.arc_values(result, state, prepared.header, corner.vdd, f"{CELL} arc")
                    for result in (runs["results"][0], runs["results"][2]))

    # compare the pin's charge on both edges
    for kind in ("rise_capacitance", "fall_capacitance"):
        share = abs(coarse[kind] / fine[kind] - 1)
        print(f"arc {kind}: {coarse[kind]:.4f} fF at {deck.MAX_STEP_PS:g} ps, {fine[kind]:.4f} fF at {FINE_STEP:g} ps, "
              f"{100 * share:.3f}% apart", flush=True)
        assert share <= CAPACITANCE_BOUND, kind


def test_capacitance_run_matches_a_fine_step(runs):
    prepared, state, corner = runs["prepared"], runs["state"], runs["corner"]
    coarse, fine = (characterise.capacitances(result, state, prepared.header, corner.vdd, f"{CELL} capacitance")
                    for result in (runs["results"][1], runs["results"][3]))

    # compare both edges
    for edge, at_coarse, at_fine in zip(("rise", "fall"), coarse, fine):
        share = abs(at_coarse / at_fine - 1)
        print(f"capacitance {edge}: {at_coarse:.4f} fF at {deck.MAX_STEP_PS:g} ps, {at_fine:.4f} fF at {FINE_STEP:g} ps, "
              f"{100 * share:.3f}% apart", flush=True)
        assert share <= CAPACITANCE_BOUND, edge
