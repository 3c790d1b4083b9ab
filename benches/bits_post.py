# ----------------------------------------------------------------------------
# bits_post.py   Step, loss and match of each bit alone
# ----------------------------------------------------------------------------

import sys

from badsel.measure import MeasurementError, state_step_deg
from badsel.ports import networks, run_folder, run_plots
from badsel.posts import bit_band_figures
from badsel.tops import run_bits

FIXTURES = 5
EDGES    = {"low": 0, "mid": 20, "high": 40}


def main() -> int:
    plots = run_plots("bits.raw", 4)
    if plots[0].vector("frequency").size != 41:
        raise MeasurementError("expected 41 points from 13.4 to 13.8 GHz")
    bits = run_bits(run_folder())
    if bits > FIXTURES:
        raise MeasurementError(f"the deck has {bits} bits but only {FIXTURES} fixtures")
    step = state_step_deg(2**bits)

    # Fixture k holds the bit of pin bk. Those past the top's bits are
    # stand-ins and are not read.
    # plots: reference forward, reference reverse, delay forward, delay reverse
    for pin in range(bits):
        ideal = step * 2**pin
        states = networks(plots, states=2, ports=(f"v(in{pin})", f"v(out{pin})"))
        for name, value in bit_band_figures(states, ideal, EDGES).items():
            print(f"bit{int(ideal)}_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
