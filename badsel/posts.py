# ----------------------------------------------------------------------------
# posts.py   Decisions of the bench posts
# ----------------------------------------------------------------------------

from __future__ import annotations

import numpy as np

from badsel import measure
from badsel.measure import MeasurementError

Z0 = 50.0


def _db(ratio):
    return 20.0 * np.log10(np.abs(ratio))


# ============================================================================
# Switching: word edges and settling
# ============================================================================

def word_edges(time, word) -> tuple[float, float, float]:
    """Rise, fall and the last time at the upper rail of a word that steps
    up once and back down once."""
    time = np.asarray(time, dtype=float)
    word = np.asarray(word, dtype=float)
    if time.ndim != 1 or word.shape != time.shape or time.size < 3:
        raise MeasurementError(f"word of shape {word.shape} does not fit {time.shape} time points")

    high = float(word.max())
    if high <= 0:
        raise MeasurementError("the word never rises")
    above = word > 0.5 * high
    edges = np.flatnonzero(np.diff(above.astype(int)))
    if len(edges) != 2 or above[0] or not above[edges[0] + 1]:
        raise MeasurementError(
            f"the word crosses half swing {len(edges)} times, expected a rise then a fall")
    rest_end = time[np.flatnonzero(word > 0.99 * high)[-1]]
    return float(time[edges[0] + 1]), float(time[edges[1] + 1]), float(rest_end)


def settle_ns(time, output, step, stop, tol_deg=5.0, drift_deg=0.5, tail=2e-9) -> float:
    """Settle time of the output phase from step to stop, once the phase rests."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    inside = (time >= step - 1e-12) & (time <= stop)
    time, output = time[inside], output[inside]
    if time.size < 2 or stop - 2 * tail <= step:
        raise MeasurementError(
            f"the hold from {step * 1e9:.3f} to {stop * 1e9:.3f} ns is too short to rest")

    # The last window stands for the final phase, so the hold must end with
    # the phase at rest or the figure reads short
    late = measure.tone_phase_deg(time, output, measure.CENTRE_HZ, stop - tail, stop)
    early = measure.tone_phase_deg(time, output, measure.CENTRE_HZ, stop - 2 * tail, stop - tail)
    drift = abs(measure.wrap_180(late - early))
    if drift > drift_deg:
        raise MeasurementError(
            f"phase still moves {drift:.3f} deg over the last {2 * tail * 1e9:.0f} ns of the"
            f" hold from {step * 1e9:.3f} ns")

    return measure.settling_time_ns(time, output, measure.CENTRE_HZ, step, tol_deg=tol_deg)


# ============================================================================
# Linearity: power plateaus and the compression sweep
# ============================================================================

def dbm(watts):
    return 10.0 * np.log10(watts / 1e-3)


def plateaus(time, level) -> list[tuple[float, float, float]]:
    """(level, start, stop) of each stretch over which the power level is flat."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.ndim != 1 or level.shape != time.shape or time.size < 2:
        raise MeasurementError(f"level of shape {level.shape} does not fit {time.shape} time points")
    flat = np.diff(level) == 0
    edges = np.flatnonzero(np.diff(flat.astype(int))) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [flat.size]))
    return [(float(level[first]), float(time[first]), float(time[last]))
            for first, last in zip(starts, stops) if flat[first]]


def compression_sweep(time, level, source, output, window_periods=13, agreement_db=0.1):
    """Available input power and output power in dBm on each plateau.

    source is the open-circuit voltage behind the 50-ohm source, output the
    voltage across the 50-ohm load.
    """
    window = window_periods / measure.CENTRE_HZ
    steps = plateaus(time, level)
    if not steps:
        raise MeasurementError("the power level never rests")

    input_dbm, output_dbm = [], []
    for setting, start, stop in steps:
        if stop - start < window:
            raise MeasurementError(
                f"the {setting:.2f} dBm step is flat for {(stop - start) * 1e9:.3f} ns, shorter than the window")
        emf = measure.tone_amplitude(time, source, measure.CENTRE_HZ, stop - window, stop)
        swing = measure.tone_amplitude(time, output, measure.CENTRE_HZ, stop - window, stop)
        available = dbm(emf**2 / (8.0 * Z0))
        if abs(available - setting) > agreement_db:
            raise MeasurementError(
                f"the source gives {available:.3f} dBm on the {setting:.2f} dBm step")
        input_dbm.append(available)
        output_dbm.append(dbm(swing**2 / (2.0 * Z0)))
    return np.array(input_dbm), np.array(output_dbm)


