# ----------------------------------------------------------------------------
# bits_post.py   Step, loss and match of each bit alone
# ----------------------------------------------------------------------------

import sys

from badsel.measure import MeasurementError
from badsel.ports import networks, run_plots
from badsel.posts import bit_band_figures

BITS  = {"22": 22.5, "45": 45.0, "90": 90.0, "180": 180.0}
EDGES = {"low": 0, "mid": 20, "high": 40}


def main() -> int:
    plots = run_plots("bits.raw", 4)
    if plots[0].vector("frequency").size != 41:
        raise MeasurementError("expected 41 points from 13.4 to 13.8 GHz")

    # plots: reference forward, reference reverse, delay forward, delay reverse
    for bit, ideal in BITS.items():
        states = networks(plots, states=2, ports=(f"v(in{bit})", f"v(out{bit})"))
        for name, value in bit_band_figures(states, ideal, EDGES).items():
            print(f"bit{bit}_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
