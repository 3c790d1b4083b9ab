# ----------------------------------------------------------------------------
# measure.py   Phase, loss and noise figures of the shifter
# ----------------------------------------------------------------------------
"""Figures of merit of the 16-state shifter from S-parameters and waveforms."""

from __future__ import annotations

import math

import numpy as np

STATES    = 16
STEP_DEG  = 22.5
CENTRE_HZ = 13.6e9          # band centre, and the tone of the transient benches
BOLTZMANN = 1.380649e-23

_IDEAL_DEG = STEP_DEG * np.arange(STATES)

# Gray order of the codes, which wraps from 8 to 0 with one bit changing
GRAY = tuple(code ^ (code >> 1) for code in range(STATES))


class MeasurementError(ValueError):
    """Input from which a figure cannot be measured."""


# ============================================================================
# Input checks
# ============================================================================

def _array(values, name: str, dtype) -> np.ndarray:
    if dtype is np.float64 and np.iscomplexobj(values):
        raise MeasurementError(f"{name}: complex values where real ones are expected")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a numeric array ({error})") from None
    if array.size == 0:
        raise MeasurementError(f"{name}: empty array")
    if not np.all(np.isfinite(array)):
        count = int(np.count_nonzero(~np.isfinite(array)))
        raise MeasurementError(f"{name}: holds {count} NaN or inf values")
    return array


def _states(values, name: str, dtype=np.complex128, ndims=(1, 2), states: int = STATES) -> np.ndarray:
    array = _array(values, name, dtype)
    if array.ndim not in ndims:
        shapes = " or ".join("(16,)" if n == 1 else "(16, nfreq)" for n in ndims)
        raise MeasurementError(f"{name}: shape {array.shape}, expected {shapes}")
    if array.shape[0] != states:
        raise MeasurementError(
            f"{name}: holds {array.shape[0]} states along its first axis, the shifter has {states}"
        )
    return array


def _transmission(values, name: str, ndims=(1, 2), states: int = STATES) -> np.ndarray:
    array = _states(values, name, ndims=ndims, states=states)
    if np.any(array == 0):
        states = sorted({int(i) for i in np.nonzero(array == 0)[0]})
        raise MeasurementError(f"{name}: zero transmission in states {states}, phase undefined")
    return array


def _ideal(shape) -> np.ndarray:
    ideal = 360.0 / shape[0] * np.arange(shape[0])
    return ideal.reshape((shape[0],) + (1,) * (len(shape) - 1))


def _wrap_360(degrees):
    wrapped = np.mod(degrees, 360.0)
    # np.mod rounds a tiny negative angle up to exactly 360
    return np.where(wrapped >= 360.0, 0.0, wrapped)


def wrap_180(degrees):
    """Angle in degrees folded into (-180, 180]."""
    wrapped = 180.0 - np.mod(180.0 - np.asarray(degrees, dtype=float), 360.0)
    return np.where(wrapped <= -180.0, 180.0, wrapped)


# ============================================================================
# Phase
# ============================================================================

def relative_phase_deg(s21, states: int = STATES) -> np.ndarray:
    """Phase of state 0 minus phase of each state, in [0, 360)."""
    s21 = _transmission(s21, "s21", states=states)
    angle = np.degrees(np.angle(s21))
    return _wrap_360(angle[0] - angle)


def phase_error_deg(s21, states: int = STATES) -> np.ndarray:
    """Relative phase minus n steps of 360/states, in (-180, 180]."""
    relative = relative_phase_deg(s21, states)
    return wrap_180(relative - _ideal(relative.shape))


def rms_phase_error_deg(s21, states: int = STATES) -> tuple[float, int]:
    """Worst RMS phase error over frequency, and its frequency index."""
    error = phase_error_deg(s21, states)
    if error.ndim == 1:
        error = error[:, np.newaxis]
    rms = np.sqrt(np.mean(error**2, axis=0))
    worst = int(np.argmax(rms))
    return float(rms[worst]), worst


def centre_index(frequency_hz) -> int:
    """Index of 13.6 GHz on a frequency grid, which must hold it within 1 MHz."""
    frequency = _array(frequency_hz, "frequency_hz", np.float64)
    if frequency.ndim != 1 or frequency.size == 0:
        raise MeasurementError(f"frequency_hz must be a 1-D grid, got shape {frequency.shape}")
    centre = int(np.argmin(np.abs(frequency - CENTRE_HZ)))
    if abs(frequency[centre] - CENTRE_HZ) > 1e6:
        raise MeasurementError("13.6 GHz is not on the frequency grid")
    return centre


