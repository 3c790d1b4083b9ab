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


EXTRACTED = """\
.subckt core_test in out bit vdd vss
X0 out g1 in vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X1 in g1 out vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X2 g1 ctl vss rhigh l=3u w=0.5u
X3 out g1 in vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X4 vdd bit ctl vdd sg13_lv_pmos w=2u l=0.13u pre_layout=0
X5 ctl bit vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
Cw1 in out 5f
.ends
"""


def test_driver_is_not_a_switch():
    found = switches(subcircuit(CORE, "core_test"))
    assert [switch.name for switch in found] == ["g1"]
    assert [finger.name for finger in found[0].fingers] == ["XM1"]
    assert found[0].resistor.name == "XR1"
    assert found[0].width_um == pytest.approx(100)
    assert found[0].fingers[0].params["pre_layout"] == "0"


def test_extracted_fingers_make_one_switch():
    found = switches(subcircuit(EXTRACTED, "core_test"))
    assert [switch.name for switch in found] == ["g1"]
    assert [finger.name for finger in found[0].fingers] == ["X0", "X1", "X3"]
    assert found[0].resistor.name == "X2"
    assert found[0].width_um == pytest.approx(30)


def test_gate_on_two_channels_fails():
    stray = EXTRACTED.replace("X3 out g1 in", "X3 out g1 vdd")
    with pytest.raises(MeasurementError, match="also drives"):
        switches(subcircuit(stray, "core_test"))


def test_missing_cell_fails():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        subcircuit(CORE, "core_missing")


def test_core_without_switches_fails():
    driver_only = CORE.replace("XM1 in g1", "XM1 in bit").replace("XR1 ctl g1", "XR1 ctl x1")
    with pytest.raises(MeasurementError, match="no switch"):
        switches(subcircuit(driver_only, "core_test"))
