"""Bracket of settled holds"""

import math

import pytest

from gucap import characterise, deck, kit, logic, pool

# Stand-in runs: each probe's measure at each hold (ps) and start, looked up by the probe's slew
DELAY = "cell_fall"
CHARGE = "rise_capacitance"


def stand_in(info_name="STAND_IN", inputs=("A", "B")):
    info = type("Info", (), {"name": info_name, "inputs": list(inputs), "index_2": [1.0, 2.0]})()
    return type("Prepared", (), {"info": info, "header": None})()


def corner(name="typical", temperature=25.0):
    return type("Corner", (), {"name": name, "temperature": temperature, "vdd": 0.7})()


def probe(pin="A", levels=(("B", 1),), rising=True, slew=5.0, sense="negative_unate"):
    return characterise.Probe(logic.SideState(pin, levels, 1, sense), rising, slew, 1.0)


def run_bracket(monkeypatch, probes, values, operating=None, corner_list=(corner(),)):
    """find_holds on stand-in runs. values(probe, hold, start) gives a run's measures; operating(probe, hold) gives the
    run from the operating point, None where it fails, and the low start's measures where operating is None."""
    monkeypatch.setattr(characterise, "probe_job", lambda prepared, place, chosen, hold, start, outcome="": (chosen, hold, start))

    def run(jobs, what):
        found = []
        for chosen, hold, start in jobs:
            if start != "op":
                found.append(values(chosen, hold, start))
                continue
            result = (operating or (lambda chosen, hold: values(chosen, hold, "low")))(chosen, hold)
            found.append({pool.NO_OPERATING_POINT: 1.0} if result is None else result)
        print(f"  {what}: {len(jobs)} stand-in runs", flush=True)
        return found

    monkeypatch.setattr(pool, "run", run)
    monkeypatch.setattr(characterise, "probe_values", lambda prepared, place, chosen, result, what: result)
    return characterise.find_holds([stand_in()], list(corner_list), probes=lambda prepared, place: probes)


def relaxing(low, high, settle_at, settled):
    """Measures that start apart and meet at settled from the hold settle_at (ps) on."""
    def values(chosen, hold, start):
        if hold >= settle_at:
            return {CHARGE: settled}
        return {CHARGE: low if start == "low" else high}
    return values


# The bound of each measure

@pytest.mark.parametrize("kind, first, second, share, apart", [
    (DELAY, 40.0, 40.0999, 0.001, False),
    (DELAY, 40.0, 40.1, 0.001, True),
    (DELAY, 40.0, 39.9, 0.001, True),
    (CHARGE, 0.5, 0.50049, 0.001, False),
    (CHARGE, 0.5, 0.5006, 0.001, True),
    (CHARGE, 0.5, 0.5014, 0.003, False),
    (CHARGE, 0.5, 0.5016, 0.003, True),
    (CHARGE, 0.5, 0.4984, 0.003, True),
])
def test_the_starts_agree_within_their_bound(kind, first, second, share, apart):
    # each pair in both orders
    for low, high in ((first, second), (second, first)):
        gaps = characterise.bracket_gaps({kind: low}, {kind: high}, share)
        print(f"{kind} {low:g} and {high:g} at a share of {share:g}: {gaps}", flush=True)
        assert bool(gaps) == apart
        assert gaps == ({kind: (low, high)} if apart else {})


def test_the_cold_share_holds_below_the_coldest_shipped_library():
    shipped = kit.shipped_temperatures()
    coldest = min(shipped.values())
    print(f"coldest shipped library {coldest:g} C", flush=True)
    assert characterise.charge_share(math.nextafter(coldest, -math.inf), shipped) == characterise.COLD_CHARGE_SHARE
    assert characterise.charge_share(-55.0, shipped) == characterise.COLD_CHARGE_SHARE
    assert characterise.charge_share(coldest, shipped) == characterise.HOLD_CHARGE_SHARE
    assert characterise.charge_share(25.0, shipped) == characterise.HOLD_CHARGE_SHARE


