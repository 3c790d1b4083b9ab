# ----------------------------------------------------------------------------
# test_function.py   Decks, operating points and phases of the function bench
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re

import numpy as np
import pytest

from badsel import function, ngspice
from badsel.measure import (
    STATES,
    STEP_DEG,
    MeasurementError,
    hold_phase_deg,
    max_state_error_deg,
    state_error_deg,
    wrap_180,
)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F0    = 13.6e9
VDD   = 1.2
STATE = np.arange(STATES)

# Streams of ngspice 45 on a small diode deck: a converged start, and a start
# whose gmin and source stepping were cut off, so that the pseudo-transient
# fallback solved it
CONVERGED = ("\nNote: No compatibility mode selected!\n\n\nCircuit: * function03: code 3\n\n"
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
             "Using SPARSE 1.3 as Direct Linear Solver\n\nInitial Transient Solution\n"
             "--------------------------\n\nNode                                   Voltage\n"
             "----                                   -------\n"
             "a                                           50\n\n\nNo. of Data Rows : 65\n"
             "binary raw file \"function03.raw\"\n"
             "Note: Simulation executed from .control section \n")
FALLBACK  = "Note: Transient op started\nNote: Transient op finished successfully\n"


def uneven_grid(t_stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.6e-12, 1.8e-12, size=int(t_stop / 0.6e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop - 0.3e-12], t_stop)


def pwl(t, text):
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    return np.interp(t, values[:, 0], values[:, 1])


def deck_record(deck, phase, swap=None, stuck=None, early=90.0):
    """Pins from the deck's own sources, and a tone that reaches its phase
    only at the end of the lead-in."""
    t = uneven_grid(deck.stop)
    pins = np.array([pwl(t, function.pin_source(bit, deck.code, VDD, deck.stop))
                     for bit in range(len(function.PINS))])
    if swap is not None:
        pins[list(swap)] = pins[list(reversed(swap))]
    if stuck is not None:
        pins[stuck, t > deck.stop / 2] = VDD - pins[stuck, 0]
    held = np.where(t < deck.lead - 20e-12, phase + early, phase)
    return t, 0.2 * np.cos(2 * math.pi * F0 * t + np.radians(held)), pins


def ideal(code):
    return 17.0 - STEP_DEG * code


# ============================================================================
# Decks
# ============================================================================

@pytest.mark.parametrize("states", [16, 32])
def test_one_deck_a_code(states):
    decks = function.decks(states)
    assert [deck.code for deck in decks] == list(range(states))
    assert len({deck.name for deck in decks}) == states
    for deck in decks:
        assert deck.stop == pytest.approx(function.LEAD + 13 / F0, rel=1e-12)


def test_deck_count_that_is_no_power_of_two_fails():
    with pytest.raises(MeasurementError, match="power of two"):
        function.decks(24)


@pytest.mark.parametrize("top, code, levels", [
    ("badsel", 1, (VDD, 0, 0, 0, 0)), ("badsel", 8, (0, 0, 0, VDD, 0)),
    ("badsel", 6, (0, VDD, VDD, 0, 0)), ("badsel", 0, (0, 0, 0, 0, 0)),
    ("badsel5", 16, (0, 0, 0, 0, VDD)), ("badsel5", 31, (VDD,) * 5)])
def test_deck_holds_its_code_from_its_operating_point(top, code, levels):
    deck = function.Deck(code)
    text = function.deck_text("* header", pathlib.Path("cells.spice"), VDD, deck, top)
    assert re.search(rf"^\.include .*/spice/tops/{top}\.spice$", text, re.MULTILINE)
    assert re.search(r"^xdut +rfin rfout b0 b1 b2 b3 b4 vdd 0 dut$", text, re.MULTILINE)
    for bit, level in enumerate(levels):
        source, = re.findall(rf"^vb{bit} +p{bit} 0 +pwl\(([^)]*)\)$", text, re.MULTILINE)
        assert pwl(np.array([0.0, deck.stop / 2, deck.stop]), source) == pytest.approx([level] * 3)
        assert re.search(rf"^rb{bit} +p{bit} b{bit} 100$", text, re.MULTILINE)
    tran, = re.findall(r"^tran .*$", text, re.MULTILINE)
    assert tran == f"tran 1.2e-12 {deck.stop:.6g}"
    assert "uic" not in text


# ============================================================================
# Phase of each deck
# ============================================================================

@pytest.mark.parametrize("phase", [30.0, -100.0, 179.0])
def test_phase_after_the_lead_in_comes_back(phase):
    deck = function.Deck(5)
    found = function.deck_phase(*deck_record(deck, phase), VDD, deck)
    assert list(found) == [5]
    assert wrap_180(found[5] - phase) == pytest.approx(0.0, abs=0.01)


def test_window_is_only_as_long_as_the_run_after_the_lead_in():
    t = uneven_grid(2e-9)
    v = 0.2 * np.cos(2 * math.pi * F0 * t)
    with pytest.raises(MeasurementError, match="shorter"):
        hold_phase_deg(t, v, F0, 1.5e-9, 2e-9, 13)


@pytest.mark.parametrize("swap", [(0, 3), (1, 2)])
def test_swapped_pins_fail(swap):
    deck = function.Deck(1 << swap[0])
    with pytest.raises(MeasurementError, match="expected"):
        function.deck_phase(*deck_record(deck, 0.0, swap=swap), VDD, deck)


@pytest.mark.parametrize("code, stuck", [(0, 2), (15, 0)])
def test_pin_that_moves_during_the_run_fails(code, stuck):
    deck = function.Deck(code)
    with pytest.raises(MeasurementError, match="expected"):
        function.deck_phase(*deck_record(deck, 0.0, stuck=stuck), VDD, deck)


