# ----------------------------------------------------------------------------
# ports.py   Two-port S-parameters from the bench raw files
# ----------------------------------------------------------------------------
"""Turn the port voltages that the AC benches write into S-parameters."""

from __future__ import annotations

import os
import pathlib

import numpy as np
import skrf

from badsel.measure import MeasurementError, STATES, state_count
from badsel.rawfile import read_raw
from badsel.tops import run_bits

Z0 = 50.0


def run_folder() -> pathlib.Path:
    """The bench run folder that the sign-off tool names."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so there is no run to read")
    return pathlib.Path(folder)


def finished_run(runs: pathlib.Path, bench: str, corner: str) -> pathlib.Path:
    """The folder of a finished `signoff sim signoff/badsel.toml BENCH --corner
    CORNER` under runs, the tool's build/signoff."""
    # The noise row runs at its own temperature, so its folder carries a suffix
    found = sorted((runs / f"badsel.sim.{bench}" / "spec" / bench).glob(f"{corner}*"))
    found = [folder for folder in found if (folder / "run.sp").is_file()]
    if len(found) != 1:
        raise MeasurementError(f"no single {bench} run at {corner} under {runs}; run"
                               f" signoff sim signoff/badsel.toml {bench} --corner {corner}")
    return found[0]


def run_plots(filename: str, count: int) -> list:
    """The analyses that a bench wrote to one raw file of its run folder."""
    plots = read_raw(run_folder() / filename)
    if len(plots) != count:
        raise MeasurementError(f"{filename} holds {len(plots)} analyses, expected {count}")
    return plots


def run_states(filename: str, per_state: int = 1) -> tuple[list, int]:
    """The analyses of a raw file written state by state, and the state
    count, which must agree with the bits of the run's deck."""
    folder = run_folder()
    plots = read_raw(folder / filename)
    if len(plots) % per_state:
        raise MeasurementError(f"{filename} holds {len(plots)} analyses, not {per_state} a state")
    bits = run_bits(folder)
    try:
        count = state_count(len(plots) // per_state, bits)
    except MeasurementError as error:
        raise MeasurementError(f"{filename}: {error}") from None
    return plots, count


def networks(plots, states=STATES, ports=("v(rfin)", "v(rfout)")) -> list[skrf.Network]:
    """One two-port network a state, from plots written in state, direction order.

    Each port is a 1 V source behind 50 ohm and the other port is a 50-ohm
    load, so S11 = 2 v(port 1) - 1 and S21 = 2 v(port 2) with port 1 driven.
    """
    if len(plots) != 2 * states:
        raise MeasurementError(
            f"{len(plots)} analyses, expected {2 * states} "
            f"({states} states, two directions)")

    first, second = ports
    frequency = plots[0].vector("frequency").real
    result = []
    for state in range(states):
        forward, reverse = plots[2 * state], plots[2 * state + 1]
        for plot in (forward, reverse):
            if not np.array_equal(plot.vector("frequency").real, frequency):
                raise MeasurementError("frequency grids differ between analyses")

        matrix = np.empty((frequency.size, 2, 2), dtype=complex)
        matrix[:, 0, 0] = 2 * forward.vector(first) - 1
        matrix[:, 1, 0] = 2 * forward.vector(second)
        matrix[:, 0, 1] = 2 * reverse.vector(first)
        matrix[:, 1, 1] = 2 * reverse.vector(second) - 1
        result.append(skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                                   s=matrix, z0=Z0, name=f"state{state:02d}"))
    return result


def stack(states: list[skrf.Network], row: int, column: int) -> np.ndarray:
    """One S-parameter of every state, shape (states, frequencies)."""
    return np.array([network.s[:, row, column] for network in states])
