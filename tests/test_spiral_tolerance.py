# ----------------------------------------------------------------------------
# test_spiral_tolerance.py   Deck edit and threshold search of the spirals
# ----------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import sys

import pytest

from badsel.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = (ROOT / "tests" / "cases" / "spiral_bits.spice").read_text()

sys.path.insert(0, str(ROOT / "design"))
spec = importlib.util.spec_from_file_location("spiral_tolerance", ROOT / "design" / "spiral_tolerance.py")
tolerance = importlib.util.module_from_spec(spec)
sys.modules["spiral_tolerance"] = tolerance
spec.loader.exec_module(tolerance)

BOUNDS = {"rms_phase_error": ("max", 8.0), "rms_amplitude_error": ("max", 1.2),
          "return_loss": ("min", 9.0), "function": ("max", 11.25), "noise_figure": ("max", 12.5)}


def spiral(bit, instance):
    found = [item for item in tolerance.spirals(DECK) if (item.bit, item.instance) == (bit, instance)]
    assert len(found) == 1
    return found[0]


def added_lines(before, after):
    old = before.splitlines()
    return [line for line in after.splitlines() if line not in old]


# ============================================================================
# Spirals and deck edit
# ============================================================================

def test_spirals_are_those_of_the_bits_only():
    found = tolerance.spirals(DECK)
    assert [(item.bit, item.instance) for item in found] == [
        ("bit_22", "xls"), ("bit_22", "xlpa"), ("bit_90", "xls"), ("bit_90", "xlp")]
    assert found[1].henry == pytest.approx(4.333e-9)
    assert found[3].ends == ("shm",)


def test_quality_factor_is_that_of_the_model():
    assert tolerance.quality_factor(DECK, spiral("bit_22", "xlpa")) == pytest.approx(15.0, rel=1e-6)


def test_edit_adds_a_capacitor_at_each_end():
    edited = tolerance.with_end_capacitance(DECK, spiral("bit_22", "xlpa"), 8.666e-15)
    assert added_lines(DECK, edited) == ["cend_xlpa_in in vss 8.666e-15",
                                         "cend_xlpa_sha sha vss 8.666e-15"]
    lines = edited.splitlines()
    assert lines[lines.index("xlpa   in  sha  spiral  l=4.333n") + 1].startswith("cend_xlpa_in ")
    assert len(lines) == len(DECK.splitlines()) + 2


def test_edit_touches_only_the_named_bit():
    edited = tolerance.with_end_capacitance(DECK, spiral("bit_90", "xls"), 1e-15)
    assert added_lines(DECK, edited) == ["cend_xls_in in vss 1e-15", "cend_xls_mid mid vss 1e-15"]
    body = edited[edited.index(".subckt bit_90"):edited.index(".ends bit_90")]
    assert "cend_xls_in" in body


def test_edit_of_a_grounded_spiral_takes_the_hot_end_alone():
    edited = tolerance.with_end_capacitance(DECK, spiral("bit_90", "xlp"), 2e-15)
    assert added_lines(DECK, edited) == ["cend_xlp_shm shm vss 2e-15"]


def test_edit_of_a_missing_spiral_fails():
    missing = tolerance.Spiral("bit_45", "xls", ("in", "out"), 0.3e-9)
    with pytest.raises(MeasurementError):
        tolerance.with_end_capacitance(DECK, missing, 1e-15)
    grounded = tolerance.Spiral("bit_90", "xlp", ("vss", "vss"), 0.5e-9)
    with pytest.raises(MeasurementError):
        tolerance.with_end_capacitance(DECK, grounded, 1e-15)


# ============================================================================
# Margins
# ============================================================================

def test_margin_picks_the_closest_row_in_both_orders():
    near_phase = {"rms_phase_error_deg": 7.6, "rms_amplitude_error_db": 0.6,
                  "return_loss_db": 12.0, "max_state_error_deg": 5.0}
    near_match = {"rms_phase_error_deg": 4.0, "rms_amplitude_error_db": 0.6,
                  "return_loss_db": 9.18, "max_state_error_deg": 5.0}
    assert tolerance.margin(near_phase, BOUNDS, "sparams") == pytest.approx((0.05, "rms_phase_error"))
    assert tolerance.margin(near_match, BOUNDS, "sparams") == pytest.approx((0.02, "return_loss"))
    failing = dict(near_phase, return_loss_db=8.1)
    assert tolerance.margin(failing, BOUNDS, "sparams") == pytest.approx((-0.1, "return_loss"))


def test_margin_of_a_garbled_run_fails():
    with pytest.raises(MeasurementError):
        tolerance.margin({"rms_phase_error_deg": 4.0}, BOUNDS, "sparams")
    with pytest.raises(MeasurementError):
        tolerance.margin({"noise_figure_db": math.nan}, BOUNDS, "noise")


# ============================================================================
# Threshold search
# ============================================================================

@pytest.mark.parametrize("known", [0.37, 3.7, 37.0, 370.0])
def test_threshold_brackets_a_known_root(known):
    calls = []

    def margin_at(value):
        calls.append(value)
        return 1 - (value / known) ** 1.5

    low, high = tolerance.threshold(margin_at)
    assert low <= known < high
    assert high - low <= 0.02 * high
    assert len(calls) < 20


def test_threshold_of_a_kinked_margin():
    low, high = tolerance.threshold(lambda value: min(0.3 - 0.01 * value, 0.8 - 0.001 * value))
    assert low <= 30.0 < high and high - low <= 0.02 * high


def test_threshold_fails_when_never_within_limits():
    with pytest.raises(tolerance.ToleranceError):
        tolerance.threshold(lambda value: -0.1 - value)
    with pytest.raises(tolerance.ToleranceError):
        tolerance.threshold(lambda value: -0.1, start=-0.1)


def test_threshold_fails_when_never_failing():
    with pytest.raises(tolerance.ToleranceError):
        tolerance.threshold(lambda value: 1.0, ceiling=100.0)


def test_threshold_fails_on_a_garbled_run():
    def garbled(value):
        return tolerance.margin({"rms_phase_error_deg": 4.0} if value > 5 else
                                {"rms_phase_error_deg": 4.0, "rms_amplitude_error_db": 0.6,
                                 "return_loss_db": 12.0, "max_state_error_deg": 5.0},
                                BOUNDS, "sparams")[0]

    with pytest.raises(MeasurementError):
        tolerance.threshold(garbled)
    with pytest.raises(tolerance.ToleranceError):
        tolerance.threshold(lambda value: math.nan if value > 5 else 1.0)
