#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spiral_view.py   Rows with the drawn view of every spiral
# ----------------------------------------------------------------------------
"""Scale the drawn capacitance of the spirals and find k_max.

    spiral_view.py

Needs finished sparams and noise runs at the four corners under
build/spiralview/base (`make spiral-view` makes them). Each trial copies a
run, sets the scale k of the drawn view (and the substrate resistance) in
its deck and reruns it with the bench's own post.
"""

from __future__ import annotations

import concurrent.futures
import pathlib
import re
import subprocess
import sys
import threading


ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
import readings  # noqa: E402
from spiral_tolerance import check_reproduced, limits, margin, state_error  # noqa: E402
from badsel import spiral, switches  # noqa: E402
from badsel.measure import MeasurementError  # noqa: E402
from badsel.ports import finished_run  # noqa: E402

BASE       = ROOT / "build" / "spiralview" / "base"
OUT        = ROOT / "build" / "spiralview" / "runs"
CORNERS    = ("tt", "ss_cold", "ss_hot", "ff_cold")
SCALES     = (0.0, 0.25, 0.5, 0.75, 1.0)
RESOLUTION = 0.01
SUBSTRATE  = (0.0, 100.0, 300.0, 1000.0)
BITS       = ("bit_22", "bit_45", "bit_90", "bit_180")
WORKERS    = 3
PARAMETER  = re.compile(r"^\.param spiral_k=\S+ spiral_rsub=\S+$", re.MULTILINE)


# ============================================================================
# Deck edits
# ============================================================================

def with_view(deck: str, scale: float, substrate_ohm: float = 0.0) -> str:
    """The deck with every spiral at scale k and substrate resistance rsub."""
    found = PARAMETER.findall(deck)
    if len(found) != 1:
        raise MeasurementError(f"the deck holds {len(found)} spiral view parameter lines, not 1")
    return PARAMETER.sub(f".param spiral_k={scale:.6g} spiral_rsub={substrate_ohm:.6g}", deck)


def with_bit_view(deck: str, bit: str, scale: float) -> str:
    """The deck with the spirals of one bit at scale k and the rest at 0."""
    lines, inside, placed = [], None, 0
    for line in with_view(deck, 0.0).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower().startswith(".ends"):
            inside = None
        elif inside == bit and len(words) > 4 and words[4] == "spiral":
            if any(word.startswith("k=") for word in words):
                raise MeasurementError(f"{bit} {words[0]} already sets its own k")
            line = f"{line} k={scale:.6g}"
            placed += 1
        lines.append(line)
    if not placed:
        raise MeasurementError(f"the deck has no spiral in {bit}")
    return "\n".join(lines) + "\n"


# Shunt capacitance that each section node needs in the delay state, from the
# ideal matched values at 13.6 GHz (234 fF times B_N)
NEEDED = {
    ("bit_22", "in"): 46.5e-15, ("bit_22", "out"): 46.5e-15,
    ("bit_45", "in"): 97.0e-15, ("bit_45", "out"): 97.0e-15,
    ("bit_90", "mid"): 234e-15,
    ("bit_180", "m1"): 234e-15, ("bit_180", "m2"): 234e-15,
}


# ============================================================================
# Entry test
# ============================================================================

def geometries(deck: str) -> list[tuple[str, str, tuple[str, str], spiral.Geometry]]:
    """Every spiral of a bit with its nodes and geometry."""
    found, inside = [], None
    for line in switches.joined_lines(deck):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] if words[1].startswith("bit_") else None
        elif words[0].lower().startswith(".ends"):
            inside = None
        elif inside and len(words) > 4 and words[4] == "spiral":
            values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            try:
                geometry = spiral.Geometry(switches.spice_number(values["w"]) * 1e6,
                                           switches.spice_number(values["s"]) * 1e6,
                                           switches.spice_number(values["d"]) * 1e6,
                                           int(values["nr"]))
            except (KeyError, ValueError) as error:
                raise MeasurementError(f"{inside} {words[0]}: no geometry in '{line}'") from error
            found.append((inside, words[0], (words[1], words[2]), geometry))
    if not found:
        raise MeasurementError("the deck holds no spiral inside a bit")
    return found


