# ----------------------------------------------------------------------------
# touchstone.py   Checked reading and writing of two-port Touchstone files
# ----------------------------------------------------------------------------
"""Two-port Touchstone files through scikit-rf, refused whole when damaged."""

from __future__ import annotations

import math
import pathlib

import numpy as np
import skrf

ROW_FIELDS   = 9
NOISE_FIELDS = 5


class TouchstoneError(ValueError):
    """A Touchstone file or network that cannot be used as a two-port."""


# ============================================================================
# Reading
# ============================================================================

def read_s2p(path) -> skrf.Network:
    """Two-port network from a .s2p file, checked for damage first."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TouchstoneError(f"{path}: no such Touchstone file")
    if not path.is_file():
        raise TouchstoneError(f"{path}: not a regular file")
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(
            f"{path}: name ends in '{path.suffix}', a two-port file ends in .s2p"
        )
    text = path.read_bytes().decode("latin-1")
    if not text.strip():
        raise TouchstoneError(f"{path}: Touchstone file is empty")
    if not text.endswith("\n"):
        raise TouchstoneError(f"{path}: last line has no line break, the file looks cut short")

    rows = _count_rows(text, path)

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: scikit-rf cannot read it: {error}") from error

    if network.nports != 2:
        raise TouchstoneError(f"{path}: holds a {network.nports}-port network, expected 2 ports")
    if len(network.f) != rows:
        raise TouchstoneError(
            f"{path}: scikit-rf read {len(network.f)} frequencies from {rows} data rows"
        )
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(f"{path}: S-parameters hold NaN or inf")
    return network


def _count_rows(text: str, path) -> int:
    """Number of S-parameter rows, after checking every line."""
    version = 1
    declared = None
    rows = 0
    last_frequency = -math.inf
    noise = False
    ended = False

    for number, raw_line in enumerate(text.splitlines(), start=1):
        line = raw_line.split("!", 1)[0].strip()
        if not line:
            continue
        where = f"{path}: line {number}"
        if ended:
            raise TouchstoneError(f"{where}: content after [End]")

        # Keywords and options
        if line.startswith("#"):
            continue
        if line.startswith("["):
            keyword, _, value = line[1:].partition("]")
            keyword = keyword.strip().lower()
            value = value.strip()
            if keyword == "version":
                version = 2
            elif keyword == "number of ports" and value != "2":
                raise TouchstoneError(f"{where}: declares {value} ports, expected 2")
            elif keyword == "number of frequencies":
                declared = _integer(value, where)
            elif keyword == "noise data":
                noise = True
            elif keyword == "end":
                ended = True
            continue

        # Data rows
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise TouchstoneError(
                f"{where}: '{raw_line.strip()[:60]}' is not a row of numbers"
            ) from None
        if not all(math.isfinite(value) for value in values):
            raise TouchstoneError(f"{where}: NaN or inf in '{raw_line.strip()[:60]}'")
        # Version 1 has no keyword for noise parameters: their rows have five
        # fields and restart the frequency sweep.
        if version == 1 and len(values) == NOISE_FIELDS and values[0] <= last_frequency:
            noise = True
        if noise:
            if len(values) != NOISE_FIELDS:
                raise TouchstoneError(
                    f"{where}: noise row has {len(values)} fields, expected {NOISE_FIELDS}"
                )
            continue
        if len(values) != ROW_FIELDS:
            raise TouchstoneError(
                f"{where}: row has {len(values)} fields, a two-port row has {ROW_FIELDS}"
                " (wrong port count or a line cut short)"
            )
        if values[0] <= last_frequency:
            raise TouchstoneError(f"{where}: frequency {values[0]:g} does not increase")
        last_frequency = values[0]
        rows += 1

    if rows == 0:
        raise TouchstoneError(f"{path}: no S-parameter rows")
    if version == 2 and not ended:
        raise TouchstoneError(f"{path}: no [End] line, the file looks cut short")
    if declared is not None and declared != rows:
        raise TouchstoneError(f"{path}: declares {declared} frequencies but holds {rows}")
    return rows


def _integer(text: str, where: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise TouchstoneError(f"{where}: '{text}' is not an integer") from None


# ============================================================================
# Writing
# ============================================================================

def write_s2p(network: skrf.Network, path) -> pathlib.Path:
    """Write a two-port network as Touchstone 2.0 to path."""
    path = pathlib.Path(path)
    if not isinstance(network, skrf.Network):
        raise TouchstoneError(f"expected a scikit-rf Network, got {type(network).__name__}")
    if network.nports != 2:
        raise TouchstoneError(f"network has {network.nports} ports, expected 2")
    if len(network.f) == 0:
        raise TouchstoneError("network has no frequency points")
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError("network S-parameters hold NaN or inf")
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: a two-port file name must end in .s2p")

    # Version 2.0 carries a frequency count and an [End] line, so a copy
    # cut short on a line boundary is still caught on reading.
    text = network.write_touchstone(filename=path.stem, return_string=True,
                                    skrf_comment=False, version="2.0")
    path.write_text(text, encoding="latin-1")
    return path
