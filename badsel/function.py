# ----------------------------------------------------------------------------
# function.py   Function bench: Gray sweep in four decks
# ----------------------------------------------------------------------------
"""Phase of the 16 codes in transient, run as four decks.

Each deck takes four consecutive codes of the Gray sequence. Its operating
point is solved with the pins at the code before them, and a lead-in hold
on that code lets the 13.6 GHz network start before the first edge. The
tone of every deck starts at t = 0 with the same phase, so the phases of
different decks compare directly.
"""

from __future__ import annotations

import dataclasses
import os
import pathlib
import signal
import sys
import time

import numpy as np

from badsel import measure, ngspice
from badsel.measure import MeasurementError
from badsel.rawfile import RawFileError, read_raw

ROOT = pathlib.Path(__file__).resolve().parent.parent

DECKS          = 4
HOLD           = 8e-9
EDGE           = 100e-12
STEP           = 1.2e-12
WINDOW_PERIODS = 13
PINS           = ("v(p0)", "v(p1)", "v(p2)", "v(p3)")
VECTORS        = ("v(rfout)",) + PINS

# At the four start codes (tt, extracted cores) the output tone comes within
# 0.1 degree of its final phase 0.6 ns after t = 0, and within 0.01 degree
# and 0.1 % of its amplitude by 1.1 ns. The lead-in needs at least that, and
# twice it leaves room for slower cores.
LEAD = 2e-9


@dataclasses.dataclass
class Deck:
    index: int
    start: int
    codes: tuple[int, ...]

    @property
    def name(self) -> str:
        return f"function{self.index}"

    @property
    def stop(self) -> float:
        return LEAD + len(self.codes) * HOLD


def decks() -> list[Deck]:
    """Four codes a deck, each deck starting at the code before its first."""
    size = measure.STATES // DECKS
    return [Deck(index, measure.GRAY[index * size - 1], measure.GRAY[index * size:(index + 1) * size])
            for index in range(DECKS)]


# ============================================================================
# Decks
# ============================================================================

def pin_source(bit: int, start: int, codes, vdd: float, lead: float = LEAD) -> str:
    """PWL of one pin: the start code through the lead-in, then each code a hold."""
    level = lambda code: vdd if code >> bit & 1 else 0.0
    points = [(0.0, level(start))]
    previous = start
    for position, code in enumerate(codes):
        edge = lead + position * HOLD
        if level(code) != level(previous):
            points += [(edge, level(previous)), (edge + EDGE, level(code))]
        previous = code
    points.append((lead + len(codes) * HOLD, level(previous)))
    return " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)


def deck_text(header: str, netlist: pathlib.Path, vdd: float, deck: Deck,
              lead: float = LEAD) -> str:
    stop = lead + len(deck.codes) * HOLD
    sources = "\n".join(
        f"vb{bit}   p{bit} 0  pwl({pin_source(bit, deck.start, deck.codes, vdd, lead)})"
        for bit in range(4))
    vectors = " ".join(VECTORS)
    return f"""* {deck.name}: codes {' '.join(map(str, deck.codes))} after {deck.start}
{header}
.include {netlist}
.include {ROOT / 'spice' / 'badsel.spice'}

* word on b3 b2 b1 b0 through 100 ohm
{sources}
rb0   p0 b0 100
rb1   p1 b1 100
rb2   p2 b2 100
rb3   p3 b3 100
vsup  vdd 0 {vdd:.6g}

* -10 dBm available at 13.6 GHz into 50-ohm ports
vrf   s1 0     sin(0 0.2 13.6g)
rsrc  s1 rfin  50
rload rfout 0  50

xdut  rfin rfout b0 b1 b2 b3 vdd 0 badsel

* Gear steps of 1.8 ps read the 180-degree states 3 degrees late; trapezoidal
* steps of 1.2 ps come within 0.7 degree of the AC phases.
.options method=trap reltol=1e-4

.control
set num_threads=1
set filetype=binary
save {vectors}
tran {STEP:.6g} {stop:.6g}
write {deck.name}.raw {vectors}
.endc
.end
"""


# ============================================================================
# Runs
# ============================================================================

