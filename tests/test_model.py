# ----------------------------------------------------------------------------
# test_model.py   Model builder: card network, fit, wiring, switch module
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from badsel import model
from badsel.measure import MeasurementError
from badsel.rawfile import read_raw
from badsel.switches import Device, Measured, Switch

OMEGA = model.OMEGA

# Figures of a made-up switch on the card's network, unequal on each side
KNOWN = dict(ron=3.0, con=-8e-15, coff=0.4e-15, cjd=20e-15, cjs=24e-15, cbd=1.8e-15, cbs=2.2e-15,
             cgoff=120e-15, cgon=180e-15, cgboff=9e-15, cgbon=1e-15, rg=12e3,
             crgon=0.9e-15, crgoff=0.8e-15, crcon=0.7e-15, crcoff=0.6e-15,
             rgate=7.0, rjunction=6.5, rbulk=20.0, rwell=20.0)
NETWORK = {key: KNOWN[key] for key in ("rgate", "rjunction", "rbulk", "rwell")}


def measured(figures=KNOWN) -> Measured:
    readings = {state: model.gate_reading(figures, state) for state in (True, False)}
    return Measured(model.switch_two_port(figures, True), model.switch_two_port(figures, False),
                    readings[True][0], readings[False][0], readings[True][1], readings[False][1],
                    figures["crgon"], figures["crgoff"], figures["crcon"], figures["crcoff"])


# ============================================================================
# Card network and fit
# ============================================================================

def test_unit_network_of_a_10um_unit():
    unit = model.unit_network(10e-6, 0.13e-6)
    assert unit["rbulk"] == pytest.approx(200.0)
    assert unit["rwell"] == pytest.approx(200.0)
    assert unit["rjunction"] == pytest.approx(65.0)
    assert unit["rgate"] == pytest.approx(20.38 + 10.02 + 40.0, abs=0.05)


def test_card_network_puts_units_in_parallel():
    finger = Device("X1", ["d", "g", "s", "0"], "sg13_lv_nmos", {"w": "10u", "l": "0.13u"})
    switch = Switch("g", [finger] * 4, Device("R1", ["ctl", "g", "0"], "rhigh", {}))
    assert model.card_network(switch)["rbulk"] == pytest.approx(50.0)
    merged = Switch("g", [Device("X1", finger.nodes, finger.model, dict(finger.params, ng="4"))],
                    switch.resistor)
    with pytest.raises(MeasurementError, match="ng=4"):
        model.card_network(merged)


def test_floating_gate_couples_drain_to_source():
    # Off, with no junction or residue, only the two gate halves in series
    # couple the ends: 30 fF across for 120 fF of gate
    figures = dict(KNOWN, coff=0.0, cjd=0.0, cjs=0.0, cgboff=0.0, rg=1e15)
    across = -model.switch_two_port(figures, False)[1, 0].imag / OMEGA
    assert across == pytest.approx(30e-15, rel=1e-6)


def test_fit_returns_known_figures():
    values = model.fit(measured(), KNOWN["rg"], NETWORK, ("a", "b"))
    assert values["misfit"] < 1e-6
    for name in ("ron", "con", "coff", "cgon", "cgoff", "cgbon", "cgboff"):
        assert values[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-19), name
    assert values["cj"] == pytest.approx({"a": KNOWN["cjd"], "b": KNOWN["cjs"]}, rel=1e-5)
    assert values["cbon"] == pytest.approx({"a": KNOWN["cbd"], "b": KNOWN["cbs"]}, rel=1e-4)
    for name in ("crgon", "crgoff", "crcon", "crcoff"):
        assert values[name] == KNOWN[name], name


def test_gate_reading_leaves_the_resistor_out():
    bare = dict(KNOWN, crgon=0.0, crgoff=0.0)
    for on in (True, False):
        assert model.gate_reading(KNOWN, on) == pytest.approx(model.gate_reading(bare, on), rel=1e-12)


def test_resistor_charge_loads_the_floating_gate():
    # Charge at the gate end of the resistor holds the gate nearer ground,
    # so the drain sees more of its gate half and less coupling across
    bare = dict(KNOWN, crgoff=0.0)
    loaded, unloaded = model.switch_two_port(KNOWN, False), model.switch_two_port(bare, False)
    assert loaded[0, 0].imag > unloaded[0, 0].imag
    assert -loaded[1, 0].imag < -unloaded[1, 0].imag


def test_fit_keeps_sides_apart():
    values = model.fit(measured(), KNOWN["rg"], NETWORK, ("b", "a"))
    assert values["cj"]["b"] == pytest.approx(KNOWN["cjd"], rel=1e-5)
    assert values["cj"]["a"] == pytest.approx(KNOWN["cjs"], rel=1e-5)


def test_fit_refuses_a_network_the_switch_does_not_have():
    # A switch whose bulk runs through half the card's resistance
    other = measured(dict(KNOWN, rbulk=KNOWN["rbulk"] / 2, rwell=KNOWN["rwell"] / 2,
                          rjunction=KNOWN["rjunction"] / 2))
    with pytest.raises(MeasurementError, match="misses the measured two-port"):
        model.fit(other, KNOWN["rg"], NETWORK, ("a", "b"))