def step_deg(reference, delayed) -> np.ndarray:
    """Lag of the delayed S21 behind the reference S21, in [0, 360)."""
    reference = _array(reference, "reference", np.complex128)
    delayed = _array(delayed, "delayed", np.complex128)
    if reference.shape != delayed.shape:
        raise MeasurementError(f"reference has shape {reference.shape} but delayed has {delayed.shape}")
    if np.any(reference == 0) or np.any(delayed == 0):
        raise MeasurementError("zero transmission in one state, phase undefined")
    return _wrap_360(np.degrees(np.angle(reference) - np.angle(delayed)))


def state_error_deg(phase_deg) -> tuple[np.ndarray, np.ndarray]:
    """Relative phase and its error for 16 absolute output phases in degrees."""
    phase = _states(phase_deg, "phase_deg", dtype=np.float64, ndims=(1,))
    relative = _wrap_360(phase[0] - phase)
    return relative, wrap_180(relative - _IDEAL_DEG)


def max_state_error_deg(phase_deg) -> float:
    """Largest |phase error| from 16 absolute output phases in degrees."""
    return float(np.max(np.abs(state_error_deg(phase_deg)[1])))


# ============================================================================
# Amplitude and match
# ============================================================================

def amplitude_error_db(s21_at_f) -> np.ndarray:
    """Each state's |S21| in dB minus the mean over the 16 states."""
    s21 = _transmission(s21_at_f, "s21_at_f", ndims=(1,))
    gain_db = 20.0 * np.log10(np.abs(s21))
    return gain_db - np.mean(gain_db)


def rms_amplitude_error_db(s21_at_f) -> float:
    """RMS of the amplitude error over the 16 states."""
    return float(np.sqrt(np.mean(amplitude_error_db(s21_at_f) ** 2)))


def return_loss_db(s11, s22) -> float:
    """Smallest return loss over states, ports and frequencies."""
    s11 = _states(s11, "s11")
    s22 = _states(s22, "s22")
    if s11.shape != s22.shape:
        raise MeasurementError(f"s11 has shape {s11.shape} but s22 has {s22.shape}")
    worst = max(float(np.max(np.abs(s11))), float(np.max(np.abs(s22))))
    if worst == 0.0:
        return math.inf
    return float(-20.0 * np.log10(worst))


# ============================================================================
# Tone fitting
# ============================================================================

def _waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = _array(t, "t", np.float64)
    v = _array(v, "v", np.float64)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasurementError(f"t and v must be 1-D, got shapes {t.shape} and {v.shape}")
    if t.shape != v.shape:
        raise MeasurementError(f"t has {t.size} samples but v has {v.size}")
    if t.size < 2:
        raise MeasurementError("waveform holds fewer than 2 samples")
    if np.any(np.diff(t) < 0):
        first = int(np.argmax(np.diff(t) < 0))
        raise MeasurementError(f"t decreases after sample {first}, {t[first]:.6g} s")
    return t, v


