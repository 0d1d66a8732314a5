"""Capacitance against a tight reference"""

import dataclasses
from pathlib import Path

import pytest

from gucap import characterise, corners, deck, kit, logic, pool

ROOT = Path(__file__).resolve().parent.parent
# the case where capacitance decks at reltol 1e-3 lay furthest from the arc tolerances, 1.35% on the falling edge,
# over every side state and slew of the ci set at five corners
CELL = "XNOR2xp5_ASAP7_75t_R"
PIN = "B"
LEVELS = "A=1"
CORNER = "overdrive"
SLEW = 160.0
# the reference: reltol 1e-6 and a 0.5 ps largest step
REFERENCE_OPTIONS = "method=gear reltol=1e-6 chgtol=1e-17 trtol=1 abstol=1e-10"
REFERENCE_STEP = 0.5
BOUND = 0.002


@pytest.fixture(scope="module")
def charges(tmp_path_factory):
    """{(deck, edge): fF} of the capacitance deck, the arc deck and the reference, at the case above."""
    folder = tmp_path_factory.mktemp("reference") / "build"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("GUCAP_BUILD", str(folder))
        patch.setenv("GUCAP_JOBS", "2")
        pool.memory.cache_clear()

        # pick the state and corner
        prepared = characterise.prepare(CELL, folder)
        state, = [state for state in logic.side_states(prepared.info.function, prepared.info.inputs, PIN, CELL)
                  if state.label() == LEVELS]
        corner, = corners.load_named(ROOT / "corners", [CORNER], kit.header("R").number("nom_voltage"))
        load = prepared.info.index_2[0]
        print(f"\n{CELL} pin {PIN} at {LEVELS}, {CORNER}, {SLEW:g} ps, {load:g} fF", flush=True)

        # settle as the build does
        settling, = pool.run([characterise.settling_job(prepared, corner, PIN)], "settling run")
        transition = characterise.full_transition(prepared, corner, PIN, settling)

        # render the build's two decks
        capacitance = characterise.capacitance_job(prepared, corner, state, {"rise": SLEW, "fall": SLEW})
        arc = characterise.arc_job(prepared, corner, state, SLEW, load, transition)

        # render the reference, the capacitance deck at tight settings
        with pytest.MonkeyPatch.context() as step:
            step.setattr(deck, "MAX_STEP_PS", REFERENCE_STEP)
            reference = characterise.capacitance_job(prepared, corner, state, {"rise": SLEW, "fall": SLEW})
        assert f".option {deck.OPTIONS}\n" in reference.deck
        reference = dataclasses.replace(reference, deck=reference.deck.replace(deck.OPTIONS, REFERENCE_OPTIONS))

        results = pool.run([capacitance, arc, reference], "capacitance and reference runs")
    pool.memory.cache_clear()
    found = {}
    for name, result in zip(("capacitance deck", "arc deck", "reference"), results):
        pair = characterise.charge_capacitances(result, prepared.header, corner.vdd, f"{CELL} {name}")
        found |= {(name, "rise"): pair[0], (name, "fall"): pair[1]}
    return found


@pytest.mark.parametrize("name", ["capacitance deck", "arc deck"])
def test_charge_lies_within_the_bound_of_a_tight_reference(charges, name):
    for edge in ("rise", "fall"):
        share = abs(charges[name, edge] / charges["reference", edge] - 1)
        print(f"{name} {edge}: {charges[name, edge]:.4f} fF against {charges['reference', edge]:.4f} fF, "
              f"{100 * share:.3f}% apart", flush=True)
        assert share <= BOUND, edge
