#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from the bench runs
# ----------------------------------------------------------------------------
"""Draw the datasheet's PNG plots into doc/plots.

    plots.py [NAME ...]   every plot when no name is given

Needs the runs that `make plots` leaves in build/plots, the drawn cores of
`make layout` and design/sweep.csv.
"""

import csv
import functools
import pathlib
import re
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import switching_post  # noqa: E402
from badsel import linearity, measure  # noqa: E402
from badsel.model import SWEEP_COLUMNS  # noqa: E402
from badsel.ports import networks, stack  # noqa: E402
from badsel.rawfile import RawFileError, read_raw  # noqa: E402

RUNS    = ROOT / "build" / "plots"
LAYOUTS = ROOT / "build" / "layout"
SWEEP   = ROOT / "design" / "sweep.csv"
OUT     = ROOT / "doc" / "plots"

CORES      = ("core_11", "core_22", "core_45", "core_90", "core_180")
CORNERS    = ("tt", "ss_cold", "ss_hot", "ff_cold")
SIZE_IN    = (6.4, 3.6)
LAYOUT_IN  = (6.4, 4.8)
DPI        = 100
LIMIT_B    = 150_000
BAND_GHZ   = (13.4, 13.8)
COLOURS    = matplotlib.colormaps["viridis"].resampled(measure.STATES)

# name, layer, datatype, colour, opacity, from the substrate up
LAYERS = (
    ("Activ",       1, 0, "tab:green",  0.5),
    ("GatPoly",     5, 0, "tab:red",    0.6),
    ("rhigh",     128, 0, "tab:purple", 0.8),
    ("Metal1",      8, 0, "tab:blue",   0.3),
    ("Metal2",     10, 0, "tab:orange", 0.3),
    ("Metal3",     30, 0, "tab:brown",  0.3),
    ("Metal4",     50, 0, "tab:pink",   0.3),
    ("Metal5",     67, 0, "tab:olive",  0.3),
    ("MIM",        36, 0, "tab:gray",   0.3),
    ("TopMetal1", 126, 0, "tab:cyan",   0.3),
    ("TopMetal2", 134, 0, "gold",       0.3),
)


class PlotError(ValueError):
    """Input from which a plot cannot be drawn."""


# ============================================================================
# Inputs
# ============================================================================

def run_folder(bench: str, corner: str) -> pathlib.Path:
    """Deck folder of one finished run under build/plots."""
    top = RUNS / f"{bench}.{corner}" / "spec" / bench
    # A row that fixes the temperature adds it to the folder name (tt_temp_85)
    found = [folder for folder in sorted(top.glob(f"{corner}*"))
             if folder.name == corner or folder.name.startswith(corner + "_temp_")]
    if len(found) != 1:
        raise PlotError(
            f"{top}: {len(found)} runs at {corner}, expected one from"
            f" `signoff sim signoff/badsel.toml {bench} --corner {corner}"
            f" --out build/plots/{bench}.{corner}`")
    return found[0]


def run_plots(bench: str, corner: str, count: int) -> list:
    plots = read_raw(run_folder(bench, corner) / f"{bench}.raw")
    if len(plots) != count:
        raise PlotError(f"{bench}.raw at {corner} holds {len(plots)} analyses, expected {count}")
    return plots


def sparams_tt():
    """Frequency in GHz and S11, S21, S22 of every state at tt."""
    states = networks(run_plots("sparams", "tt", 2 * measure.STATES))
    return states[0].f / 1e9, stack(states, 0, 0), stack(states, 1, 0), stack(states, 1, 1)


