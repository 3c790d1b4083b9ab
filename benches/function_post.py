# ----------------------------------------------------------------------------
# function_post.py   Worst state phase error of the Gray sweep
# ----------------------------------------------------------------------------

import sys

import numpy as np

from badsel import measure
from badsel.ports import run_plots

WINDOW_PERIODS = 13
PINS           = ("v(p0)", "v(p1)", "v(p2)", "v(p3)")


def holds(time, pins):
    """(word, start, stop) of each stretch in which every pin rests at a rail."""
    high = float(pins.max())
    if high <= 0:
        raise measure.MeasurementError("the pins never rise, so no code was applied")
    level = pins / high
    resting = np.all((level < 0.01) | (level > 0.99), axis=0)
    word = ((level > 0.5).astype(int) << np.arange(len(pins))[:, np.newaxis]).sum(axis=0)
    key = np.where(resting, word, -1)

    edges = np.flatnonzero(np.diff(key)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [key.size])) - 1
    return [(int(key[first]), time[first], time[last])
            for first, last in zip(starts, stops) if key[first] >= 0]


def main() -> int:
    plot, = run_plots("function.raw", 1)
    time = plot.vector("time").real
    output = plot.vector("v(rfout)").real
    pins = np.array([plot.vector(name).real for name in PINS])

    # one hold per code
    found = holds(time, pins)
    words = [word for word, _, _ in found]
    if sorted(words) != list(range(measure.STATES)):
        raise measure.MeasurementError(f"the sweep applied codes {words}, not each of 0 to 15 once")

    # output phase over the last periods of each hold
    window = WINDOW_PERIODS / measure.CENTRE_HZ
    phase = np.empty(measure.STATES)
    for word, start, stop in found:
        if stop - start < window:
            raise measure.MeasurementError(
                f"code {word} is held {(stop - start) * 1e9:.3f} ns, shorter than the window")
        phase[word] = measure.tone_phase_deg(time, output, measure.CENTRE_HZ, stop - window, stop)

    # state table
    relative = np.mod(phase[0] - phase, 360.0)
    error = np.mod(relative - measure.STEP_DEG * np.arange(measure.STATES) + 180.0, 360.0) - 180.0
    print("state  phase_deg  error_deg  (13.6 GHz, transient)")
    for state in range(measure.STATES):
        print(f"{state:5d}  {relative[state]:9.3f}  {error[state]:9.3f}")

    print(f"max_state_error_deg = {measure.max_state_error_deg(phase):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
