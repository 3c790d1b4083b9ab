# ----------------------------------------------------------------------------
# function.py   Function bench: every code in its own deck
# ----------------------------------------------------------------------------
"""Phase of every code of a top in transient, one deck a code.

Each deck holds the pins at its code from t = 0 and starts from that code's
operating point. The 13.6 GHz tone starts at t = 0 with the same phase in
every deck, and the phase is taken over the same window after a short
lead-in, so the phases of different decks compare directly. Edges between
codes are left to the switching bench, which steps the word from 0 to all
ones and back.
"""

from __future__ import annotations

import dataclasses
import pathlib
import resource
import sys

import numpy as np

from badsel import measure, ngspice, tops
from badsel.measure import MeasurementError

# Sign-off runs the four corners side by side, so two decks at a time keep
# the bench to eight processes on eight cores. At tt four at a time took
# 58 s and 207 s of CPU, two at a time 89 s and 164 s.
PROCESSES      = 2
STEP           = 1.2e-12
WINDOW_PERIODS = 13
PINS           = tuple(f"v(p{pin})" for pin in range(ngspice.PINS))
VECTORS        = ("v(rfout)",) + PINS

# From its operating point the output tone of every code comes within 0.025
# degree of its final phase 0.5 ns after t = 0 on both tops (lead_in and
# lead_in5 benches of design/records.toml, 4 ns lead-in), a twentieth of
# the function margin. The short lead-in keeps both tops inside the CPU
# budget of CI.
LEAD = 0.5e-9


@dataclasses.dataclass
class Deck:
    code: int
    lead: float = LEAD

    @property
    def name(self) -> str:
        return f"function{self.code:02d}"

    @property
    def stop(self) -> float:
        return self.lead + WINDOW_PERIODS / measure.CENTRE_HZ


def decks(states: int, lead: float = LEAD) -> list[Deck]:
    return [Deck(code, lead) for code in range(measure.state_count(states))]


# ============================================================================
# Decks
# ============================================================================

def pin_source(bit: int, code: int, vdd: float, stop: float) -> str:
    """PWL of one pin, at its level of the code from t = 0 to stop."""
    level = vdd if code >> bit & 1 else 0.0
    return f"0 {level:.6g} {stop:.6g} {level:.6g}"


def deck_text(header: str, netlist: pathlib.Path, vdd: float, deck: Deck,
              top: str = tops.DEFAULT) -> str:
    sources = "\n".join(
        f"vb{bit}   p{bit} 0  pwl({pin_source(bit, deck.code, vdd, deck.stop)})"
        for bit in range(ngspice.PINS))
    vectors = " ".join(VECTORS)
    return f"""* {deck.name}: code {deck.code} of {top} from its operating point
{header}
.include {netlist}
.include {tops.wrapper(top)}

* word on b4 b3 b2 b1 b0 through 100 ohm
{sources}
{ngspice.pin_network(vdd)}

* -10 dBm available at 13.6 GHz into 50-ohm ports
vrf   s1 0     sin(0 0.2 13.6g)
rsrc  s1 rfin  50
rload rfout 0  50

xdut  rfin rfout b0 b1 b2 b3 b4 vdd 0 dut

* Gear steps of 1.8 ps read the 180-degree states 3 degrees late; trapezoidal
* steps of 1.2 ps come within 0.7 degree of the AC phases.
.options method=trap reltol=1e-4

{ngspice.transient_control(STEP, deck.stop, deck.name, vectors)}
.end
"""


# ============================================================================
# Runs
# ============================================================================

def run_decks(texts: dict[str, str], folder: pathlib.Path) -> dict[str, float]:
    """Run every deck as its own ngspice process; wall time of each.

    Every deck must start from a converged operating point, because a failed
    one leaves the start wherever ngspice's pseudo-transient fallback put it.
    """
    return ngspice.run_decks(texts, folder, PROCESSES)


def waveforms(folder: pathlib.Path, deck: Deck) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, output and pins of one deck's raw file, checked for a whole transient."""
    moments, output, *pins = ngspice.transient(folder / f"{deck.name}.raw", VECTORS, deck.stop, STEP)
    return moments, output, np.array(pins)


def deck_phase(moments, output, pins, vdd: float, deck: Deck) -> dict[int, float]:
    """Output phase of a deck's code over the window at the end of the run."""
    found = measure.holds(moments, pins, vdd)
    measure.check_words(found, (deck.code,))
    (word, start, stop), = found
    if start != moments[0] or stop != moments[-1]:
        raise MeasurementError(f"{deck.name}: the pins do not rest at code {deck.code}"
                               " through the whole run")
    return {word: measure.hold_phase_deg(moments, output, measure.CENTRE_HZ, start, stop, WINDOW_PERIODS)}


