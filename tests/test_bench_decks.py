# ----------------------------------------------------------------------------
# test_bench_decks.py   Shared sparams bench on 32 lines of known delay
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Lines of 30 + 11.25 n degrees at 13.6 GHz scale with frequency, so the
# RMS error at a band edge is 11.25 |f/f0 - 1| times the RMS of n
STATE    = np.arange(32)
EDGE_RMS = 11.25 * 0.2 / 13.6 * math.sqrt(np.mean(STATE**2.0))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The sparams bench run on the lines, as a sign-off run folder."""
    folder = tmp_path_factory.mktemp("lines")
    (folder / "run.sp").write_text((CASES / "line_states.sp").read_text())
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( {ROOT} )\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def post(folder):
    return subprocess.run([sys.executable, "benches/sparams_post.py"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT)))


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def test_32_lines_give_their_phases(run):
    result = post(run)
    assert result.returncode == 0, result.stderr
    rows = re.findall(r"^ +(\d+) +(\S+) +(\S+) ", result.stdout, re.MULTILINE)
    assert [int(state) for state, _, _ in rows] == list(range(32))
    assert [float(phase) for _, phase, _ in rows] == pytest.approx(11.25 * STATE, abs=0.01)
    assert [float(error) for _, _, error in rows] == pytest.approx(np.zeros(32), abs=0.01)

    found = figures(result.stdout)
    assert found["rms_phase_error_deg"] == pytest.approx(EDGE_RMS, rel=1e-4)
    assert found["phase_180_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert found["rms_amplitude_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["insertion_loss_max_db"] == pytest.approx(0.0, abs=1e-6)
    assert len(list(run.glob("state*.s2p"))) == 32


def test_deck_with_other_bits_fails(run, tmp_path):
    for name in ("sparams.raw", "run.sp"):
        (tmp_path / name).write_bytes((run / name).read_bytes())
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace("bits=5", "bits=4"))
    result = post(tmp_path)
    assert result.returncode != 0
    assert "32 states in the data, but the deck has 4 bits" in result.stderr
