#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spiral_tolerance.py   End capacitance and inductance range of each spiral
# ----------------------------------------------------------------------------
"""Bisect the end capacitance and the inductance scale of one spiral at a time.

    spiral_tolerance.py [--only BIT INSTANCE]

Needs finished runs of `signoff sim signoff/badsel.toml sparams --corner C
--out build/spiral/base/C/badsel.sim.sparams` at the four corners and of the
noise bench at ss_hot (`make spiral-tolerance` makes them). Each trial copies
a run folder, adds the capacitors to the deck or sets the spiral's lscale,
and reruns it as the readings script does, and the bench's own post gives the
figures. --only searches one spiral and prints its row alone.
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
from typing import Callable

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
import readings  # noqa: E402
from badsel import measure, switches  # noqa: E402
from badsel.measure import MeasurementError  # noqa: E402
from badsel.ports import finished_run  # noqa: E402
from badsel.spiral import Geometry  # noqa: E402
from badsel.touchstone import read_s2p  # noqa: E402

BASE         = ROOT / "build" / "spiral" / "base"
OUT          = ROOT / "build" / "spiral" / "runs"
LIMITS       = ROOT / "signoff" / "badsel.limits.toml"
CORNERS      = ("tt", "ss_cold", "ss_hot", "ff_cold")
NOISE_CORNER = "ss_hot"
WORKERS      = 4
TOLERANCE    = 0.02
FIRST        = 4.0          # fF per nH
CEILING      = 2000.0       # fF per nH
FIRST_STEP   = 0.02         # lscale away from 1
SHORTEST     = 0.9          # lscale 0.1
LONGEST      = 3.0          # lscale 4
AGREEMENT    = 1e-5
GEOMETRY     = ("w", "s", "d", "nr")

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
    "corners is not taken. The noise bench runs once a search, at its last passing value,",
    "and the search is repeated with it in every trial should it fail there. The row function",
    "is not simulated. Its stand-in is the worst state error at 13.6 GHz of the sparams run,",
    "held to the same 11.25 degrees. Settling, phase_sigma_180, supply current, model agreement",
    "and the stretch rows are not taken.",
)

SCALED = (
    "lscale scales one spiral's inductance and series resistance together, so its Q holds,",
    "with no capacitance added and every spiral at k = 0. lscale_low and lscale_high are the",
    "last passing values below and above 1, each within 2 % of its distance from 1 of a failing",
    f"one. The search stops at lscale {1 - SHORTEST:g} and {1 + LONGEST:g}, and a value held there is marked in how.",
)

COMMENT   = re.compile(r"(\s\$|;)")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}]+)")
OF_LSP    = re.compile(r"(\s+|[0-9]+\.?[0-9]*(e[-+]?[0-9]+)?|\.[0-9]+(e[-+]?[0-9]+)?|lsp|[-+*/()])+")


class ToleranceError(RuntimeError):
    """A search that cannot give a threshold."""


class Unbounded(ToleranceError):
    """Rows that still hold at the ceiling of a search."""


# ============================================================================
# Spirals of the deck
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Spiral:
    bit: str
    instance: str
    nodes: tuple[str, str]
    geometry: Geometry

    @property
    def ends(self) -> tuple[str, ...]:
        return tuple(node for node in self.nodes if node != "vss")

    @property
    def henry(self) -> float:
        return self.geometry.inductance

    @property
    def nanohenry(self) -> float:
        return self.henry * 1e9


def split_comment(line: str) -> tuple[str, str]:
    """The line's code and its inline comment ($ or ;)."""
    found = COMMENT.search(line)
    return (line, "") if found is None else (line[:found.start()], line[found.start():])


