# ----------------------------------------------------------------------------
# test_measure.py   Figures of merit on networks of known phase and loss
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
import skrf
from skrf.network import a2s

from badsel.measure import (
    STATES,
    STEP_DEG,
    MeasurementError,
    amplitude_error_db,
    centre_index,
    input_p1db_dbm,
    max_state_error_deg,
    noise_figure_db,
    phase_error_deg,
    ideal_phase_deg,
    relative_phase_deg,
    return_loss_db,
    rms_amplitude_error_db,
    rms_phase_error_deg,
    settling_time_ns,
    state_count,
    state_error_deg,
    state_step_deg,
    step_deg,
    tone_amplitude,
    tone_phase_deg,
    wrap_180,
)

F0        = 13.6e9
Z0        = 50.0
BOLTZMANN = 1.380649e-23
STATE     = np.arange(STATES)


def line(theta_deg):
    """S21 of a lossless matched line of electrical length theta."""
    return np.exp(-1j * np.radians(theta_deg))


# ============================================================================
# One bit
# ============================================================================

@pytest.mark.parametrize("step", [22.5, 90.0, 180.0, 200.0])
def test_step_of_a_delayed_line(step):
    reference, delayed = line(35.0), 0.8 * line(35.0 + step)
    assert step_deg(reference, delayed) == pytest.approx(step, abs=1e-9)
    assert step_deg(delayed, reference) == pytest.approx(360.0 - step, abs=1e-9)


def test_step_keeps_shape_and_refuses_silence():
    reference = line(np.array([10.0, 20.0]))
    assert step_deg(reference, reference * line(45.0)) == pytest.approx([45.0, 45.0], abs=1e-9)
    with pytest.raises(MeasurementError):
        step_deg(reference, np.array([0.5, 0.0]))
    with pytest.raises(MeasurementError):
        step_deg(reference, line(np.array([1.0, 2.0, 3.0])))


@pytest.mark.parametrize("angle, folded", [(190.0, -170.0), (-190.0, 170.0), (180.0, 180.0),
                                           (-180.0, 180.0), (540.0, 180.0), (-3.5, -3.5)])
def test_wrap_180(angle, folded):
    assert wrap_180(angle) == pytest.approx(folded, abs=1e-9)


# ============================================================================
# Lossless lines
# ============================================================================

