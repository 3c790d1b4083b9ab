# ----------------------------------------------------------------------------
# bits_post.py   Step, loss and match of each bit alone
# ----------------------------------------------------------------------------

import sys

import numpy as np

from badsel.measure import MeasurementError, step_deg
from badsel.ports import networks, run_plots

BITS    = {"22": 22.5, "45": 45.0, "90": 90.0, "180": 180.0}
EDGES   = {"low": 0, "mid": 20, "high": 40}


def main() -> int:
    plots = run_plots("bits.raw", 4)
    if plots[0].vector("frequency").size != 41:
        raise MeasurementError("expected 41 points from 13.4 to 13.8 GHz")

    # plots: reference forward, reference reverse, delay forward, delay reverse
    for bit, ideal in BITS.items():
        states = networks(plots, states=2, ports=(f"v(in{bit})", f"v(out{bit})"))
        s21 = [network.s[:, 1, 0] for network in states]
        match = -20 * np.log10(np.abs(np.concatenate(
            [network.s[:, port, port] for network in states for port in (0, 1)])))

        mid = EDGES["mid"]
        step = step_deg(s21[0], s21[1])
        for edge, index in EDGES.items():
            print(f"bit{bit}_step_{edge}_deg = {step[index]:.6g}")
        print(f"bit{bit}_error_mid_deg = {step[mid] - ideal:.6g}")
        for state, name in ((0, "reference"), (1, "delay")):
            print(f"bit{bit}_lag_{name}_deg = {-np.degrees(np.angle(s21[state][mid])):.6g}")
        print(f"bit{bit}_loss_reference_db = {-20 * np.log10(abs(s21[0][mid])):.6g}")
        print(f"bit{bit}_loss_delay_db = {-20 * np.log10(abs(s21[1][mid])):.6g}")
        print(f"bit{bit}_return_loss_db = {match.min():.6g}")

        # Magnitudes of a nearly lossless reciprocal two-port agree whatever
        # its asymmetry, so the complex difference is printed too
        for state, name in ((0, "reference"), (1, "delay")):
            s11, s22 = states[state].s[mid, 0, 0], states[state].s[mid, 1, 1]
            print(f"bit{bit}_match_difference_{name} = {abs(abs(s11) - abs(s22)):.6g}")
            print(f"bit{bit}_match_vector_difference_{name} = {abs(s11 - s22):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
