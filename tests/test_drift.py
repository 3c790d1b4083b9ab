# ----------------------------------------------------------------------------
# test_drift.py   Known answers for the temperature drift record
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from badsel import drift
from badsel.measure import STATES, MeasurementError
from badsel.rawfile import RawFileError

FREQUENCY = np.linspace(13.4e9, 13.8e9, 41)
DECK      = "* run at tt, 1.2 V, {temp} C\n.temp {temp}\n.param vdd=1.2\n.param vdd=1.2\n"


def transmission(lag_deg, loss_db):
    """S21 of every state, flat over the band, from its lag and loss."""
    lag = np.asarray(lag_deg, dtype=float)[:, np.newaxis]
    gain = 10 ** (-np.asarray(loss_db, dtype=float)[:, np.newaxis] / 20)
    return gain * np.exp(-1j * np.radians(lag)) * np.ones(FREQUENCY.size)


def ideal_lag(offset_deg=30.0):
    return offset_deg + 22.5 * np.arange(STATES)


def run(temp, phase, loss, corner="tt", vdd=1.2):
    return drift.Run(corner, temp, vdd, np.asarray(phase, dtype=float),
                     np.asarray(loss, dtype=float), 1.0)


def write_run(folder, corner, temp, lag_deg, loss_db):
    """A run folder as signoff leaves it, with an ASCII raw file of the
    forward and reverse analyses of every state."""
    run_folder = folder / "spec" / "sparams" / corner
    run_folder.mkdir(parents=True)
    (run_folder / "run.sp").write_text(DECK.format(temp=temp))

    s21 = transmission(lag_deg, loss_db)
    text = []
    for state in range(STATES):
        for rfin, rfout in ((np.full(FREQUENCY.size, 0.5), s21[state] / 2),
                            (s21[state] / 2, np.full(FREQUENCY.size, 0.5))):
            text += ["Title: sparams", "Plotname: AC Analysis", "Flags: complex",
                     "No. Variables: 3", f"No. Points: {FREQUENCY.size}", "Variables:",
                     "\t0\tfrequency\tfrequency", "\t1\tv(rfin)\tvoltage",
                     "\t2\tv(rfout)\tvoltage", "Values:"]
            for point, hertz in enumerate(FREQUENCY):
                text += [f" {point}\t{hertz:.10e},0.0",
                         f"\t{rfin[point].real:.12e},{rfin[point].imag:.12e}",
                         f"\t{rfout[point].real:.12e},{rfout[point].imag:.12e}"]
    (run_folder / "sparams.raw").write_text("\n".join(text) + "\n")
    return run_folder


# ============================================================================
# Figures of one run
# ============================================================================

def test_phase_loss_and_rms_of_known_states():
    lag = ideal_lag()
    lag[3] += 2.0
    loss = 6.0 + 0.1 * np.arange(STATES)

    phase, found_loss, rms = drift.state_figures(FREQUENCY, transmission(lag, loss))

    expected = 22.5 * np.arange(STATES)
    expected[3] += 2.0
    assert phase == pytest.approx(expected, abs=1e-9)
    assert found_loss == pytest.approx(loss, abs=1e-9)
    assert rms == pytest.approx(0.5, abs=1e-9)


def test_more_lag_reads_as_more_relative_phase():
    lag = ideal_lag()
    lag[5] -= 1.0
    phase, _, _ = drift.state_figures(FREQUENCY, transmission(lag, np.full(STATES, 6.0)))
    assert phase[5] == pytest.approx(111.5, abs=1e-9)


def test_band_without_centre_fails():
    with pytest.raises(MeasurementError, match="13.6 GHz"):
        drift.state_figures(FREQUENCY + 5e6, transmission(ideal_lag(), np.full(STATES, 6.0)))


def test_deck_settings():
    assert drift.deck_settings(DECK.format(temp=-40), "run.sp") == (-40.0, 1.2)


@pytest.mark.parametrize("text, message", [
    (".param vdd=1.2\n", "0 temperature lines"),
    (".temp 27\n.temp 85\n.param vdd=1.2\n", "2 temperature lines"),
    (".temp hot\n.param vdd=1.2\n", "temperature is not a number"),
    (".temp 27\n", r"supplies \[\]"),
    (".temp 27\n.param vdd=1.2\n.param vdd=1.08\n", r"supplies \[1.08, 1.2\]"),
])
def test_garbled_deck_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        drift.deck_settings(text, "run.sp")