def test_ideal_lines_have_no_phase_error():
    s21 = line(47.3 + STEP_DEG * STATE)

    assert relative_phase_deg(s21) == pytest.approx(STEP_DEG * STATE, abs=1e-9)
    assert phase_error_deg(s21) == pytest.approx(np.zeros(STATES), abs=1e-9)
    assert rms_phase_error_deg(s21)[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("state", [1, 7, 15])
@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_one_state_off_by_three_degrees(state, shift):
    theta = 200.0 + STEP_DEG * STATE
    theta[state] += shift
    s21 = line(theta)

    error = phase_error_deg(s21)
    assert error[state] == pytest.approx(shift, abs=1e-9)
    assert np.delete(error, state) == pytest.approx(np.zeros(STATES - 1), abs=1e-9)

    rms, index = rms_phase_error_deg(s21)
    assert rms == pytest.approx(math.sqrt(9 / 16), abs=1e-9)
    assert index == 0


def test_relative_phase_wraps_into_0_to_360():
    theta = 10.0 + STEP_DEG * STATE
    theta[0] += 5.0
    relative = relative_phase_deg(line(theta))

    assert np.all((relative >= 0.0) & (relative < 360.0))
    assert relative[0] == 0.0
    assert relative[1] == pytest.approx(17.5, abs=1e-9)
    assert phase_error_deg(line(theta))[1] == pytest.approx(-5.0, abs=1e-9)


@pytest.mark.parametrize("design, worst", [(13.5e9, 4), (13.7e9, 0)])
def test_worst_frequency_is_found(design, worst):
    frequency = np.array([13.4e9, 13.5e9, 13.6e9, 13.7e9, 13.8e9])
    theta = np.outer(30.0 + STEP_DEG * STATE, frequency / design)
    s21 = line(theta)

    expected = STEP_DEG * np.abs(frequency / design - 1.0) * math.sqrt(np.mean(STATE**2.0))
    rms, index = rms_phase_error_deg(s21)
    assert index == worst
    assert rms == pytest.approx(expected[worst], rel=1e-9)
    assert phase_error_deg(s21).shape == (STATES, frequency.size)


# ============================================================================
# Matched pi sections
# ============================================================================

def pi_section(theta_deg, frequency):
    """ABCD of a lumped low-pass pi matched to Z0 at F0."""
    theta = math.radians(theta_deg)
    omega, omega0 = 2 * math.pi * frequency, 2 * math.pi * F0
    inductance  = Z0 * math.sin(theta) / omega0
    capacitance = math.tan(theta / 2) / Z0 / omega0
    series = 1j * omega * inductance
    shunt  = 1j * omega * capacitance

    abcd = np.empty((frequency.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1 + series * shunt
    abcd[:, 0, 1] = series
    abcd[:, 1, 0] = 2 * shunt + series * shunt**2
    abcd[:, 1, 1] = 1 + series * shunt
    return abcd


def shifter_states(frequency, sections=4, states=STATES):
    """Each state is a chain of equal pi sections, each well short of 180 degrees."""
    networks = []
    for n in range(states):
        section = pi_section((25.0 + 360.0 / states * n) / sections, frequency)
        s = a2s(np.linalg.matrix_power(section, sections), Z0)
        networks.append(skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                                     s=s, z0=Z0))
    return networks


def test_pi_sections_at_centre():
    networks = shifter_states(np.array([F0]))
    s21 = np.array([network.s[:, 1, 0] for network in networks])
    s11 = np.array([network.s[:, 0, 0] for network in networks])
    s22 = np.array([network.s[:, 1, 1] for network in networks])

    assert np.angle(s21[3, 0], deg=True) == pytest.approx(-(25.0 + 3 * STEP_DEG), abs=1e-9)
    assert phase_error_deg(s21) == pytest.approx(np.zeros((STATES, 1)), abs=1e-9)
    assert return_loss_db(s11, s22) > 100.0

    s22[9, 0] = 0.1
    assert return_loss_db(s11, s22) == pytest.approx(20.0, abs=1e-9)


def test_pi_sections_over_band():
    frequency = np.array([13.4e9, 13.5e9, 13.7e9, 13.8e9])
    networks = shifter_states(frequency)
    s11 = np.array([network.s[:, 0, 0] for network in networks])
    s22 = np.array([network.s[:, 1, 1] for network in networks])

    expected = min(float(np.min(-network.s_db[:, port, port]))
                   for network in networks for port in (0, 1))
    assert return_loss_db(s11, s22) == pytest.approx(expected, abs=1e-9)
    assert 10.0 < expected < 100.0


def test_return_loss_finds_worst_port():
    s11 = np.full((STATES, 3), 0.01, dtype=complex)
    s22 = np.full((STATES, 3), 0.01, dtype=complex)
    s22[15, 2] = 0.5j

    assert return_loss_db(s11, s22) == pytest.approx(-20 * math.log10(0.5), abs=1e-9)
    assert return_loss_db(s22, s11) == pytest.approx(-20 * math.log10(0.5), abs=1e-9)


# ============================================================================
# Amplitude error
# ============================================================================

@pytest.mark.parametrize("ramp", [0.1, -0.1])
def test_amplitude_error_removes_mean(ramp):
    loss_db = 4.0 + ramp * STATE
    s21 = 10 ** (-loss_db / 20) * line(STEP_DEG * STATE)

    expected = -(loss_db - np.mean(loss_db))
    error = amplitude_error_db(s21)
    assert error == pytest.approx(expected, abs=1e-9)
    assert np.sign(error[15]) == -np.sign(ramp)
    assert rms_amplitude_error_db(s21) == pytest.approx(
        abs(ramp) * math.sqrt(np.mean((STATE - 7.5) ** 2)), abs=1e-9)

    assert amplitude_error_db(s21 * 0.5) == pytest.approx(expected, abs=1e-9)


def test_amplitude_error_of_one_lossy_state():
    s21 = line(STEP_DEG * STATE)
    s21[4] *= 10 ** (-1.6 / 20)

    error = amplitude_error_db(s21)
    assert error[4] == pytest.approx(-1.5, abs=1e-9)
    assert error[0] == pytest.approx(0.1, abs=1e-9)
    assert rms_amplitude_error_db(s21) == pytest.approx(math.sqrt((1.5**2 + 15 * 0.1**2) / 16))


# ============================================================================
# Transient phase
# ============================================================================

def uneven_grid(t_stop, seed=3, per_period=50):
    rng = np.random.default_rng(seed)
    mean_step = 1 / (F0 * per_period)
    steps = mean_step * rng.uniform(0.3, 1.7, size=int(1.2 * t_stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


@pytest.mark.parametrize("phase", [30.0, -100.0, 179.0])
def test_tone_phase_and_amplitude(phase):
    t = uneven_grid(2e-9)
    v = 0.3 * np.cos(2 * math.pi * F0 * t + math.radians(phase)) + 0.05

    assert tone_phase_deg(t, v, F0, 0.5e-9, 1.5e-9) == pytest.approx(phase, abs=0.05)
    assert tone_amplitude(t, v, F0, 0.5e-9, 1.5e-9) == pytest.approx(0.3, rel=5e-3)


def test_max_state_error_from_tone_phases():
    output = 40.0 - STEP_DEG * STATE + 360.0 * np.array([0, 1, -2, 3] * 4)
    assert max_state_error_deg(output) == pytest.approx(0.0, abs=1e-9)

    output[11] -= 4.0
    output[2] += 1.5
    assert max_state_error_deg(output) == pytest.approx(4.0, abs=1e-9)

    assert max_state_error_deg(40.0 + STEP_DEG * STATE) > 100.0


# ============================================================================
# Settling
# ============================================================================

T_STEP = 1.0e-9
TAU    = 1.5e-9
WINDOW = 2 / F0


def settling_tone(final_deg, start_error_deg, t_stop=14e-9):
    t = uneven_grid(t_stop, seed=11)
    elapsed = np.clip(t - T_STEP, 0.0, None)
    phase = final_deg + start_error_deg * np.exp(-elapsed / TAU)
    return t, 0.2 * np.cos(2 * math.pi * F0 * t + np.radians(phase))


@pytest.mark.parametrize("final, start_error", [(20.0, 60.0), (20.0, -60.0), (170.0, 40.0)])
def test_settling_time(final, start_error):
    t, v = settling_tone(final, start_error)
    expected_ns = TAU * math.log(abs(start_error) / 5.0) * 1e9

    assert settling_time_ns(t, v, F0, T_STEP) == pytest.approx(expected_ns, abs=WINDOW * 1e9)
    assert settling_time_ns(t, v, F0, T_STEP + 2e-9) == pytest.approx(expected_ns - 2.0,
                                                                      abs=WINDOW * 1e9)
    assert abs(settling_time_ns(t, v, F0, T_STEP + 2e-9) - expected_ns) > 1.0


def test_settled_tone_gives_zero():
    t, v = settling_tone(20.0, 1.0)
    assert settling_time_ns(t, v, F0, T_STEP) == 0.0


def test_settling_refuses_short_or_silent_records():
    t, v = settling_tone(20.0, 60.0)
    with pytest.raises(MeasurementError, match="at least 10"):
        settling_time_ns(t, v, F0, t[-1] - 9 * WINDOW)
    with pytest.raises(MeasurementError, match="amplitude"):
        settling_time_ns(t, v * 1e-7, F0, T_STEP)


# ============================================================================
# Noise figure of a matched pad
# ============================================================================

def pad_added_noise(kind, loss_db, temperature=290.0):
    """Input-referred noise of a matched pad, by nodal analysis of its resistors."""
    k = 10 ** (loss_db / 20)
    if kind == "tee":
        series, shunt = Z0 * (k - 1) / (k + 1), 2 * Z0 * k / (k * k - 1)
        noisy = [(0, 1, series), (1, None, shunt), (1, 2, series)]
        nodes = 3
    else:
        shunt, series = Z0 * (k + 1) / (k - 1), Z0 * (k * k - 1) / (2 * k)
        noisy = [(0, None, shunt), (0, 1, series), (1, None, shunt)]
        nodes = 2
    output = nodes - 1

    conductance = np.zeros((nodes, nodes))
    for a, b, resistance in noisy + [(0, None, Z0), (output, None, Z0)]:
        conductance[a, a] += 1 / resistance
        if b is not None:
            conductance[b, b] += 1 / resistance
            conductance[a, b] -= 1 / resistance
            conductance[b, a] -= 1 / resistance
    impedance = np.linalg.inv(conductance)

    output_noise = 0.0
    for a, b, resistance in noisy:
        transfer = impedance[output, a] - (impedance[output, b] if b is not None else 0.0)
        output_noise += transfer**2 * 4 * BOLTZMANN * temperature / resistance
    gain = impedance[output, 0] / Z0
    return output_noise / gain**2


@pytest.mark.parametrize("kind", ["tee", "pi"])
@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_matched_pad_noise_figure_equals_loss(kind, loss_db):
    added = pad_added_noise(kind, loss_db)

    assert noise_figure_db(added) == pytest.approx(loss_db, abs=0.01)
    assert abs(noise_figure_db(2 * added) - loss_db) > 0.5
    assert abs(noise_figure_db(added / 2) - loss_db) > 0.5


def test_noise_figure_keeps_shape():
    added = np.array([[0.0, 4 * BOLTZMANN * 290 * 50], [1e-18, 2e-18]])
    figure = noise_figure_db(added)

    assert figure.shape == (2, 2)
    assert figure[0, 0] == 0.0
    assert figure[0, 1] == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert isinstance(noise_figure_db(1e-18), float)


# ============================================================================
# Compression
# ============================================================================

def rapp_sweep(smoothness, gain_db=-6.0, saturation_v=0.5, pin_dbm=None):
    """Input and output power of a Rapp-model stage into 50 ohm."""
    if pin_dbm is None:
        pin_dbm = np.arange(-30.0, 20.0, 0.25)
    gain = 10 ** (gain_db / 20)
    amplitude_in = np.sqrt(2 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))
    ratio = gain * amplitude_in / saturation_v
    amplitude_out = gain * amplitude_in / (1 + ratio ** (2 * smoothness)) ** (1 / (2 * smoothness))
    pout_dbm = 10 * np.log10(amplitude_out**2 / (2 * Z0) / 1e-3)

    ratio_at_p1db = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    amplitude_at_p1db = ratio_at_p1db * saturation_v / gain
    p1db_dbm = 10 * math.log10(amplitude_at_p1db**2 / (2 * Z0) / 1e-3)
    return pin_dbm, pout_dbm, p1db_dbm


@pytest.mark.parametrize("smoothness", [1.0, 2.0, 5.0])
def test_input_p1db_of_rapp_stage(smoothness):
    pin, pout, expected = rapp_sweep(smoothness)
    assert input_p1db_dbm(pin, pout) == pytest.approx(expected, abs=0.02)

    pin, pout, _ = rapp_sweep(smoothness, saturation_v=1.0)
    assert input_p1db_dbm(pin, pout) == pytest.approx(expected + 20 * math.log10(2), abs=0.02)


def test_input_p1db_uses_three_lowest_points():
    pin = np.arange(0.0, 11.0)
    gain = np.array([0.2, -0.1, -0.1, 0.0, 0.0, -0.2, -0.5, -0.8, -1.2, -2.0, -3.0])
    assert input_p1db_dbm(pin, pin + gain) == pytest.approx(7.5, abs=1e-9)
    assert input_p1db_dbm(pin, pin + gain + 12.0) == pytest.approx(7.5, abs=1e-9)


def test_input_p1db_refuses_bad_sweeps():
    pin, pout, _ = rapp_sweep(2.0, pin_dbm=np.arange(-30.0, -10.0, 1.0))
    with pytest.raises(MeasurementError, match="never compresses by 1 dB"):
        input_p1db_dbm(pin, pout)

    pin, pout, _ = rapp_sweep(2.0)
    with pytest.raises(MeasurementError, match="at least 5"):
        input_p1db_dbm(pin[:4], pout[:4])
    with pytest.raises(MeasurementError, match="strictly increasing"):
        input_p1db_dbm(pin[::-1], pout[::-1])
    with pytest.raises(MeasurementError, match="one length"):
        input_p1db_dbm(pin, pout[:-1])


# ============================================================================
# Five bits
# ============================================================================

@pytest.mark.parametrize("states, step", [(2, 180.0), (16, 22.5), (32, 11.25)])
def test_step_follows_the_state_count(states, step):
    assert state_count(states) == states
    assert state_step_deg(states) == step
    assert ideal_phase_deg(states) == pytest.approx(step * np.arange(states))


def test_32_pi_chains_on_11p25_degree_steps():
    networks = shifter_states(np.array([F0]), sections=6, states=32)
    s21 = np.array([network.s[:, 1, 0] for network in networks])
    s11 = np.array([network.s[:, 0, 0] for network in networks])
    s22 = np.array([network.s[:, 1, 1] for network in networks])

    assert relative_phase_deg(s21, bits=5)[:, 0] == pytest.approx(11.25 * np.arange(32), abs=1e-9)
    assert phase_error_deg(s21, bits=5) == pytest.approx(np.zeros((32, 1)), abs=1e-9)
    assert rms_phase_error_deg(s21, bits=5)[0] == pytest.approx(0.0, abs=1e-9)
    assert return_loss_db(s11, s22, bits=5) > 60


def test_one_of_32_states_off_by_two_degrees():
    theta = 200.0 + 11.25 * np.arange(32)
    theta[21] += 2.0
    s21 = line(theta)

    error = phase_error_deg(s21, bits=5)
    assert error[21] == pytest.approx(2.0, abs=1e-9)
    assert np.delete(error, 21) == pytest.approx(np.zeros(31), abs=1e-9)
    assert rms_phase_error_deg(s21)[0] == pytest.approx(math.sqrt(4 / 32), abs=1e-9)
    assert max_state_error_deg(-theta, bits=5) == pytest.approx(2.0, abs=1e-9)
    assert state_error_deg(-theta)[0][21] == pytest.approx(11.25 * 21 + 2.0, abs=1e-9)


def test_amplitude_error_of_one_lossy_state_in_32():
    s21 = np.full(32, 0.5, dtype=complex)
    s21[9] *= 10 ** (-1.6 / 20)
    expected = math.sqrt((1.55**2 + 31 * 0.05**2) / 32)
    assert rms_amplitude_error_db(s21, bits=5) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("count", [1, 3, 24, 48])
def test_count_that_is_no_power_of_two_fails(count):
    with pytest.raises(MeasurementError, match="not a power of two"):
        state_count(count)
    with pytest.raises(MeasurementError, match=f"holds {count} states"):
        phase_error_deg(line(11.25 * np.arange(count)))


@pytest.mark.parametrize("count, bits", [(32, 4), (16, 5), (16, 3)])
def test_count_that_disagrees_with_the_bits_fails(count, bits):
    s21 = line(360.0 / count * np.arange(count))
    with pytest.raises(MeasurementError, match=f"the deck has {bits} bits"):
        phase_error_deg(s21, bits=bits)
    with pytest.raises(MeasurementError, match=f"the deck has {bits} bits"):
        return_loss_db(s21, s21, bits=bits)


def test_bits_that_are_no_whole_number_fail():
    for bits in (0, 4.0, True):
        with pytest.raises(MeasurementError, match="bits"):
            state_count(16, bits)


# ============================================================================
# Garbled input
# ============================================================================

GOOD_S21 = line(STEP_DEG * STATE)

PHASE_FUNCTIONS = [relative_phase_deg, phase_error_deg, rms_phase_error_deg]
STATE_FUNCTIONS = PHASE_FUNCTIONS + [amplitude_error_db, rms_amplitude_error_db]


@pytest.mark.parametrize("function", STATE_FUNCTIONS)
def test_fifteen_states_refused(function):
    with pytest.raises(MeasurementError, match="15 states"):
        function(GOOD_S21[:15])


@pytest.mark.parametrize("function", STATE_FUNCTIONS)
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_refused(function, bad):
    s21 = GOOD_S21.copy()
    s21[6] = bad
    with pytest.raises(MeasurementError, match="NaN or inf"):
        function(s21)


@pytest.mark.parametrize("function", STATE_FUNCTIONS)
def test_empty_refused(function):
    with pytest.raises(MeasurementError, match="empty"):
        function(np.array([], dtype=complex))


@pytest.mark.parametrize("function", PHASE_FUNCTIONS)
def test_zero_transmission_refused(function):
    s21 = GOOD_S21.copy()
    s21[2] = 0.0
    with pytest.raises(MeasurementError, match="zero transmission"):
        function(s21)


def test_wrong_shapes_refused():
    with pytest.raises(MeasurementError, match="shape"):
        rms_phase_error_deg(np.ones((STATES, 2, 2)))
    with pytest.raises(MeasurementError, match="shape"):
        amplitude_error_db(np.ones((STATES, 3)))
    with pytest.raises(MeasurementError, match="s22 has"):
        return_loss_db(np.ones((STATES, 3)), np.ones((STATES, 4)))
    with pytest.raises(MeasurementError, match="15 states"):
        return_loss_db(np.ones((15, 3)), np.ones((15, 3)))
    with pytest.raises(MeasurementError, match="15 states"):
        max_state_error_deg(np.zeros(15))
    with pytest.raises(MeasurementError, match="NaN or inf"):
        max_state_error_deg(np.full(STATES, np.nan))


def test_bad_noise_input_refused():
    for bad in (-1e-18, np.nan, np.inf, np.array([1e-18, -1e-18])):
        with pytest.raises(MeasurementError):
            noise_figure_db(bad)
    with pytest.raises(MeasurementError, match="empty"):
        noise_figure_db(np.array([]))
    with pytest.raises(MeasurementError, match="rs"):
        noise_figure_db(1e-18, rs=0.0)
    with pytest.raises(MeasurementError, match="complex"):
        noise_figure_db(np.array([1e-18 + 1e-19j]))
    with pytest.raises(MeasurementError, match="not a numeric array"):
        noise_figure_db("loud")


def test_bad_waveforms_refused():
    t = uneven_grid(1e-9)
    v = np.cos(2 * math.pi * F0 * t)
    with pytest.raises(MeasurementError, match="samples"):
        tone_phase_deg(t, v[:-1], F0, 0.1e-9, 0.9e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        tone_phase_deg(t, v, F0, 0.5e-9, 1.5e-9)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        tone_phase_deg(t, v, F0, 0.5e-9, 0.55e-9)
    with pytest.raises(MeasurementError, match="decreases"):
        tone_phase_deg(t[::-1], v, F0, 0.1e-9, 0.9e-9)
    v_bad = v.copy()
    v_bad[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN or inf"):
        tone_amplitude(t, v_bad, F0, 0.1e-9, 0.9e-9)
    with pytest.raises(MeasurementError, match="f0"):
        tone_phase_deg(t, v, 0.0, 0.1e-9, 0.9e-9)


def test_centre_index_finds_13g6_and_refuses_a_grid_without_it():
    grid = np.linspace(13.4e9, 13.8e9, 41)
    assert centre_index(grid) == 20
    assert centre_index(grid[::-1]) == 20
    with pytest.raises(MeasurementError, match="not on the frequency grid"):
        centre_index(grid + 2e6)
    with pytest.raises(MeasurementError, match="1-D grid"):
        centre_index(np.zeros((2, 2)))
