#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_check.py   Noise bench against the passive-network noise formula
# ----------------------------------------------------------------------------
"""Compare the noise bench with F = 1 + (T/290 K)(L - 1) from the S-parameters.

    noise_check.py [CORNER]

Needs finished runs of `signoff sim signoff/badsel.toml sparams --corner
CORNER` and of the noise bench at the same corner (default ss_hot). The
shifter draws no current, so its noise figure should follow from its
available loss at the temperature of the run.
"""

import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from badsel import measure  # noqa: E402
from badsel.measure import MeasurementError  # noqa: E402
from badsel.ports import finished_run  # noqa: E402
from badsel.rawfile import read_raw  # noqa: E402
from badsel.touchstone import read_s2p  # noqa: E402

RUNS     = pathlib.Path("build/signoff")
STATES   = (0, 15)
LIMIT_DB = 0.1
KELVIN   = 273.15


def run_folder(bench: str, corner: str) -> pathlib.Path:
    try:
        return finished_run(RUNS, bench, corner)
    except MeasurementError as error:
        sys.exit(f"noise_check: {error}")


def temperature_c(folder: pathlib.Path) -> float:
    found = re.findall(r"^\.temp\s+(\S+)", (folder / "run.sp").read_text(), re.MULTILINE)
    if len(set(found)) != 1:
        sys.exit(f"noise_check: {folder}/run.sp sets the temperature {len(found)} times")
    return float(found[0])


def bench_figures(folder: pathlib.Path) -> np.ndarray:
    """Noise figure of every state, as the noise post computes it."""
    plots = read_raw(folder / "noise.raw")
    if len(plots) != measure.STATES:
        sys.exit(f"noise_check: {folder}/noise.raw holds {len(plots)} analyses, expected {measure.STATES}")
    figures = []
    for plot in plots:
        frequency = plot.vector("frequency").real
        if frequency.size != 1 or abs(frequency[0] - measure.CENTRE_HZ) > 1e6:
            sys.exit(f"noise_check: the noise bench ran at {frequency / 1e9} GHz, not 13.6 GHz")
        figures.append(measure.noise_figure_db(abs(plot.vector("inoise_spectrum")[0]) ** 2))
    return np.array(figures)


def formula_figure(folder: pathlib.Path, state: int, kelvin: float) -> float:
    network = read_s2p(folder / f"state{state:02d}.s2p")
    try:
        centre = measure.centre_index(network.f)
    except MeasurementError as error:
        sys.exit(f"noise_check: state{state:02d}.s2p: {error}")
    s21, s22 = network.s[centre, 1, 0], network.s[centre, 1, 1]
    return measure.passive_noise_figure_db(s21, s22, kelvin)


def main() -> int:
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss_hot"
    sparams, noise = run_folder("sparams", corner), run_folder("noise", corner)
    temperatures = {temperature_c(sparams), temperature_c(noise)}
    if len(temperatures) != 1:
        sys.exit(f"noise_check: the sparams and noise runs differ in temperature ({temperatures} C)")
    kelvin = temperatures.pop() + KELVIN
    commit = subprocess.run(["git", "describe", "--always", "--dirty"],
                            capture_output=True, text=True).stdout.strip()

    print(f"# noise_check.py {corner} on {commit}")
    print(f"# runs {sparams} and {noise}, {kelvin - KELVIN:g} C")
    print("state  bench_db  formula_db  difference_db  (13.6 GHz)")
    figures = bench_figures(noise)
    worst = 0.0
    for state in STATES:
        formula = formula_figure(sparams, state, kelvin)
        difference = figures[state] - formula
        worst = max(worst, abs(difference))
        print(f"{state:5d}  {figures[state]:8.4f}  {formula:10.4f}  {difference:13.4f}")

    if worst > LIMIT_DB:
        print(f"noise_check: FAIL, the bench and the formula differ by {worst:.4f} dB (limit {LIMIT_DB})")
        return 1
    print(f"noise_check: PASS, within {worst:.4f} dB (limit {LIMIT_DB})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
