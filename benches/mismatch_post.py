# ----------------------------------------------------------------------------
# mismatch_post.py   Relative phase of state 8 in one sample
# ----------------------------------------------------------------------------

import sys

from badsel.measure import step_deg
from badsel.ports import run_plots


def main() -> int:
    plots = run_plots("mismatch.raw", 2)

    reference, delayed = (plot.vector("v(rfout)")[0] for plot in plots)
    print(f"phase_180_deg = {float(step_deg(reference, delayed)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
