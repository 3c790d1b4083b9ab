# ----------------------------------------------------------------------------
# test_spiral_tolerance.py   Deck edit and threshold search of the spirals
# ----------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import sys

import pytest

from badsel.measure import MeasurementError
from badsel.spiral import Geometry

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = (ROOT / "spice" / "spiral.spice").read_text()
BITS = (ROOT / "tests" / "cases" / "spiral_bits.spice").read_text()
DECK = MODEL + BITS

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


def changed_lines(before, after):
    pairs = zip(before.splitlines(), after.splitlines())
    return [(old, new) for old, new in pairs if old != new]


def bit_deck(line):
    return MODEL + f".subckt bit_45 in out bit vdd vss\n{line}\n.ends bit_45\n"


# ============================================================================
# Spirals of the deck
# ============================================================================

def test_spirals_are_those_of_the_bits_only():
    found = tolerance.spirals(DECK)
    assert [(item.bit, item.instance) for item in found] == [
        ("bit_22", "xls"), ("bit_22", "xlpa"), ("bit_90", "xlsa"), ("bit_90", "xlsb"), ("bit_90", "xlp")]
    assert found[1].geometry == Geometry(4, 2.1, 61.11, 6)
    assert found[1].henry == pytest.approx(4.333e-9, rel=1e-3)
    assert found[0].henry == pytest.approx(0.2142e-9, rel=1e-3)


def test_substrate_pin_is_not_a_node():
    assert spiral("bit_22", "xls").nodes == ("in", "out")
    assert spiral("bit_22", "xls").ends == ("in", "out")


def test_grounded_spiral_has_one_hot_end():
    grounded = spiral("bit_90", "xlp")
    assert grounded.nodes == ("shm", "vss")
    assert grounded.ends == ("shm",)


@pytest.mark.parametrize("line", [
    "xls in out vss spiral w=11u s=2.1u d=38.24u",
    "xls in out vss spiral w=11u s=2.1u d=38.24u nr=2 l=0.3n",
    "xls in out vss spiral w=11u s=2.1u d=abc nr=2",
    "xls in out vss spiral w=11u s=2.1u d=38.24u nr=2.5",
    "xls in out vss spiral w=11u s=2.1u d=-38u nr=2",
    "xls in out vss spiral w=11u s=2.1u d=38.24u nr=2 w=12u",
    "xls in out spiral w=11u s=2.1u d=38.24u nr=2",
    "xls in out vss spiral w=11u s 2.1u d=38.24u nr=2",
    "xls in out spiral l=0.303n",
])
def test_garbled_geometry_fails(line):
    with pytest.raises(MeasurementError):
        tolerance.spirals(bit_deck(line))


def test_twin_is_the_mirror_of_the_same_geometry():
    found = tolerance.spirals(DECK)
    assert tolerance.twin_of(spiral("bit_90", "xlsb"), found) == spiral("bit_90", "xlsa")
    assert tolerance.twin_of(spiral("bit_90", "xlsa"), found) is None
    assert tolerance.twin_of(spiral("bit_90", "xlp"), found) is None


# ============================================================================
# Quality factor from the resistance expression
# ============================================================================

def test_quality_factor_is_that_of_the_model():
    assert tolerance.quality_factor(DECK, spiral("bit_22", "xlpa")) == pytest.approx(15.0, rel=1e-6)
    assert tolerance.quality_factor(DECK, spiral("bit_90", "xlp")) == pytest.approx(15.0, rel=1e-6)


def test_quality_factor_follows_the_expression():
    halved = DECK.replace("*lsp/15}", "*lsp/30}")
    assert halved != DECK
    assert tolerance.quality_factor(halved, spiral("bit_22", "xls")) == pytest.approx(30.0, rel=1e-6)
    fixed = DECK.replace(".param rsp={2*3.14159265*13.6e9*lsp/15}", ".param rsp={1.2}")
    assert fixed != DECK
    expected = 2 * math.pi * 13.6e9 * spiral("bit_90", "xlp").henry / 1.2
    assert tolerance.quality_factor(fixed, spiral("bit_90", "xlp")) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("*lsp/15}", "*lsp/q}"),
    ("*lsp/15}", "*lsp/0}"),
    ("*lsp/15}", "*lsp/}"),
    (".param rsp=", ".param rseries="),
    (".param rsp={2", ".param rsp={1} rsp={2"),
    (".subckt spiral", ".subckt coil"),
])
def test_garbled_resistance_fails(old, new):
    garbled = DECK.replace(old, new, 1)
    assert garbled != DECK
    with pytest.raises(MeasurementError):
        tolerance.quality_factor(garbled, spiral("bit_22", "xls"))


