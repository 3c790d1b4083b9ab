# ----------------------------------------------------------------------------
# linearity.py   Compression bench: power steps in parallel decks
# ----------------------------------------------------------------------------
"""Input 1 dB compression point of one state at 13.6 GHz, in transient.

The available input power climbs from -10 to +8 dBm in 1 dB steps, each
held 3 ns. The staircase is cut into a few decks that run side by side.
Every deck starts from the operating point with the tone at its first
power, holds that power for a lead-in and then climbs through its own
steps. The output power of each step is taken over the last 13 periods of
its plateau, as in one long staircase.
"""

from __future__ import annotations

import dataclasses
import math
import os
import pathlib
import resource
import sys

import numpy as np

from badsel import measure, ngspice, posts, tops
from badsel.measure import MeasurementError

# State 15 is the worst of the four-bit top's 16 at tt in the make
# compression record (2.21 dBm against 11.85 for state 0), and state 11
# lies 0.16 dB above it. Every top is run at its all-ones state, which is
# that state for the four-bit top.
def all_ones(bits: int) -> int:
    return 2**bits - 1

START_DBM      = -10.0
STEP_DB        = 1.0
STEPS          = 19
HOLD           = 3e-9
RAMP           = 100e-12
STEP           = 1.8e-12
WINDOW_PERIODS = 13
PROCESSES      = 4
VECTORS        = ("v(dbm)", "v(s1)", "v(rfout)")

# A nanosecond past compression costs two to three times the CPU time of
# one at small signal, so the decks take fewer steps as the power climbs
PARTS = ((0, 7), (7, 12), (12, 16), (16, 19))

# From the operating point the output power settles with a time constant
# of 1.2 to 1.6 ns near and past compression (state 15 at tt, +1 and
# +5 dBm held 12 ns). It lies 0.018 to 0.020 dB above its final value at
# 1.5 ns, and 0.0005 to 0.0013 dB above where the window of the first step
# ends after a 3 ns lead-in. Every run checks the first step against the
# window one hold earlier.
LEAD       = 3e-9
SETTLED_DB = 0.02


@dataclasses.dataclass
class Deck:
    index: int
    first: int
    last: int
    lead: float = LEAD

    @property
    def name(self) -> str:
        return f"linearity{self.index}"

    @property
    def stop(self) -> float:
        return self.lead + (self.last - self.first) * HOLD


def decks(lead: float = LEAD) -> list[Deck]:
    return [Deck(index, first, last, lead) for index, (first, last) in enumerate(PARTS)]


def level_dbm(step: int) -> float:
    return START_DBM + STEP_DB * step


# ============================================================================
# Decks
# ============================================================================

def power_source(deck: Deck) -> str:
    """PWL of the power in dBm: the first step through the lead-in, then each
    step a hold, climbing to the next over the last ramp of the hold."""
    points = [(0.0, level_dbm(deck.first))]
    for step in range(deck.first, deck.last):
        end = deck.lead + (step - deck.first + 1) * HOLD
        points += [(end - RAMP, level_dbm(step)), (end, level_dbm(step + 1))]
    return " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)


def pin_level(bit: int, code: int, vdd: float) -> float:
    return vdd if code >> bit & 1 else 0.0


def deck_text(header: str, netlist: pathlib.Path, vdd: float, code: int, deck: Deck,
              top: str = tops.DEFAULT) -> str:
    pins = "\n".join(f"vb{bit}   p{bit} 0  {pin_level(bit, code, vdd):.6g}"
                      for bit in range(ngspice.PINS))
    vectors = " ".join(VECTORS)
    return f"""* {deck.name}: state {code} of {top}, steps {deck.first} to {deck.last - 1}
{header}
.include {netlist}
.include {tops.wrapper(top)}

* pins through 100 ohm, code {code} on b4 b3 b2 b1 b0
{pins}
{ngspice.pin_network(vdd)}

* available power in dBm
vdbm  dbm 0  pwl({power_source(deck)})

* 50-ohm source of that power at 13.6 GHz, 50-ohm load
brf   s1 0     v = 2*sqrt(0.1*pwr(10, v(dbm)/10)) * sin(2*pi*13.6e9*time)
rsrc  s1 rfin  50
rload rfout 0  50

xdut  rfin rfout b0 b1 b2 b3 b4 vdd 0 dut

.options method=trap reltol=1e-4

{ngspice.transient_control(STEP, deck.stop, deck.name, vectors)}
.end
"""


# ============================================================================
# Steps
# ============================================================================

def waveforms(folder: pathlib.Path, deck: Deck) -> tuple[np.ndarray, ...]:
    """Time, power level, source and output of one deck, checked for a whole run."""
    return ngspice.transient(folder / f"{deck.name}.raw", VECTORS, deck.stop, STEP)


