# ----------------------------------------------------------------------------
# test_spiral.py   Drawn view of a spiral against hand counts
# ----------------------------------------------------------------------------

import math
import pathlib
import subprocess

import numpy as np
import pytest

from badsel import spiral
from badsel.spiral import Geometry, SpiralError

ROOT = pathlib.Path(__file__).resolve().parent.parent
OMEGA = 2 * math.pi * 13.6e9


def wheeler(geometry: Geometry) -> float:
    """Modified Wheeler expression of the same paper, octagon (K1 2.25, K2 3.55)."""
    average = (geometry.outer + geometry.inner) / 2 * 1e-6
    return 2.25 * spiral.MU0 * geometry.turns ** 2 * average / (1 + 3.55 * geometry.fill)


@pytest.mark.parametrize("geometry", [
    Geometry(10, 2.1, 100, 1), Geometry(5, 2.1, 60, 3), Geometry(4, 2.1, 61.11, 6),
    Geometry(8, 2.1, 30, 4), Geometry(12, 2.1, 25.18, 2),
])
def test_current_sheet_agrees_with_the_wheeler_form(geometry):
    assert geometry.inductance == pytest.approx(wheeler(geometry), rel=0.05)


def test_current_sheet_by_hand():
    # w 10, s 2.1, d 100, one turn: outer 120, average 110 um, fill 1/11
    # L = mu0 * 110e-6 * 1.07 / 2 * (ln(2.29 * 11) + 0.19 / 121) = 0.2387 nH
    assert Geometry(10, 2.1, 100, 1).inductance == pytest.approx(0.2387e-9, rel=0.002)


def test_substrate_capacitance_by_hand():
    # one turn of 10 um at d 100: centre line 8 tan(22.5) 110 = 364.5 um,
    # area 3645 um2 at 3.233 aF, both edges 729 um at 31.175 aF, and two
    # 30 um leads at 10 * 3.233 + 2 * 31.175 aF per um: 40.19 fF
    assert Geometry(10, 2.1, 100, 1).substrate == pytest.approx(40.19e-15, rel=0.002)


def test_capacitance_between_turns_by_hand():
    # two turns: facing edges 809.2 um, sidewall 227.323 / 3.993 aF per um on
    # 404.6 um of pairs is 23.03 fF, a quarter of it is 5.76 fF, plus one
    # crossing overlap 2 * 10 * 10 um2 at 12.965 aF: 8.35 fF
    geometry = Geometry(10, 2.1, 100, 2)
    assert geometry.facing == pytest.approx(809.2, rel=1e-3)
    assert geometry.between_turns == pytest.approx(8.35e-15, rel=0.002)
    assert Geometry(10, 2.1, 100, 1).between_turns == 0


def test_shielding_lowers_the_count():
    geometry = Geometry(5, 2.1, 60, 5)
    full = (5 * geometry.length * spiral.TM2_AREA + 2 * geometry.length * spiral.TM2_EDGE)
    assert geometry.substrate - 2 * spiral.LEAD_LENGTH * (5 * spiral.TM2_AREA + 2 * spiral.TM2_EDGE) \
        - geometry.crossings * geometry.underpass_substrate < full


def test_ladder_at_zero_scale_is_the_specification_spiral():
    geometry = Geometry(4, 2.1, 61.11, 6)
    y = spiral.abcd_to_y(spiral.ladder_abcd(geometry, 0.0, 13.6e9))
    impedance = -1 / y[1, 0]
    assert impedance.imag == pytest.approx(OMEGA * geometry.inductance, rel=1e-9)
    assert impedance.imag / impedance.real == pytest.approx(15.0, rel=1e-9)
    assert spiral.effective(geometry, 0.0)[0] == pytest.approx(geometry.inductance, rel=1e-9)


def test_grounded_ladder_hot_end_holds_a_third():
    geometry = Geometry(5, 2.1, 60, 3)
    hertz = 1e8
    y = spiral.abcd_to_y(spiral.ladder_abcd(geometry, 1.0, hertz))
    zero = spiral.abcd_to_y(spiral.ladder_abcd(geometry, 0.0, hertz))
    held = (y[0, 0] - zero[0, 0]).imag / (2 * math.pi * hertz) - geometry.between_turns
    assert 0.32 * geometry.substrate < held < 0.35 * geometry.substrate


