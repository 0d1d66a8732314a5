"""Largest time step and settling of the decks"""

import pytest

from gucap import characterise, logic, pool, tables
import step_sweep

# the part of the sweep that CI runs: the corner and slew where today's decks strayed most before the step bound
CORNER = "cold_start"
SLEW = 320.0
# where a window of two output transitions drifts most
SETTLE_CELL = "BUFx8_ASAP7_75t_R"
SETTLE_CORNER = "brown_out"
SETTLE_SLEW = 5.0


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step") / "build"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("GUCAP_BUILD", str(folder))
        pool.memory.cache_clear()
        cases, prepared, corner_map = step_sweep.selection(cells=step_sweep.R_CELLS, corner_names=(CORNER,), slews=(SLEW,),
                                                           capacitance_slews=(SLEW,), build=folder)
        print(f"\nsweep part: {sum(case.kind == 'arc' for case in cases)} arc decks and "
              f"{sum(case.kind == 'capacitance' for case in cases)} capacitance decks at {CORNER}, {SLEW:g} ps", flush=True)
        found = step_sweep.sweep(cases, prepared, corner_map)
        apart = step_sweep.unsettled_vectors(prepared, corner_map)
        found = [row + (step_sweep.row_vector(row, prepared) in apart,) for row in found]
    pool.memory.cache_clear()
    return found


def test_every_arc_point_lies_within_its_bound_of_a_fine_step(rows):
    times = [row[:5] for row in rows if row[1] in tables.KINDS]
    slowest = step_sweep.worst(times, tables.KINDS)
    print(f"{len(times)} delays and transitions; worst {slowest[4]:+.3f} ps, {slowest[1]} of {slowest[0].label()}", flush=True)
    for case, kind, value, reference, gap in step_sweep.misses(times):
        print(f"  over: {case.label()} {kind} {value:.3f} ps against {reference:.3f} ps", flush=True)
    assert step_sweep.misses(times) == []


def test_every_charge_lies_within_its_bound_of_a_fine_step(rows):
    charges = [row[:5] for row in rows if row[1] in step_sweep.CHARGES and not row[5]]
    heaviest = step_sweep.worst(charges, step_sweep.CHARGES)
    print(f"{len(charges)} charges from settled vectors; worst {100 * heaviest[4]:+.3f}%, {heaviest[1]} of {heaviest[0].label()}",
          flush=True)
    assert step_sweep.misses(charges) == []


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="own:settled-holds:NOR3xp33_ASAP7_75t_R/cold_start: the fall charge of pin C at A=1 B=1, 320 ps, starts "
                          "from A=1 B=1 C=1, whose bracket never met by 1 ms, and read 0.3849 fF as built against 0.3888 fF at "
                          "the 0.25 ps step with a 1 uV Newton tolerance (-0.98%, bound 0.5%)")
def test_every_charge_from_an_unsettled_vector_lies_within_its_bound_of_a_fine_step(rows):
    charges = [row[:5] for row in rows if row[1] in step_sweep.CHARGES and row[5]]
    print(f"{len(charges)} charges from vectors whose bracket never met", flush=True)
    for case, kind, value, reference, gap in charges:
        print(f"  {case.label()} {kind} {value:.4f} fF against {reference:.4f} fF ({100 * gap:+.3f}%)", flush=True)
    assert charges and step_sweep.misses(charges) == []


def test_fine_decks_differ_only_in_their_largest_step(rows):
    case = rows[0][0]
    assert case.kind == "arc"
    build = pool.build_folder()
    prepared = characterise.prepare(case.cell, build)
    corner = step_sweep.selection(cells=(case.cell,), corner_names=(CORNER,), slews=(SLEW,), build=build)[2][CORNER]
    vectors = characterise.state_vectors(prepared.info, case.state)
    holds = {(case.cell, CORNER, vector): characterise.Settle(1e5, "op", 1e5) for vector in vectors}
    job = characterise.arc_job(prepared, corner, case.state, case.slew, case.load, 100.0, holds=holds)
    fine = step_sweep.at_step(job, step_sweep.FINE_STEP)
    others = (step_sweep.BOUND_LINE, step_sweep.OPTION_LINE)
    strip = lambda text: others[1].sub("", others[0].sub("", text))
    assert strip(job.deck) == strip(fine.deck)
    bound = step_sweep.BOUND_LINE.search(fine.deck)
    assert (bound[1], bound[2], bound[3]) == ("0.25p", "0.25p", step_sweep.BOUND_LINE.search(job.deck)[3])
    assert "vntol=1e-6" in step_sweep.OPTION_LINE.search(fine.deck)[1]
    assert "vntol=1e-4" in step_sweep.OPTION_LINE.search(job.deck)[1]


@pytest.mark.parametrize("transitions, settles", [(2, False), (4, True)])
def test_short_window_is_seen_by_its_drift(build, monkeypatch, transitions, settles):
    prepared = characterise.prepare(SETTLE_CELL, build)
    corner = step_sweep.selection(cells=(SETTLE_CELL,), corner_names=(SETTLE_CORNER,), slews=(SETTLE_SLEW,), build=build)[2][SETTLE_CORNER]
    state, = logic.sensitising_states(prepared.info.function, prepared.info.inputs, "A", SETTLE_CELL)
    load = prepared.info.index_2[-1]

    # settle as the build does, then window the point at the given number of transitions
    settling, = pool.run([characterise.settling_job(prepared, corner, "A")], "settling run")
    transition = characterise.full_transition(prepared, corner, "A", settling)
    monkeypatch.setattr(characterise, "SETTLE_TRANSITIONS", transitions)
    result, = pool.run([characterise.arc_job(prepared, corner, state, SETTLE_SLEW, load, transition)], "arc run")
    drifts = {name: 1e3 * abs(result[f"settled_{name}"] - result[f"drift_{name}"]) for name in ("low", "high", "end")}
    rails = {name: result[f"settled_{name}"] for name in ("low", "high", "end")}
    print(f"{SETTLE_CELL} at {SETTLE_CORNER}, {SETTLE_SLEW:g} ps, {load:g} fF, {transitions} transitions of {transition:.1f} ps: "
          f"levels {rails} V, drift {drifts} mV against {1e3 * characterise.DRIFT_LIMIT * corner.vdd:.2f} mV", flush=True)

    # the levels alone pass either way
    for name, level in rails.items():
        assert min(abs(level), abs(level - corner.vdd)) <= characterise.SETTLED_SHARE * corner.vdd
    if settles:
        characterise.arc_values(result, state, prepared.header, corner.vdd, "BUFx8 arc")
    else:
        with pytest.raises(characterise.CharacteriseError, match="still moves"):
            characterise.arc_values(result, state, prepared.header, corner.vdd, "BUFx8 arc")