def parsed_spiral(bit: str, words: list[str]) -> Spiral:
    """One instance line 'X A B SUBSTRATE spiral w= s= d= nr='."""
    line = " ".join(words)
    if len(words) < 5 or words[4].lower() != "spiral" or any("=" in word for word in words[:5]):
        raise MeasurementError(f"{bit}: '{line}' is not X A B SUBSTRATE spiral w= s= d= nr=")
    values = {}
    for word in words[5:]:
        key, equals, value = word.partition("=")
        if not equals or key.lower() not in GEOMETRY or key.lower() in values:
            raise MeasurementError(f"{bit} {words[0]}: '{word}' is not one of w, s, d and nr")
        values[key.lower()] = value
    if len(values) != len(GEOMETRY):
        missing = ", ".join(key for key in GEOMETRY if key not in values)
        raise MeasurementError(f"{bit} {words[0]}: no {missing} in '{line}'")
    try:
        width, spacing, inner = (round(switches.spice_number(values[key]) * 1e6, 9)
                                 for key in ("w", "s", "d"))
        turns = switches.spice_number(values["nr"])
        geometry = Geometry(width, spacing, inner, int(turns) if turns == int(turns) else turns)
    except (MeasurementError, ValueError) as error:
        raise MeasurementError(f"{bit} {words[0]}: {error}") from None
    return Spiral(bit, words[0], (words[1], words[2]), geometry)


def spirals(deck: str) -> list[Spiral]:
    """Every spiral instance inside a bit subcircuit of the deck."""
    found, bit = [], None
    for line in switches.joined_lines(deck):
        words = split_comment(line)[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            bit = words[1] if words[1].startswith("bit_") else None
        elif words[0].lower().startswith(".ends"):
            bit = None
        elif bit and words[0][0] in "xX" and any(word.lower() == "spiral" for word in words):
            found.append(parsed_spiral(bit, words))
    return found


def spiral_model(deck: str) -> tuple[list[str], list[str]]:
    """Words of the spiral subcircuit's header, and its body lines."""
    header, body, inside, count = [], [], False, 0
    for line in switches.joined_lines(deck):
        code = split_comment(line)[0]
        words = code.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1:2] == ["spiral"]
            if inside:
                header, count = words, count + 1
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            body.append(code)
    if count != 1:
        raise MeasurementError(f"the deck holds {count} spiral subcircuits, not 1")
    return header, body


def quality_factor(deck: str, spiral: Spiral) -> float:
    """Q of the spiral model at 13.6 GHz, from its resistance expression rsp."""
    _, body = spiral_model(deck)
    found = [value for line in body if line.split()[0].lower() == ".param"
             for name, value in PARAMETER.findall(line) if name.lower() == "rsp"]
    if len(found) != 1:
        raise MeasurementError(f"the spiral subcircuit sets rsp {len(found)} times, not once")
    expression = found[0].removeprefix("{").removesuffix("}")
    if not OF_LSP.fullmatch(expression):
        raise MeasurementError(f"spiral resistance rsp = '{expression}' is not a plain expression of lsp")
    try:
        ohms = eval(expression, {"__builtins__": {}}, {"lsp": spiral.henry})
    except (SyntaxError, NameError, TypeError, ArithmeticError) as error:
        raise MeasurementError(f"spiral resistance rsp = '{expression}': {error}") from None
    if not (isinstance(ohms, float) and np.isfinite(ohms) and ohms > 0):
        raise MeasurementError(f"spiral resistance rsp = '{expression}' gives {ohms!r} ohm")
    return 2 * np.pi * measure.CENTRE_HZ * spiral.henry / ohms


# ============================================================================
# Deck edits
# ============================================================================

def edited(deck: str, spiral: Spiral, change: Callable[[str], list[str]]) -> str:
    """The deck with the instance line of one spiral replaced by change(line)."""
    lines = deck.splitlines()
    result, bit, placed = [], None, 0
    for index, line in enumerate(lines):
        words = split_comment(line)[0].split()
        if words and words[0].lower() == ".subckt":
            bit = words[1]
        elif words and words[0].lower().startswith(".ends"):
            bit = None
        elif words and bit == spiral.bit and words[0] == spiral.instance:
            # an added line would split a continued instance
            if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                raise MeasurementError(f"{spiral.bit} {spiral.instance} continues on the next line")
            placed += 1
            result.extend(change(line))
            continue
        result.append(line)
    if placed != 1:
        raise MeasurementError(f"{spiral.bit} {spiral.instance} found {placed} times in the deck")
    return "\n".join(result) + "\n"