def test_fit_rejects_bad_input():
    with pytest.raises(MeasurementError, match="not positive"):
        model.fit(measured(), 0.0, NETWORK, ("a", "b"))
    with pytest.raises(MeasurementError, match="below zero"):
        model.fit(measured(dict(KNOWN, crgoff=-0.1e-15)), KNOWN["rg"], NETWORK, ("a", "b"))


# Figures of a made-up switch read as one bulk node, as the finger table reads it
LUMPED = dict(ron=3.0, coff=0.4e-15, cjdoff=20e-15, cjsoff=24e-15, cjdon=23e-15, cjson=28e-15,
             cgoff=120e-15, cgon=180e-15, cgboff=9e-15, cgbon=1e-15, rg=12e3,
             rbulkoff=45.0, rbulkon=38.0)


def lumped_two_port(on: bool, figures=LUMPED) -> np.ndarray:
    """Admittance of the switch module by hand, control net at AC ground."""
    if on:
        through = 1 / figures["ron"]
        drain, source = 1j * OMEGA * figures["cjdon"], 1j * OMEGA * figures["cjson"]
        cg, cgb, rbulk = figures["cgon"], figures["cgbon"], figures["rbulkon"]
    else:
        through = 1j * OMEGA * figures["coff"]
        drain, source = 1j * OMEGA * figures["cjdoff"], 1j * OMEGA * figures["cjsoff"]
        cg, cgb, rbulk = figures["cgoff"], figures["cgboff"], figures["rbulkoff"]

    # both junctions into one bulk node, which has rbulk to the body
    total = drain + source + 1 / rbulk
    bulk = np.array([[drain - drain**2 / total, -drain * source / total],
                     [-drain * source / total, source - source**2 / total]])
    core = np.array([[through, -through], [-through, through]]) + bulk
    return core + model.gate_network(cg, cgb, figures["rg"])


def lumped(figures=LUMPED) -> Measured:
    return Measured(lumped_two_port(True, figures), lumped_two_port(False, figures), figures["cgon"],
                    figures["cgoff"], figures["cgbon"], figures["cgboff"])


# ============================================================================
# Lumped reading for the finger table
# ============================================================================

def test_gate_network_limits():
    # Gate tied to AC ground: each half to ground, nothing across
    tied = model.gate_network(100e-15, 0.0, 1e-3)
    assert tied[0, 0].imag / OMEGA == pytest.approx(50e-15, rel=1e-3)
    assert abs(tied[0, 1]) < 1e-3 * abs(tied[0, 0])

    # Floating gate: the two halves in series, 25 fF across
    floating = model.gate_network(100e-15, 0.0, 1e15)
    assert -floating[0, 1].imag / OMEGA == pytest.approx(25e-15, rel=1e-6)
    assert floating.sum(axis=1) == pytest.approx([0, 0], abs=1e-12)


def test_deembed_returns_known_figures():
    values = model.deembed(lumped(), LUMPED["rg"], ("a", "b"))
    assert values["ron"] == pytest.approx(LUMPED["ron"], rel=1e-9)
    assert values["coff"] == pytest.approx(LUMPED["coff"], rel=1e-6)
    assert values["cj"] == pytest.approx({"a": LUMPED["cjdoff"], "b": LUMPED["cjsoff"]}, rel=1e-9)
    assert values["cjon"] == pytest.approx({"a": LUMPED["cjdon"], "b": LUMPED["cjson"]}, rel=1e-9)
    assert values["rbulkoff"] == pytest.approx(LUMPED["rbulkoff"], rel=1e-9)
    assert values["rbulkon"] == pytest.approx(LUMPED["rbulkon"], rel=1e-9)


def test_deembed_sees_a_shared_bulk_not_two_series_resistors():
    # The bulk node couples drain to source, so a half-size bulk resistance
    # is not the same switch
    low = model.deembed(lumped(dict(LUMPED, rbulkoff=LUMPED["rbulkoff"] / 2)), LUMPED["rg"], ("a", "b"))
    assert low["rbulkoff"] == pytest.approx(LUMPED["rbulkoff"] / 2, rel=1e-9)
    assert low["coff"] == pytest.approx(LUMPED["coff"], rel=1e-6)


def test_deembed_refuses_junctions_that_give_power():
    with pytest.raises(MeasurementError, match="off state: the bulk resistance"):
        model.deembed(lumped(dict(LUMPED, rbulkoff=-10.0)), LUMPED["rg"], ("a", "b"))


def test_deembed_keeps_sides_apart():
    swapped = model.deembed(lumped(), LUMPED["rg"], ("b", "a"))
    assert swapped["cj"]["b"] == pytest.approx(LUMPED["cjdoff"])
    assert swapped["cj"]["a"] == pytest.approx(LUMPED["cjsoff"])


def test_deembed_with_half_the_gate_leaves_a_residue():
    wrong = lumped()
    wrong.cg_off = LUMPED["cgoff"] / 2
    values = model.deembed(wrong, LUMPED["rg"], ("a", "b"))
    assert values["coff"] > 10 * LUMPED["coff"]