@pytest.mark.parametrize("low, high, message", [
    ({CHARGE: 0.5}, {CHARGE: 0.5, DELAY: 40.0}, "not the same measures"),
    ({"charge": 0.5}, {"charge": 0.5}, "no measure named charge"),
    ({CHARGE: float("nan")}, {CHARGE: 0.5}, "as nan and 0.5"),
])
def test_a_garbled_pair_of_runs_fails(low, high, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.bracket_gaps(low, high, 0.001)


# The ladder

def test_the_bracket_settles_at_the_first_hold_where_the_starts_agree(monkeypatch):
    holds, unsettled = run_bracket(monkeypatch, [probe()], relaxing(0.48, 0.52, 1e5, 0.5), lambda chosen, hold: {CHARGE: 0.5})
    print(f"\n{holds}", flush=True)
    assert holds == {("STAND_IN", "typical", "A=0 B=1"): characterise.Settle(1e5, "op", 1e3)}
    assert unsettled == []


@pytest.mark.parametrize("meets, opening", [(1e3, 1e3), (1e4, 1e4), (1e5, 1e5)])
def test_the_operating_point_holds_until_it_meets_the_bracket(monkeypatch, meets, opening):
    # an operating point off the settled state by 0.2% until the hold meets, within the vector's hold of 100 ns
    operating = lambda chosen, hold: {CHARGE: 0.5 if hold >= meets else 0.501}
    holds, _ = run_bracket(monkeypatch, [probe()], relaxing(0.48, 0.52, 1e5, 0.5), operating)
    print(f"\n{holds}", flush=True)
    assert holds == {("STAND_IN", "typical", "A=0 B=1"): characterise.Settle(1e5, "op", opening)}


def test_a_plateau_in_one_start_does_not_stop_the_bracket(monkeypatch):
    # NAND2xp5_R pin A at B=0, typical: quiet from 1 to 100 ns, then 0.25% by 1 us, which stopped the old ladder
    low = {1e3: 0.38897, 1e4: 0.38897, 1e5: 0.38897, 1e6: 0.38993, 1e7: 0.38995}
    high = {1e3: 0.39210, 1e4: 0.39105, 1e5: 0.39040, 1e6: 0.38996, 1e7: 0.38995}

    def values(chosen, hold, start):
        table = low if start == "low" else high
        return {CHARGE: table.get(hold, 0.38995)}

    holds, unsettled = run_bracket(monkeypatch, [probe(levels=(("B", 0),), sense=None)], values)
    print(f"\n{holds}", flush=True)
    assert holds[("STAND_IN", "typical", "A=0 B=0")].hold == 1e6
    assert unsettled == []


def test_a_vector_takes_the_longest_hold_of_its_probes(monkeypatch):
    quick, slow, other = probe(slew=5.0), probe(slew=320.0), probe(levels=(("B", 0),), slew=5.0)
    settles = {5.0: 1e3, 320.0: 1e6}

    def values(chosen, hold, start):
        at = settles[chosen.slew] if chosen.state.levels == (("B", 1),) else 1e4
        return {CHARGE: 0.5 if hold >= at else (0.4 if start == "low" else 0.6)}

    holds, _ = run_bracket(monkeypatch, [slow, quick, other], values)
    print(f"\n{holds}", flush=True)
    assert holds[("STAND_IN", "typical", "A=0 B=1")].hold == 1e6
    assert holds[("STAND_IN", "typical", "A=0 B=0")].hold == 1e4

    # the same probes in the other order
    holds, _ = run_bracket(monkeypatch, [quick, other, slow], values)
    assert holds[("STAND_IN", "typical", "A=0 B=1")].hold == 1e6


def test_a_probe_whose_starts_never_agree_keeps_the_last_hold_and_is_named(monkeypatch):
    cold = corner("cold_start", -55.0)
    values = lambda chosen, hold, start: {CHARGE: 0.3039 if start == "low" else 0.3064, DELAY: 50.0}
    holds, unsettled = run_bracket(monkeypatch, [probe(levels=(("B", 0),), sense=None)], values, corner_list=(cold,))
    last = characterise.HOLD_LADDER_PS[-1]
    print(f"\n{holds}; " + "; ".join(found.text() for found in unsettled), flush=True)
    assert last == 1e9
    assert holds == {("STAND_IN", "cold_start", "A=0 B=0"): characterise.Settle(last, "op", 1e3)}
    assert [(found.cell, found.pin, found.state, found.edge, found.measure) for found in unsettled] == [
        ("STAND_IN", "A", "B=0", "rise", CHARGE)]
    assert (unsettled[0].low, unsettled[0].high) == (0.3039, 0.3064)
    assert unsettled[0].bound == pytest.approx(characterise.COLD_CHARGE_SHARE * 0.3064)
    assert "0.3039 fF from the low start and 0.3064 fF from the high start after 1 ms" in unsettled[0].text()


def test_the_worst_probe_is_the_one_furthest_past_its_bound():
    common = dict(cell="STAND_IN", corner="cold_start", pin="A", state="B=0", edge="rise", slew=5.0, hold=1e9)
    charge = characterise.Unsettled(measure=CHARGE, low=0.300, high=0.304, bound=0.0009, **common)
    delay = characterise.Unsettled(measure=DELAY, low=50.0, high=50.3, bound=0.1, **common)
    print(f"charge {charge.gap():.2f} bounds, delay {delay.gap():.2f} bounds", flush=True)
    for found in ([charge, delay], [delay, charge]):
        assert max(found, key=lambda probe: probe.gap()) is charge


# The start of each vector

@pytest.mark.parametrize("operating, settle_at, settle", [
    (lambda chosen, hold: {CHARGE: 0.5}, 1e4, characterise.Settle(1e4, "op", 1e3)),
    (lambda chosen, hold: None, 1e4, characterise.Settle(1e4, "low", 1e4)),
    (lambda chosen, hold: {CHARGE: 0.5012}, 1e4, characterise.Settle(1e4, "low", 1e4)),
    (lambda chosen, hold: {CHARGE: 0.5012}, 1e12, characterise.Settle(1e9, "op", 1e3)),
    (lambda chosen, hold: {CHARGE: 0.5212 if hold < 1e6 else 0.5}, 1e12, characterise.Settle(1e9, "op", 1e6)),
    (lambda chosen, hold: {CHARGE: 0.5212}, 1e12, characterise.Settle(1e9, "low", 1e9)),
    (lambda chosen, hold: None, 1e12, characterise.Settle(1e9, "low", 1e9)),
], ids=["converges", "fails", "lands-elsewhere", "unsettled-in-band", "unsettled-joins-band", "unsettled-off-band",
        "fails-unsettled"])
def test_each_vector_starts_from_the_operating_point_where_it_converges_and_agrees(monkeypatch, operating, settle_at, settle):
    holds, _ = run_bracket(monkeypatch, [probe()], relaxing(0.48, 0.52, settle_at, 0.5), operating)
    print(f"\n{holds}", flush=True)
    assert holds[("STAND_IN", "typical", "A=0 B=1")] == settle


def test_a_deck_takes_the_hold_of_each_edge_and_the_start_of_its_first(monkeypatch):
    prepared, place = stand_in(), corner()
    state = logic.SideState("A", (("B", 1),), 1, "negative_unate")
    holds = {("STAND_IN", "typical", "A=0 B=1"): characterise.Settle(1e3, "low", 1e3),
             ("STAND_IN", "typical", "A=1 B=1"): characterise.Settle(1e6, "op", 1e4)}
    found = characterise.edge_settling(holds, prepared, place, *characterise.state_vectors(prepared.info, state))
    assert found == (("low", "op"), (1e3, 1e6), 1e4)
    assert characterise.edge_settling(None, prepared, place, "A=0 B=1", "A=1 B=1") == (("uic", "uic"), (0.0, 0.0), 0.0)
    del holds["STAND_IN", "typical", "A=1 B=1"]
    with pytest.raises(characterise.CharacteriseError, match="no hold at A=1 B=1"):
        characterise.edge_settling(holds, prepared, place, "A=0 B=1", "A=1 B=1")


@pytest.mark.parametrize("value, inside", [(0.4795, True), (0.4794, False), (0.5204, True), (0.5206, False), (0.5, True)])
def test_a_run_lies_in_the_band_of_the_two_starts_widened_by_its_bound(value, inside):
    # each band in both orders, with a charge bound of 0.1% of the larger start
    for low, high in ((0.48, 0.52), (0.52, 0.48)):
        found = characterise.within_band({CHARGE: value}, {CHARGE: low}, {CHARGE: high}, 0.001)
        print(f"{value:g} between {low:g} and {high:g}: {found}", flush=True)
        assert found == inside
    assert characterise.within_band({DELAY: 40.09}, {DELAY: 39.0}, {DELAY: 40.0}, 0.001)
    assert not characterise.within_band({DELAY: 40.1}, {DELAY: 39.0}, {DELAY: 40.0}, 0.001)
    with pytest.raises(characterise.CharacteriseError, match="not the same measures"):
        characterise.within_band({DELAY: 40.0}, {CHARGE: 0.5}, {CHARGE: 0.5}, 0.001)


# Deck timelines and starts

def waveform():
    return kit.header("R").waveform


@pytest.mark.parametrize("first, second", [(1e3, 1e6), (1e6, 1e3)])
def test_each_edge_follows_the_hold_of_its_own_vector(first, second):
    window = lambda slew: 300.0
    line = deck.two_edges(waveform(), 20.0, 20.0, 0.7, window, 1.0, (first, second))
    print(f"holds {first:g} and {second:g} ps: edges at {line.rise_start:g} and {line.fall_start:g} ps, spells {line.holds}", flush=True)
    assert line.holds == ((deck.SUPPLY_RAMP_PS, deck.SUPPLY_RAMP_PS + first), (line.first_end, line.first_end + second))
    assert line.rise_start > deck.SUPPLY_RAMP_PS + first
    assert line.fall_start == pytest.approx(line.first_end + second + deck.HOLD_LEAD_PS)
    with pytest.raises(deck.DeckError, match="never negative"):
        deck.two_edges(waveform(), 20.0, 20.0, 0.7, window, 1.0, (first, -second))


@pytest.mark.parametrize("rising", [True, False])
def test_one_edge_starts_a_lead_after_its_hold(rising):
    line = deck.one_edge(waveform(), 20.0, 0.7, rising, lambda slew: 300.0, 1.0, 1e4)
    start = deck.SUPPLY_RAMP_PS + 1e4 + deck.HOLD_LEAD_PS
    assert (line.rise_start, line.fall_start) == ((start, None) if rising else (None, start))
    assert line.wave.startswith("0p 0 " if rising else "0p 0.7 ")
    assert line.holds == ((deck.SUPPLY_RAMP_PS, deck.SUPPLY_RAMP_PS + 1e4),)


def nor3():
    return kit.extract("NOR3xp33_ASAP7_75t_L")


def test_the_rail_subcircuit_holds_every_internal_net_and_no_port():
    text = deck.rail_subcircuit(nor3())
    head, *lines = text.strip().split("\n")
    held = [line.split()[2] for line in lines if line.startswith("brail")]
    print(f"{head}; {len(held)} nets held", flush=True)
    assert head == ".subckt NOR3xp33_ASAP7_75t_L_from_rail VSS VDD A B C Y rail"
    assert "N_7_1" in held and "N_8_1" in held
    assert not {net.lower() for net in held} & {"vss", "vdd", "a", "b", "c", "y"}
    assert lines[-1] == ".ends"
    fade = f"max(0, 1 - time/{deck.SUPPLY_RAMP_PS:g}e-12)"
    assert all(f"i=0.01*{fade}*(v(rail)-v(" in line for line in lines if line.startswith("brail"))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.rstrip()[:-len(".ends")], "has no .ends"),
    (lambda text: text.replace(".subckt NOR3xp33_ASAP7_75t_L ", ".subckt OTHER "), "0 subcircuits of that name"),
    (lambda text: text.replace("NM0 ", "QM0 "), "no rule names the nets"),
])
def test_a_garbled_cell_netlist_fails(change, message):
    cell = nor3()
    garbled = kit.Subcircuit(cell.name, cell.ports, change(cell.text))
    with pytest.raises(deck.DeckError, match=message):
        deck.rail_subcircuit(garbled)