def read_sweep(path: pathlib.Path) -> dict:
    """Phase error of every state, as (GHz, array[state, frequency]) per corner."""
    if not path.is_file():
        raise PlotError(f"{path} is missing (the model's wide sweep writes it)")
    lines = path.read_text().splitlines()
    body = [line for line in lines if not line.startswith("#")]
    rows = list(csv.reader(body))
    if not rows or rows[0] != list(SWEEP_COLUMNS):
        raise PlotError(f"{path}: the header row is not {','.join(SWEEP_COLUMNS)}")

    points = {}
    for number, row in enumerate(rows[1:], start=len(lines) - len(body) + 2):
        if len(row) != len(SWEEP_COLUMNS):
            raise PlotError(f"{path}: line {number} has {len(row)} fields, expected {len(SWEEP_COLUMNS)}")
        try:
            state, ghz, error = int(row[1]), float(row[2]), float(row[4])
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numeric where it should be") from None
        if not (np.isfinite(ghz) and np.isfinite(error)):
            raise PlotError(f"{path}: line {number} holds NaN or inf")
        points.setdefault(row[0], {}).setdefault(state, []).append((ghz, error))

    for corner in CORNERS:
        if corner not in points:
            raise PlotError(f"{path}: no rows at corner {corner}")

    sweep = {}
    for corner, states in points.items():
        if sorted(states) != list(range(measure.STATES)):
            raise PlotError(f"{path}: corner {corner} holds states {sorted(states)}, expected 0 to 15")
        traces = [sorted(states[state]) for state in range(measure.STATES)]
        grid = [ghz for ghz, _ in traces[0]]
        if len(grid) < 2 or len(set(grid)) != len(grid):
            raise PlotError(f"{path}: corner {corner} has no grid of distinct frequencies")
        if any([ghz for ghz, _ in trace] != grid for trace in traces):
            raise PlotError(f"{path}: the states of corner {corner} differ in frequency")
        sweep[corner] = (np.array(grid), np.array([[error for _, error in trace] for trace in traces]))
    return sweep


# ============================================================================
# Figure helpers
# ============================================================================

def save(figure, name: str, out: pathlib.Path) -> pathlib.Path:
    path = out / f"{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size >= LIMIT_B:
        path.unlink()
        raise PlotError(f"{path.name} came to {size / 1000:.0f} kB, the limit is {LIMIT_B / 1000:.0f} kB")
    return path


def state_bar(figure, axes):
    norm = matplotlib.colors.BoundaryNorm(np.arange(measure.STATES + 1) - 0.5, measure.STATES)
    bar = figure.colorbar(matplotlib.cm.ScalarMappable(norm=norm, cmap=COLOURS), ax=axes,
                          ticks=[0, 5, 10, 15], pad=0.02)
    bar.set_label("state")


def shade_band(axes):
    axes.axvspan(*BAND_GHZ, color="0.9", zorder=0)


def continuous_error(ghz, error):
    """Phase error of each state unwrapped along frequency, shifted by whole
    turns so that its value at 13.6 GHz lies in (-180, 180]."""
    centre = measure.centre_index(np.asarray(ghz) * 1e9)
    unwrapped = np.unwrap(error, period=360, axis=1)
    at_centre = unwrapped[:, [centre]]
    return unwrapped - (at_centre - measure.wrap_180(at_centre))


# ============================================================================
# Plots
# ============================================================================

def phase(out):
    ghz, _, s21, _ = sparams_tt()
    figure, axes = plt.subplots(figsize=SIZE_IN, layout="constrained")
    for state, trace in enumerate(measure.relative_phase_deg(s21)):
        axes.plot(ghz, trace, color=COLOURS(state))
    axes.set(xlabel="frequency (GHz)", ylabel="relative phase (deg)", yticks=np.arange(0, 361, 45),
             xlim=(ghz[0], ghz[-1]), title="Relative phase of the 16 states, tt")
    axes.grid(alpha=0.3)
    state_bar(figure, axes)
    return save(figure, "phase", out)


