"""Start-up of every ci side state"""

import time
from pathlib import Path

from gucap import __main__ as command, characterise, corners, kit, logic, pool

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("cold_start", "brown_out")
# side states of the ci set, from gucap architecture, Budgets
CI_SIDE_STATES = 72


def test_every_ci_side_state_starts_at_cold_start_and_brown_out(build):
    started = time.monotonic()

    # prepare the ci cells
    cells = command.read_set("ci", ROOT)
    print(f"\npreparing {len(cells)} ci cells", flush=True)
    prepared = {cell: characterise.prepare(cell, build) for cell in cells}
    states = [(cell, state) for cell in cells for pin in prepared[cell].info.inputs
              for state in logic.side_states(prepared[cell].info.function, prepared[cell].info.inputs, pin, cell)]
    print(f"{len(states)} side states in the ci set", flush=True)
    assert len(states) == CI_SIDE_STATES

    # measure the capacitance slew of each corner
    nominal = kit.header("R").number("nom_voltage")
    corner_list = corners.load_named(ROOT / "corners", CORNERS, nominal)
    driver = prepared[characterise.DRIVER]
    slews = {}
    for corner, result in zip(corner_list, pool.run([characterise.driver_job(driver, corner) for corner in corner_list], "driver runs")):
        slews[corner.name] = characterise.capacitance_slews(result, driver.header, corner.vdd, f"driver run at {corner.name}")
        print(f"{corner.name}: capacitance slew {slews[corner.name]['rise']:.2f} ps rising, {slews[corner.name]['fall']:.2f} ps falling", flush=True)

    # run each corner in one batch
    for corner in corner_list:
        jobs = [characterise.capacitance_job(prepared[cell], corner, state, slews[corner.name]) for cell, state in states]
        results = pool.run(jobs, f"{corner.name} capacitance runs")
        found = []
        for (cell, state), result in zip(states, results):
            what = f"{cell} pin {state.pin} at {state.label()}, {corner.name}"
            found.append(characterise.capacitances(result, state, prepared[cell].header, corner.vdd, what))
        rises, falls = [pair[0] for pair in found], [pair[1] for pair in found]
        print(f"{corner.name}: {len(found)} side states measured and settled; "
              f"rise {min(rises):.3f} to {max(rises):.3f} fF, fall {min(falls):.3f} to {max(falls):.3f} fF", flush=True)
        assert len(found) == CI_SIDE_STATES

    print(f"start-up test took {time.monotonic() - started:.1f} s", flush=True)