def test_drawn_view_lowers_the_series_inductance():
    # one turn, so nothing bridges the terminals
    geometry = Geometry(10, 2.1, 300, 1)
    inductance, _ = spiral.effective(geometry, 1.0)
    drop = 1 - inductance / geometry.inductance
    # series reactance falls by about w^2 L C / 6 with C the spread capacitance
    estimate = OMEGA ** 2 * geometry.inductance * geometry.substrate / 6
    assert 0.5 * estimate < drop < 2 * estimate


def test_inner_diameter_gives_the_inductance():
    inner = spiral.inner_for(1.023e-9, 6, 2.1, 3)
    assert Geometry(6, 2.1, inner, 3).inductance == pytest.approx(1.023e-9, rel=1e-6)
    with pytest.raises(SpiralError):
        spiral.inner_for(1e-6, 6, 2.1, 1)


def test_impossible_geometry_fails():
    with pytest.raises(SpiralError):
        Geometry(5, 2.1, 60, 0)
    with pytest.raises(SpiralError):
        Geometry(5, 2.1, -1, 2)
    with pytest.raises(SpiralError):
        Geometry(5, 2.1, 60, 2.5)


def test_spice_subcircuit_matches_the_equations(tmp_path):
    geometry = Geometry(4, 2.1, 61.11, 6)
    deck = tmp_path / "spiral.sp"
    deck.write_text(f"""* drawn spiral against its equations
.include {ROOT / 'spice' / 'spiral.spice'}
.param spiral_k=1
x1 a 0 0 spiral w=4u s=2.1u d=61.11u nr=6
x2 b c 0 spiral w=4u s=2.1u d=61.11u nr=6
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 1
vc c 0 dc 0
.control
ac lin 1 13.6e9 13.6e9
print i(va) i(vc)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    values = {}
    for name in ("i(va)", "i(vc)"):
        line = next(line for line in run.stdout.splitlines() if line.startswith(name))
        real, imag = line.split("=")[1].split(",")
        values[name] = -complex(float(real), float(imag))
    y = spiral.abcd_to_y(spiral.ladder_abcd(geometry, 1.0, 13.6e9))
    # the 1 mohm substrate resistors of the subcircuit are left out of the equations
    assert values["i(va)"] == pytest.approx(y[0, 0], rel=1e-3)
    assert values["i(vc)"] == pytest.approx(y[1, 0], rel=1e-3)


# Magic on the kit's inductor2 cell (spiral cell record, table 1): the whole
# net, winding, leads and underpasses, at w, drawn d and turns
@pytest.mark.parametrize("width, inner, turns, magic_ff", [
    (5, 60.00, 1, 19.875), (5, 60.00, 2, 39.574), (5, 84.76, 3, 76.289),
    (5, 84.76, 5, 131.847), (10, 91.80, 2, 76.288), (10, 150.12, 3, 163.716),
])
def test_substrate_capacitance_near_magic_on_the_kit_cell(width, inner, turns, magic_ff):
    assert Geometry(width, 2.1, inner, turns).substrate == pytest.approx(magic_ff * 1e-15, rel=0.15)


NETLIST = """.subckt bit_90 in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90
xlsa   in   mid  vss  spiral  w=8u s=2.1u d=64.32u nr=2       $ 0.5217 nH
xlp    shm  vss  vss  spiral  w=8u s=2.1u d=71.53u nr=2
.ends bit_90
"""


def test_netlist_spirals_read_nodes_and_geometry():
    found = spiral.netlist_spirals(NETLIST)
    assert [(bit, name, nodes) for bit, name, nodes, _ in found] == [
        ("bit_90", "xlsa", ("in", "mid")), ("bit_90", "xlp", ("shm", "vss"))]
    assert found[0][3].inductance == pytest.approx(0.5217e-9, rel=1e-3)


def test_netlist_spiral_without_geometry_fails():
    with pytest.raises(SpiralError):
        spiral.netlist_spirals(NETLIST.replace("d=71.53u ", ""))
    with pytest.raises(SpiralError):
        spiral.netlist_spirals(NETLIST.replace("nr=2\n", "nr=two\n"))
