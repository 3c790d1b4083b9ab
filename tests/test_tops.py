# ----------------------------------------------------------------------------
# test_tops.py   Wrappers of the tops and the bit count of a deck
# ----------------------------------------------------------------------------

import pathlib
import re

import pytest

from badsel import function, linearity, tops
from badsel.measure import MeasurementError
from badsel.switches import joined_lines

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PINS  = ["rfin", "rfout", "b0", "b1", "b2", "b3", "b4", "vdd", "vss"]


def subcircuits(path):
    found = {}
    for line in joined_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            found[words[1]] = words[2:]
    return found


# ============================================================================
# Wrappers
# ============================================================================

@pytest.mark.parametrize("top, bits", [("badsel", 4), ("badsel5", 5)])
def test_wrapper_gives_dut_bits_and_every_fixture(top, bits):
    assert tops.top_bits(top) == bits
    found = subcircuits(tops.wrapper(top))
    assert found["dut"] == PINS
    for pin in range(5):
        assert found[f"dut_bit{pin}"] == ["in", "out", "bit", "vdd", "vss"]


@pytest.mark.parametrize("top", ["badsel", "badsel5"])
def test_wrapper_sets_bits_for_the_control_block_too(top):
    text = tops.wrapper(top).read_text()
    assert re.search(r"^\.csparam +bits=\d$", text, re.MULTILINE)


def test_unknown_top_fails():
    with pytest.raises(MeasurementError, match="badsel5"):
        tops.wrapper("badsel7")
    with pytest.raises(MeasurementError):
        tops.wrapper("../badsel")


@pytest.mark.parametrize("bench", [function, linearity])
def test_bench_refuses_an_unknown_top(bench, capsys):
    assert bench.main(["badsel7"]) == 2
    assert "no top 'badsel7'" in capsys.readouterr().err


# ============================================================================
# Bits of a deck
# ============================================================================

@pytest.mark.parametrize("text, bits", [
    (".param bits=5\n", 5),
    (".PARAM code=0 bits=3 dir=0\n.csparam bits=3\n", 3),
    ("* .param bits=6\n.param   bits=4\n", 4)])
def test_bits_of_a_deck(text, bits):
    assert tops.deck_bits(text, "deck") == bits


@pytest.mark.parametrize("text, words", [
    ("* no bits\n.param code=0\n", "no .param bits"),
    (".csparam bits=5\n", "no .param bits"),
    (".param bits=5\n.param bits=4\n", "5, 4|4, 5"),
    (".param bits=2.5\n", "not a whole number"),
    (".param bits={n}\n", "not a whole number")])
def test_bits_that_cannot_be_read_fail(text, words):
    with pytest.raises(MeasurementError, match=words):
        tops.deck_bits(text, "deck")


def test_bits_of_a_run(tmp_path):
    (tmp_path / "run.sp").write_text((CASES / "line_states.sp").read_text())
    assert tops.run_bits(tmp_path) == 5
    (tmp_path / "run.sp").write_text((CASES / "bits_disagree.sp").read_text())
    with pytest.raises(MeasurementError, match="sets bits to 4, 5"):
        tops.run_bits(tmp_path)
    (tmp_path / "run.sp").unlink()
    with pytest.raises(MeasurementError, match="no run.sp"):
        tops.run_bits(tmp_path)