def entry_test(deck: str) -> list[str]:
    """Drawn spiral capacitance on each node at k = 1 against the section's need.

    A spiral's end holds half its substrate capacitance when both ends are
    signal nodes and a third when its far end is on vss, and the capacitance
    between turns is counted once at each end.
    """
    held: dict[tuple[str, str], float] = {}
    for bit, _, nodes, geometry in geometries(deck):
        share = 1 / 3 if "vss" in nodes else 1 / 2
        for node in nodes:
            if node != "vss":
                held[(bit, node)] = (held.get((bit, node), 0.0) + share * geometry.substrate
                                     + geometry.between_turns)
    lines = [f"{'bit':<8} {'node':<5} {'spirals_ff':>10} {'needed_ff':>10}  result"]
    for (bit, node), farads in held.items():
        need = NEEDED.get((bit, node))
        verdict = "no section need" if need is None else ("passes" if farads < need else "fails")
        need_text = "" if need is None else f"{need * 1e15:10.1f}"
        lines.append(f"{bit:<8} {node:<5} {farads * 1e15:10.1f} {need_text:>10}  {verdict}")
    return lines


# ============================================================================
# Trials
# ============================================================================

class Trials:
    def __init__(self):
        self.keys = [(bench, corner) for corner in CORNERS for bench in ("sparams", "noise")]
        self.sources = {key: finished_run(BASE / key[1], *key) for key in self.keys}
        self.decks = {key: (folder / "run.sp").read_text() for key, folder in self.sources.items()}
        self.cells = {key: (folder / "cells.spice").read_text() for key, folder in self.sources.items()}
        self.posts = readings.posts()
        self.bounds = limits()
        self.counter = 0
        self.lock = threading.Lock()

    def run(self, key: tuple[str, str], deck: str, label: str) -> dict[str, float]:
        bench, corner = key
        with self.lock:
            self.counter += 1
            folder = OUT / f"{self.counter:04d}.{label}.{bench}.{corner}"
        figures = readings.rerun(self.sources[key], folder, self.cells[key], self.posts[bench], deck)
        if bench == "sparams":
            figures["max_state_error_deg"] = state_error(folder)
            figures.update({f"step_{bit}_deg": step for bit, step
                            in zip(BITS, readings.bit_steps(folder))})
        return figures

    def sweep(self, edit, label: str, keys=None) -> dict[tuple[str, str], dict[str, float]]:
        keys = keys or self.keys
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            figures = pool.map(lambda key: self.run(key, edit(self.decks[key]), label), keys)
            return dict(zip(keys, figures))

    def reproduce(self) -> list[str]:
        runs = self.sweep(lambda deck: deck, "unmodified")
        for key, figures in runs.items():
            check_reproduced(self.sources[key], figures)
        return [f"# {bench:<7} {corner:<7} reproduced" for bench, corner in self.keys]

    def worst(self, runs) -> tuple[float, str, str]:
        """Smallest relative margin of the judged rows, its row and corner."""
        result = None
        for corner, (value, row) in self.by_corner(runs).items():
            if result is None or value < result[0]:
                result = (value, row, corner)
        if result is None:
            raise MeasurementError("no row was judged")
        return result

    def by_corner(self, runs) -> dict[str, tuple[float, str]]:
        """Smallest relative margin of each corner's judged rows, and its row."""
        result: dict[str, tuple[float, str]] = {}
        for (bench, corner), figures in runs.items():
            value, row = margin(figures, self.bounds, bench)
            if corner not in result or value < result[corner][0]:
                result[corner] = (value, row)
        return result


def corner_limits(tested: dict[float, dict[str, tuple[float, str]]]) -> list[str]:
    """Each corner's largest tested k below its first failing one."""
    lines = []
    for corner in CORNERS:
        passing, failing = None, None
        for scale in sorted(tested):
            value, row = tested[scale][corner]
            if value >= 0 and failing is None:
                passing = scale
            elif value < 0 and failing is None:
                failing = (scale, row)
        if passing is None:
            raise MeasurementError(f"{corner} fails at k = 0")
        text = "holds at every k tested" if failing is None else \
            f"fails at k = {failing[0]:.4g} ({failing[1]})"
        lines.append(f"{corner:<8} holds to k = {passing:.4g}, {text}")
    return lines


# ============================================================================
# Record
# ============================================================================

def row_line(label: str, runs) -> list[str]:
    lines = []
    for corner in CORNERS:
        sparams, noise = runs[("sparams", corner)], runs[("noise", corner)]
        lines.append(
            f"{label:<10} {corner:<8} {sparams['rms_phase_error_deg']:8.3f} "
            f"{sparams['rms_amplitude_error_db']:8.3f} {sparams['return_loss_db']:8.2f} "
            f"{sparams['insertion_loss_max_db']:8.2f} {sparams['max_state_error_deg']:8.2f} "
            f"{noise['noise_figure_db']:8.2f} "
            + " ".join(f"{sparams[f'step_{bit}_deg']:8.2f}" for bit in BITS))
    return lines


