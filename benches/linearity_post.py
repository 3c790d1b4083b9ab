# ----------------------------------------------------------------------------
# linearity_post.py   Input 1 dB compression point from the power steps
# ----------------------------------------------------------------------------

import sys

import numpy as np

from badsel import measure
from badsel.ports import run_plots

WINDOW_PERIODS = 13
Z0             = 50.0
AGREEMENT_DB   = 0.1


def dbm(watts):
    return 10.0 * np.log10(watts / 1e-3)


def plateaus(time, level):
    """(level, start, stop) of each stretch over which the power level is flat."""
    flat = np.diff(level) == 0
    edges = np.flatnonzero(np.diff(flat.astype(int))) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [flat.size]))
    return [(float(level[first]), time[first], time[last])
            for first, last in zip(starts, stops) if flat[first]]


def main() -> int:
    plot, = run_plots("linearity.raw", 1)
    time = plot.vector("time").real
    level = plot.vector("v(dbm)").real
    source = plot.vector("v(s1)").real
    output = plot.vector("v(rfout)").real

    # tone amplitudes over the last periods of each step
    window = WINDOW_PERIODS / measure.CENTRE_HZ
    input_dbm, output_dbm = [], []
    for setting, start, stop in plateaus(time, level):
        if stop - start < window:
            raise measure.MeasurementError(
                f"the {setting:.2f} dBm step is flat for {(stop - start) * 1e9:.3f} ns, shorter than the window")
        emf = measure.tone_amplitude(time, source, measure.CENTRE_HZ, stop - window, stop)
        swing = measure.tone_amplitude(time, output, measure.CENTRE_HZ, stop - window, stop)
        available = dbm(emf**2 / (8.0 * Z0))
        if abs(available - setting) > AGREEMENT_DB:
            raise measure.MeasurementError(
                f"the source gives {available:.3f} dBm on the {setting:.2f} dBm step")
        input_dbm.append(available)
        output_dbm.append(dbm(swing**2 / (2.0 * Z0)))
    input_dbm, output_dbm = np.array(input_dbm), np.array(output_dbm)

    print("pin_dbm  pout_dbm  gain_db")
    for pin, pout in zip(input_dbm, output_dbm):
        print(f"{pin:7.2f}  {pout:8.3f}  {pout - pin:7.3f}")

    print(f"input_p1db_dbm = {measure.input_p1db_dbm(input_dbm, output_dbm):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
