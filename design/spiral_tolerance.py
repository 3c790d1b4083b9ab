#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spiral_tolerance.py   Largest end capacitance each spiral may carry
# ----------------------------------------------------------------------------
"""Bisect the end capacitance of one spiral at a time on the drawn cores.

    spiral_tolerance.py

Needs finished runs of `signoff sim signoff/badsel.toml sparams --corner C
--out build/spiral/base/C/badsel.sim.sparams` at the four corners and of the
noise bench at ss_hot (`make spiral-tolerance` makes them). Each trial copies
a run folder, adds the capacitors to the deck and reruns it as the readings
script does, and the bench's own post gives the figures.
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
import readings  # noqa: E402
from badsel import measure, switches  # noqa: E402
from badsel.measure import MeasurementError  # noqa: E402
from badsel.ports import finished_run  # noqa: E402
from badsel.touchstone import read_s2p  # noqa: E402

BASE         = ROOT / "build" / "spiral" / "base"
OUT          = ROOT / "build" / "spiral" / "runs"
LIMITS       = ROOT / "signoff" / "badsel.limits.toml"
CORNERS      = ("tt", "ss_cold", "ss_hot", "ff_cold")
NOISE_CORNER = "ss_hot"
WORKERS      = 3
TOLERANCE    = 0.02
FIRST        = 4.0          # fF per nH
CEILING      = 2000.0       # fF per nH
AGREEMENT    = 1e-5

# rows judged here: (row of the limits file, bench, figure of the post)
ROWS = (
    ("rms_phase_error",     "sparams", "rms_phase_error_deg"),
    ("rms_amplitude_error", "sparams", "rms_amplitude_error_db"),
    ("return_loss",         "sparams", "return_loss_db"),
    ("function",            "sparams", "max_state_error_deg"),
    ("noise_figure",        "noise",   "noise_figure_db"),
)


TAKEN = (
    "Rows taken: rms_phase_error, rms_amplitude_error and return_loss at tt, ss_cold, ss_hot",
    "and ff_cold, and noise_figure at ss_hot alone (its worst corner). The noise of the other",
    "corners is not taken. The noise bench runs once a spiral, at its largest passing value,",
    "and the search is repeated with it in every trial should it fail there. The row function",
    "is not simulated. Its stand-in is the worst state error at 13.6 GHz of the sparams run,",
    "held to the same 11.25 degrees. Settling, phase_sigma_180, supply current, model agreement",
    "and the stretch rows are not taken.",
)


class ToleranceError(RuntimeError):
    """A search that cannot give a threshold."""


# ============================================================================
# Spirals of the deck
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Spiral:
    bit: str
    instance: str
    nodes: tuple[str, str]
    henry: float

    @property
    def ends(self) -> tuple[str, ...]:
        return tuple(node for node in self.nodes if node != "vss")

    @property
    def nanohenry(self) -> float:
        return self.henry * 1e9


def spirals(deck: str) -> list[Spiral]:
    """Every spiral instance inside a bit subcircuit of the deck."""
    found, bit = [], None
    for line in switches.joined_lines(deck):
        words = line.split()
        if words[0].lower() == ".subckt":
            bit = words[1] if words[1].startswith("bit_") else None
        elif words[0].lower().startswith(".ends"):
            bit = None
        elif bit and len(words) == 5 and words[3] == "spiral" and words[0].lower().startswith("x"):
            if not words[4].startswith("l="):
                raise MeasurementError(f"{bit} {words[0]}: no inductance in '{line}'")
            found.append(Spiral(bit, words[0], (words[1], words[2]),
                                switches.spice_number(words[4][2:])))
    return found


def quality_factor(deck: str, spiral: Spiral) -> float:
    """Q of the spiral model at 13.6 GHz, from its series resistor."""
    body, inside = [], False
    for line in switches.joined_lines(deck):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1:2] == ["spiral"]
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            body.append(words)
    resistors = [words for words in body if words[0].lower().startswith("r")]
    if len(resistors) != 1 or len(resistors[0]) != 4:
        raise MeasurementError("the deck holds no spiral model with exactly one series resistor")
    expression = resistors[0][3].strip("{}")
    if not re.fullmatch(r"[0-9.e*/+\-l() ]+", expression):
        raise MeasurementError(f"spiral resistance '{expression}' is not a plain expression of l")
    ohms = eval(expression, {"__builtins__": {}}, {"l": spiral.henry})
    return 2 * np.pi * measure.CENTRE_HZ * spiral.henry / ohms


def with_end_capacitance(deck: str, spiral: Spiral, farads: float) -> str:
    """The deck with a capacitor to vss at each hot end of one spiral."""
    if not spiral.ends:
        raise MeasurementError(f"{spiral.bit} {spiral.instance} has both ends on vss")
    lines, bit, placed = deck.splitlines(), None, 0
    result = []
    for line in lines:
        result.append(line)
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            bit = words[1]
        elif words[0].lower().startswith(".ends"):
            bit = None
        elif bit == spiral.bit and words[0] == spiral.instance:
            placed += 1
            result.extend(f"cend_{spiral.instance}_{node} {node} vss {farads:.6g}"
                          for node in spiral.ends)
    if placed != 1:
        raise MeasurementError(f"{spiral.bit} {spiral.instance} found {placed} times in the deck")
    return "\n".join(result) + "\n"


# ============================================================================
# Figures and margins
# ============================================================================

def limits() -> dict[str, tuple[str, float]]:
    """Each judged row's bound ('max' or 'min') and limit, from the limits file."""
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    result = {}
    for name, _, _ in ROWS:
        if name not in rows:
            raise MeasurementError(f"{LIMITS.name} has no row {name}")
        bound = "max" if "max" in rows[name] else "min"
        result[name] = (bound, float(rows[name][bound]))
    return result


