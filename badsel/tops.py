# ----------------------------------------------------------------------------
# tops.py   Top cells and their bit counts
# ----------------------------------------------------------------------------

from __future__ import annotations

import pathlib
import re

from badsel.measure import MeasurementError

ROOT    = pathlib.Path(__file__).resolve().parent.parent
TOPS    = ROOT / "spice" / "tops"
DEFAULT = "badsel"

_PARAM  = re.compile(r"^\s*\.(cs)?param\b(.*)$", re.IGNORECASE)
_ASSIGN = re.compile(r"\b(\w+)\s*=\s*(\S+)")


def wrapper(top: str) -> pathlib.Path:
    """The wrapper deck of a top, which defines dut and the bit count."""
    path = TOPS / f"{top}.spice"
    if not re.fullmatch(r"\w+", top) or not path.is_file():
        known = ", ".join(sorted(found.stem for found in TOPS.glob("*.spice")))
        raise MeasurementError(f"no top '{top}' in {TOPS}; the tops are {known}")
    return path


def deck_bits(text: str, name: str) -> int:
    """The bit count that a deck sets with .param bits=N.

    Every .param and .csparam of bits must agree, and there must be one.
    """
    found = []
    for line in text.splitlines():
        match = _PARAM.match(line)
        if match:
            found += [(match.group(1) is not None, value)
                      for key, value in _ASSIGN.findall(match.group(2)) if key.lower() == "bits"]
    if not any(not control for control, _ in found):
        raise MeasurementError(f"{name} sets no .param bits")
    values = {value for _, value in found}
    if len(values) != 1:
        raise MeasurementError(f"{name} sets bits to {', '.join(sorted(values))}")
    value, = values
    if not value.isdigit() or int(value) < 1:
        raise MeasurementError(f"{name} sets bits to '{value}', not a whole number of at least 1")
    return int(value)


def top_bits(top: str) -> int:
    """Bits of a top, read from its wrapper."""
    path = wrapper(top)
    return deck_bits(path.read_text(), path.name)


def run_bits(folder: pathlib.Path) -> int:
    """Bits of the deck that a sign-off run simulated, from its run.sp."""
    path = folder / "run.sp"
    if not path.is_file():
        raise MeasurementError(f"{folder} holds no run.sp, so the deck's bits are unknown")
    return deck_bits(path.read_text(), str(path))