@pytest.mark.parametrize("start", deck.STARTS)
def test_each_start_writes_its_own_sources(tmp_path, start):
    values = dict(title="start", model="m.pm", netlist="c.sp", rail_netlist="c.rail.sp", temperature="25", vdd=0.7, state="B=1",
                  sides=[("B", 1)], pin="A", pin_wave="0p 0 10p 0.7", cell="CELL", ports="vss vdd a b y", output="Y",
                  load="1", bound=[], stop=100.0, rise_start="10", fall_start="60", first_end="50", drift_low="1",
                  drift_high="2", drift_end="3", rise_low="0.07", rise_high="0.63", fall_high="0.63", fall_low="0.07", start=start)
    text = deck.render("capacitance.sp", **values)
    print(text, flush=True)
    tran = [line for line in text.split("\n") if line.startswith("tran ")][0]
    assert tran.endswith(" uic") == (start != "op")
    assert ("optran 1 1 1 0 0 0\ntran " in text) == (start == "op")
    assert ("vdd vdd 0 pwl(0 0 50p 0.7)" in text) == (start != "op")
    assert ("vB B 0 0.7" in text) == (start == "op")
    assert ("vB B 0 pwl(0 0 50p 0.7)" in text) == (start != "op")
    assert ('.include "c.rail.sp"' in text) == (start in ("low", "high"))
    rail = {"low": "vss", "high": "vdd"}.get(start)
    assert (f"xCELL vss vdd a b y {rail} CELL_from_rail" in text) == (rail is not None)
    with pytest.raises(deck.DeckError, match="none of op, low, high, uic"):
        deck.render("capacitance.sp", **(values | {"start": "ramp"}))


