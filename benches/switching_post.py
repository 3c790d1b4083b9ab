# ----------------------------------------------------------------------------
# switching_post.py   Phase settling after the word steps
# ----------------------------------------------------------------------------

import sys

import numpy as np

from badsel import measure
from badsel.ports import run_plots

TOL_DEG      = 5.0
DRIFT_DEG    = 0.5
TAIL_SECONDS = 2e-9


def settle_ns(time, output, step, stop):
    """Settle time of the output phase from step to stop, once the phase rests."""
    inside = (time >= step - 1e-12) & (time <= stop)
    time, output = time[inside], output[inside]

    # The helper takes the last window as the final phase, so the hold must
    # end with the phase at rest or the figure reads short.
    late = measure.tone_phase_deg(time, output, measure.CENTRE_HZ, stop - TAIL_SECONDS, stop)
    early = measure.tone_phase_deg(time, output, measure.CENTRE_HZ, stop - 2 * TAIL_SECONDS, stop - TAIL_SECONDS)
    drift = abs((late - early + 180.0) % 360.0 - 180.0)
    if drift > DRIFT_DEG:
        raise measure.MeasurementError(
            f"phase still moves {drift:.3f} deg over the last {2 * TAIL_SECONDS * 1e9:.0f} ns of the"
            f" hold from {step * 1e9:.3f} ns")

    return measure.settling_time_ns(time, output, measure.CENTRE_HZ, step, tol_deg=TOL_DEG)


def main() -> int:
    plot, = run_plots("switching.raw", 1)
    time = plot.vector("time").real
    output = plot.vector("v(rfout)").real
    word = plot.vector("v(word)").real

    # word edges at half swing
    high = float(word.max())
    if high <= 0:
        raise measure.MeasurementError("the word never rises")
    above = word > 0.5 * high
    edges = np.flatnonzero(np.diff(above.astype(int)))
    if len(edges) != 2 or above[0] or not above[edges[0] + 1]:
        raise measure.MeasurementError(f"the word crosses half swing {len(edges)} times, expected a rise then a fall")
    rise, fall = time[edges[0] + 1], time[edges[1] + 1]
    rest_end = time[np.flatnonzero(word > 0.99 * high)[-1]]

    print(f"settle_ns = {settle_ns(time, output, rise, rest_end):.6g}")
    print(f"settle_back_ns = {settle_ns(time, output, fall, time[-1]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
