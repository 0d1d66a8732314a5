"""BUFx8_R's fall capacitance at brown_out under a real driver"""

from pathlib import Path

from gucap import characterise, corners, deck, kit, logic, pool

ROOT = Path(__file__).resolve().parent.parent
CELL = "BUFx8_ASAP7_75t_R"
PIN = "A"
CORNER = "brown_out"
# the playback bound of the architecture, Checks that gucap owns
BOUND_SHARE = 0.05
BOUND_FF = 0.05


def driven_deck(driver, cell, corner, header):
    """INVx1_R, its input at the header's second slew, driving the cell's pin through a probe source."""
    slew = header.delay_index_1[1]
    vdd = corner.vdd
    window = deck.window(header.waveform, slew, cell.info.index_2[0], cell.info.index_2[-1], 1.0)
    line = deck.two_edges(header.waveform, slew, slew, vdd, lambda _: window + 100)
    nets = {"VSS": "vss", "VDD": "vdd", "A": "in", "Y": "drive"}
    driver_ports = " ".join(nets[port] for port in driver.subcircuit.ports)
    cell_ports = " ".join({"VSS": "vss", "VDD": "vdd", "A": "pin", "Y": "out"}[port] for port in cell.subcircuit.ports)
    low, high = 0.1 * vdd, 0.9 * vdd
    return f"""* stand-in: {driver.info.name} driving {cell.info.name} pin {PIN} at {corner.name}
.include "{corner.model}"
.include "{driver.netlist}"
.include "{cell.netlist}"
.temp {corner.temperature:g}
.option {deck.OPTIONS}
vdd vdd 0 pwl(0 0 {deck.SUPPLY_RAMP_PS}p {vdd})
vss vss 0 0
vin in 0 pwl({line.wave})
x{driver.info.name} {driver_ports} {driver.info.name}
vprobe drive pin 0
x{cell.info.name} {cell_ports} {cell.info.name}
cload out 0 {cell.info.index_2[0]}f
.control
tran 1p {line.stop:.3f}p 0 5p uic
meas tran pin_high when v(pin)={high} fall=1 td={line.rise_start}p
meas tran pin_low when v(pin)={low} fall=1 td={line.rise_start}p
meas tran fall_charge integ i(vprobe) from=$&pin_high to=$&pin_low
meas tran whole_charge integ i(vprobe) from={line.rise_start}p to={line.fall_start}p
.endc
.end
"""


def test_fall_capacitance_holds_when_a_real_driver_sees_it(build):
    header = kit.header("R")
    corner, = corners.load_named(ROOT / "corners", [CORNER], header.number("nom_voltage"))
    driver = characterise.prepare(characterise.DRIVER, build)
    cell = characterise.prepare(CELL, build)

    # take the capacitance slew, then the pin's one side state, as the flow does
    print(f"\n{CELL} pin {PIN} at {CORNER}", flush=True)
    slew_result, = pool.run([characterise.driver_job(driver, corner)], "driver run")
    slews = characterise.capacitance_slews(slew_result, header, corner.vdd, "driver run")
    state, = logic.side_states(cell.info.function, cell.info.inputs, PIN, CELL)
    charge, = pool.run([characterise.capacitance_job(cell, corner, state, slews)], "capacitance run")
    written = characterise.capacitances(charge, state, header, corner.vdd, CELL)[1]

    # drive the pin from INVx1_R
    text = driven_deck(driver, cell, corner, header)
    job = pool.Job(text, (str(corner.model), str(driver.netlist), str(cell.netlist)), ("fall_charge", "whole_charge"),
                   CELL, CORNER, "stand-in")
    found, = pool.run([job], "stand-in run")

    # compare the charge between the pin's thresholds
    # the driver sinks the pin's charge on a falling edge, so the probe current is negative
    driven = -found["fall_charge"] / (0.8 * corner.vdd) * 1e15
    whole = -found["whole_charge"] / corner.vdd * 1e15
    error = written - driven
    print(f"fall_capacitance {written:.4f} fF; driven from INVx1_R {driven:.4f} fF ({error:+.4f} fF); "
          f"whole edge over the swing {whole:.4f} fF", flush=True)
    assert abs(error) <= max(BOUND_SHARE * driven, BOUND_FF)