def loss(out):
    ghz, s11, s21, s22 = sparams_tt()
    figure, (insertion, match) = plt.subplots(1, 2, figsize=SIZE_IN, layout="constrained", sharex=True)
    for state in range(measure.STATES):
        colour = COLOURS(state)
        insertion.plot(ghz, -20 * np.log10(abs(s21[state])), color=colour)
        match.plot(ghz, -20 * np.log10(abs(s11[state])), color=colour)
        match.plot(ghz, -20 * np.log10(abs(s22[state])), color=colour, linestyle="--")
    insertion.set(xlabel="frequency (GHz)", ylabel="insertion loss (dB)", title="Insertion loss, tt")
    match.set(xlabel="frequency (GHz)", ylabel="return loss (dB)", title="Return loss, tt")
    match.legend(handles=[plt.Line2D([], [], color="k", label="input (S11)"),
                          plt.Line2D([], [], color="k", linestyle="--", label="output (S22)")],
                 fontsize="small")
    for axes in (insertion, match):
        axes.grid(alpha=0.3)
    state_bar(figure, [insertion, match])
    return save(figure, "loss", out)


def noise(out):
    states = np.arange(measure.STATES)
    figure, axes = plt.subplots(figsize=SIZE_IN, layout="constrained")
    for offset, corner in ((-0.2, "ss_hot"), (0.2, "tt")):
        figures = []
        for plot in run_plots("noise", corner, measure.STATES):
            if abs(plot.vector("frequency")[0] - measure.CENTRE_HZ) > 1e6:
                raise PlotError(f"noise.raw at {corner} is not at 13.6 GHz")
            figures.append(measure.noise_figure_db(abs(plot.vector("inoise_spectrum")[0]) ** 2))
        axes.bar(states + offset, figures, width=0.4, label=corner)
    axes.set(xlabel="state", ylabel="noise figure (dB)", xticks=states,
             title="Noise figure at 13.6 GHz and 85 C")
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize="small")
    return save(figure, "noise", out)


def switching(out):
    plot, = run_plots("switching", "tt", 1)
    time, output, word = (plot.vector(name).real for name in ("time", "v(rfout)", "v(word)"))
    if word.max() <= 0:
        raise PlotError("switching.raw: the word never rises")
    rise = time[np.argmax(word > 0.5 * word.max())]
    rest = time[np.flatnonzero(word > 0.99 * word.max())[-1]]
    settle_ns = switching_post.settle_ns(time, output, rise, rest)

    # one-period windows, a quarter period apart
    period = 1 / measure.CENTRE_HZ
    starts = np.arange(time[0], rest - period, period / 4)
    phases = np.array([measure.tone_phase_deg(time, output, measure.CENTRE_HZ, start, start + period)
                       for start in starts])
    deviation = np.unwrap(phases, period=360)
    deviation -= deviation[-1]
    centres_ns = (starts + period / 2) * 1e9
    settled_ns = rise * 1e9 + settle_ns

    figure, (whole, close) = plt.subplots(1, 2, figsize=SIZE_IN, layout="constrained")
    tol = switching_post.TOL_DEG
    for axes in (whole, close):
        axes.axhspan(-tol, tol, color="0.8", label=f"±{tol:g} deg")
        axes.plot(centres_ns, deviation, color="tab:blue")
        axes.axvline(rise * 1e9, color="k", linestyle=":", label="word 0 to 15")
        axes.axvline(settled_ns, color="tab:red", linestyle="--", label=f"settled, {settle_ns:.2f} ns")
        axes.set(xlabel="time (ns)")
        axes.grid(alpha=0.3)
    whole.set(ylabel="phase from final (deg)", xlim=(0, rest * 1e9), yticks=np.arange(-45, 361, 45),
              title="Output phase at 13.6 GHz, tt")
    close.set(xlim=(settled_ns - 3, settled_ns + 3), ylim=(-4 * tol, 4 * tol), title="Settling")
    close.legend(fontsize="small", loc="lower right")
    return save(figure, "switching", out)