# ============================================================================
# Noise: worst state
# ============================================================================

def state_noise_figures_db(densities) -> np.ndarray:
    """Worst noise figure over frequency of each state, from the input-referred
    noise densities in V/sqrt(Hz), one row a state."""
    densities = [np.abs(np.asarray(density)) for density in densities]
    if not densities:
        raise MeasurementError("no state gave a noise spectrum")
    return np.array([float(np.max(measure.noise_figure_db(density**2))) for density in densities])


def worst_state(figures) -> tuple[int, float]:
    """State and value of the largest figure."""
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 1 or figures.size == 0 or not np.all(np.isfinite(figures)):
        raise MeasurementError(f"figures {figures!r} hold no finite value a state")
    state = int(np.argmax(figures))
    return state, float(figures[state])


# ============================================================================
# Bits alone: two-port figures
# ============================================================================

def bit_step_figures(s21, s11, ideal_deg) -> dict[str, float]:
    """Step and loss of one bit at one frequency.

    s21 and s11 hold the reference state first and the delay state second.
    """
    s21 = np.asarray(s21, dtype=complex)
    s11 = np.asarray(s11, dtype=complex)
    if s21.shape != (2,) or s11.shape != (2,):
        raise MeasurementError(f"expected two states, got S21 {s21.shape} and S11 {s11.shape}")
    step = float(measure.step_deg(s21[0], s21[1]))
    return {
        "step_deg":             step,
        "loss_reference_db":    float(-_db(s21[0])),
        "loss_delay_db":        float(-_db(s21[1])),
        "input_return_loss_db": float(-_db(s11).max()),
        "step_error_deg":       abs(float(measure.wrap_180(step - ideal_deg))),
    }


def bit_band_figures(states, ideal_deg, edges) -> dict[str, float]:
    """Step over the band, lag, loss and match of one bit, from the two-port
    networks of its reference and delay states. edges maps a name to a
    frequency index, and "mid" must be 13.6 GHz."""
    if len(states) != 2:
        raise MeasurementError(f"expected a reference and a delay state, got {len(states)}")
    mid = edges["mid"]
    s21 = [network.s[:, 1, 0] for network in states]
    match = -_db(np.concatenate([network.s[:, port, port] for network in states for port in (0, 1)]))
    step = measure.step_deg(s21[0], s21[1])

    figures = {f"step_{edge}_deg": float(step[index]) for edge, index in edges.items()}
    figures["error_mid_deg"] = float(step[mid] - ideal_deg)
    for state, name in ((0, "reference"), (1, "delay")):
        figures[f"lag_{name}_deg"] = float(-np.degrees(np.angle(s21[state][mid])))
    figures["loss_reference_db"] = float(-_db(s21[0][mid]))
    figures["loss_delay_db"] = float(-_db(s21[1][mid]))
    figures["return_loss_db"] = float(match.min())

    # Magnitudes of a nearly lossless reciprocal two-port agree whatever its
    # asymmetry, so the complex difference is given too
    for state, name in ((0, "reference"), (1, "delay")):
        s11, s22 = states[state].s[mid, 0, 0], states[state].s[mid, 1, 1]
        figures[f"match_difference_{name}"] = float(abs(abs(s11) - abs(s22)))
        figures[f"match_vector_difference_{name}"] = float(abs(s11 - s22))
    return figures