def sweep_phases(per_deck: list[dict[int, float]], states: int) -> np.ndarray:
    """Phases of every code from the decks, each code exactly once."""
    phase = np.full(measure.state_count(states), np.nan)
    for found in per_deck:
        for word, value in found.items():
            if not np.isnan(phase[word]):
                raise MeasurementError(f"code {word} is measured in two decks")
            phase[word] = value
    missing = [code for code in range(states) if np.isnan(phase[code])]
    if missing:
        raise MeasurementError(f"no deck measured the codes {missing}")
    return phase


# ============================================================================
# Lead-in study
# ============================================================================

STUDY_LEAD  = 4e-9
STUDY_LEADS = (0.5e-9, 0.75e-9, 1e-9, 1.25e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9)


def lead_in_error(moments, output, leads) -> tuple[np.ndarray, np.ndarray]:
    """Phase (degrees) and amplitude (relative) of the window after each
    lead-in, less those of the last window of the run."""
    stop = float(moments[-1])
    window = WINDOW_PERIODS / measure.CENTRE_HZ
    final_phase = measure.tone_phase_deg(moments, output, measure.CENTRE_HZ, stop - window, stop)
    final_amplitude = measure.tone_amplitude(moments, output, measure.CENTRE_HZ, stop - window, stop)
    phase, amplitude = [], []
    for lead in leads:
        if lead + window > stop - window:
            raise MeasurementError(f"the window after {lead * 1e9:.3g} ns overlaps the last one")
        phase.append(measure.wrap_180(
            measure.tone_phase_deg(moments, output, measure.CENTRE_HZ, lead, lead + window) - final_phase))
        amplitude.append(
            measure.tone_amplitude(moments, output, measure.CENTRE_HZ, lead, lead + window) / final_amplitude - 1)
    return np.array(phase), np.array(amplitude)


def lead_in_study(header: str, netlist: pathlib.Path, vdd: float, folder: pathlib.Path,
                  top: str = tops.DEFAULT) -> None:
    """Every code run with a long lead-in, and the error of each shorter one."""
    sweep = decks(2 ** tops.top_bits(top), STUDY_LEAD)
    run_decks({deck.name: deck_text(header, netlist, vdd, deck, top) for deck in sweep}, folder)
    phase, amplitude = [], []
    for deck in sweep:
        moments, output, pins = waveforms(folder, deck)
        deck_phase(moments, output, pins, vdd, deck)
        found = lead_in_error(moments, output, STUDY_LEADS)
        phase.append(found[0])
        amplitude.append(found[1])
    phase, amplitude = np.abs(phase), np.abs(amplitude)

    print(f"lead_ns  worst_phase_deg  code  worst_amplitude_pct  code"
          f"  (against {STUDY_LEAD * 1e9:.3g} ns)")
    for column, lead in enumerate(STUDY_LEADS):
        worst_phase = int(np.argmax(phase[:, column]))
        worst_amplitude = int(np.argmax(amplitude[:, column]))
        print(f"{lead * 1e9:7.3g}  {phase[worst_phase, column]:15.4f}  {worst_phase:4d}"
              f"  {100 * amplitude[worst_amplitude, column]:19.4f}  {worst_amplitude:4d}")
    column = STUDY_LEADS.index(LEAD)
    print(f"lead_in_phase_deg = {phase[:, column].max():.6g}")


# ============================================================================
# Command
# ============================================================================

def main(arguments: list[str]) -> int:
    ngspice.stop_on_sigterm("function")
    study = arguments[-1:] == ["lead-in"]
    if study:
        arguments = arguments[:-1]
    if len(arguments) > 1:
        print("usage: python3 -m badsel.function [TOP] [lead-in]", file=sys.stderr)
        return 2
    top = arguments[0] if arguments else tops.DEFAULT
    try:
        bits = tops.top_bits(top)
    except MeasurementError as error:
        print(f"function: {error}", file=sys.stderr)
        return 2
    try:
        header, netlist, vdd, folder = ngspice.bench_inputs()
    except KeyError as error:
        print(f"function: missing {error}: run under the sign-off tool", file=sys.stderr)
        return 2

    if study:
        try:
            lead_in_study(header, netlist, vdd, folder, top)
        except MeasurementError as error:
            print(f"function: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        sweep = decks(2**bits)
        seconds = run_decks({deck.name: deck_text(header, netlist, vdd, deck, top) for deck in sweep}, folder)
        per_deck = [deck_phase(*waveforms(folder, deck), vdd, deck) for deck in sweep]
        phase = sweep_phases(per_deck, 2**bits)
        relative, error = measure.state_error_deg(phase, bits)
    except MeasurementError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{top}, {bits} bits: {len(sweep)} decks, {PROCESSES} at a time, lead-in {LEAD * 1e9:.6g} ns:"
          f" {max(seconds.values()):.1f} s the longest,"
          f" ngspice CPU {used.ru_utime + used.ru_stime:.1f} s")

    # state table
    print("state  phase_deg  error_deg  (13.6 GHz, transient)")
    for state in range(2**bits):
        print(f"{state:5d}  {relative[state]:9.3f}  {error[state]:9.3f}")

    print(f"max_state_error_deg = {measure.max_state_error_deg(phase, bits):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
