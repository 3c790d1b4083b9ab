# ----------------------------------------------------------------------------
# test_netlists.py   Every subcircuit of a top defined once
# ----------------------------------------------------------------------------

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOPS = ["spice/badsel.spice", "spice/badsel5.spice", "spice/badsel_cascade.spice"]


# ngspice keeps the first of two subcircuits of one name and says nothing,
# so a top that pulls in a second copy of a bit runs the wrong spirals
def definitions(path, seen=None):
    seen = [] if seen is None else seen
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include":
            definitions(words[1].strip("'\""), seen)
        elif words[0].lower() == ".subckt":
            seen.append((words[1].lower(), path))
    return seen


def repeated(path):
    names = [name for name, _ in definitions(path)]
    return sorted({name for name in names if names.count(name) > 1})


@pytest.mark.parametrize("top", TOPS)
def test_top_defines_each_subcircuit_once(top):
    assert repeated(top) == []


def test_top_holds_its_bits(top="spice/badsel5.spice"):
    names = {name for name, _ in definitions(top)}
    assert {"badsel5", "bit_11", "bit5_22", "bit5_45", "bit5_90", "bit5_180", "spiral"} <= names


def test_second_definition_is_found():
    assert repeated("tests/cases/twice_defined.spice") == ["bit"]


def test_missing_include_fails():
    with pytest.raises(FileNotFoundError):
        definitions("tests/cases/no_such_top.spice")
