# ----------------------------------------------------------------------------
# test_function.py   Word decoding and phases of the function bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from badsel import function, ngspice
from badsel.measure import (
    GRAY,
    STATES,
    STEP_DEG,
    MeasurementError,
    check_words,
    hold_phase_deg,
    holds,
    max_state_error_deg,
    state_error_deg,
    wrap_180,
)

F0    = 13.6e9
VDD   = 1.2
STATE = np.arange(STATES)


def uneven_grid(t_stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.6e-12, 1.8e-12, size=int(t_stop / 0.6e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def pwl(t, text):
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    return np.interp(t, values[:, 0], values[:, 1])


def deck_record(deck, phase_of, swap=None, stuck=None):
    """Pins from the deck's own sources, and a tone whose phase follows the code."""
    t = uneven_grid(deck.stop)
    pins = np.array([pwl(t, function.pin_source(bit, deck.start, deck.codes, VDD))
                     for bit in range(4)])
    if swap is not None:
        pins[list(swap)] = pins[list(reversed(swap))]
    if stuck is not None:
        pins[stuck] = 0.0

    # each code's phase from its edge on
    edges = function.LEAD + function.HOLD * np.arange(len(deck.codes))
    held = np.searchsorted(edges, t, side="right")
    phase = np.array([phase_of(([deck.start] + list(deck.codes))[index]) for index in held])
    return t, 0.2 * np.cos(2 * math.pi * F0 * t + np.radians(phase)), pins


def ideal(code):
    return 17.0 - STEP_DEG * code


# ============================================================================
# Word decoding
# ============================================================================

def test_decks_cover_the_gray_sequence_once():
    decks = function.decks()
    assert [deck.start for deck in decks] == [8, 2, 4, 14]
    assert [code for deck in decks for code in deck.codes] == list(GRAY)
    for deck in decks:
        for before, after in zip((deck.start,) + deck.codes, deck.codes):
            assert bin(before ^ after).count("1") == 1


@pytest.mark.parametrize("deck", function.decks(), ids=lambda deck: deck.name)
def test_deck_pins_hold_their_codes(deck):
    t, _, pins = deck_record(deck, ideal)
    found = holds(t, pins, VDD)
    check_words(found, (deck.start, *deck.codes))
    assert found[0][1] == 0.0
    assert found[1][1] == pytest.approx(function.LEAD + function.EDGE, abs=5e-12)
    for _, start, stop in found[1:]:
        assert stop - start == pytest.approx(function.HOLD - function.EDGE, abs=5e-12)


@pytest.mark.parametrize("deck", function.decks(), ids=lambda deck: deck.name)
def test_swapped_pins_fail(deck):
    t, _, pins = deck_record(deck, ideal, swap=(0, 1))
    with pytest.raises(MeasurementError, match="expected"):
        check_words(holds(t, pins, VDD), (deck.start, *deck.codes))


def test_pin_that_never_rises_fails():
    deck = function.decks()[1]
    t, output, pins = deck_record(deck, ideal, stuck=2)
    with pytest.raises(MeasurementError, match="expected"):
        function.deck_phases(t, output, pins, VDD, deck)


def test_silent_pins_fail():
    deck = function.decks()[0]
    t, output, pins = deck_record(deck, ideal)
    with pytest.raises(MeasurementError):
        function.deck_phases(t, output, np.zeros_like(pins), VDD, deck)


# ============================================================================
# Phase of each hold
# ============================================================================

@pytest.mark.parametrize("phase", [30.0, -100.0, 179.0])
def test_tone_of_known_phase_comes_back(phase):
    t = uneven_grid(4e-9)
    v = 0.2 * np.cos(2 * math.pi * F0 * t + np.radians(np.where(t < 2e-9, phase + 90.0, phase)))
    change = int(np.searchsorted(t, 2e-9))
    assert hold_phase_deg(t, v, F0, t[change], t[-1], 13) == pytest.approx(phase, abs=0.01)
    earlier = hold_phase_deg(t, v, F0, 0.0, t[change - 1], 13)
    assert wrap_180(earlier - phase - 90.0) == pytest.approx(0.0, abs=0.01)


def test_hold_shorter_than_window_fails():
    t = uneven_grid(2e-9)
    v = 0.2 * np.cos(2 * math.pi * F0 * t)
    with pytest.raises(MeasurementError, match="shorter"):
        hold_phase_deg(t, v, F0, 1.5e-9, 2e-9, 13)


def test_sweep_gives_back_the_phase_of_every_code():
    error = np.zeros(STATES)
    error[7], error[12] = 1.25, -0.5
    phase_of = lambda code: ideal(code) - error[code]

    per_deck = [function.deck_phases(*deck_record(deck, phase_of), VDD, deck)
                for deck in function.decks()]
    relative, found = state_error_deg(function.sweep_phases(per_deck))
    assert found == pytest.approx(error, abs=0.01)
    assert relative == pytest.approx(STEP_DEG * STATE + error, abs=0.01)


def test_code_measured_twice_or_never_fails():
    with pytest.raises(MeasurementError, match="two decks"):
        function.sweep_phases([{code: 0.0 for code in range(STATES)}, {3: 0.0}])
    with pytest.raises(MeasurementError, match=r"\[5\]"):
        function.sweep_phases([{code: 0.0 for code in range(STATES) if code != 5}])


# ============================================================================
# Worst state error
# ============================================================================

@pytest.mark.parametrize("first, second", [(2.0, -5.0), (-5.0, 2.0), (5.0, -2.0), (-2.0, 5.0)])
def test_worst_of_two_unequal_errors(first, second):
    error = np.zeros(STATES)
    error[3], error[15] = first, second
    phase = 100.0 - STEP_DEG * STATE - error
    assert max_state_error_deg(phase) == pytest.approx(5.0, abs=1e-9)
    assert state_error_deg(phase)[1][[3, 15]] == pytest.approx([first, second], abs=1e-9)


# ============================================================================
# ngspice messages
# ============================================================================

def test_trouble_is_found_on_either_stream():
    clean = ("Note: No compatibility mode selected!\nCircuit: * function0\n"
             "Initial Transient Solution\nNo. of Data Rows : 3344\n"
             "binary raw file \"function0.raw\"\nNote: Simulation executed from .control section\n")
    assert ngspice.trouble(clean) == []
    for message in ("frobnicate: no such command available in ngspice",
                    "Warning from checkvalid: vector zz is not available or has zero length.",
                    "Error during 'write': no writable vector found.",
                    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                    "tran simulation(s) aborted",
                    "Warning: .option skipped"):
        assert ngspice.trouble(clean + message + "\n") == [message]
