# ----------------------------------------------------------------------------
# test_posts.py   Known answers for the bench post decisions
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
import skrf

from badsel import posts
from badsel.measure import CENTRE_HZ, MeasurementError

STEP = 1e-12


def tone(time, phase_deg, amplitude=0.2):
    return amplitude * np.cos(2 * math.pi * CENTRE_HZ * time + np.radians(phase_deg))


# ============================================================================
# Word edges
# ============================================================================

def word_record(rise=1e-9, fall=17e-9, stop=33e-9, high=1.2):
    time = np.arange(0, stop, 10e-12)
    word = np.interp(time, [0, rise, rise + 100e-12, fall, fall + 100e-12, stop],
                     [0, 0, high, high, 0, 0])
    return time, word


def test_word_edges_are_found_at_half_swing():
    time, word = word_record()
    rise, fall, rest_end = posts.word_edges(time, word)
    assert rise == pytest.approx(1.05e-9, abs=11e-12)
    assert fall == pytest.approx(17.05e-9, abs=11e-12)
    assert rest_end == pytest.approx(17.0e-9, abs=11e-12)


def test_word_that_never_rises_fails():
    time, _ = word_record()
    with pytest.raises(MeasurementError, match="never rises"):
        posts.word_edges(time, np.zeros_like(time))


