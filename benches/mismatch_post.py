# ----------------------------------------------------------------------------
# mismatch_post.py   Relative phase of state 8 in one sample
# ----------------------------------------------------------------------------

import sys

import numpy as np

from badsel.measure import MeasurementError
from badsel.ports import run_folder
from badsel.rawfile import read_raw


def main() -> int:
    plots = read_raw(run_folder() / "mismatch.raw")
    if len(plots) != 2:
        raise MeasurementError(f"mismatch.raw holds {len(plots)} analyses, expected states 0 and 8")

    reference, delayed = (plot.vector("v(rfout)")[0] for plot in plots)
    if reference == 0 or delayed == 0:
        raise MeasurementError("no output in state 0 or state 8")

    phase = np.degrees(np.angle(reference) - np.angle(delayed)) % 360.0
    print(f"phase_180_deg = {phase:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
