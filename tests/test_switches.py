# ----------------------------------------------------------------------------
# test_switches.py   Netlist reading of the block bench
# ----------------------------------------------------------------------------

import pytest

from badsel.measure import MeasurementError
from badsel.switches import spice_number, subcircuit, switches

CORE = """\
** sch_path: core_test.sch
.subckt core_test in out bit vdd vss
XM1 in g1 out vss sg13_lv_nmos w=100u l=0.13u ng=25 m=1
+ pre_layout=0
XR1 ctl g1 vss rhigh w=0.5e-6 l=3e-6 m=1 b=0
XMP1 ctl bit vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN1 ctl bit vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_numbers():
    assert spice_number("100u") == pytest.approx(1e-4)
    assert spice_number("0.5e-6") == pytest.approx(5e-7)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(MeasurementError):
        spice_number("wide")


def test_driver_is_not_a_switch():
    found = switches(subcircuit(CORE, "core_test"))
    assert [switch.transistor.name for switch in found] == ["XM1"]
    assert found[0].resistor.name == "XR1"
    assert found[0].width_um == pytest.approx(100)
    assert found[0].transistor.params["pre_layout"] == "0"


def test_missing_cell_fails():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        subcircuit(CORE, "core_missing")


def test_core_without_switches_fails():
    driver_only = CORE.replace("XM1 in g1", "XM1 in bit").replace("XR1 ctl g1", "XR1 ctl x1")
    with pytest.raises(MeasurementError, match="no switch"):
        switches(subcircuit(driver_only, "core_test"))
