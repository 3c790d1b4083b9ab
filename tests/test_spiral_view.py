# ----------------------------------------------------------------------------
# test_spiral_view.py   Deck edits and corner limits of the spiral view
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import spiral_view as view  # noqa: E402
from badsel.measure import MeasurementError  # noqa: E402

DECK = """* two bits
.param spiral_k=0 spiral_rsub=0
.subckt bit_90 in out bit vdd vss
xlsa   in   mid  vss  spiral  w=8u s=2.1u d=64.32u nr=2
xlp    shm  vss  vss  spiral  w=8u s=2.1u d=71.53u nr=2
.ends bit_90
.subckt bit_180 in out bit vdd vss
xlsm   m1   m2   vss  spiral  w=6u s=2.1u d=57.50u nr=3
.ends bit_180
"""


def test_view_sets_scale_and_substrate():
    deck = view.with_view(DECK, 0.25, 100)
    assert ".param spiral_k=0.25 spiral_rsub=100" in deck
    assert ".param spiral_k=0 " not in deck


def test_view_of_a_deck_without_the_parameter_line_fails():
    with pytest.raises(MeasurementError):
        view.with_view(DECK.replace(".param spiral_k=0 spiral_rsub=0\n", ""), 1.0)
    with pytest.raises(MeasurementError):
        view.with_view(DECK + ".param spiral_k=0 spiral_rsub=0\n", 1.0)


def test_bit_view_touches_only_the_named_bit():
    lines = view.with_bit_view(DECK, "bit_90", 1.0).splitlines()
    assert lines[3].endswith(" k=1") and lines[4].endswith(" k=1")
    assert not lines[7].endswith(" k=1")
    with pytest.raises(MeasurementError):
        view.with_bit_view(DECK, "bit_22", 1.0)


def test_entry_test_counts_half_and_a_third():
    lines = view.entry_test(DECK)
    mid = next(line for line in lines if line.split()[:2] == ["bit_90", "mid"])
    shm = next(line for line in lines if line.split()[:2] == ["bit_90", "shm"])
    assert float(mid.split()[2]) == pytest.approx(60.4 / 2 + 5.55, abs=0.1)
    assert float(shm.split()[2]) == pytest.approx(63.9 / 3 + 5.89, abs=0.1)
    assert mid.endswith("passes")


def test_corner_limits_in_both_orders():
    corners = {corner: (0.1, "a") for corner in view.CORNERS}
    tested = {0.0: dict(corners), 0.5: dict(corners, tt=(-0.1, "return_loss")),
              1.0: dict(corners, tt=(-0.2, "rms_phase_error"), ff_cold=(-0.1, "noise_figure"))}
    lines = dict(line.split(None, 1) for line in view.corner_limits(tested))
    assert lines["tt"] == "holds to k = 0, fails at k = 0.5 (return_loss)"
    assert lines["ff_cold"] == "holds to k = 0.5, fails at k = 1 (noise_figure)"
    assert lines["ss_hot"] == "holds to k = 1, holds at every k tested"
    tested[0.0] = dict(corners, ss_cold=(-0.01, "return_loss"))
    with pytest.raises(MeasurementError):
        view.corner_limits(tested)
