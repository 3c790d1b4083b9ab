# ----------------------------------------------------------------------------
# bit_post.py   Step error of one bit at 13.6 GHz
# ----------------------------------------------------------------------------

import sys

import numpy as np

from badsel import measure
from badsel.ports import run_plots


def main() -> int:
    if len(sys.argv) != 2:
        raise measure.MeasurementError("give the bit's ideal step in degrees")
    ideal = float(sys.argv[1])
    reference, delay = run_plots("bit.raw", 2)

    # 1 V behind 50 ohm into a 50-ohm load, so S21 = 2 v(out)
    s21 = np.array([2 * plot.vector("v(out)")[0] for plot in (reference, delay)])
    s11 = np.array([2 * plot.vector("v(in)")[0] - 1 for plot in (reference, delay)])
    step = float(measure.step_deg(s21[0], s21[1]))
    error = float(measure.wrap_180(step - ideal))
    print(f"step_deg = {step:.6g}")
    print(f"loss_reference_db = {-20 * np.log10(abs(s21[0])):.6g}")
    print(f"loss_delay_db = {-20 * np.log10(abs(s21[1])):.6g}")
    print(f"input_return_loss_db = {-20 * np.log10(abs(s11).max()):.6g}")
    print(f"step_error_deg = {abs(error):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