def with_end_capacitance(deck: str, spiral: Spiral, farads: float) -> str:
    """The deck with a capacitor to vss at each hot end of one spiral."""
    if not spiral.ends:
        raise MeasurementError(f"{spiral.bit} {spiral.instance} has both ends on vss")
    return edited(deck, spiral, lambda line: [line] + [
        f"cend_{spiral.instance}_{node} {node} vss {farads:.6g}" for node in spiral.ends])


def with_inductance_scale(deck: str, spiral: Spiral, scale: float) -> str:
    """The deck with one spiral's inductance and series resistance times scale."""
    header, _ = spiral_model(deck)
    if not any(word.lower().startswith("lscale=") for word in header[2:]):
        raise MeasurementError("the deck's spiral subcircuit takes no lscale")
    if not scale > 0:
        raise MeasurementError(f"lscale {scale} is not above 0")

    def scaled(line: str) -> list[str]:
        code, comment = split_comment(line)
        if "lscale=" in code.lower():
            raise MeasurementError(f"{spiral.bit} {spiral.instance} already sets lscale")
        return [f"{code.rstrip()} lscale={scale:.6g}" + (f" {comment.lstrip()}" if comment else "")]

    return edited(deck, spiral, scaled)


# ============================================================================
# Searches: each value runs up from 0, the deck as signed off
# ============================================================================

def end_capacitance(deck: str, spiral: Spiral, per_nh: float) -> str:
    return with_end_capacitance(deck, spiral, per_nh * spiral.nanohenry * 1e-15)


def shorter(deck: str, spiral: Spiral, excursion: float) -> str:
    return with_inductance_scale(deck, spiral, 1 - excursion)


def longer(deck: str, spiral: Spiral, excursion: float) -> str:
    return with_inductance_scale(deck, spiral, 1 + excursion)


@dataclasses.dataclass(frozen=True)
class Sweep:
    name: str
    first: float
    ceiling: float
    edit: Callable[[str, Spiral, float], str]
    ceiling_holds: bool     # rows may still hold at the ceiling


CAPACITANCE = Sweep("cend",        FIRST,      CEILING,  end_capacitance, False)
SHORTER     = Sweep("lscale_low",  FIRST_STEP, SHORTEST, shorter,         True)
LONGER      = Sweep("lscale_high", FIRST_STEP, LONGEST,  longer,          True)
SWEEPS      = (CAPACITANCE, SHORTER, LONGER)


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

def check_reproduced(source: pathlib.Path, figures: dict[str, float]) -> dict[str, float]:
    """The figures that the finished run printed, each of which the rerun
    of its unmodified copy must give again."""
    printed = printed_figures(source)
    if not printed:
        raise MeasurementError(f"{source}/post.log prints no figure")
    for name, value in printed.items():
        if abs(figures.get(name, np.nan) - value) > AGREEMENT * max(abs(value), 1e-12):
            raise MeasurementError(f"the unmodified copy of {source} gives {name} ="
                                   f" {figures.get(name)}, the finished run {value}")
    return printed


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
            raise Unbounded(f"rows still hold at the ceiling {ceiling:g}")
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
            printed = check_reproduced(source, figures)
            bench = "noise" if key == "noise" else "sparams"
            row_margin, row = margin(figures, self.bounds, bench)
            self.baseline[key] = row_margin
            lines.append(f"# {key:<7} reproduced {len(printed)} figures; closest row {row},"
                         f" margin {100 * row_margin:.2f} %")
        return lines

    def judge(self, spiral: Spiral, sweep: Sweep, value: float, order: list[str],
              every: bool = False) -> tuple[float, str, str, dict[str, float]]:
        """Smallest margin over the corners, its row and corner, and the margin of each run.

        Corners run in order and the first failing one stops the trial, so a
        failing margin is that corner's, not always the lowest.
        """
        deck_keys = order + (["noise"] if every else [])
        worst, margins = None, {}
        for key in deck_keys:
            deck = sweep.edit(self.decks[key], spiral, value)
            bench = "noise" if key == "noise" else "sparams"
            figures = self.run(key, deck, f"{spiral.bit}.{spiral.instance}.{sweep.name}{value:.4g}")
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
class Bound:
    passing: float
    failing: float | None   # None where rows hold at the ceiling
    row: str
    corner: str
    noise_margin: float
    how: str