def run_decks(texts: dict[str, str], folder: pathlib.Path) -> dict[str, float]:
    """Run every deck as its own ngspice process; wall time of each.

    The decks run one after another. Sign-off already runs the four corners
    side by side, and four processes a corner on top of that cost half as
    much CPU time again (128 CPU-minutes for .ci/run on 0e6e65a).
    """
    seconds, failures = {}, []
    for name, text in texts.items():
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.raw").unlink(missing_ok=True)
        started = time.monotonic()
        try:
            ngspice.run(name, folder)
        except MeasurementError as error:
            failures.append(str(error))
        seconds[name] = time.monotonic() - started
    if failures:
        raise MeasurementError("\n".join(failures))
    return seconds


def waveforms(folder: pathlib.Path, deck: Deck) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, output and pins of one deck's raw file, checked for a whole transient."""
    path = folder / f"{deck.name}.raw"
    try:
        plots = read_raw(path)
        if len(plots) != 1:
            raise MeasurementError(f"{path.name} holds {len(plots)} analyses, expected 1")
        plot, = plots
        if not plot.plotname.lower().startswith("transient"):
            raise MeasurementError(f"{path.name} holds '{plot.plotname}', expected a transient")
        moments = plot.vector("time").real
        output = plot.vector("v(rfout)").real
        pins = np.array([plot.vector(name).real for name in PINS])
    except RawFileError as error:
        raise MeasurementError(str(error)) from None
    if moments[0] != 0 or moments[-1] < deck.stop - STEP:
        raise MeasurementError(f"{path.name} runs from {moments[0] * 1e9:.4g} to"
                               f" {moments[-1] * 1e9:.4g} ns, expected 0 to {deck.stop * 1e9:.4g} ns")
    return moments, output, pins


def deck_phases(moments, output, pins, vdd: float, deck: Deck) -> dict[int, float]:
    """Output phase of each code of a deck; the lead-in hold is only checked."""
    found = measure.holds(moments, pins, vdd)
    measure.check_words(found, (deck.start, *deck.codes))
    if found[0][1] != moments[0]:
        raise MeasurementError(f"{deck.name}: the pins do not rest at code {deck.start} from t = 0")
    return {word: measure.hold_phase_deg(moments, output, measure.CENTRE_HZ, start, stop, WINDOW_PERIODS)
            for word, start, stop in found[1:]}


def sweep_phases(per_deck: list[dict[int, float]]) -> np.ndarray:
    """Phases of the 16 codes from the decks, each code exactly once."""
    phase = np.full(measure.STATES, np.nan)
    for found in per_deck:
        for word, value in found.items():
            if not np.isnan(phase[word]):
                raise MeasurementError(f"code {word} is measured in two decks")
            phase[word] = value
    missing = [code for code in range(measure.STATES) if np.isnan(phase[code])]
    if missing:
        raise MeasurementError(f"no deck measured the codes {missing}")
    return phase


# ============================================================================
# Command
# ============================================================================

def _terminate(signum, frame):
    raise SystemExit(f"function: stopped by signal {signum}")


def main() -> int:
    signal.signal(signal.SIGTERM, _terminate)
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"function: missing {error}: run under the sign-off tool", file=sys.stderr)
        return 2

    try:
        sweep = decks()
        seconds = run_decks({deck.name: deck_text(header, netlist, vdd, deck) for deck in sweep}, folder)
        per_deck = [deck_phases(*waveforms(folder, deck), vdd, deck) for deck in sweep]
        phase = sweep_phases(per_deck)
        relative, error = measure.state_error_deg(phase)
    except MeasurementError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1

    for deck in sweep:
        print(f"{deck.name}: codes {' '.join(map(str, deck.codes))} after {deck.start},"
              f" {seconds[deck.name]:.1f} s")

    # state table
    print("state  phase_deg  error_deg  (13.6 GHz, transient)")
    for state in range(measure.STATES):
        print(f"{state:5d}  {relative[state]:9.3f}  {error[state]:9.3f}")

    print(f"max_state_error_deg = {measure.max_state_error_deg(phase):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
