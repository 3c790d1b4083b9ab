# ----------------------------------------------------------------------------
# test_ngspice.py   Failed and garbled ngspice runs in every reader
# ----------------------------------------------------------------------------

import os
import pathlib

import numpy as np
import pytest

from badsel import measure, model, ngspice, switches
from badsel.measure import MeasurementError
from badsel.rawfile import RawFileError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD   = 1.2

FAILED_ALTERPARAM = "Error: parameter 'level' not found,\n   command 'alterparam' skipped\n"
CLEAN = "Note: No compatibility mode selected!\n\nCircuit: * one switch\n\nNo. of Data Rows : 1\n"


def levels(*values) -> str:
    return CLEAN + "".join(f"v(g) = {value:.10e}\n" for value in values)


GOOD_LEVELS = levels(VDD, VDD, 0.0, 0.0)


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """ngspice replaced by a script that prints the streams it is given."""
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}:{os.environ['PATH']}")

    def streams(stdout: str = "", stderr: str = "", returncode: int = 0):
        (tmp_path / "fake.out").write_text(stdout)
        (tmp_path / "fake.err").write_text(stderr)
        monkeypatch.setenv("FAKE_NGSPICE_STDOUT", str(tmp_path / "fake.out"))
        monkeypatch.setenv("FAKE_NGSPICE_STDERR", str(tmp_path / "fake.err"))
        monkeypatch.setenv("FAKE_NGSPICE_RC", str(returncode))
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        return folder
    return streams


SWITCH = switches.Switch(
    "g1",
    [switches.Device("X1", ["in", "g1", "out", "vss"], "sg13_lv_nmos", {"w": "10u", "l": "0.13u"})],
    switches.Device("X2", ["g1", "ctl", "vss"], "rhigh", {"w": "0.5u", "l": "3u"}))


# ============================================================================
# Shared helper
# ============================================================================

def test_clean_run_passes(fake):
    folder = fake(CLEAN)
    assert ngspice.run("deck", folder) == CLEAN
    assert (folder / "deck.log").read_text() == CLEAN


def test_error_on_standard_error_fails(fake):
    folder = fake(CLEAN, FAILED_ALTERPARAM)
    with pytest.raises(MeasurementError, match="alterparam' skipped"):
        ngspice.run("deck", folder)


def test_error_on_standard_output_fails(fake):
    folder = fake(CLEAN + "Error on line 236 or its substitute:\n")
    with pytest.raises(MeasurementError, match="line 236"):
        ngspice.run("deck", folder)


def test_non_zero_exit_fails(fake):
    folder = fake(CLEAN, "", 1)
    with pytest.raises(MeasurementError, match="exited with 1"):
        ngspice.run("deck", folder)


# ============================================================================
# Block bench readers
# ============================================================================

def test_gate_levels_of_a_good_run():
    assert switches.gate_levels(GOOD_LEVELS, VDD) == [VDD, VDD, 0.0, 0.0]


@pytest.mark.parametrize("stdout, message", [
    (levels(VDD, VDD, VDD, VDD), "off state"),
    (levels(0.0, 0.0, 0.0, 0.0), "on state"),
    (levels(0.0, 0.0, VDD, VDD), "on state"),
    (levels(VDD, VDD, 0.0), "3 gate levels"),
    (CLEAN + "v(g) = nan-ish\n" * 4, "not a number"),
])
def test_gate_levels_of_a_stuck_or_short_run_fail(stdout, message):
    with pytest.raises(MeasurementError, match=message):
        switches.gate_levels(stdout, VDD)


def test_switch_run_with_an_error_on_standard_error_fails(fake):
    folder = fake(GOOD_LEVELS, FAILED_ALTERPARAM)
    with pytest.raises(MeasurementError, match="g1: ngspice reported trouble"):
        switches.measure("* header", SWITCH, VDD, folder)


def test_switch_run_with_equal_states_fails(fake):
    folder = fake(levels(VDD, VDD, VDD, VDD))
    with pytest.raises(MeasurementError, match="g1: off state"):
        switches.measure("* header", SWITCH, VDD, folder)


def test_switch_run_without_a_raw_file_fails(fake):
    folder = fake(GOOD_LEVELS)
    with pytest.raises(RawFileError):
        switches.measure("* header", SWITCH, VDD, folder)


def test_resistance_reads_the_current():
    assert switches.resistance(CLEAN + "-i(vr) = 2.5000000000e-05\n") == pytest.approx(40e3)


@pytest.mark.parametrize("stdout, message", [
    (CLEAN, "0 currents"),
    (CLEAN + "-i(vr) = 1e-5\n-i(vr) = 1e-5\n", "2 currents"),
    (CLEAN + "-i(vr) = -1e-5\n", "not positive"),
    (CLEAN + "-i(vr) = garbled\n", "not a number"),
])
def test_resistance_of_a_garbled_run_fails(stdout, message):
    with pytest.raises(MeasurementError, match=message):
        switches.resistance(stdout)