def search(trials: Trials, spiral: Spiral, sweep: Sweep, order: list[str]) -> Bound:
    every = False
    while True:
        start = min(margin for key, margin in trials.baseline.items() if every or key != "noise")
        try:
            low, high = threshold(lambda value: trials.judge(spiral, sweep, value, order, every)[0],
                                  first=sweep.first, ceiling=sweep.ceiling, start=start)
            how = "searched"
        except Unbounded:
            if not sweep.ceiling_holds:
                raise
            low, high, how = sweep.ceiling, None, "held at the ceiling"
        row_margin, row, corner, margins = trials.judge(spiral, sweep, low, list(CORNERS), every=True)
        if row_margin <= 0:
            if every:
                raise ToleranceError(f"{spiral.bit} {spiral.instance} fails at {sweep.name} value"
                                     f" {low:.4g}, which the search found to pass")
            # the noise row limits first, so search again with it in every trial
            every = True
            continue
        return Bound(low, high, row, corner, margins["noise"], how)


def check_mirror(trials: Trials, spiral: Spiral, sweep: Sweep, twin: Spiral, bound: Bound,
                 order: list[str]) -> Bound:
    """A mirror spiral takes its twin's bracket where it passes and fails there too."""
    passing = trials.judge(spiral, sweep, bound.passing, list(CORNERS), every=True)
    if passing[0] > 0 and (bound.failing is None
                           or trials.judge(spiral, sweep, bound.failing, order)[0] <= 0):
        return Bound(bound.passing, bound.failing, passing[1], passing[2], passing[3]["noise"],
                     f"checked at {twin.instance}'s bracket")
    result = search(trials, spiral, sweep, order)
    result.how = f"{result.how} ({twin.instance}'s bracket did not hold)"
    return result


def twin_of(spiral: Spiral, others: list[Spiral]) -> Spiral | None:
    for other in others:
        if (other.bit == spiral.bit and other.geometry == spiral.geometry
                and other.instance[:-1] == spiral.instance[:-1] and other.instance < spiral.instance):
            return other
    return None


# ============================================================================
# Record
# ============================================================================

HEADER = ("bit      instance  nodes      ends  inductance_nh  q_13g6  end_capacitance_ff"
          "  ff_per_nh  fails_at_ff_per_nh  limiting_row         corner   noise_margin_pct"
          "  lscale_low  low_row              low_corner  lscale_high  high_row             high_corner"
          "  how")


def how_of(bounds: dict[str, Bound]) -> str:
    hows = {bound.how for bound in bounds.values()}
    if len(hows) == 1:
        return hows.pop()
    return "; ".join(f"{name} {bound.how}" for name, bound in bounds.items())


