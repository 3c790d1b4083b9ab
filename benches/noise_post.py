# ----------------------------------------------------------------------------
# noise_post.py   Worst-state noise figure at 13.6 GHz
# ----------------------------------------------------------------------------

import sys

import numpy as np

from badsel import measure
from badsel.ports import run_plots


def main() -> int:
    plots = run_plots("noise.raw", measure.STATES)

    # ngspice gives noise spectra in V/sqrt(Hz)
    figures = []
    for state, plot in enumerate(plots):
        density = abs(plot.vector("inoise_spectrum")) ** 2
        figure = float(np.max(measure.noise_figure_db(density)))
        figures.append(figure)
        print(f"state {state:2d}  NF {figure:7.3f} dB")

    print(f"noise_figure_db = {max(figures):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
