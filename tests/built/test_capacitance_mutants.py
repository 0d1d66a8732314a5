"""Capacitance mutants against playback on the built set"""

import os
from pathlib import Path

from gucap import corners, kit, playback
from gucap.__main__ import corner_names, read_set

ROOT = Path(__file__).resolve().parents[2]
SCALE = 1.25


def test_playback_catches_every_scaled_rise_capacitance(monkeypatch):
    name = os.environ.get("GUCAP_SET", "ci")
    folder = ROOT / "build" / name
    assert (folder / "played.stamp").exists(), f"{folder} holds no played set; build the {name} set first"
    monkeypatch.chdir(ROOT)
    cells = read_set(name)
    corner_list = corners.load_named(ROOT / "corners", corner_names(ROOT), kit.header("R").number("nom_voltage"))

    # take playback's own charges, which its cache serves
    checks, _ = playback.play(cells, corner_list, folder)
    written = [check for check in checks if check.what == "rise_capacitance"]
    print(f"\n{len(written)} pins and corners of the {name} set", flush=True)

    # scale each written rise_capacitance in turn
    survivors = []
    for check in written:
        mutant = playback.Check(check.cell, check.corner, check.pin, check.edge, check.what, SCALE * check.written,
                                check.measured, check.bound, check.unit, check.state)
        if mutant.passed:
            survivors.append(mutant)
    for mutant in survivors:
        print(f"  survives: {mutant.cell} {mutant.corner} {mutant.text()}", flush=True)
    print(f"rise_capacitance times {SCALE}: {len(written) - len(survivors)} of {len(written)} caught", flush=True)
    assert written and not survivors
