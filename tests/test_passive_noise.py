# ----------------------------------------------------------------------------
# test_passive_noise.py   Noise figure of resistive networks from S-parameters
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from skrf.network import y2s

from badsel.measure import MeasurementError, available_loss, passive_noise_figure_db

Z0        = 50.0
BOLTZMANN = 1.380649e-23
HOT       = 358.15


def network(resistors, nodes):
    """S-matrix and nodal impedance of resistors between nodes; 0 and 1 are the ports."""
    admittance = np.zeros((nodes, nodes))
    for a, b, resistance in resistors:
        admittance[a, a] += 1 / resistance
        if b is not None:
            admittance[b, b] += 1 / resistance
            admittance[a, b] -= 1 / resistance
            admittance[b, a] -= 1 / resistance

    # ports only, the inner nodes reduced away
    inner = list(range(2, nodes))
    ports = admittance[:2, :2]
    if inner:
        ports = ports - admittance[:2, inner] @ np.linalg.solve(admittance[np.ix_(inner, inner)],
                                                                admittance[inner, :2])
    s = y2s(ports[np.newaxis].astype(complex), z0=Z0)[0]

    loaded = admittance.copy()
    loaded[0, 0] += 1 / Z0
    loaded[1, 1] += 1 / Z0
    return s, np.linalg.inv(loaded)


def nodal_noise_figure_db(resistors, nodes, temperature):
    """Noise figure by nodal analysis: each resistor's noise at the output, referred to the input."""
    s, impedance = network(resistors, nodes)
    output = 0.0
    for a, b, resistance in resistors:
        transfer = impedance[1, a] - (impedance[1, b] if b is not None else 0.0)
        output += transfer**2 * 4 * BOLTZMANN * temperature / resistance
    gain = impedance[1, 0] / Z0
    return 10 * math.log10(1 + output / gain**2 / (4 * BOLTZMANN * 290.0 * Z0)), s


def tee_pad(loss_db):
    k = 10 ** (loss_db / 20)
    series, shunt = Z0 * (k - 1) / (k + 1), 2 * Z0 * k / (k * k - 1)
    return [(0, 2, series), (2, None, shunt), (2, 1, series)], 3


# Shunt resistor at port 1, then a series one, so S11 and S22 differ
L_PAD = ([(0, None, 200.0), (0, 1, 60.0)], 2)


# ============================================================================
# Known networks
# ============================================================================

@pytest.mark.parametrize("loss_db", [1.0, 6.0])
def test_matched_pad_at_290_k_has_its_loss(loss_db):
    s, _ = network(*tee_pad(loss_db))
    assert abs(s[1, 1]) < 1e-12
    assert 10 * math.log10(available_loss(s[1, 0], s[1, 1])) == pytest.approx(loss_db, abs=1e-9)
    assert passive_noise_figure_db(s[1, 0], s[1, 1], 290.0) == pytest.approx(loss_db, abs=1e-9)


@pytest.mark.parametrize("temperature", [290.0, HOT, 233.15])
def test_matched_pad_against_nodal_analysis(temperature):
    expected, s = nodal_noise_figure_db(*tee_pad(4.5), temperature)
    assert passive_noise_figure_db(s[1, 0], s[1, 1], temperature) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("temperature", [290.0, HOT])
def test_unmatched_pad_needs_s22(temperature):
    expected, s = nodal_noise_figure_db(*L_PAD, temperature)
    assert abs(s[1, 1]) > 0.3 and abs(abs(s[0, 0]) - abs(s[1, 1])) > 0.1

    assert passive_noise_figure_db(s[1, 0], s[1, 1], temperature) == pytest.approx(expected, abs=1e-9)
    assert abs(passive_noise_figure_db(s[1, 0], s[0, 0], temperature) - expected) > 0.1
    assert abs(passive_noise_figure_db(s[1, 0], 0.0, temperature) - expected) > 0.1


def test_series_resistor_by_hand():
    # F = 1 + (T / 290) R / 50 for a series resistor from a 50-ohm source
    resistance = 20.0
    s21, s22 = 100 / (resistance + 100), resistance / (resistance + 100)
    assert passive_noise_figure_db(s21, s22, HOT) == pytest.approx(
        10 * math.log10(1 + HOT / 290 * resistance / 50), abs=1e-12)


def test_factor_of_two_is_caught():
    expected, s = nodal_noise_figure_db(*L_PAD, HOT)
    assert abs(passive_noise_figure_db(s[1, 0], s[1, 1], 2 * HOT) - expected) > 0.5
    assert abs(10 * math.log10(available_loss(s[1, 0], s[1, 1]) ** 2) - expected) > 0.5
    assert abs(passive_noise_figure_db(s[1, 0] / math.sqrt(2), s[1, 1], HOT) - expected) > 0.5


def test_arrays_keep_their_shape():
    s21 = np.array([0.5, 0.7]) * np.exp(-1j * np.array([0.3, 2.0]))
    figure = passive_noise_figure_db(s21, np.zeros(2), 290.0)
    assert figure.shape == (2,)
    assert figure == pytest.approx(-20 * np.log10(np.abs(s21)), abs=1e-12)


# ============================================================================
# Garbled input
# ============================================================================

@pytest.mark.parametrize("s21, s22, temperature", [
    (float("nan"), 0.1, 290.0),
    (0.5, "open", 290.0),
    (0.0, 0.1, 290.0),
    (0.9, 0.6, 290.0),
    (0.5, 1.2, 290.0),
    (np.array([0.5, 0.6]), np.array([0.1]), 290.0),
    (0.5, 0.1, -10.0),
    (0.5, 0.1, 0.0),
    ([], [], 290.0),
])
def test_garbled_input_fails(s21, s22, temperature):
    with pytest.raises(MeasurementError):
        passive_noise_figure_db(s21, s22, temperature)