def test_resistor_run_with_an_error_on_standard_error_fails(fake):
    folder = fake(CLEAN + "-i(vr) = 2.5e-05\n", "Error: unknown subckt: x2 a 0 0 rhigh\n")
    with pytest.raises(MeasurementError, match="X2: ngspice reported trouble"):
        switches.resistor_ohm("* header", SWITCH, folder)


# ============================================================================
# Model bench readers
# ============================================================================

def designed(loss_db: float = 8.0) -> np.ndarray:
    return 10 ** (-loss_db / 20) * np.exp(-1j * np.radians(22.5 * np.arange(measure.STATES)))


def test_designed_states_pass():
    model.check_states(designed(), "model")
    model.check_states(np.stack([designed(), designed(7.0)], axis=1), "model band")


def test_equal_states_fail():
    with pytest.raises(MeasurementError, match="states 0 and 1 give one S21"):
        model.check_states(np.full(measure.STATES, designed()[0]), "transistors")


def test_two_equal_states_fail_in_either_order():
    for first, second in ((3, 11), (11, 3)):
        s21 = designed()
        s21[second] = s21[first]
        with pytest.raises(MeasurementError, match="states 3 and 11"):
            model.check_states(s21, "model")


def test_half_turn_away_from_180_fails():
    s21 = designed()
    s21[8] = designed()[4]
    s21[4] = designed()[5] * 1.1
    with pytest.raises(MeasurementError, match="state 8 lies 90.0 degrees from 180"):
        model.check_states(s21, "model")
    model.check_states(s21, "model wide", half_turn=False)


def test_missing_state_fails():
    with pytest.raises(MeasurementError, match="15 states"):
        model.check_states(designed()[:15], "model")


def test_deck_run_with_an_error_on_standard_error_fails(fake, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "/nonexistent")
    folder = fake(CLEAN, FAILED_ALTERPARAM)
    with pytest.raises(MeasurementError, match="transistors: Error: parameter 'level' not found"):
        model.run_deck("* deck\n.end\n", folder, "transistors", 32)


def test_deck_run_without_analyses_fails(fake, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "/nonexistent")
    folder = fake(CLEAN)
    with pytest.raises(RawFileError):
        model.run_deck("* deck\n.end\n", folder, "transistors", 32)


# ============================================================================
# Seeds and statistical headers
# ============================================================================

NOMINAL = (CASES / "header_tt.spice").read_text()
SAMPLE  = (CASES / "header_tt_sample.spice").read_text()


def seed_of(header: str) -> int:
    lines = [line for line in header.splitlines() if line.startswith(".option seed=")]
    assert len(lines) == 1
    return int(lines[0].split("=")[1])


def test_nominal_header_is_kept_whole():
    assert switches.switch_header(NOMINAL, "core_90", 2) == NOMINAL


def test_every_switch_of_a_sample_gets_its_own_seed():
    seeds = {seed_of(switches.switch_header(SAMPLE, cell, position))
             for cell in switches.CORES for position in range(5)}
    assert len(seeds) == len(switches.CORES) * 5
    assert seed_of(switches.switch_header(SAMPLE, "core_22", 0)) == 1101
    assert seed_of(switches.switch_header(SAMPLE.replace("seed=1 ", "seed=2 "), "core_22", 0)) == 2101
    assert seed_of(switches.switch_header(SAMPLE, "core_180", 4)) == 1405
    assert seed_of(switches.switch_header(SAMPLE, "core_11", 0)) == 1501


def test_sample_header_without_one_seed_fails():
    with pytest.raises(MeasurementError, match="0 seed lines"):
        switches.switch_header(SAMPLE.replace(".option seed=1", "* no seed"), "core_22", 0)
    with pytest.raises(MeasurementError, match="not one of"):
        switches.switch_header(SAMPLE, "core_33", 0)


@pytest.mark.parametrize("header", [NOMINAL, SAMPLE])
def test_statistical_header_swaps_the_typical_sections(header):
    result = model.statistical_header(header)
    assert "cornerMOSlv.lib mos_tt_stat" in result
    assert "cornerRES.lib res_typ_stat" in result
    assert "cornerCAP.lib cap_typ_stat" in result
    assert "cornerMOShv.lib mos_tt\n" in result
    assert "_mismatch" not in result
    assert seed_of(result) == seed_of(header)
    assert switches.switch_header(result, "core_22", 3) == result


def test_statistical_header_of_another_corner_fails():
    with pytest.raises(MeasurementError, match="mos_ss is not the typical one"):
        model.statistical_header(NOMINAL.replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_ss"))


def test_statistical_header_without_resistors_fails():
    lines = [line for line in NOMINAL.splitlines() if "cornerRES.lib" not in line]
    with pytest.raises(MeasurementError, match="loads no cornerRES.lib"):
        model.statistical_header("\n".join(lines))
