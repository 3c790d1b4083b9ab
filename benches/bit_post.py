# ----------------------------------------------------------------------------
# bit_post.py   Step error of one bit at 13.6 GHz
# ----------------------------------------------------------------------------

import sys

from badsel import measure
from badsel.ports import run_plots
from badsel.posts import bit_step_figures


def main() -> int:
    if len(sys.argv) != 2:
        raise measure.MeasurementError("give the bit's ideal step in degrees")
    ideal = float(sys.argv[1])
    states = run_plots("bit.raw", 2)

    # 1 V behind 50 ohm into a 50-ohm load, so S21 = 2 v(out)
    s21 = [2 * plot.vector("v(out)")[0] for plot in states]
    s11 = [2 * plot.vector("v(in)")[0] - 1 for plot in states]
    for name, value in bit_step_figures(s21, s11, ideal).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