def record_line(spiral: Spiral, quality: float, bounds: dict[str, Bound]) -> str:
    end, low, high = (bounds[sweep.name] for sweep in SWEEPS)
    return (f"{spiral.bit:<8} {spiral.instance:<9} {'-'.join(spiral.nodes):<10} {len(spiral.ends):4d}"
            f"  {spiral.nanohenry:13.4f}  {quality:6.2f}"
            f"  {end.passing * spiral.nanohenry:18.2f}  {end.passing:9.2f}  {end.failing:18.2f}"
            f"  {end.row:<19}  {end.corner:<7}  {100 * end.noise_margin:16.2f}"
            f"  {1 - low.passing:10.4f}  {low.row:<19}  {low.corner:<10}"
            f"  {1 + high.passing:11.4f}  {high.row:<19}  {high.corner:<11}"
            f"  {how_of(bounds)}")


def main(argv: list[str]) -> int:
    if len(argv) == 4 and argv[1] == "--only":
        only = (argv[2], argv[3])
    elif len(argv) == 1:
        only = None
    else:
        print("usage: spiral_tolerance.py [--only BIT INSTANCE]", file=sys.stderr)
        return 2

    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    trials = Trials()
    found = spirals(trials.decks["tt"])
    for key, deck in trials.decks.items():
        if spirals(deck) != found:
            raise MeasurementError(f"the {key} run holds other spirals than the tt run")
    qualities = {spiral: quality_factor(trials.decks["tt"], spiral) for spiral in found}
    if only is not None:
        found = [spiral for spiral in found if (spiral.bit, spiral.instance) == only]
        if not found:
            raise MeasurementError(f"the deck has no spiral {only[1]} in {only[0]}")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()

    command = "python3 design/spiral_tolerance.py" + (f" --only {only[0]} {only[1]}" if only else "")
    print(f"# Generated by {'make spiral-tolerance' if only is None else command} on {commit}")
    print(f"# {command}")
    for key, source in trials.sources.items():
        bench, corner = ("noise", NOISE_CORNER) if key == "noise" else ("sparams", key)
        print(f"# signoff sim signoff/badsel.toml {bench} --corner {corner}"
              f" --out {source.parents[2].relative_to(ROOT)}")
    for line in TAKEN + SCALED:
        print(f"# {line}")
    for line in trials.reproduce():
        print(line)
    sys.stdout.flush()

    # baseline order of the corners, closest to a limit first
    order = sorted(CORNERS, key=lambda corner: margin(printed_figures(trials.sources[corner])
                                                      | {"max_state_error_deg": state_error(
                                                          trials.sources[corner])},
                                                      trials.bounds, "sparams")[0])
    if only is None:
        firsts = [spiral for spiral in found if twin_of(spiral, found) is None]
        mirrors = [spiral for spiral in found if twin_of(spiral, found) is not None]
    else:
        firsts, mirrors = found, []
    results = {spiral: {} for spiral in found}

    def searched(task):
        spiral, sweep = task
        return search(trials, spiral, sweep, list(order))

    def checked(task):
        spiral, sweep = task
        twin = twin_of(spiral, found)
        return check_mirror(trials, spiral, sweep, twin, results[twin][sweep.name], list(order))

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        tasks = [(spiral, sweep) for spiral in firsts for sweep in SWEEPS]
        for (spiral, sweep), bound in zip(tasks, pool.map(searched, tasks)):
            results[spiral][sweep.name] = bound
            print(f"# {spiral.bit} {spiral.instance} {sweep.name}: {bound.passing:.4g} to"
                  f" {bound.failing if bound.failing is None else f'{bound.failing:.4g}'}",
                  file=sys.stderr, flush=True)
        tasks = [(spiral, sweep) for spiral in mirrors for sweep in SWEEPS]
        for (spiral, sweep), bound in zip(tasks, pool.map(checked, tasks)):
            results[spiral][sweep.name] = bound

    print(f"# {trials.counter} ngspice reruns; a failing trial stops at its first failing corner")
    print("# fF per nH is of the spiral's inductance; every capacitor runs from one end to vss")
    print()
    print(HEADER)
    for spiral in found:
        print(record_line(spiral, qualities[spiral], results[spiral]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasurementError, ToleranceError) as error:
        sys.exit(f"spiral_tolerance: {error}")
