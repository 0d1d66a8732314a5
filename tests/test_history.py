"""Settled edges of the arc decks"""

from pathlib import Path

import pytest

from gucap import characterise, corners, kit, logic, pool
import step_sweep

# Stacked nodes that no transistor drives relax only by leakage, so each edge of an arc deck follows a hold at its
# vector. These tests take the hold that the build's ladder finds from its arc probes and run the same point again
# with every hold ten times longer, which must move each delay and transition by less than an arc point's 0.1 ps.
#
# MAJx2_ASAP7_75t_R pin B at A=0 C=1, 5 ps and 11.52 fF read 59.06 ps falling at brown_out when its falling edge
# followed the rising one after one window, against 60.07 ps after 1 us. At cold_start the same point kept relaxing
# for about 10 us. AOI222xp33_R pin C2 rising showed 1.6 ps of the same kind. The ladder's probes run at the first
# slew and the first load, so these points also show that a probe's hold serves the cell's other points.
ROOT = Path(__file__).resolve().parent.parent
CASES = [
    ("MAJx2_ASAP7_75t_R", "B", None, 5.0, 11.52, "brown_out"),
    ("MAJx2_ASAP7_75t_R", "B", None, 5.0, 11.52, "cold_start"),
    ("AOI222xp33_ASAP7_75t_R", "C2", "C2", 20.0, 2.88, "brown_out"),
    ("AOI222xp33_ASAP7_75t_R", "C2", "C2", 20.0, 2.88, "cold_start"),
]
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("history") / "build"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("GUCAP_BUILD", str(folder))
        pool.memory.cache_clear()
        yield folder
    pool.memory.cache_clear()


def arc_probes(pin=None):
    """The build's arc probes of a cell, or of one pin. The tests compare arcs alone, and a hold found without the
    capacitance probes is no longer than the build's, so the check is the stricter for it."""
    def probes(prepared):
        return [probe for probe in whole_probes(prepared) if probe[0] == "arc" and pin in (None, probe[1].pin)]
    return probes


whole_probes = characterise.hold_probes


@pytest.mark.parametrize("cell, pin, probed, slew, load, corner_name", CASES)
def test_a_hold_ten_times_longer_moves_no_arc(build, monkeypatch, cell, pin, probed, slew, load, corner_name):
    prepared = characterise.prepare(cell, build)
    corner, = corners.load_named(ROOT / "corners", [corner_name], kit.header("R").number("nom_voltage"))
    info = prepared.info

    # find the hold as the build does
    monkeypatch.setattr(characterise, "hold_probes", arc_probes(probed))
    holds, unsettled = characterise.find_holds([prepared], [corner])
    hold = holds[cell, corner.name]
    for probe in unsettled:
        print(f"  still moving: {probe.text()}", flush=True)
    print(f"\n{cell} at {corner.name}: hold {hold / 1000:g} ns from the arc probes of "
          f"{'every pin' if probed is None else 'pin ' + probed}", flush=True)

    # run every state of the pin at the point, with the hold and ten times it
    states = logic.sensitising_states(info.function, info.inputs, pin, cell)
    settling, = pool.run([characterise.settling_job(prepared, corner, pin, hold)], "settling run")
    transition = characterise.full_transition(prepared, corner, pin, settling)
    requests = [(prepared, corner, state, slew, load, transition) for state in states]
    found = characterise.arc_points(requests, {(cell, corner.name): hold}, "arc runs at the hold")
    longer = characterise.arc_points(requests, {(cell, corner.name): 10 * hold}, "arc runs at ten times the hold")

    # compare each state's arcs
    worst = 0.0
    for state, shorter, settled in zip(states, found, longer):
        gaps = {kind: settled[kind] - shorter[kind] for kind in KINDS}
        print(f"  {state.label()}: " + ", ".join(f"{kind} {shorter[kind]:.3f} ps ({gaps[kind]:+.3f})" for kind in KINDS), flush=True)
        worst = max(worst, *(abs(gap) for gap in gaps.values()))
    print(f"largest move {worst:.3f} ps against the {step_sweep.DELAY_BOUND_PS:g} ps of an arc point", flush=True)
    assert worst < step_sweep.DELAY_BOUND_PS


def test_the_ladder_stops_at_the_first_quiet_hold(monkeypatch):
    # stand in for ngspice: a delay that relaxes by 0.3, 0.2 and 0.05 ps over the first decades, then stays
    relaxed = {1e3: 0.0, 1e4: 0.3, 1e5: 0.5, 1e6: 0.55, 1e7: 0.55, 1e8: 0.55}
    state = type("State", (), {"pin": "A", "label": lambda self: "B=1"})()
    monkeypatch.setattr(characterise, "hold_probes", lambda prepared: [("arc", state, 5.0, 1.0)])
    monkeypatch.setattr(characterise, "probe_job", lambda prepared, corner, probe, hold: hold)
    monkeypatch.setattr(pool, "run", lambda jobs, what: list(jobs))

    def values(prepared, corner, probe, hold, label):
        found = {kind: 50.0 + relaxed[hold] for kind in KINDS}
        return found | {"rise_capacitance": 0.5, "fall_capacitance": 0.5}

    monkeypatch.setattr(characterise, "probe_values", values)
    cell = type("Prepared", (), {"info": type("Info", (), {"name": "STAND_IN"})(), "header": None})()
    corner = type("Corner", (), {"name": "typical", "vdd": 0.7})()
    holds, unsettled = characterise.find_holds([cell], [corner])
    print(f"\nstand-in hold: {holds}", flush=True)
    assert holds == {("STAND_IN", "typical"): 1e5}
    assert unsettled == []