HEADER = (f"{'case':<10} {'corner':<8} {'rms_ph':>8} {'rms_amp':>8} {'rl_db':>8} {'loss_db':>8} "
          f"{'state_er':>8} {'nf_db':>8} " + " ".join(f"{bit:>8}" for bit in BITS))


def main() -> int:
    trials = Trials()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    lines = [f"# Generated by make spiral-view on {commit}", "# python3 design/spiral_view.py"]
    lines += [f"# signoff sim signoff/badsel.toml {bench} --corner {corner} "
              f"--out build/spiralview/base/{corner}/badsel.sim.{bench}" for bench, corner in trials.keys]
    lines += trials.reproduce()
    lines += [
        "# k scales the drawn capacitance of every spiral (substrate and between turns);",
        "# k = 0 is the specification's spiral. Rows judged: rms_phase_error, rms_amplitude_error,",
        "# return_loss and noise_figure (at the row's own 85 C) at every corner, and the function",
        "# row through its stand-in, the worst state error at 13.6 GHz of the sparams run, held to",
        "# 11.25 degrees. Settling, phase_sigma_180, supply current and model agreement are not taken.",
        "# Steps are each bit's relative phase at 13.6 GHz (states 1, 2, 4 and 8). The drawn view's series resistance",
        "# follows TopMetal2's temperature coefficient; the substrate is lossless unless rsub is set.",
        "",
        "## Entry test at k = 1",
        "",
        *entry_test(trials.decks[("sparams", "tt")]),
        "",
        "## Every spiral at scale k",
        "",
        HEADER,
    ]

    passing, failing, margins, tested = None, None, {}, {}
    for scale in SCALES:
        runs = trials.sweep(lambda deck: with_view(deck, scale), f"k{scale:g}")
        lines += row_line(f"k={scale:g}", runs)
        margins[scale] = trials.worst(runs)
        tested[scale] = trials.by_corner(runs)
        if margins[scale][0] >= 0 and failing is None:
            passing = scale
        elif failing is None:
            failing = scale

    # bisect between the last passing and the first failing scale
    if passing is None:
        raise MeasurementError("the rows fail at k = 0, so the signed-off bits do not hold")
    if failing is not None:
        low, high = passing, failing
        while high - low > RESOLUTION:
            middle = (low + high) / 2
            runs = trials.sweep(lambda deck: with_view(deck, middle), f"k{middle:.4g}")
            margins[middle] = trials.worst(runs)
            tested[middle] = trials.by_corner(runs)
            if margins[middle][0] >= 0:
                low = middle
            else:
                high = middle
        k_max, limiting = low, margins[high]
    else:
        k_max, limiting = SCALES[-1], margins[SCALES[-1]]

    lines += ["", "## Closest row at each scale", ""]
    lines += [f"k={scale:<8.4g} margin {100 * value:7.2f} %  {row:<20} {corner}"
              for scale, (value, row, corner) in sorted(margins.items())]
    lines += ["", f"k_max = {k_max:.3f}" + ("" if failing is None else
              f" (first failing k {k_max + RESOLUTION:.3f} or less: {limiting[1]} at {limiting[2]})")]

    lines += ["", "## k_max at each corner, among the scales tested above", ""]
    lines += corner_limits(tested)

    lines += ["", "## One bit at k = 1, the rest at k = 0", "", HEADER]
    for bit in BITS:
        runs = trials.sweep(lambda deck: with_bit_view(deck, bit, 1.0), f"{bit}")
        lines += row_line(bit, runs)
        value, row, corner = trials.worst(runs)
        lines.append(f"{bit} closest row {row} at {corner}, margin {100 * value:.2f} %")

    lines += ["", f"## Substrate resistance in series with every spiral capacitor, k = {k_max:.3f}",
              "", HEADER]
    for ohms in SUBSTRATE:
        runs = trials.sweep(lambda deck: with_view(deck, k_max, ohms), f"rsub{ohms:g}")
        lines += row_line(f"rsub={ohms:g}", runs)

    print("\n".join(lines))
    print(f"# {trials.counter} ngspice reruns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