# Second edges in decks of their own

@pytest.mark.parametrize("second, parts", [(characterise.SPLIT_HOLD_PS, 1), (1.001 * characterise.SPLIT_HOLD_PS, 2), (1e9, 2)])
@pytest.mark.parametrize("kind", ["arc", "capacitance"])
def test_a_long_second_hold_runs_the_second_edge_apart(tmp_path, monkeypatch, second, parts, kind):
    monkeypatch.setenv("GUCAP_BUILD", str(tmp_path / "build"))
    prepared = characterise.prepare("NAND2xp5_ASAP7_75t_R", tmp_path / "build")
    place = type("Corner", (), {"name": "typical", "temperature": 25.0, "vdd": 0.7, "model": kit.model_path("tt")})()
    state, = logic.sensitising_states(prepared.info.function, prepared.info.inputs, "A", prepared.info.name)
    rising, falling = characterise.state_vectors(prepared.info, state)
    holds = {(prepared.info.name, "typical", rising): characterise.Settle(1e3, "op", 1e3),
             (prepared.info.name, "typical", falling): characterise.Settle(second, "low", second)}
    if kind == "arc":
        job = characterise.arc_job(prepared, place, state, 20.0, prepared.info.index_2[0], None, holds=holds)
    else:
        job = characterise.capacitance_job(prepared, place, state, {"rise": 20.0, "fall": 20.0}, holds=holds)
    decks = job.parts if isinstance(job, pool.Joined) else (job,)
    print(f"{kind}, second hold {second:g} ps: {len(decks)} decks, measures {[made.expected for made in decks]}", flush=True)
    assert len(decks) == parts

    # every measure of the one deck, split between the two
    whole = characterise.charge_measures(("rise", "fall"))
    assert sorted(name for made in decks for name in made.expected if name in whole) == sorted(whole)
    if parts == 2:
        head, tail = decks
        assert "fall_charge" not in head.expected and "rise_charge" not in tail.expected
        assert " uic" not in head.deck and ".rail.sp" not in head.deck
        assert ".rail.sp" in tail.deck and "A 0 pwl(0p 0 50p 0.7 " in tail.deck and "p uic\n" in tail.deck