def base(**changes):
    values = {kind: 40.0 for kind in KINDS} | {"rise_capacitance": 0.5, "fall_capacitance": 0.5}
    return values | changes


@pytest.mark.parametrize("changes, moved", [
    ({"cell_fall": 40.0999}, set()),
    ({"cell_fall": 40.1}, {"cell_fall"}),
    ({"cell_fall": 39.9}, {"cell_fall"}),
    ({"rise_transition": 39.95, "fall_transition": 40.2}, {"fall_transition"}),
    ({"rise_capacitance": 0.50049}, set()),
    ({"rise_capacitance": 0.5006}, {"rise_capacitance"}),
    ({"fall_capacitance": 0.4994}, {"fall_capacitance"}),
])
def test_hold_moves_at_its_bounds(changes, moved):
    # each change in both orders, shorter hold first and then longer hold first
    for shorter, longer in ((base(), base(**changes)), (base(**changes), base())):
        found = characterise.hold_moves(shorter, longer)
        print(f"{changes}: {sorted(found)}", flush=True)
        assert set(found) == moved


def test_a_cell_that_never_settles_keeps_the_last_hold_and_is_named(monkeypatch):
    monkeypatch.setattr(characterise, "probe_job", lambda prepared, corner, probe, hold: hold)
    monkeypatch.setattr(pool, "run", lambda jobs, what: list(jobs))
    monkeypatch.setattr(characterise, "probe_values", lambda prepared, corner, probe, hold, label: base(cell_fall=40.0 + hold / 1e3))
    state = type("State", (), {"pin": "A", "label": lambda self: "B=1"})()
    monkeypatch.setattr(characterise, "hold_probes", lambda prepared: [("capacitance", state, 5.0, None)])
    cell = type("Prepared", (), {"info": type("Info", (), {"name": "STAND_IN"})(), "header": None})()
    corner = type("Corner", (), {"name": "cold_start", "vdd": 0.7})()
    holds, unsettled = characterise.find_holds([cell], [corner])
    print(f"\n{holds}; " + "; ".join(probe.text() for probe in unsettled), flush=True)
    last = characterise.HOLD_LADDER_PS[-1]
    assert holds == {("STAND_IN", "cold_start"): last}
    assert [(probe.cell, probe.pin, probe.state, probe.measure) for probe in unsettled] == [("STAND_IN", "A", "B=1", "cell_fall")]
    assert unsettled[0].shorter == pytest.approx(40.0 + last / 1e3)
    assert unsettled[0].longer == pytest.approx(40.0 + 10 * last / 1e3)


def test_a_capacitance_probe_compares_its_charges_alone():
    shorter = {"rise_capacitance": 0.5, "fall_capacitance": 0.5}
    for longer, moved in (({"rise_capacitance": 0.5, "fall_capacitance": 0.5004}, set()),
                          ({"rise_capacitance": 0.5, "fall_capacitance": 0.5006}, {"fall_capacitance"})):
        found = characterise.hold_moves(shorter, longer)
        print(f"{longer}: {sorted(found)}", flush=True)
        assert set(found) == moved


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="own:hold-sweep: a probe that is quiet over one decade and moves over the next stops the ladder "
                          "too early, as NAND2xp5_ASAP7_75t_R pin A at B=0 did at typical, 0.38897 fF after 100 ns and "
                          "0.38993 fF after 1 us")
def test_a_quiet_decade_before_a_moving_one_does_not_stop_the_ladder(monkeypatch):
    # stand in for a relaxation with a plateau: quiet from 1 to 10 ns, then 0.25% from 100 ns to 1 us
    relaxed = {1e3: 0.38897, 1e4: 0.38897, 1e5: 0.38897, 1e6: 0.38993, 1e7: 0.38995, 1e8: 0.38995}
    state = type("State", (), {"pin": "A", "label": lambda self: "B=0"})()
    monkeypatch.setattr(characterise, "hold_probes", lambda prepared: [("capacitance", state, 5.0, None)])
    monkeypatch.setattr(characterise, "probe_job", lambda prepared, corner, probe, hold: hold)
    monkeypatch.setattr(pool, "run", lambda jobs, what: list(jobs))
    monkeypatch.setattr(characterise, "probe_values",
                        lambda prepared, corner, probe, hold, label: {"rise_capacitance": relaxed[hold], "fall_capacitance": 0.37888})
    cell = type("Prepared", (), {"info": type("Info", (), {"name": "STAND_IN"})(), "header": None})()
    corner = type("Corner", (), {"name": "typical", "vdd": 0.7})()
    holds, unsettled = characterise.find_holds([cell], [corner])
    print(f"\nstand-in hold with a plateau: {holds}", flush=True)
    assert holds[("STAND_IN", "typical")] >= 1e6