def _positive(value, name: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: '{value}' is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise MeasurementError(f"{name}: must be positive and finite, got {value}")
    return number


def _whole(value, name: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or value != math.floor(value) or value < 1:
        raise MeasurementError(f"{name}: must be a whole number of at least 1, got {value!r}")
    return int(value)


def _window_periods(f0: float, t_start: float, t_stop: float) -> int:
    # Allow a millionth of a period so that edges computed in floating point
    # still count as whole periods.
    return int(math.floor((t_stop - t_start) * f0 + 1e-6))


def _check_window(t, f0, t_start, t_stop) -> int:
    for name, value in (("t_start", t_start), ("t_stop", t_stop)):
        if not math.isfinite(value):
            raise MeasurementError(f"{name}: not finite")
    if t_stop <= t_start:
        raise MeasurementError(f"window {t_start:.6g} to {t_stop:.6g} s is empty")
    slack = 1e-6 / f0
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the record"
            f" {t[0]:.6g} to {t[-1]:.6g} s"
        )
    periods = _window_periods(f0, t_start, t_stop)
    if periods < 1:
        raise MeasurementError(
            f"window of {t_stop - t_start:.6g} s is shorter than one period at {f0:.6g} Hz"
        )
    return periods


def _fit_tone(t, v, f0, t_start, periods) -> tuple[float, float]:
    # Resample onto a uniform grid of whole periods: ngspice steps are uneven
    # and an unweighted fit on them would favour the densely sampled stretches.
    t_stop = t_start + periods / f0
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    per_period = max(64, int(math.ceil(inside / periods)))
    grid = t_start + np.arange(periods * per_period) / (per_period * f0)
    samples = np.interp(grid, t, v)

    omega = 2.0 * math.pi * f0
    basis = np.column_stack((np.cos(omega * grid), np.sin(omega * grid), np.ones_like(grid)))
    (a, b, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(a, b)), float(math.degrees(math.atan2(-b, a)))


def tone_phase_deg(t, v, f0, t_start, t_stop) -> float:
    """Phase phi of A cos(2 pi f0 t + phi) fitted over the window."""
    t, v = _waveform(t, v)
    f0 = _positive(f0, "f0")
    periods = _check_window(t, f0, float(t_start), float(t_stop))
    return _fit_tone(t, v, f0, float(t_start), periods)[1]


def tone_amplitude(t, v, f0, t_start, t_stop) -> float:
    """Amplitude A of A cos(2 pi f0 t + phi) fitted over the window."""
    t, v = _waveform(t, v)
    f0 = _positive(f0, "f0")
    periods = _check_window(t, f0, float(t_start), float(t_stop))
    return _fit_tone(t, v, f0, float(t_start), periods)[0]


# ============================================================================
# Code holds of the transient benches
# ============================================================================

def holds(t, pins, high, rest=0.01) -> list[tuple[int, float, float]]:
    """(word, start, stop) of each stretch in which every pin rests at a rail.

    pins holds one row a pin, b0 first, and high is the upper rail.
    """
    t = _array(t, "t", np.float64)
    pins = _array(pins, "pins", np.float64)
    high = _positive(high, "high")
    if t.ndim != 1 or pins.ndim != 2 or pins.shape[1] != t.size:
        raise MeasurementError(f"pins of shape {pins.shape} do not fit {t.size} time points")

    level = pins / high
    resting = np.all((level < rest) | (level > 1 - rest), axis=0)
    word = ((level > 0.5).astype(int) << np.arange(len(pins))[:, np.newaxis]).sum(axis=0)
    key = np.where(resting, word, -1)

    edges = np.flatnonzero(np.diff(key)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [key.size])) - 1
    return [(int(key[first]), float(t[first]), float(t[last]))
            for first, last in zip(starts, stops) if key[first] >= 0]


def check_words(found, expected) -> None:
    """Fail unless the holds carry exactly the expected words, in order."""
    words = [word for word, _, _ in found]
    if words != list(expected):
        raise MeasurementError(f"the pins held the codes {words}, expected {list(expected)}")


def hold_phase_deg(t, v, f0, start, stop, periods) -> float:
    """Tone phase over the last whole periods of one hold."""
    f0 = _positive(f0, "f0")
    periods = _whole(periods, "periods")
    window = periods / f0
    if stop - start < window:
        raise MeasurementError(
            f"the hold from {start * 1e9:.3f} ns lasts {(stop - start) * 1e9:.3f} ns,"
            f" shorter than {periods} periods")
    return tone_phase_deg(t, v, f0, stop - window, stop)


# ============================================================================
# Settling
# ============================================================================

def settling_time_ns(t, v, f0, t_step, tol_deg=5.0, window_periods=2) -> float:
    """Time after t_step until the tone phase stays within tol_deg of final."""
    t, v = _waveform(t, v)
    f0 = _positive(f0, "f0")
    tol_deg = _positive(tol_deg, "tol_deg")
    window_periods = _whole(window_periods, "window_periods")
    t_step = float(t_step)
    if not t[0] <= t_step < t[-1]:
        raise MeasurementError(
            f"t_step {t_step:.6g} s lies outside the record {t[0]:.6g} to {t[-1]:.6g} s"
        )

    window = window_periods / f0
    count = _window_periods(f0, t_step, t[-1]) // window_periods
    if count < 10:
        raise MeasurementError(
            f"record after t_step holds {count} windows of {window_periods} periods,"
            " at least 10 are needed"
        )

    fits = [_fit_tone(t, v, f0, t_step + k * window, window_periods) for k in range(count)]
    amplitude = np.array([fit[0] for fit in fits])
    phase = np.array([fit[1] for fit in fits])
    if amplitude[-1] < 1e-6:
        raise MeasurementError(
            f"tone amplitude in the last window is {amplitude[-1]:.3g}, below 1e-6,"
            " so there is no final phase"
        )

    late = np.nonzero(np.abs(wrap_180(phase - phase[-1])) > tol_deg)[0]
    if late.size == 0:
        return 0.0
    return float((late[-1] + 1) * window * 1e9)