def test_silent_pins_fail():
    deck = function.Deck(3)
    t, output, pins = deck_record(deck, 0.0)
    with pytest.raises(MeasurementError):
        function.deck_phase(t, output, np.zeros_like(pins), VDD, deck)


def test_sweep_gives_back_the_phase_of_every_code():
    error = np.zeros(STATES)
    error[7], error[12] = 1.25, -0.5
    per_deck = [function.deck_phase(*deck_record(deck, ideal(deck.code) - error[deck.code]), VDD, deck)
                for deck in function.decks(STATES)]
    relative, found = state_error_deg(function.sweep_phases(per_deck, STATES), bits=4)
    assert found == pytest.approx(error, abs=0.01)
    assert relative == pytest.approx(STEP_DEG * STATE + error, abs=0.01)


def test_sweep_of_32_codes_on_11p25_degree_steps():
    error = np.zeros(32)
    error[1], error[30] = 0.75, -2.0
    per_deck = [function.deck_phase(*deck_record(deck, 17.0 - 11.25 * deck.code - error[deck.code]),
                                    VDD, deck)
                for deck in function.decks(32)]
    relative, found = state_error_deg(function.sweep_phases(per_deck, 32), bits=5)
    assert found == pytest.approx(error, abs=0.01)
    assert relative == pytest.approx(11.25 * np.arange(32) + error, abs=0.01)


def test_code_measured_twice_or_never_fails():
    with pytest.raises(MeasurementError, match="two decks"):
        function.sweep_phases([{code: 0.0} for code in range(STATES)] + [{3: 0.0}], STATES)
    with pytest.raises(MeasurementError, match=r"\[5\]"):
        function.sweep_phases([{code: 0.0} for code in range(STATES) if code != 5], STATES)
    with pytest.raises(MeasurementError, match=r"\[16"):
        function.sweep_phases([{code: 0.0} for code in range(STATES)], 32)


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
# Operating points
# ============================================================================

@pytest.fixture
def fake(tmp_path, monkeypatch):
    """ngspice replaced by a script that prints each deck's given streams."""
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_STDOUT", str(tmp_path / "fake.out"))
    monkeypatch.setenv("FAKE_NGSPICE_STDERR", str(tmp_path / "fake.err"))
    monkeypatch.setenv("FAKE_NGSPICE_RC", "0")
    (tmp_path / "fake.out").write_text(CONVERGED)
    (tmp_path / "fake.err").write_text("")
    folder = tmp_path / "run"
    folder.mkdir()

    def streams(deck=None, stdout=None, stderr=None):
        if stdout is not None:
            (tmp_path / f"fake.out.{deck}").write_text(stdout)
        if stderr is not None:
            (tmp_path / f"fake.err.{deck}").write_text(stderr)
        return folder
    return streams


def texts():
    return {deck.name: f"* {deck.name}\n.end\n" for deck in function.decks(STATES)}


def test_converged_decks_pass(fake):
    folder = fake()
    seconds = function.run_decks(texts(), folder)
    assert sorted(seconds) == sorted(texts())
    assert (folder / "function15.log").read_text() == CONVERGED


@pytest.mark.parametrize("deck", ["function00", "function09"])
def test_deck_whose_operating_point_failed_fails(fake, deck):
    folder = fake(deck, stderr=FALLBACK)
    with pytest.raises(MeasurementError, match=rf"{deck}: the operating point failed") as caught:
        function.run_decks(texts(), folder)
    assert str(caught.value).count("operating point") == 1


def test_deck_without_an_operating_point_fails(fake):
    folder = fake("function04", stdout=CONVERGED.replace("Initial Transient Solution\n", ""))
    with pytest.raises(MeasurementError, match="function04: 0 converged operating points"):
        function.run_decks(texts(), folder)


def test_deck_with_two_operating_points_fails():
    with pytest.raises(MeasurementError, match="2 converged operating points"):
        ngspice.check_operating_points("function01", CONVERGED * 2, 1)


def test_failed_transient_solution_is_trouble():
    failed = CONVERGED.replace("Initial Transient Solution", "Transient solution failed -")
    assert ngspice.trouble(failed) == ["Transient solution failed -"]


def test_trouble_is_found_on_either_stream():
    assert ngspice.trouble(CONVERGED) == []
    for message in ("frobnicate: no such command available in ngspice",
                    "Warning from checkvalid: vector zz is not available or has zero length.",
                    "Error during 'write': no writable vector found.",
                    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                    "tran simulation(s) aborted",
                    "Warning: .option skipped"):
        assert ngspice.trouble(CONVERGED + message + "\n") == [message]


# ============================================================================
# Lead-in study
# ============================================================================

def test_lead_in_error_of_a_known_start():
    stop = 3e-9 + 13 / F0
    t = uneven_grid(stop)
    early = t < 0.98e-9
    v = np.where(early, 1.05, 1.0) * 0.2 * np.cos(2 * math.pi * F0 * t + np.radians(np.where(early, 48.0, 40.0)))
    phase, amplitude = function.lead_in_error(t, v, (0.0, 1e-9, 2e-9))
    assert phase == pytest.approx([8.0, 0.0, 0.0], abs=0.01)
    assert amplitude == pytest.approx([0.05, 0.0, 0.0], abs=1e-4)


def test_lead_in_overlapping_the_last_window_fails():
    stop = 2e-9
    t = uneven_grid(stop)
    v = 0.2 * np.cos(2 * math.pi * F0 * t)
    with pytest.raises(MeasurementError, match="overlaps"):
        function.lead_in_error(t, v, (0.5e-9,))
