# ----------------------------------------------------------------------------
# test_ports.py   S-parameters assembled from bench raw files
# ----------------------------------------------------------------------------

import math
import subprocess

import numpy as np
import pytest

from badsel.measure import MeasurementError
from badsel.ports import finished_run, networks, stack
from badsel.rawfile import read_raw

F0    = 13.6e9
OMEGA = 2 * math.pi * F0
Z0    = 50.0

# State 0 is a short through, state 1 a lossless matched pi of 45 degrees
# and state 2 a 6 dB matched pi pad, so every S-parameter is known.
THETA = math.radians(45)
SERIES_L = Z0 * math.sin(THETA) / OMEGA
SHUNT_C = math.tan(THETA / 2) / Z0 / OMEGA
PAD_SHUNT = Z0 * (10 ** (6 / 20) + 1) / (10 ** (6 / 20) - 1)
PAD_SERIES = Z0 / 2 * (10 ** (6 / 20) - 10 ** (-6 / 20))

DECK = f"""* port assembly
.param state=0 dir=0
vp1 s1 0 dc 0 ac {{1-dir}}
vp2 s2 0 dc 0 ac {{dir}}
rp1 s1 rfin 50
rp2 s2 rfout 50
rthru rfin a {{state == 0 ? 1e-6 : 1e9}}
rback b rfout {{state == 0 ? 1e-6 : 1e9}}
c1 rfin 0 {{state == 1 ? {SHUNT_C} : 1e-24}}
l1 rfin rfout {{state == 1 ? {SERIES_L} : 1}}
c2 rfout 0 {{state == 1 ? {SHUNT_C} : 1e-24}}
r1 rfin 0 {{state == 2 ? {PAD_SHUNT} : 1e12}}
r2 rfin rfout {{state == 2 ? {PAD_SERIES} : 1e12}}
r3 rfout 0 {{state == 2 ? {PAD_SHUNT} : 1e12}}
ra a b 1e-6
.control
set num_threads=1
set appendwrite
foreach state 0 1 2
  foreach direction 0 1
    alterparam state = $state
    alterparam dir = $direction
    reset
    ac lin 3 13.4e9 13.8e9
    write ports.raw v(rfin) v(rfout)
  end
end
.endc
.end
"""


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    directory = tmp_path_factory.mktemp("ports")
    (directory / "deck.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=directory,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout
    return directory / "ports.raw"


@pytest.fixture(scope="module")
def states(raw):
    return networks(read_raw(raw), states=3)


def test_through_is_unity(states):
    assert np.allclose(states[0].s[:, 1, 0], 1, atol=1e-4)
    assert np.allclose(states[0].s[:, 0, 0], 0, atol=1e-4)


def test_matched_pi_lags_45_degrees(states):
    centre = states[1].s[1, :, :]
    assert math.degrees(np.angle(centre[1, 0])) == pytest.approx(-45, abs=0.01)
    assert abs(centre[0, 0]) < 1e-3
    assert abs(centre[1, 1]) < 1e-3


def test_pad_loses_6_db_both_ways(states):
    for row, column in ((1, 0), (0, 1)):
        loss = -20 * np.log10(abs(states[2].s[:, row, column]))
        assert np.allclose(loss, 6, atol=0.01)


def test_stack_orders_states(states):
    s21 = stack(states, 1, 0)
    assert s21.shape == (3, 3)
    assert abs(s21[0, 1]) > abs(s21[2, 1])


def test_wrong_state_count_fails(raw):
    with pytest.raises(MeasurementError, match="expected 32"):
        networks(read_raw(raw))


def test_finished_run_takes_the_one_run_of_a_corner(tmp_path):
    spec = tmp_path / "badsel.sim.noise" / "spec" / "noise"
    (spec / "ss_hot_temp_85").mkdir(parents=True)
    (spec / "ss_hot_temp_85" / "run.sp").write_text("* deck\n")
    (spec / "tt_temp_85").mkdir()
    (spec / "tt_temp_85" / "run.sp").write_text("* deck\n")
    assert finished_run(tmp_path, "noise", "ss_hot") == spec / "ss_hot_temp_85"

    # a folder without its deck is no finished run, and two runs are ambiguous
    (spec / "ss_cold").mkdir()
    with pytest.raises(MeasurementError, match="no single noise run at ss_cold"):
        finished_run(tmp_path, "noise", "ss_cold")
    (spec / "ss_hot_again").mkdir()
    (spec / "ss_hot_again" / "run.sp").write_text("* deck\n")
    with pytest.raises(MeasurementError, match="no single noise run at ss_hot"):
        finished_run(tmp_path, "noise", "ss_hot")
