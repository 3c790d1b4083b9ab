# ----------------------------------------------------------------------------
# linearity_post.py   Input 1 dB compression point from the power steps
# ----------------------------------------------------------------------------

import sys

from badsel import measure
from badsel.ports import run_plots
from badsel.posts import compression_sweep


def main() -> int:
    plot, = run_plots("linearity.raw", 1)
    input_dbm, output_dbm = compression_sweep(
        plot.vector("time").real, plot.vector("v(dbm)").real,
        plot.vector("v(s1)").real, plot.vector("v(rfout)").real)

    print("pin_dbm  pout_dbm  gain_db")
    for pin, pout in zip(input_dbm, output_dbm):
        print(f"{pin:7.2f}  {pout:8.3f}  {pout - pin:7.3f}")

    print(f"input_p1db_dbm = {measure.input_p1db_dbm(input_dbm, output_dbm):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