# ============================================================================
# Run folders
# ============================================================================

def test_run_read_back_from_its_folder(tmp_path):
    lag = ideal_lag()
    lag[14] += 3.0
    loss = np.linspace(6.0, 9.0, STATES)
    write_run(tmp_path, "tt_hot", 85, lag, loss)

    found = drift.read_run(tmp_path, "tt_hot")

    assert (found.corner, found.temp, found.vdd) == ("tt_hot", 85.0, 1.2)
    assert found.phase_deg[14] == pytest.approx(318.0, abs=1e-6)
    assert found.loss_db == pytest.approx(loss, abs=1e-6)
    assert found.rms_phase_error_deg == pytest.approx(0.75, abs=1e-6)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="did not run at tt_cold"):
        drift.read_run(tmp_path, "tt_cold")


def test_raw_file_cut_short_fails(tmp_path):
    folder = write_run(tmp_path, "tt", 27, ideal_lag(), np.full(STATES, 6.0))
    raw = folder / "sparams.raw"
    raw.write_bytes(raw.read_bytes()[:-2000])

    with pytest.raises(RawFileError):
        drift.read_run(tmp_path, "tt")


def test_command_names_the_missing_corner(tmp_path, capsys):
    write_run(tmp_path, "tt", 27, ideal_lag(), np.full(STATES, 6.0))
    assert drift.main([str(tmp_path), "tt,tt_hot"]) == 1
    assert "did not run at tt_hot" in capsys.readouterr().err


# ============================================================================
# Drift over the range
# ============================================================================

def test_change_is_hot_minus_cold():
    cold = run(-40, 22.5 * np.arange(STATES), np.full(STATES, 6.0))
    hot = run(85, 22.5 * np.arange(STATES) + 1.5, np.full(STATES, 7.0))
    phase, loss = drift.changes(cold, hot)
    assert phase == pytest.approx(np.full(STATES, 1.5))
    assert loss == pytest.approx(np.full(STATES, 1.0))


def test_phase_change_across_360_is_small():
    cold_phase = np.zeros(STATES)
    hot_phase = np.zeros(STATES)
    cold_phase[15], hot_phase[15] = 359.5, 0.5
    phase, _ = drift.changes(run(-40, cold_phase, np.zeros(STATES)), run(85, hot_phase, np.zeros(STATES)))
    assert phase[15] == pytest.approx(1.0)


def test_runs_are_ordered_by_temperature_whatever_their_order():
    cold = run(-40, np.zeros(STATES), np.full(STATES, 6.0), "tt_cold")
    middle = run(27, np.zeros(STATES), np.full(STATES, 6.5), "tt")
    hot = run(85, np.zeros(STATES), np.full(STATES, 7.0), "tt_hot")
    assert [found.corner for found in drift.ordered([hot, cold, middle])] == ["tt_cold", "tt", "tt_hot"]
    assert drift.report([hot, middle, cold]) == drift.report([cold, middle, hot])
    assert "largest loss change: state 0, +1.0000 dB" in drift.report([hot, cold])


@pytest.mark.parametrize("runs, message", [
    ([run(27, np.zeros(STATES), np.zeros(STATES))], "at least two"),
    ([run(27, np.zeros(STATES), np.zeros(STATES)), run(27, np.zeros(STATES), np.zeros(STATES))],
     "each must have its own"),
    ([run(-40, np.zeros(STATES), np.zeros(STATES)),
      run(85, np.zeros(STATES), np.zeros(STATES), vdd=1.08)], "supplies"),
])
def test_runs_that_make_no_drift_fail(runs, message):
    with pytest.raises(MeasurementError, match=message):
        drift.ordered(runs)


@pytest.mark.parametrize("first, second", [(2, 9), (9, 2)])
def test_largest_change_in_either_place(first, second):
    change = np.zeros(STATES)
    change[first], change[second] = 1.0, -3.0
    assert drift.worst_change(change) == (second, -3.0)
    change[first], change[second] = 3.0, -1.0
    assert drift.worst_change(change) == (first, 3.0)


@pytest.mark.parametrize("change", [np.zeros(15), np.where(np.arange(STATES) == 4, np.nan, 0.0)])
def test_garbled_change_fails(change):
    with pytest.raises(MeasurementError, match="16 states"):
        drift.worst_change(change)