def test_word_that_starts_high_or_steps_twice_fails():
    time, word = word_record()
    with pytest.raises(MeasurementError, match="half swing"):
        posts.word_edges(time, 1.2 - word)
    doubled = np.maximum(word, np.roll(word, time.size // 2 + 50))
    with pytest.raises(MeasurementError, match="half swing"):
        posts.word_edges(time, doubled)


# ============================================================================
# Settling
# ============================================================================

def settling_record(edge, step=1e-9, stop=17e-9, final=-120.0):
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = np.where(time < edge, 0.0, final)
    return time, tone(time, phase), step, stop


@pytest.mark.parametrize("delay", [0.0, 3e-9])
def test_late_edge_reads_late(delay):
    time, output, step, stop = settling_record(edge=1e-9 + delay)
    settle = posts.settle_ns(time, output, step, stop)
    # two-period windows give 0.147 ns of resolution
    assert settle == pytest.approx(delay * 1e9, abs=0.16)


def test_late_edge_reads_longer_than_early_edge():
    early = posts.settle_ns(*settling_record(edge=1.5e-9))
    late = posts.settle_ns(*settling_record(edge=4.0e-9))
    assert late - early == pytest.approx(2.5, abs=0.16)


def test_phase_still_moving_at_hold_end_fails():
    time = np.arange(0, 17e-9 + STEP / 2, STEP)
    ramp = np.where(time < 1e-9, 0.0, -40.0 * (time - 1e-9) / 16e-9)
    with pytest.raises(MeasurementError, match="still moves"):
        posts.settle_ns(time, tone(time, ramp), 1e-9, 17e-9)


def test_short_hold_fails():
    time, output, _, _ = settling_record(edge=1e-9)
    with pytest.raises(MeasurementError, match="too short"):
        posts.settle_ns(time, output, 1e-9, 4e-9)


# ============================================================================
# Compression
# ============================================================================

def staircase(gain_db, offsets=None, start=-10.0, steps=12, hold=3e-9, ramp=100e-12):
    """Source and load waveforms of a power staircase through a stage whose
    gain on each step is gain_db[k]; offsets[k] moves the source alone."""
    offsets = np.zeros(steps) if offsets is None else np.asarray(offsets)
    time = np.arange(0, steps * hold, STEP)
    index = np.minimum((time // hold).astype(int), steps - 1)
    within = time - index * hold
    climbing = np.clip((within - hold + ramp) / ramp, 0.0, 1.0)
    level = start + index + climbing
    level = np.where(climbing > 0, level, start + index)

    watts = 1e-3 * 10 ** ((start + index + offsets[index]) / 10)
    emf = 2 * np.sqrt(2 * 50.0 * watts)
    out_watts = 1e-3 * 10 ** ((start + index + np.asarray(gain_db)[index]) / 10)
    swing = np.sqrt(2 * 50.0 * out_watts)
    return time, level, emf * np.sin(2 * math.pi * CENTRE_HZ * time), \
        swing * np.sin(2 * math.pi * CENTRE_HZ * time)


def test_plateaus_of_a_staircase():
    time, level, _, _ = staircase(np.full(12, -8.0))
    found = posts.plateaus(time, level)
    assert [setting for setting, _, _ in found] == list(np.arange(-10.0, 2.0))
    for setting, start, stop in found:
        assert stop - start == pytest.approx(2.9e-9, abs=3e-12)


def test_compression_sweep_gives_back_power_and_gain():
    gain = -8.0 - np.clip(np.arange(12) - 6.0, 0, None) * 0.5
    time, level, source, output = staircase(gain)
    pin, pout = posts.compression_sweep(time, level, source, output)
    assert pin == pytest.approx(np.arange(-10.0, 2.0), abs=0.01)
    assert pout - pin == pytest.approx(gain, abs=0.01)


def test_step_off_by_0p2_db_fails():
    offsets = np.zeros(12)
    offsets[5] = 0.2
    time, level, source, output = staircase(np.full(12, -8.0), offsets)
    with pytest.raises(MeasurementError, match="source gives"):
        posts.compression_sweep(time, level, source, output)


def test_level_that_never_rests_fails():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(MeasurementError, match="never rests"):
        posts.compression_sweep(time, time * 1e9, tone(time, 0), tone(time, 0))


# ============================================================================
# Noise
# ============================================================================

def density_for(figure_db, points=3):
    """Input-referred density in V/sqrt(Hz) that gives figure_db from 50 ohm."""
    added = (10 ** (figure_db / 10) - 1) * 4 * 1.380649e-23 * 290 * 50
    return np.full(points, math.sqrt(added))


@pytest.mark.parametrize("figures", [(9.0, 11.5), (11.5, 9.0)])
def test_worst_noise_state_in_both_orders(figures):
    values = posts.state_noise_figures_db([density_for(figure) for figure in figures])
    assert values == pytest.approx(figures, abs=1e-9)
    state, worst = posts.worst_state(values)
    assert worst == pytest.approx(11.5, abs=1e-9)
    assert state == figures.index(11.5)


def test_noise_worst_over_frequency_within_a_state():
    density = np.concatenate([density_for(6.0, 1), density_for(7.0, 1)])
    assert posts.state_noise_figures_db([density])[0] == pytest.approx(7.0, abs=1e-9)


@pytest.mark.parametrize("figures", [[], [1.0, float("nan")]])
def test_worst_state_refuses_empty_or_nan(figures):
    with pytest.raises(MeasurementError):
        posts.worst_state(figures)


def test_no_noise_spectrum_fails():
    with pytest.raises(MeasurementError, match="no state"):
        posts.state_noise_figures_db([])


# ============================================================================
# Bits alone
# ============================================================================

def line(phase_deg, loss_db=0.0, match=0.0):
    return 10 ** (-loss_db / 20) * np.exp(-1j * np.radians(phase_deg)), match


@pytest.mark.parametrize("ideal, step", [(22.5, 23.0), (180.0, 178.0)])
def test_bit_step_of_two_lines(ideal, step):
    reference, delay = line(10.0, 1.0), line(10.0 + step, 2.0)
    figures = posts.bit_step_figures([reference[0], delay[0]], [0.1, -0.2], ideal)
    assert figures["step_deg"] == pytest.approx(step, abs=1e-9)
    assert figures["step_error_deg"] == pytest.approx(abs(step - ideal), abs=1e-9)
    assert figures["loss_reference_db"] == pytest.approx(1.0, abs=1e-9)
    assert figures["loss_delay_db"] == pytest.approx(2.0, abs=1e-9)
    assert figures["input_return_loss_db"] == pytest.approx(-20 * math.log10(0.2), abs=1e-9)


def test_bit_step_needs_two_states():
    with pytest.raises(MeasurementError, match="two states"):
        posts.bit_step_figures([1.0], [0.0], 22.5)


def two_port(phase_deg, loss_db, s11, s22):
    frequency = np.linspace(13.4e9, 13.8e9, 41)
    lag = phase_deg * frequency / 13.6e9
    matrix = np.zeros((41, 2, 2), dtype=complex)
    matrix[:, 1, 0] = matrix[:, 0, 1] = 10 ** (-loss_db / 20) * np.exp(-1j * np.radians(lag))
    matrix[:, 0, 0] = s11
    matrix[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=matrix, z0=50)


def test_bit_band_figures_of_two_lines():
    states = [two_port(20.0, 1.5, 0.05, 0.05), two_port(110.0, 1.0, 0.1, -0.2)]
    figures = posts.bit_band_figures(states, 90.0, {"low": 0, "mid": 20, "high": 40})
    assert figures["step_mid_deg"] == pytest.approx(90.0, abs=1e-9)
    assert figures["step_low_deg"] == pytest.approx(90.0 * 13.4 / 13.6, abs=1e-9)
    assert figures["step_high_deg"] == pytest.approx(90.0 * 13.8 / 13.6, abs=1e-9)
    assert figures["error_mid_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["lag_reference_deg"] == pytest.approx(20.0, abs=1e-9)
    assert figures["loss_reference_db"] == pytest.approx(1.5, abs=1e-9)
    assert figures["loss_delay_db"] == pytest.approx(1.0, abs=1e-9)
    assert figures["return_loss_db"] == pytest.approx(-20 * math.log10(0.2), abs=1e-9)
    assert figures["match_difference_delay"] == pytest.approx(0.1, abs=1e-9)
    assert figures["match_vector_difference_delay"] == pytest.approx(0.3, abs=1e-9)
    assert figures["match_vector_difference_reference"] == pytest.approx(0.0, abs=1e-12)


def test_bit_band_figures_swapped_states_give_negative_step():
    states = [two_port(110.0, 1.0, 0.1, 0.1), two_port(20.0, 1.5, 0.1, 0.1)]
    figures = posts.bit_band_figures(states, 90.0, {"low": 0, "mid": 20, "high": 40})
    assert figures["step_mid_deg"] == pytest.approx(-90.0, abs=1e-9) or \
        figures["step_mid_deg"] == pytest.approx(270.0, abs=1e-9)
    assert abs(figures["error_mid_deg"]) > 100