# ============================================================================
# Noise and compression
# ============================================================================

def noise_figure_db(added_input_noise_v2_per_hz, rs=50.0, t0=290.0):
    """Noise figure from the input-referred noise the circuit adds, V^2/Hz."""
    rs = _positive(rs, "rs")
    t0 = _positive(t0, "t0")
    added = _array(added_input_noise_v2_per_hz, "added_input_noise_v2_per_hz", np.float64)
    if np.any(added < 0):
        raise MeasurementError("added_input_noise_v2_per_hz: negative noise power")
    figure = 10.0 * np.log10(1.0 + added / (4.0 * BOLTZMANN * t0 * rs))
    if figure.ndim == 0:
        return float(figure)
    return figure


def available_loss(s21, s22):
    """Available-power loss from a 50-ohm source into port 1, as a ratio."""
    s21 = _array(s21, "s21", np.complex128)
    s22 = _array(s22, "s22", np.complex128)
    if s21.shape != s22.shape:
        raise MeasurementError(f"s21 has shape {s21.shape} but s22 has {s22.shape}")
    if np.any(s21 == 0):
        raise MeasurementError("s21: zero transmission, the loss is infinite")
    if np.any(np.abs(s22) >= 1):
        raise MeasurementError("s22: |S22| of 1 or more, not a passive port")
    loss = (1 - np.abs(s22) ** 2) / np.abs(s21) ** 2
    # A reciprocal passive network keeps |S21|^2 + |S22|^2 at or below 1
    if np.any(loss < 1 - 1e-9):
        raise MeasurementError(f"available gain {1 / loss.min():.6g} above 1, not a passive network")
    return loss


def passive_noise_figure_db(s21, s22, temperature_k, t0=290.0):
    """Noise figure of a passive network at one temperature from a 50-ohm source.

    F = 1 + (T / T0) (L - 1), with L the available-power loss.
    """
    temperature_k = _positive(temperature_k, "temperature_k")
    t0 = _positive(t0, "t0")
    figure = 10.0 * np.log10(1.0 + temperature_k / t0 * (available_loss(s21, s22) - 1.0))
    if figure.ndim == 0:
        return float(figure)
    return figure


def input_p1db_dbm(pin_dbm, pout_dbm) -> float:
    """Input power at which gain has dropped 1 dB below small-signal gain."""
    pin = _array(pin_dbm, "pin_dbm", np.float64)
    pout = _array(pout_dbm, "pout_dbm", np.float64)
    if pin.ndim != 1 or pout.shape != pin.shape:
        raise MeasurementError(
            f"pin_dbm and pout_dbm must be 1-D of one length, got {pin.shape} and {pout.shape}"
        )
    if pin.size < 5:
        raise MeasurementError(f"power sweep holds {pin.size} points, at least 5 are needed")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("pin_dbm must be strictly increasing")

    gain = pout - pin
    compression = np.mean(gain[:3]) - gain
    beyond = np.nonzero(compression >= 1.0)[0]
    if beyond.size == 0:
        deepest = int(np.argmax(compression))
        raise MeasurementError(
            f"sweep never compresses by 1 dB: at most {compression[deepest]:.3f} dB"
            f" at {pin[deepest]:.2f} dBm input"
        )
    i = int(beyond[0])
    if i == 0:
        raise MeasurementError(
            "gain at the lowest input power already lies 1 dB below the small-signal gain"
        )
    fraction = (1.0 - compression[i - 1]) / (compression[i] - compression[i - 1])
    return float(pin[i - 1] + fraction * (pin[i] - pin[i - 1]))