def compression(out):
    folder = run_folder("linearity", "tt")
    title = (folder / f"{linearity.decks()[0].name}.sp").read_text().partition("\n")[0]
    code = re.search(r": state (\d+),", title)
    if not code:
        raise PlotError(f"linearity deck title '{title}' names no state")
    pin, pout, _ = linearity.read_folder(folder)
    p1db = measure.input_p1db_dbm(pin, pout)

    figure, power = plt.subplots(figsize=SIZE_IN, layout="constrained")
    gain = power.twinx()
    power.plot(pin, pout, "o-", color="tab:blue", markersize=3)
    gain.plot(pin, pout - pin, "s-", color="tab:orange", markersize=3)
    power.axvline(p1db, color="k", linestyle="--")
    power.annotate(f"input P1dB {p1db:+.2f} dBm", (p1db, pout.min()), xytext=(4, 0),
                   textcoords="offset points", fontsize="small")
    power.set(xlabel="available input power (dBm)", title=f"Compression of state {code[1]} at 13.6 GHz, tt")
    power.set_ylabel("output power (dBm)", color="tab:blue")
    gain.set_ylabel("gain (dB)", color="tab:orange")
    power.grid(alpha=0.3)
    return save(figure, "compression", out)


def sweep(out, path=None):
    corners = read_sweep(path or SWEEP)
    figure, (states, rms) = plt.subplots(1, 2, figsize=SIZE_IN, layout="constrained", sharex=True)
    # Traces are unwrapped, because an error passing 180 degrees would
    # otherwise jump a full turn
    ghz, error = corners["tt"]
    for state, trace in enumerate(continuous_error(ghz, error)):
        states.plot(ghz, trace, color=COLOURS(state))
    for corner, (ghz, error) in corners.items():
        rms.plot(ghz, np.sqrt(np.mean(error**2, axis=0)), label=corner)
    states.set(xlabel="frequency (GHz)", ylabel="phase error (deg)", title="16 states, tt")
    rms.set(xlabel="frequency (GHz)", ylabel="RMS phase error (deg)", title="Over the 16 states")
    rms.legend(fontsize="small")
    for axes in (states, rms):
        shade_band(axes)
        axes.grid(alpha=0.3)
    return save(figure, "sweep", out)


def layout(core, out):
    path = LAYOUTS / f"{core}.gds"
    if not path.is_file():
        raise PlotError(f"{path} is missing (make layout draws it)")
    library = db.Layout()
    try:
        library.read(str(path))
    except RuntimeError as error:
        raise PlotError(f"{path}: KLayout cannot read it ({error})") from None
    top = library.cell(core)
    if top is None:
        raise PlotError(f"{path} has no cell {core}")

    figure, axes = plt.subplots(figsize=LAYOUT_IN, layout="constrained")
    for name, number, datatype, colour, opacity in LAYERS:
        index = library.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        # Holes are joined to the hull so that each ring fills as one outline
        for polygon in region.each():
            points = [(point.x * library.dbu, point.y * library.dbu)
                      for point in polygon.resolved_holes().each_point_hull()]
            axes.fill(*zip(*points), color=colour, alpha=opacity, linewidth=0.3)
        axes.fill([], [], color=colour, alpha=opacity, label=name)
    if not axes.patches:
        raise PlotError(f"{path} holds nothing on the drawn layers")

    box = top.dbbox()
    axes.set(xlabel="x (µm)", ylabel="y (µm)", aspect="equal",
             title=f"{core}, {box.width():.1f} × {box.height():.1f} µm")
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1), fontsize="small")
    return save(figure, f"layout_{core}", out)


PLOTS = {
    "phase":       phase,
    "loss":        loss,
    "noise":       noise,
    "switching":   switching,
    "compression": compression,
    "sweep":       sweep,
}
PLOTS.update({f"layout_{core}": functools.partial(layout, core) for core in CORES})


# ============================================================================
# Command line
# ============================================================================

def main(names) -> int:
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        print(f"plots: unknown plot {', '.join(unknown)}; known are {', '.join(PLOTS)}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)

    # Keep going after a failure, so that one run names every missing input
    failed = []
    for name in names or PLOTS:
        try:
            path = PLOTS[name](OUT)
        except (PlotError, RawFileError, measure.MeasurementError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{path}  {path.stat().st_size / 1000:.0f} kB")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
