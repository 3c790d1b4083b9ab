# ----------------------------------------------------------------------------
# test_linearity.py   Decks, steps and lead-in check of the compression bench
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re

import numpy as np
import pytest

from badsel import linearity, measure
from badsel.measure import CENTRE_HZ, MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD   = 1.2
GRID  = 1e-12

CONVERGED = ("Circuit: * linearity0: state 15, steps 0 to 6\n\nInitial Transient Solution\n"
             "--------------------------\n\nNo. of Data Rows : 65\n")
FALLBACK  = "Note: Transient op started\nNote: Transient op finished successfully\n"


def pwl(moments, text):
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    return np.interp(moments, values[:, 0], values[:, 1])


def gain_of(step):
    """1 dB of compression at step 11 (+1 dBm) against the first three steps."""
    return -7.0 - 0.5 * max(0, step - 9)


def deck_record(deck, gain=gain_of, settling_db=0.0):
    """Level, source and output of a deck whose output follows the level's
    step with a given gain, and lies settling_db higher until the lead-in ends."""
    moments = np.arange(0, deck.stop + GRID / 2, GRID)
    level = pwl(moments, linearity.power_source(deck))
    step = np.clip(np.round(level - linearity.START_DBM).astype(int), 0, linearity.STEPS - 1)
    emf = 2 * np.sqrt(2 * 50.0 * 1e-3 * 10 ** (level / 10))
    output_db = level + np.array([gain(index) for index in step])
    output_db += np.where(moments < deck.lead - linearity.RAMP, settling_db, 0.0)
    swing = np.sqrt(2 * 50.0 * 1e-3 * 10 ** (output_db / 10))
    carrier = np.sin(2 * math.pi * CENTRE_HZ * moments)
    return moments, level, emf * carrier, swing * carrier


# ============================================================================
# Decks
# ============================================================================

def test_decks_hold_every_step_once_in_order():
    steps = [step for deck in linearity.decks() for step in range(deck.first, deck.last)]
    assert steps == list(range(linearity.STEPS))
    assert linearity.level_dbm(0) == -10.0 and linearity.level_dbm(18) == 8.0


def test_power_source_holds_the_first_step_through_the_lead_in():
    deck = linearity.Deck(1, 7, 12)
    moments = np.arange(0, deck.stop + GRID / 2, GRID)
    found = linearity.posts.plateaus(moments, pwl(moments, linearity.power_source(deck)))
    assert [setting for setting, _, _ in found] == [-3.0, -2.0, -1.0, 0.0, 1.0]
    assert found[0][2] - found[0][1] == pytest.approx(linearity.LEAD + 2.9e-9, abs=2e-12)
    for _, start, stop in found[1:]:
        assert stop - start == pytest.approx(2.9e-9, abs=2e-12)
    assert deck.stop == pytest.approx(linearity.LEAD + 5 * 3e-9)


@pytest.mark.parametrize("top, code, levels", [
    ("badsel", 15, (VDD,) * 4 + (0,)), ("badsel", 1, (VDD, 0, 0, 0, 0)),
    ("badsel", 8, (0, 0, 0, VDD, 0)), ("badsel5", 31, (VDD,) * 5)])
def test_deck_holds_its_state_from_its_operating_point(top, code, levels):
    deck = linearity.decks()[2]
    text = linearity.deck_text("* header", pathlib.Path("cells.spice"), VDD, code, deck, top)
    assert re.search(rf"^\.include .*/spice/tops/{top}\.spice$", text, re.MULTILINE)
    assert re.search(r"^xdut +rfin rfout b0 b1 b2 b3 b4 vdd 0 dut$", text, re.MULTILINE)
    for bit, level in enumerate(levels):
        value, = re.findall(rf"^vb{bit} +p{bit} 0 +(\S+)$", text, re.MULTILINE)
        assert float(value) == level
        assert re.search(rf"^rb{bit} +p{bit} b{bit} 100$", text, re.MULTILINE)
    tran, = re.findall(r"^tran .*$", text, re.MULTILINE)
    assert tran == f"tran 1.8e-12 {deck.stop:.6g}"
    assert "uic" not in text


# ============================================================================
# Steps and sweep
# ============================================================================

def test_sweep_gives_back_gain_and_compression_point():
    per_deck = [linearity.deck_steps(*deck_record(deck), deck) for deck in linearity.decks()]
    pin, pout = linearity.sweep(per_deck)
    assert pin == pytest.approx(np.arange(-10.0, 9.0), abs=0.01)
    assert pout - pin == pytest.approx([gain_of(step) for step in range(19)], abs=0.01)
    assert measure.input_p1db_dbm(pin, pout) == pytest.approx(1.0, abs=0.02)
    assert [found[2] for found in per_deck] == pytest.approx([0.0] * 4, abs=1e-4)


@pytest.mark.parametrize("settling_db, drift_db", [(0.01, -0.01), (-0.015, 0.015)])
def test_lead_in_drift_is_measured_with_its_sign(settling_db, drift_db):
    deck = linearity.decks()[3]
    *_, drift = linearity.deck_steps(*deck_record(deck, settling_db=settling_db), deck)
    assert drift == pytest.approx(drift_db, abs=0.001)


@pytest.mark.parametrize("settling_db", [0.03, -0.03])
def test_lead_in_still_moving_fails(settling_db):
    deck = linearity.decks()[1]
    with pytest.raises(MeasurementError, match="still moves"):
        linearity.deck_steps(*deck_record(deck, settling_db=settling_db), deck)


def test_deck_at_the_wrong_steps_fails():
    deck = linearity.decks()[1]
    record = deck_record(linearity.Deck(1, 8, 13))
    with pytest.raises(MeasurementError, match="expected"):
        linearity.deck_steps(*record, deck)


def test_missing_deck_fails():
    per_deck = [linearity.deck_steps(*deck_record(deck), deck) for deck in linearity.decks()[:3]]
    with pytest.raises(MeasurementError, match="16 steps, expected 19"):
        linearity.sweep(per_deck)


@pytest.mark.parametrize("text, bits, code", [(None, 4, 15), ("3.0", 4, 3), ("15", 4, 15), ("0", 4, 0),
                                              (None, 5, 31), ("16", 5, 16)])
def test_state_from_the_code_parameter(text, bits, code):
    assert linearity.state_code(text, bits) == code


@pytest.mark.parametrize("text, bits", [("16", 4), ("2.5", 4), ("-1", 4), ("fifteen", 4), ("32", 5)])
def test_code_that_is_no_state_fails(text, bits):
    with pytest.raises(MeasurementError):
        linearity.state_code(text, bits)


# ============================================================================
# Operating points
# ============================================================================

def test_deck_whose_operating_point_failed_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}:{os.environ['PATH']}")
    (tmp_path / "fake.out").write_text(CONVERGED)
    (tmp_path / "fake.err").write_text("")
    (tmp_path / "fake.err.linearity2").write_text(FALLBACK)
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "run").mkdir()
    for name, value in (("FAKE_NGSPICE_STDOUT", tmp_path / "fake.out"),
                        ("FAKE_NGSPICE_STDERR", tmp_path / "fake.err"),
                        ("FAKE_NGSPICE_RC", 0),
                        ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_VDD", VDD),
                        ("SIGNOFF_DIR", tmp_path / "run")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)

    assert linearity.main([]) == 1
    error = capsys.readouterr().err
    assert "linearity2: the operating point failed" in error
    assert "linearity0" not in error
    assert sorted(path.name for path in (tmp_path / "run").glob("*.sp")) == \
        [f"linearity{index}.sp" for index in range(4)]
