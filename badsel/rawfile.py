# ----------------------------------------------------------------------------
# rawfile.py   Reader for ngspice raw files, ASCII and binary
# ----------------------------------------------------------------------------
"""Read every plot of an ngspice raw file, or fail whole."""

from __future__ import annotations

import dataclasses
import pathlib
import re

import numpy as np


class RawFileError(ValueError):
    """A raw file that cannot be read completely and cleanly."""


@dataclasses.dataclass
class Plot:
    """One analysis result: vectors as columns of data."""

    title:    str
    plotname: str
    flags:    str
    names:    list[str]
    data:     np.ndarray

    def vector(self, name: str) -> np.ndarray:
        """Column of the vector called name, matched without case."""
        wanted = name.strip().lower()
        for column, known in enumerate(self.names):
            if known == wanted:
                return self.data[:, column]
        raise RawFileError(
            f"plot '{self.plotname}' has no vector '{name}'; "
            f"it holds {', '.join(self.names)}"
        )


# ============================================================================
# Reading
# ============================================================================

_HEADER_LINE = re.compile(rb"^[A-Za-z]", re.MULTILINE)
_BLANK       = b" \t\r\n"


def read_raw(path) -> list[Plot]:
    """All plots of the raw file at path, in file order."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RawFileError(f"{path}: no such raw file")
    if not path.is_file():
        raise RawFileError(f"{path}: not a regular file")
    content = path.read_bytes()
    if not content.strip(_BLANK):
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while True:
        while position < len(content) and content[position] in _BLANK:
            position += 1
        if position >= len(content):
            break
        plot, position = _read_plot(content, position, path, len(plots) + 1)
        plots.append(plot)
    return plots


def _read_plot(content: bytes, position: int, path, number: int):
    fields, variables, section, position = _read_header(content, position, path, number)
    where = f"{path}: plot {number}"

    # Header fields
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{where}: header has no '{key}' line")
    plotname = fields["plotname"]
    where = f"{path}: plot {number} '{plotname}'"
    kinds = {word for word in fields["flags"].lower().split()} & {"real", "complex"}
    if len(kinds) != 1:
        raise RawFileError(f"{where}: flags '{fields['flags']}' are neither real nor complex")
    flags = kinds.pop()
    variable_count = _count(fields["no. variables"], "variable", where)
    point_count    = _count(fields["no. points"], "point", where)

    # Variable table
    if len(variables) != variable_count:
        raise RawFileError(
            f"{where}: header declares {variable_count} variables but lists {len(variables)}"
        )
    names = []
    for index, entry in enumerate(variables):
        if len(entry) < 2 or entry[0] != str(index):
            raise RawFileError(f"{where}: variable line {index} reads '{' '.join(entry)}'")
        names.append(entry[1].lower())

    if section == "binary":
        data, position = _read_binary(content, position, flags, point_count, variable_count, where)
    else:
        data, position = _read_ascii(content, position, flags, point_count, variable_count, where)

    if not np.all(np.isfinite(data)):
        rows, columns = np.nonzero(~np.isfinite(data))
        raise RawFileError(
            f"{where}: vector '{names[columns[0]]}' is NaN or inf at point {rows[0]}"
            f" ({len(rows)} bad values in all)"
        )
    plot = Plot(title=fields.get("title", ""), plotname=plotname, flags=flags,
                names=names, data=data)
    return plot, position


def _read_header(content: bytes, position: int, path, number: int):
    fields = {}
    variables = []
    listing = False
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(
                f"{path}: plot {number} header stops before its Values or Binary line"
                " (a point count smaller than the data, or a file cut short)"
            )
        line = content[position:end].decode("utf-8", errors="replace").rstrip("\r")
        position = end + 1

        if listing and line[:1].isspace() and line.strip():
            variables.append(line.split())
            continue
        listing = False
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key or line[:1].isspace():
            shown = f"'{line[:60]}'" if line.isprintable() else "of binary bytes"
            raise RawFileError(
                f"{path}: plot {number} header line {shown} is not 'Key: value'"
                " (a point count smaller than the data, or not a raw file)"
            )
        if not fields and key != "title":
            raise RawFileError(
                f"{path}: plot {number} does not open with a Title line"
                " (a point count that does not match the data, or not a raw file)"
            )
        if key in ("values", "binary"):
            return fields, variables, key, position
        if key == "variables":
            listing = True
            if value.strip():
                variables.append(value.split())
            continue
        fields[key] = value.strip()


def _count(text: str, what: str, where: str) -> int:
    try:
        count = int(text)
    except ValueError:
        raise RawFileError(f"{where}: {what} count '{text}' is not an integer") from None
    if count < 1:
        raise RawFileError(f"{where}: header declares {count} {what}s, nothing to read")
    return count


# ============================================================================
# Data sections
# ============================================================================

def _read_binary(content, position, flags, point_count, variable_count, where):
    width = 2 if flags == "complex" else 1
    value_count = point_count * variable_count * width
    needed = value_count * 8
    available = len(content) - position
    if available < needed:
        whole = available // (variable_count * width * 8)
        raise RawFileError(
            f"{where}: binary data cut short, {available} of {needed} bytes present"
            f" ({whole} of {point_count} points)"
        )
    values = np.frombuffer(content, dtype="<f8", count=value_count, offset=position)
    position += needed
    if width == 2:
        pairs = values.reshape(point_count, variable_count, 2)
        data = pairs[..., 0] + 1j * pairs[..., 1]
    else:
        data = values.reshape(point_count, variable_count).copy()
    return data, position


def _read_ascii(content, position, flags, point_count, variable_count, where):
    # The section runs to the next line that starts with a letter, which can
    # only be the Title of a following plot; value lines start with blanks.
    following = _HEADER_LINE.search(content, position)
    end = following.start() if following else len(content)
    section = content[position:end]
    if not section.endswith(b"\n"):
        raise RawFileError(f"{where}: last ASCII value has no line break, the file is cut short")
    tokens = section.split()

    expected = point_count * (variable_count + 1)
    if len(tokens) != expected:
        found = len(tokens) / (variable_count + 1)
        raise RawFileError(
            f"{where}: ASCII data holds {len(tokens)} fields where {point_count} points"
            f" of {variable_count} variables need {expected} (about {found:.1f} points;"
            " cut short or a wrong count in the header)"
        )
    table = np.array(tokens, dtype=object).reshape(point_count, variable_count + 1)

    indices = [field.decode("ascii", errors="replace") for field in table[:, 0]]
    if indices != [str(index) for index in range(point_count)]:
        first = next(i for i, text in enumerate(indices) if text != str(i))
        raise RawFileError(f"{where}: point {first} is numbered '{indices[first]}'")

    fields = table[:, 1:].ravel()
    if flags == "complex":
        parts = b" ".join(fields).replace(b",", b" ").split()
        if len(parts) != 2 * len(fields):
            raise RawFileError(f"{where}: complex values are not all written as 're,im'")
        numbers = _floats(parts, where).reshape(-1, 2)
        data = (numbers[:, 0] + 1j * numbers[:, 1]).reshape(point_count, variable_count)
    else:
        data = _floats(list(fields), where).reshape(point_count, variable_count)
    return data, end


def _floats(fields, where) -> np.ndarray:
    try:
        return np.array([float(field) for field in fields], dtype=np.float64)
    except ValueError:
        bad = next(field for field in fields if not _is_float(field))
        raise RawFileError(
            f"{where}: value '{bad.decode('ascii', errors='replace')}' is not a number"
        ) from None


def _is_float(field: bytes) -> bool:
    try:
        float(field)
    except ValueError:
        return False
    return True