def lead_in_drift_db(moments, level, output, deck: Deck) -> float:
    """Output power in the first step's window less that one hold earlier, in dB."""
    window = WINDOW_PERIODS / measure.CENTRE_HZ
    first = posts.plateaus(moments, level)[0]
    stop = first[2]
    if stop - HOLD - window < moments[0]:
        raise MeasurementError(f"{deck.name}: the first step is too short to check its settling")
    late = measure.tone_amplitude(moments, output, measure.CENTRE_HZ, stop - window, stop)
    early = measure.tone_amplitude(moments, output, measure.CENTRE_HZ, stop - HOLD - window, stop - HOLD)
    return float(20 * math.log10(late / early))


def deck_steps(moments, level, source, output, deck: Deck) -> tuple[np.ndarray, np.ndarray, float]:
    """Available input and output power of each step of a deck in dBm, and
    the drift of its lead-in."""
    found = [setting for setting, _, _ in posts.plateaus(moments, level)]
    expected = [level_dbm(step) for step in range(deck.first, deck.last)]
    if not np.allclose(found, expected, atol=1e-9, rtol=0):
        raise MeasurementError(f"{deck.name}: the power rests at {[round(value, 3) for value in found]}"
                               f" dBm, expected {expected}")
    drift = lead_in_drift_db(moments, level, output, deck)
    if abs(drift) > SETTLED_DB:
        raise MeasurementError(f"{deck.name}: the output still moves {drift:+.4f} dB over the last"
                               f" {HOLD * 1e9:.3g} ns of the lead-in at {expected[0]:.3g} dBm")
    return (*posts.compression_sweep(moments, level, source, output, WINDOW_PERIODS), drift)


def sweep(per_deck) -> tuple[np.ndarray, np.ndarray]:
    """The decks' steps joined into one sweep of every step exactly once."""
    input_dbm = np.concatenate([found[0] for found in per_deck])
    output_dbm = np.concatenate([found[1] for found in per_deck])
    if input_dbm.size != STEPS:
        raise MeasurementError(f"the decks hold {input_dbm.size} steps, expected {STEPS}")
    return input_dbm, output_dbm


def read_folder(folder: pathlib.Path) -> tuple[np.ndarray, np.ndarray, list[float]]:
    """The whole sweep from the raw files of a finished run, and the drift
    of each deck's lead-in."""
    per_deck = [deck_steps(*waveforms(folder, deck), deck) for deck in decks()]
    return (*sweep(per_deck), [found[2] for found in per_deck])


def state_code(text: str | None, bits: int = 4) -> int:
    """The state under test: the sign-off tool's code parameter, or all ones."""
    if text is None:
        return all_ones(bits)
    try:
        number = float(text)
    except ValueError:
        raise MeasurementError(f"code '{text}' is not a number") from None
    if number != int(number) or not 0 <= number <= all_ones(bits):
        raise MeasurementError(f"code {text} is not a state from 0 to {all_ones(bits)}")
    return int(number)


# ============================================================================
# Command
# ============================================================================

def main(arguments: list[str]) -> int:
    ngspice.stop_on_sigterm("linearity")
    if len(arguments) > 1:
        print("usage: python3 -m badsel.linearity [TOP]", file=sys.stderr)
        return 2
    top = arguments[0] if arguments else tops.DEFAULT
    try:
        bits = tops.top_bits(top)
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 2
    try:
        header, netlist, vdd, folder = ngspice.bench_inputs()
    except KeyError as error:
        print(f"linearity: missing {error}: run under the sign-off tool", file=sys.stderr)
        return 2

    try:
        code = state_code(os.environ.get("SIGNOFF_CODE"), bits)
        texts = {deck.name: deck_text(header, netlist, vdd, code, deck, top) for deck in decks()}
        seconds = ngspice.run_decks(texts, folder, PROCESSES)
        input_dbm, output_dbm, drift = read_folder(folder)
        p1db = measure.input_p1db_dbm(input_dbm, output_dbm)
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{top} state {code}, {len(PARTS)} decks, {PROCESSES} at a time, lead-in {LEAD * 1e9:.6g} ns:")
    for deck, moved in zip(decks(), drift):
        print(f"  {deck.name}: steps {deck.first} to {deck.last - 1}, lead-in drift {moved:+.4f} dB,"
              f" {seconds[deck.name]:.1f} s")
    print(f"ngspice CPU {used.ru_utime + used.ru_stime:.1f} s")

    print("pin_dbm  pout_dbm  gain_db")
    for pin, pout in zip(input_dbm, output_dbm):
        print(f"{pin:7.2f}  {pout:8.3f}  {pout - pin:7.3f}")
    print(f"input_p1db_dbm = {p1db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