# ============================================================================
# Deck edits
# ============================================================================

def test_edit_adds_a_capacitor_at_each_end():
    edited = tolerance.with_end_capacitance(DECK, spiral("bit_22", "xlpa"), 8.666e-15)
    assert added_lines(DECK, edited) == ["cend_xlpa_in in vss 8.666e-15",
                                         "cend_xlpa_sha sha vss 8.666e-15"]
    lines = edited.splitlines()
    position = next(index for index, line in enumerate(lines) if line.startswith("xlpa "))
    assert lines[position + 1].startswith("cend_xlpa_in ")
    assert len(lines) == len(DECK.splitlines()) + 2


def test_edit_touches_only_the_named_bit():
    edited = tolerance.with_end_capacitance(DECK, spiral("bit_22", "xls"), 1e-15)
    assert added_lines(DECK, edited) == ["cend_xls_in in vss 1e-15", "cend_xls_out out vss 1e-15"]
    body = edited[edited.index(".subckt bit_22"):edited.index(".ends bit_22")]
    assert "cend_xls_in" in body


def test_edit_of_a_grounded_spiral_takes_the_hot_end_alone():
    edited = tolerance.with_end_capacitance(DECK, spiral("bit_90", "xlp"), 2e-15)
    assert added_lines(DECK, edited) == ["cend_xlp_shm shm vss 2e-15"]


def test_edit_of_a_missing_spiral_fails():
    missing = tolerance.Spiral("bit_45", "xls", ("in", "out"), Geometry(11, 2.1, 38.24, 2))
    with pytest.raises(MeasurementError):
        tolerance.with_end_capacitance(DECK, missing, 1e-15)
    with pytest.raises(MeasurementError):
        tolerance.with_inductance_scale(DECK, missing, 1.1)
    grounded = tolerance.Spiral("bit_90", "xlp", ("vss", "vss"), Geometry(8, 2.1, 31.61, 3))
    with pytest.raises(MeasurementError):
        tolerance.with_end_capacitance(DECK, grounded, 1e-15)


def test_lscale_edit_touches_only_the_named_spiral():
    edited = tolerance.with_inductance_scale(DECK, spiral("bit_90", "xlsa"), 1.1)
    assert changed_lines(DECK, edited) == [
        ("xlsa   in   mid  vss  spiral  w=8u s=2.1u d=64.32u nr=2",
         "xlsa   in   mid  vss  spiral  w=8u s=2.1u d=64.32u nr=2 lscale=1.1")]
    assert len(edited.splitlines()) == len(DECK.splitlines())


def test_lscale_goes_before_an_inline_comment():
    edited = tolerance.with_inductance_scale(DECK, spiral("bit_22", "xls"), 0.87)
    [(_, new)] = changed_lines(DECK, edited)
    assert new.startswith("xls ")
    assert new.endswith("nr=2 lscale=0.87 $ 0.2142 nH")


def test_lscale_edit_fails_without_the_parameter():
    old_model = DECK.replace(" lscale=1 ", " ", 1)
    assert old_model != DECK
    with pytest.raises(MeasurementError):
        tolerance.with_inductance_scale(old_model, spiral("bit_22", "xls"), 1.1)
    twice = tolerance.with_inductance_scale(DECK, spiral("bit_22", "xls"), 1.1)
    with pytest.raises(MeasurementError):
        tolerance.with_inductance_scale(twice, spiral("bit_22", "xls"), 1.2)
    with pytest.raises(MeasurementError):
        tolerance.with_inductance_scale(DECK, spiral("bit_22", "xls"), 0.0)


def test_sweeps_move_lscale_down_and_up():
    down = tolerance.SHORTER.edit(DECK, spiral("bit_90", "xlp"), 0.15)
    up = tolerance.LONGER.edit(DECK, spiral("bit_90", "xlp"), 0.15)
    assert changed_lines(DECK, down)[0][1].endswith(" lscale=0.85")
    assert changed_lines(DECK, up)[0][1].endswith(" lscale=1.15")
    capacitance = tolerance.CAPACITANCE.edit(DECK, spiral("bit_90", "xlp"), 10.0)
    farads = 10.0 * spiral("bit_90", "xlp").nanohenry * 1e-15
    assert added_lines(DECK, capacitance) == [f"cend_xlp_shm shm vss {farads:.6g}"]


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


# ============================================================================
# Inductance range
# ============================================================================

