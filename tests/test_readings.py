# ----------------------------------------------------------------------------
# test_readings.py   Switch rewriting of the readings script
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

from badsel.measure import MeasurementError
from badsel.switches import joined_lines, spice_number, subcircuit, switches

ROOT  = pathlib.Path(__file__).resolve().parent.parent
UNITS = (ROOT / "tests" / "cases" / "units.spice").read_text()

spec = importlib.util.spec_from_file_location("readings", ROOT / "design" / "readings.py")
readings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readings)

UNTOUCHED = ("X2 ", "X4 ", "X5 ", "Cw0 ", "Cw1 ", ".subckt", ".ends")


def lines_of(netlist, starts):
    return [line for line in joined_lines(netlist) if line.startswith(starts)]


def number(device, key):
    return spice_number(device.params[key])


def test_merged_switch_is_one_rf_device_of_the_total():
    merged = readings.READINGS["merged"](UNITS)
    devices = subcircuit(merged, "core_units")
    switch, = switches(devices)

    device, = switch.fingers
    assert device.name == "X0"
    assert device.nodes == ["in", "g1", "out", "vss"]
    assert device.params["rfmode"] == "1"
    assert device.params["ng"] == "3"
    assert device.params["l"] == "0.13u"
    assert device.params["pre_layout"] == "0"
    assert number(device, "w") == pytest.approx(30e-6)

    # X1 is flipped, so its source areas sit on the drain net in
    assert number(device, "ad") == pytest.approx((1.9 + 2.5 + 1.7) * 1e-12)
    assert number(device, "as") == pytest.approx((3.4 + 1.5 + 3.1) * 1e-12)
    assert number(device, "pd") == pytest.approx((10.38 + 15.5 + 10) * 1e-6)
    assert number(device, "ps") == pytest.approx((20.68 + 9.5 + 18) * 1e-6)

    assert lines_of(merged, UNTOUCHED) == lines_of(UNITS, UNTOUCHED)
    assert len(devices) == 4


def test_standard_reading_keeps_every_unit():
    standard = readings.READINGS["standard"](UNITS)
    switch, = switches(subcircuit(standard, "core_units"))

    assert [unit.name for unit in switch.fingers] == ["X0", "X1", "X3"]
    original = {unit.name: unit for unit in switches(subcircuit(UNITS, "core_units"))[0].fingers}
    for unit in switch.fingers:
        assert unit.params["rfmode"] == "0"
        assert unit.nodes == original[unit.name].nodes
        assert {key: value for key, value in unit.params.items() if key != "rfmode"} == \
            {key: value for key, value in original[unit.name].params.items() if key != "rfmode"}
    assert lines_of(standard, UNTOUCHED) == lines_of(UNITS, UNTOUCHED)


def test_drawn_reading_is_the_netlist():
    assert readings.READINGS["drawn"](UNITS) == UNITS


def test_inverter_keeps_its_card():
    for reading in ("merged", "standard"):
        inverter = [line for line in joined_lines(readings.READINGS[reading](UNITS))
                    if line.startswith("X5 ")]
        assert inverter == ["X5 vss bit ctl vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u"
                            " w=1u l=0.13u pre_layout=0"]


@pytest.mark.parametrize("old, new, match", [
    ("ad=1.7p pd=10u as=3.1p ps=18u", "ad=1.7p pd=10u ps=18u", "no as"),
    ("w=10u l=0.13u pre_layout=0 rfmode=1\nX2", "w=10u l=0.15u pre_layout=0 rfmode=1\nX2", "long"),
    ("pre_layout=0 rfmode=1\nX2", "pre_layout=0 rfmode=1 m=2\nX2", "m=2"),
])
def test_units_that_cannot_merge_fail(old, new, match):
    assert old in UNITS
    with pytest.raises(MeasurementError, match=match):
        readings.READINGS["merged"](UNITS.replace(old, new))
