# ----------------------------------------------------------------------------
# test_model.py   Model builder: de-embedding, wiring, switch module
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from badsel import model
from badsel.measure import MeasurementError
from badsel.rawfile import read_raw
from badsel.switches import Measured

OMEGA = model.OMEGA

# Figures of a made-up switch, unequal on each side
KNOWN = dict(ron=3.0, coff=0.4e-15, cjdoff=20e-15, cjsoff=24e-15, cjdon=23e-15, cjson=28e-15,
             cgoff=120e-15, cgon=180e-15, cgboff=9e-15, cgbon=1e-15, rg=12e3,
             rbulkoff=45.0, rbulkon=38.0)


def two_port(on: bool, figures=KNOWN) -> np.ndarray:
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


def measured(figures=KNOWN) -> Measured:
    return Measured(two_port(True, figures), two_port(False, figures), figures["cgon"],
                    figures["cgoff"], figures["cgbon"], figures["cgboff"])


# ============================================================================
# Gate network and de-embedding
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
    values = model.deembed(measured(), KNOWN["rg"], ("a", "b"))
    assert values["ron"] == pytest.approx(KNOWN["ron"], rel=1e-9)
    assert values["coff"] == pytest.approx(KNOWN["coff"], rel=1e-6)
    assert values["cj"] == pytest.approx({"a": KNOWN["cjdoff"], "b": KNOWN["cjsoff"]}, rel=1e-9)
    assert values["cjon"] == pytest.approx({"a": KNOWN["cjdon"], "b": KNOWN["cjson"]}, rel=1e-9)
    assert values["rbulkoff"] == pytest.approx(KNOWN["rbulkoff"], rel=1e-9)
    assert values["rbulkon"] == pytest.approx(KNOWN["rbulkon"], rel=1e-9)


def test_deembed_sees_a_shared_bulk_not_two_series_resistors():
    # The bulk node couples drain to source, so a half-size bulk resistance
    # is not the same switch
    low = model.deembed(measured(dict(KNOWN, rbulkoff=KNOWN["rbulkoff"] / 2)), KNOWN["rg"], ("a", "b"))
    assert low["rbulkoff"] == pytest.approx(KNOWN["rbulkoff"] / 2, rel=1e-9)
    assert low["coff"] == pytest.approx(KNOWN["coff"], rel=1e-6)


def test_deembed_refuses_junctions_that_give_power():
    with pytest.raises(MeasurementError, match="off state: the bulk resistance"):
        model.deembed(measured(dict(KNOWN, rbulkoff=-10.0)), KNOWN["rg"], ("a", "b"))


def test_deembed_keeps_sides_apart():
    swapped = model.deembed(measured(), KNOWN["rg"], ("b", "a"))
    assert swapped["cj"]["b"] == pytest.approx(KNOWN["cjdoff"])
    assert swapped["cj"]["a"] == pytest.approx(KNOWN["cjsoff"])


def test_deembed_with_half_the_gate_leaves_a_residue():
    wrong = measured()
    wrong.cg_off = KNOWN["cgoff"] / 2
    values = model.deembed(wrong, KNOWN["rg"], ("a", "b"))
    assert values["coff"] > 10 * KNOWN["coff"]


def test_deembed_rejects_bad_input():
    with pytest.raises(MeasurementError, match="not positive"):
        model.deembed(measured(), 0.0, ("a", "b"))
    negative = dict(KNOWN, cjdoff=-30e-15)
    with pytest.raises(MeasurementError, match="junction at the drain"):
        model.deembed(measured(negative), KNOWN["rg"], ("a", "b"))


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

    parameters = " ".join(f"{key}={value}" for key, value in KNOWN.items())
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
    expected = two_port(on)
    assert simulated == pytest.approx(expected, rel=1e-3, abs=1e-9)