class FakeTrials:
    """Margins of a known inductance range, read back from the edited deck."""

    def __init__(self, lowest, highest):
        self.lowest, self.highest = lowest, highest
        self.baseline = {"tt": 0.3, "ss_cold": 0.3, "ss_hot": 0.3, "ff_cold": 0.3, "noise": 0.2}

    def judge(self, spiral, sweep, value, order, every=False):
        deck = sweep.edit(DECK, spiral, value)
        [(_, line)] = changed_lines(DECK, deck)
        scale = float(line.split("lscale=")[1].split()[0])
        below = (scale - self.lowest) / (1 - self.lowest)
        above = (self.highest - scale) / (self.highest - 1)
        if below < above:
            return below, "rms_phase_error", "ss_hot", {"noise": 0.2}
        return above, "return_loss", "ff_cold", {"noise": 0.2}


@pytest.mark.parametrize("lowest, highest", [(0.85, 1.12), (0.93, 1.3)])
def test_inductance_range_is_found_on_both_sides(lowest, highest):
    trials = FakeTrials(lowest, highest)
    low = tolerance.search(trials, spiral("bit_90", "xlp"), tolerance.SHORTER, list(tolerance.CORNERS))
    high = tolerance.search(trials, spiral("bit_90", "xlp"), tolerance.LONGER, list(tolerance.CORNERS))
    assert lowest <= 1 - low.passing < lowest + 0.02 * (1 - lowest)
    assert 1 - low.failing <= lowest
    assert highest - 0.02 * (highest - 1) < 1 + high.passing <= highest
    assert 1 + high.failing >= highest
    assert (low.row, low.corner) == ("rms_phase_error", "ss_hot")
    assert (high.row, high.corner) == ("return_loss", "ff_cold")
    assert low.how == high.how == "searched"


def test_inductance_range_held_at_the_ceiling_is_marked():
    trials = FakeTrials(0.02, 1.12)
    low = tolerance.search(trials, spiral("bit_90", "xlp"), tolerance.SHORTER, list(tolerance.CORNERS))
    assert low.passing == tolerance.SHORTEST and low.failing is None
    assert low.how == "held at the ceiling"


def test_end_capacitance_still_fails_at_its_ceiling():
    class Holding(FakeTrials):
        def judge(self, spiral, sweep, value, order, every=False):
            return 0.3, "return_loss", "tt", {"noise": 0.2}

    with pytest.raises(tolerance.ToleranceError):
        tolerance.search(Holding(0.5, 2.0), spiral("bit_90", "xlp"), tolerance.CAPACITANCE,
                         list(tolerance.CORNERS))


def test_mirror_takes_its_twin_bracket_or_is_searched():
    trials = FakeTrials(0.85, 1.12)
    twin = tolerance.search(trials, spiral("bit_90", "xlsa"), tolerance.LONGER, list(tolerance.CORNERS))
    checked = tolerance.check_mirror(trials, spiral("bit_90", "xlsb"), tolerance.LONGER,
                                     spiral("bit_90", "xlsa"), twin, list(tolerance.CORNERS))
    assert (checked.passing, checked.failing) == (twin.passing, twin.failing)
    assert checked.how == "checked at xlsa's bracket"
    wider = FakeTrials(0.85, 1.2)
    searched = tolerance.check_mirror(wider, spiral("bit_90", "xlsb"), tolerance.LONGER,
                                      spiral("bit_90", "xlsa"), twin, list(tolerance.CORNERS))
    assert 1.19 < 1 + searched.passing <= 1.2
    assert searched.how == "searched (xlsa's bracket did not hold)"


def test_record_line_puts_each_side_in_its_column():
    bounds = {"cend": tolerance.Bound(20.0, 20.3, "return_loss", "tt", 0.05, "searched"),
              "lscale_low": tolerance.Bound(0.15, 0.153, "rms_phase_error", "ss_hot", 0.05, "searched"),
              "lscale_high": tolerance.Bound(0.12, 0.122, "function", "ff_cold", 0.05, "searched")}
    line = tolerance.record_line(spiral("bit_90", "xlp"), 15.0, bounds)
    fields = dict(zip(tolerance.HEADER.split(), line.split()))
    assert fields["lscale_low"] == "0.8500" and fields["lscale_high"] == "1.1200"
    assert (fields["low_row"], fields["low_corner"]) == ("rms_phase_error", "ss_hot")
    assert (fields["high_row"], fields["high_corner"]) == ("function", "ff_cold")
    assert fields["ff_per_nh"] == "20.00" and fields["ends"] == "1"
    assert fields["how"] == "searched"