def margin(figures: dict[str, float], bounds: dict[str, tuple[str, float]],
           bench: str) -> tuple[float, str]:
    """Smallest relative margin of the bench's rows, and its row."""
    worst = None
    for name, row_bench, figure in ROWS:
        if row_bench != bench:
            continue
        if figure not in figures:
            raise MeasurementError(f"the {bench} run gave no {figure}")
        bound, limit = bounds[name]
        if not np.isfinite(figures[figure]):
            raise MeasurementError(f"the {bench} run gave {figure} = {figures[figure]}")
        value = (limit - figures[figure]) if bound == "max" else (figures[figure] - limit)
        if worst is None or value / limit < worst[0]:
            worst = (value / limit, name)
    if worst is None:
        raise MeasurementError(f"no row is judged on the {bench} bench")
    return worst


def state_error(folder: pathlib.Path) -> float:
    """Worst |state error| at 13.6 GHz from the AC run, the function row's stand-in."""
    networks = [read_s2p(folder / f"state{state:02d}.s2p") for state in range(measure.STATES)]
    centre = measure.centre_index(networks[0].f)
    s21 = np.array([network.s[centre, 1, 0] for network in networks])
    return float(np.max(np.abs(measure.phase_error_deg(s21))))


def printed_figures(folder: pathlib.Path) -> dict[str, float]:
    text = (folder / "post.log").read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# ============================================================================
# Threshold search
# ============================================================================

def threshold(margin_at, first: float = FIRST, tolerance: float = TOLERANCE,
              ceiling: float = CEILING, start: float | None = None) -> tuple[float, float]:
    """Largest passing and smallest failing value, within tolerance of each other.

    margin_at(x) is positive where every row holds. The bracket is grown by
    extrapolation and closed by false position, aimed a little past the root
    on the side that moved least so both ends close in. start, when given,
    is the margin at zero, which then is not evaluated.
    """
    def judged(value: float) -> float:
        result = margin_at(value)
        if not np.isfinite(result):
            raise ToleranceError(f"margin {result} at {value:g}")
        return result

    low, low_margin = 0.0, judged(0.0) if start is None else start
    if not low_margin > 0:
        raise ToleranceError(f"rows fail with nothing added (margin {low_margin:.4g})")

    # grow
    value = first
    while True:
        value_margin = judged(value)
        if value_margin <= 0:
            high, high_margin = value, value_margin
            break
        if value >= ceiling:
            raise ToleranceError(f"rows still hold at the ceiling {ceiling:g}")
        slope = (low_margin - value_margin) / (value - low)
        guess = value + 1.3 * value_margin / slope if slope > 0 else 8 * value
        low, low_margin = value, value_margin
        value = min(max(guess, 1.5 * value), 8 * value, ceiling)

    # close
    moved_low = True
    while high - low > tolerance * high:
        root = high - high_margin * (high - low) / (high_margin - low_margin)
        step = 0.4 * tolerance * root
        value = root + step if moved_low else root - step
        width = high - low
        value = min(max(value, low + 0.05 * width), high - 0.05 * width)
        value_margin = judged(value)
        if value_margin > 0:
            low, low_margin, moved_low = value, value_margin, True
        else:
            high, high_margin, moved_low = value, value_margin, False
    return low, high


