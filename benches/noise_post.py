# ----------------------------------------------------------------------------
# noise_post.py   Worst-state noise figure at 13.6 GHz
# ----------------------------------------------------------------------------

import sys

import numpy as np

from badsel import measure
from badsel.ports import run_folder
from badsel.rawfile import read_raw


def main() -> int:
    plots = read_raw(run_folder() / "noise.raw")
    if len(plots) != measure.STATES:
        raise measure.MeasurementError(f"noise.raw holds {len(plots)} analyses, expected 16")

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
