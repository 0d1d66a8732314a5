"""ngspice log reading"""

from pathlib import Path

import pytest

from gucap import measure

CASES = Path(__file__).resolve().parent / "cases"
CHARGES = ("rise_charge", "fall_charge", "settled_low", "settled_high", "settled_end")


def test_reads_name_value_lines():
    text = (CASES / "unit_ngspice_capacitance.log").read_text()
    found = measure.read(text, CHARGES)
    print(f"read {found}")
    assert found["rise_charge"] == -4.4352e-16
    assert found["fall_charge"] == 5.2416e-16
    assert found["settled_high"] == 0.699971
    assert list(found) == list(CHARGES)


def test_ignores_unrecognized_parameter_warnings():
    text = (CASES / "unit_ngspice_capacitance.log").read_text()
    assert "unrecognized parameter (capmod) - ignored" in text
    assert measure.errors(text) == []


def test_reads_plain_lines_and_keeps_first_value():
    text = "a = 1\n  b=2.5e-3\nc = -.5\nd = 1e-12 targ= 3e-9 trig= 2e-9\na = 7\n"
    assert measure.read(text, ("a", "b", "c", "d")) == {"a": 1.0, "b": 2.5e-3, "c": -0.5, "d": 1e-12}


def test_missing_measure_fails():
    text = (CASES / "unit_ngspice_capacitance.log").read_text()
    with pytest.raises(measure.MeasureError, match="measure stop_charge is missing"):
        measure.read(text, CHARGES + ("stop_charge",))


def test_failed_measure_fails():
    text = (CASES / "unit_ngspice_failed_measure.log").read_text()
    assert measure.failed(text) == ["tpd"]
    with pytest.raises(measure.MeasureError, match="measure tpd is failed"):
        measure.read(text, ("tpd", "rise_transition"))


@pytest.mark.parametrize("line", [
    " meas tran tpd trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1 failed!",
    "Error: measure  tpd  trig(TARG) : out of interval",
])
def test_each_failure_line_alone_fails(line):
    text = f"rise_transition = 1.1e-11\n{line}\n"
    with pytest.raises(measure.MeasureError, match="tpd is failed"):
        measure.read(text, ("tpd", "rise_transition"))


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xdut.nowhere)",
    "Error on line 12 : vin in 0 pwl(0 0 1p 0.7",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-25: trouble with node \"y\"",
])
def test_error_line_fails(line):
    text = (CASES / "unit_ngspice_capacitance.log").read_text() + line + "\n"
    with pytest.raises(measure.MeasureError, match="ngspice reported"):
        measure.read(text, CHARGES)


def test_non_finite_value_is_missing():
    with pytest.raises(measure.MeasureError, match="measure a is missing"):
        measure.read("a = 1e999\n", ("a",))
