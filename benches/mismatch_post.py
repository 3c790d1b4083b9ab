# ----------------------------------------------------------------------------
# mismatch_post.py   Relative phase of state 8 in one sample
# ----------------------------------------------------------------------------

import sys

import numpy as np

from badsel.measure import MeasurementError
from badsel.ports import run_plots


def main() -> int:
    plots = run_plots("mismatch.raw", 2)

    reference, delayed = (plot.vector("v(rfout)")[0] for plot in plots)
    if reference == 0 or delayed == 0:
        raise MeasurementError("no output in state 0 or state 8")

    phase = np.degrees(np.angle(reference) - np.angle(delayed)) % 360.0
    print(f"phase_180_deg = {phase:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