# ============================================================================
# Trials on the drawn cores
# ============================================================================

class Trials:
    def __init__(self):
        self.sources = {corner: self._source("sparams", corner) for corner in CORNERS}
        self.sources["noise"] = self._source("noise", NOISE_CORNER)
        self.decks = {key: (folder / "run.sp").read_text() for key, folder in self.sources.items()}
        self.cells = {key: (folder / "cells.spice").read_text() for key, folder in self.sources.items()}
        self.posts = readings.posts()
        self.bounds = limits()
        self.counter = 0
        self.baseline = {}
        self.lock = threading.Lock()

    @staticmethod
    def _source(bench: str, corner: str) -> pathlib.Path:
        return finished_run(BASE / corner, bench, corner)

    def run(self, key: str, deck: str, label: str) -> dict[str, float]:
        """Figures of one rerun: key is a corner, or 'noise'."""
        with self.lock:
            self.counter += 1
            folder = OUT / f"{self.counter:04d}.{label}.{key}"
        bench = "noise" if key == "noise" else "sparams"
        figures = readings.rerun(self.sources[key], folder, self.cells[key], self.posts[bench], deck)
        if bench == "sparams":
            figures["max_state_error_deg"] = state_error(folder)
        return figures

    def reproduce(self) -> list[str]:
        """Rerun every unmodified copy and compare it with the finished run."""
        keys = list(self.sources)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            reruns = dict(zip(keys, pool.map(lambda key: self.run(key, self.decks[key], "unmodified"),
                                             keys)))
        lines = []
        for key, source in self.sources.items():
            figures = reruns[key]
            printed = printed_figures(source)
            if not printed:
                raise MeasurementError(f"{source}/post.log prints no figure")
            for name, value in printed.items():
                if abs(figures.get(name, np.nan) - value) > AGREEMENT * max(abs(value), 1e-12):
                    raise MeasurementError(f"the unmodified copy of {source} gives {name} ="
                                           f" {figures.get(name)}, the finished run {value}")
            bench = "noise" if key == "noise" else "sparams"
            row_margin, row = margin(figures, self.bounds, bench)
            self.baseline[key] = row_margin
            lines.append(f"# {key:<7} reproduced {len(printed)} figures; closest row {row},"
                         f" margin {100 * row_margin:.2f} %")
        return lines

    def judge(self, spiral: Spiral, per_nh: float, order: list[str],
              every: bool = False) -> tuple[float, str, str, dict[str, float]]:
        """Smallest margin over the corners, its row and corner, and the margin of each run.

        Corners run in order and the first failing one stops the trial, so a
        failing margin is that corner's, not always the lowest.
        """
        deck_keys = order + (["noise"] if every else [])
        worst, margins = None, {}
        for key in deck_keys:
            deck = with_end_capacitance(self.decks[key], spiral, per_nh * spiral.nanohenry * 1e-15)
            bench = "noise" if key == "noise" else "sparams"
            figures = self.run(key, deck, f"{spiral.bit}.{spiral.instance}.{per_nh:.4g}")
            row_margin, row = margin(figures, self.bounds, bench)
            margins[key] = row_margin
            corner = NOISE_CORNER if key == "noise" else key
            if worst is None or row_margin < worst[0]:
                worst = (row_margin, row, corner)
            if row_margin <= 0:
                if key in order:
                    order.remove(key)
                    order.insert(0, key)
                break
        return worst + (margins,)


@dataclasses.dataclass
class Result:
    spiral: Spiral
    quality: float
    low: float
    high: float
    row: str
    corner: str
    noise_margin: float
    how: str