def test_deembed_rejects_bad_input():
    with pytest.raises(MeasurementError, match="not positive"):
        model.deembed(lumped(), 0.0, ("a", "b"))
    negative = dict(LUMPED, cjdoff=-30e-15)
    with pytest.raises(MeasurementError, match="junction at the drain"):
        model.deembed(lumped(negative), LUMPED["rg"], ("a", "b"))


# ============================================================================
# Model cores and wiring
# ============================================================================

CORES = """\
.subckt core_test in out bit vdd vss
n1      in  g1  out  vss  ctl  core_test_g1
ndriver bit ctl vdd  vss  inverter
xwiring in out bit vdd vss ctl g1  wiring_core_test
.ends core_test
"""

EXTRACTED = """\
.subckt core_test in out bit vdd vss
X0 out g1 in vss sg13_lv_nmos w=10u l=0.13u pre_layout=0
X2 g1 ctl vss rhigh l=3u w=0.5u
X4 vdd bit ctl vdd sg13_lv_pmos w=2u l=0.13u
Cw1 in out 5f
Cw2 g1 net_1_2 2f
Rfloat0 net_1_2 0 1e15
.ends core_test
"""


def test_model_instances():
    instances, ports = model.model_instances("core_test", CORES)
    assert [(instance.name, instance.card) for instance in instances] == [("n1", "core_test_g1")]
    assert instances[0].nodes == ["in", "g1", "out", "vss", "ctl"]
    assert ports == ["in", "out", "bit", "vdd", "vss", "ctl", "g1"]


def test_model_core_without_wiring_fails():
    with pytest.raises(MeasurementError, match="no wiring_core_test"):
        model.model_instances("core_test", CORES.replace("xwiring", "* xwiring"))


def test_wiring_keeps_floating_pieces():
    _, ports = model.model_instances("core_test", CORES)
    text = model.wiring(EXTRACTED, "core_test", ports)
    assert "Cw1 in out 5f" in text
    assert "Cw2 g1 net_1_2 2f" in text
    assert "Rfloat0 net_1_2 0 1e15" in text
    assert text.splitlines()[0] == ".subckt wiring_core_test in out bit vdd vss ctl g1"


def test_wiring_to_an_unknown_device_net_fails():
    _, ports = model.model_instances("core_test", CORES)
    stray = EXTRACTED.replace("Cw1 in out 5f", "Cw1 in g9 5f").replace(
        "X2 g1 ctl", "X2 g9 ctl")
    with pytest.raises(MeasurementError, match="net g9"):
        model.wiring(stray, "core_test", ports)


# ============================================================================
# Figures
# ============================================================================

def test_agreement_signs_and_wraps():
    steps = np.exp(-1j * np.radians(22.5 * np.arange(16)))
    late = steps * np.exp(-1j * np.radians(np.r_[0, 1.0, np.zeros(13), 3.0]))
    difference = model.agreement(late, steps)
    assert difference[1] == pytest.approx(1.0)
    assert difference[15] == pytest.approx(3.0)
    assert model.agreement(steps, late)[15] == pytest.approx(-3.0)
    assert np.max(np.abs(difference[2:15])) < 1e-9


# ============================================================================
# Verilog-A switch against the hand figures
# ============================================================================

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("on", [True, False])
def test_switch_module_matches_hand_figures(tmp_path, on):
    osdi = ROOT / "build" / "model" / "switch.osdi"
    if not osdi.exists():
        pytest.fail(f"{osdi} is missing; run make model")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")

    names = {"cjd": "cjd", "cjs": "cjs", "cbd": "cbdon", "cbs": "cbson", "rjunction": "rjund"}
    parameters = " ".join(f"{names.get(key, key)}={value}" for key, value in KNOWN.items())
    parameters += f" rjuns={KNOWN['rjunction']}"
    deck = f"""* switch alone
.control
pre_osdi {osdi}
.endc
.model known badsel_switch {parameters}
vd   d   0 dc 0 ac {{1-drive}}
vs   s   0 dc 0 ac {{drive}}
vctl ctl 0 dc {1.2 if on else 0}
n1 d g s 0 ctl known
.param drive=0
.control
set filetype=ascii
set appendwrite
ac lin 1 13.6e9 13.6e9
write switch.raw i(vd) i(vs)
alterparam drive=1
reset
ac lin 1 13.6e9 13.6e9
write switch.raw i(vd) i(vs)
.endc
.end
"""
    (tmp_path / "switch.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120, env={"SPICE_USERINIT_DIR": str(tmp_path),
                                                      "PATH": __import__("os").environ["PATH"]})
    assert run.returncode == 0, run.stdout[-2000:]
    plots = read_raw(tmp_path / "switch.raw")
    simulated = np.array([[-plot.vector("i(vd)")[0], -plot.vector("i(vs)")[0]] for plot in plots]).T
    expected = model.switch_two_port(KNOWN, on)
    assert simulated == pytest.approx(expected, rel=1e-3, abs=1e-9)
