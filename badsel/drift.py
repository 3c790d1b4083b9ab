# ----------------------------------------------------------------------------
# drift.py   Temperature drift of the states at 13.6 GHz
# ----------------------------------------------------------------------------
"""Relative phase and loss of every state against temperature.

    python3 -m badsel.drift FOLDER CORNER,CORNER,...

FOLDER is the --out folder of one `signoff sim CONFIG sparams --corner
CORNER,...` run, which holds spec/sparams/CORNER for each corner.
"""

from __future__ import annotations

import dataclasses
import pathlib
import re
import sys

import numpy as np

from badsel import measure
from badsel.measure import MeasurementError
from badsel.ports import networks, stack
from badsel.rawfile import RawFileError, read_raw

BENCH = "sparams"

_TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE)
_VDD  = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE)


@dataclasses.dataclass
class Run:
    corner:              str
    temp:                float
    vdd:                 float
    phase_deg:           np.ndarray
    loss_db:             np.ndarray
    rms_phase_error_deg: float


# ============================================================================
# Figures of one run
# ============================================================================

def state_figures(frequency_hz, s21) -> tuple[np.ndarray, np.ndarray, float]:
    """Relative phase and loss of each state at 13.6 GHz, and the worst RMS
    phase error over the band, from S21 of shape (16, frequencies)."""
    centre = measure.centre_index(frequency_hz)
    s21 = np.asarray(s21)
    if s21.ndim != 2 or s21.shape[1] != len(frequency_hz):
        raise MeasurementError(f"S21 of shape {s21.shape} does not fit {len(frequency_hz)} frequencies")
    phase = measure.relative_phase_deg(s21[:, centre])
    loss = -20.0 * np.log10(np.abs(s21[:, centre]))
    rms, _ = measure.rms_phase_error_deg(s21)
    return phase, loss, rms


def deck_settings(text: str, where: str) -> tuple[float, float]:
    """Temperature and supply that signoff wrote into a run's deck."""
    temps = _numbers(_TEMP.findall(text), "temperature", where)
    if len(temps) != 1:
        raise MeasurementError(f"{where}: {len(temps)} temperature lines, expected one")

    # signoff sets vdd both ahead of the cells and ahead of the bench
    supplies = set(_numbers(_VDD.findall(text), "supply", where))
    if len(supplies) != 1:
        raise MeasurementError(f"{where}: supplies {sorted(supplies)}, expected one")
    return temps[0], supplies.pop()


def _numbers(fields, name: str, where: str) -> list[float]:
    try:
        return [float(field) for field in fields]
    except ValueError as error:
        raise MeasurementError(f"{where}: {name} is not a number ({error})") from None


def read_run(folder: pathlib.Path, corner: str) -> Run:
    """Figures of one finished sparams run at one corner."""
    run = folder / "spec" / BENCH / corner
    deck = run / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck} is missing; the {BENCH} bench did not run at {corner}")
    temp, vdd = deck_settings(deck.read_text(), str(deck))
    states = networks(read_raw(run / f"{BENCH}.raw"))
    phase, loss, rms = state_figures(states[0].f, stack(states, 1, 0))
    return Run(corner, temp, vdd, phase, loss, rms)


# ============================================================================
# Drift over the range
# ============================================================================

def ordered(runs: list[Run]) -> list[Run]:
    """Runs from the coldest up, which must share one supply and differ in
    temperature."""
    if len(runs) < 2:
        raise MeasurementError(f"{len(runs)} runs, a drift needs at least two temperatures")
    temps = [run.temp for run in runs]
    if len(set(temps)) != len(temps):
        raise MeasurementError(f"runs at temperatures {temps}, each must have its own")
    supplies = {run.vdd for run in runs}
    if len(supplies) != 1:
        raise MeasurementError(f"runs at supplies {sorted(supplies)}, expected one")
    return sorted(runs, key=lambda run: run.temp)


def changes(cold: Run, hot: Run) -> tuple[np.ndarray, np.ndarray]:
    """Phase and loss of the hot run minus those of the cold run."""
    phase = measure.wrap_180(hot.phase_deg - cold.phase_deg)
    return phase, hot.loss_db - cold.loss_db


def worst_change(change) -> tuple[int, float]:
    """State and value of the change of largest magnitude, either sign."""
    change = np.asarray(change, dtype=float)
    if change.shape != (measure.STATES,) or not np.all(np.isfinite(change)):
        raise MeasurementError(f"changes {change!r} hold no finite value for each of the 16 states")
    state = int(np.argmax(np.abs(change)))
    return state, float(change[state])


def report(runs: list[Run]) -> list[str]:
    runs = ordered(runs)
    cold, hot = runs[0], runs[-1]
    phase_change, loss_change = changes(cold, hot)
    temps = [f"{run.temp:g} C" for run in runs]

    lines = [
        f"# Relative phase behind state 0 (deg) and loss (dB) at 13.6 GHz, {hot.vdd:g} V,"
        f" corners {', '.join(f'{run.corner} {temp}' for run, temp in zip(runs, temps))}",
        f"# change is the value at {temps[-1]} minus that at {temps[0]}",
        "state" + "".join(f"{'phase ' + temp:>13}" for temp in temps) + f"{'change':>9}"
        + "".join(f"{'loss ' + temp:>12}" for temp in temps) + f"{'change':>9}",
    ]
    for state in range(measure.STATES):
        lines.append(
            f"{state:5d}" + "".join(f"{run.phase_deg[state]:13.3f}" for run in runs)
            + f"{phase_change[state]:+9.3f}"
            + "".join(f"{run.loss_db[state]:12.4f}" for run in runs)
            + f"{loss_change[state]:+9.4f}")

    lines.append("temperature  rms_phase_error_deg")
    lines += [f"{temp:>11}  {run.rms_phase_error_deg:19.6g}" for run, temp in zip(runs, temps)]
    state, value = worst_change(phase_change)
    lines.append(f"largest phase change: state {state}, {value:+.3f} deg")
    state, value = worst_change(loss_change)
    lines.append(f"largest loss change: state {state}, {value:+.4f} dB")
    return lines


# ============================================================================
# Command line
# ============================================================================

def main(argv) -> int:
    if len(argv) != 2:
        print("usage: python3 -m badsel.drift FOLDER CORNER,CORNER,...", file=sys.stderr)
        return 2
    folder, corners = pathlib.Path(argv[0]), [name for name in argv[1].split(",") if name]
    try:
        lines = report([read_run(folder, corner) for corner in corners])
    except (MeasurementError, RawFileError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