def search(trials: Trials, spiral: Spiral, order: list[str]) -> Result:
    every = False
    while True:
        start = min(margin for key, margin in trials.baseline.items() if every or key != "noise")
        low, high = threshold(lambda per_nh: trials.judge(spiral, per_nh, order, every)[0],
                              start=start)
        row_margin, row, corner, margins = trials.judge(spiral, low, list(CORNERS), every=True)
        if row_margin <= 0:
            if every:
                raise ToleranceError(f"{spiral.bit} {spiral.instance} fails at {low:.4g} fF/nH,"
                                     " which the search found to pass")
            # the noise row limits first, so search again with it in every trial
            every = True
            continue
        return Result(spiral, quality_factor(trials.decks["tt"], spiral), low, high, row, corner,
                      margins["noise"], "searched")


def check_mirror(trials: Trials, spiral: Spiral, twin: Result, order: list[str]) -> Result:
    """A mirror spiral takes its twin's bracket where it passes and fails there too."""
    passing = trials.judge(spiral, twin.low, list(CORNERS), every=True)
    failing = trials.judge(spiral, twin.high, order)
    if passing[0] > 0 and failing[0] <= 0:
        return Result(spiral, quality_factor(trials.decks["tt"], spiral), twin.low, twin.high,
                      passing[1], passing[2], passing[3]["noise"],
                      f"checked at {twin.spiral.instance}'s bracket")
    result = search(trials, spiral, order)
    result.how = f"searched ({twin.spiral.instance}'s bracket did not hold)"
    return result


def twin_of(spiral: Spiral, others: list[Spiral]) -> Spiral | None:
    for other in others:
        if (other.bit == spiral.bit and other.henry == spiral.henry
                and other.instance[:-1] == spiral.instance[:-1] and other.instance < spiral.instance):
            return other
    return None


def main() -> int:
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    trials = Trials()
    found = spirals(trials.decks["tt"])
    for key, deck in trials.decks.items():
        if spirals(deck) != found:
            raise MeasurementError(f"the {key} run holds other spirals than the tt run")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()

    print(f"# Generated by make spiral-tolerance on {commit}")
    print("# python3 design/spiral_tolerance.py")
    for key, source in trials.sources.items():
        bench, corner = ("noise", NOISE_CORNER) if key == "noise" else ("sparams", key)
        print(f"# signoff sim signoff/badsel.toml {bench} --corner {corner}"
              f" --out {source.parents[2].relative_to(ROOT)}")
    for line in TAKEN:
        print(f"# {line}")
    for line in trials.reproduce():
        print(line)
    sys.stdout.flush()

    # baseline order of the corners, closest to a limit first
    order = sorted(CORNERS, key=lambda corner: margin(printed_figures(trials.sources[corner])
                                                      | {"max_state_error_deg": state_error(
                                                          trials.sources[corner])},
                                                      trials.bounds, "sparams")[0])
    firsts = [spiral for spiral in found if twin_of(spiral, found) is None]
    mirrors = [spiral for spiral in found if twin_of(spiral, found) is not None]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for spiral, result in zip(firsts, pool.map(lambda s: search(trials, s, list(order)), firsts)):
            results[spiral] = result
            print(f"# {spiral.bit} {spiral.instance}: {result.low:.4g} to {result.high:.4g} fF/nH",
                  file=sys.stderr, flush=True)
        checks = pool.map(lambda s: check_mirror(trials, s, results[twin_of(s, found)], list(order)),
                          mirrors)
        for spiral, result in zip(mirrors, checks):
            results[spiral] = result

    print(f"# {trials.counter} ngspice reruns; a failing trial stops at its first failing corner")
    print("# fF per nH is of the spiral's inductance; every capacitor runs from one end to vss")
    print()
    print("bit      instance  nodes      ends  inductance_nh  q_13g6  end_capacitance_ff"
          "  ff_per_nh  fails_at_ff_per_nh  limiting_row         corner   noise_margin_pct  how")
    for spiral in found:
        result = results[spiral]
        print(f"{spiral.bit:<8} {spiral.instance:<9} {'-'.join(spiral.nodes):<10} {len(spiral.ends):4d}"
              f"  {spiral.nanohenry:13.4f}  {result.quality:6.2f}"
              f"  {result.low * spiral.nanohenry:18.2f}  {result.low:9.2f}  {result.high:18.2f}"
              f"  {result.row:<19}  {result.corner:<7}  {100 * result.noise_margin:16.2f}  {result.how}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, ToleranceError) as error:
        sys.exit(f"spiral_tolerance: {error}")
