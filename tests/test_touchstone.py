# ----------------------------------------------------------------------------
# test_touchstone.py   Two-port Touchstone round trip and damaged files
# ----------------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from badsel.touchstone import TouchstoneError, read_s2p, write_s2p

VERSION_1 = """\
! two-port written by hand
# GHz S RI R 50
13.4 0.1 0.0 0.9 -0.1 0.9 -0.1 0.05 0.02
13.6 0.1 0.0 0.8 -0.3 0.8 -0.3 0.05 0.02
13.8 0.1 0.0 0.7 -0.5 0.7 -0.5 0.05 0.02
"""


def two_port(points=5):
    rng = np.random.default_rng(7)
    s = rng.normal(size=(points, 2, 2)) + 1j * rng.normal(size=(points, 2, 2))
    frequency = skrf.Frequency(13.4, 13.8, points, unit="GHz")
    return skrf.Network(frequency=frequency, s=0.3 * s, z0=50)


@pytest.fixture
def written(tmp_path):
    network = two_port()
    path = write_s2p(network, tmp_path / "state.s2p")
    return network, path


# ============================================================================
# Round trip
# ============================================================================

def test_round_trip_keeps_every_parameter(written):
    network, path = written
    back = read_s2p(path)

    assert back.nports == 2
    assert back.f == pytest.approx(network.f, rel=1e-12)
    assert back.s == pytest.approx(network.s, rel=1e-12, abs=1e-15)
    assert back.s[:, 1, 0] == pytest.approx(network.s[:, 1, 0], rel=1e-12)
    assert back.s[:, 0, 1] == pytest.approx(network.s[:, 0, 1], rel=1e-12)
    assert back.z0 == pytest.approx(np.full((5, 2), 50.0))


def test_version_1_file(tmp_path):
    path = tmp_path / "hand.s2p"
    path.write_text(VERSION_1)
    network = read_s2p(path)

    assert network.f == pytest.approx([13.4e9, 13.6e9, 13.8e9])
    assert network.s[1, 1, 0] == pytest.approx(0.8 - 0.3j)
    assert network.s[2, 1, 1] == pytest.approx(0.05 + 0.02j)


def test_version_1_noise_rows(tmp_path):
    path = tmp_path / "noisy.s2p"
    path.write_text(VERSION_1 + "13.4 2.0 0.3 40 0.2\n13.8 2.1 0.3 45 0.2\n")
    assert len(read_s2p(path).f) == 3


# ============================================================================
# Damaged files
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(TouchstoneError, match="no such Touchstone file"):
        read_s2p(tmp_path / "absent.s2p")


def test_empty_file(tmp_path):
    (tmp_path / "empty.s2p").write_text("")
    with pytest.raises(TouchstoneError, match="empty"):
        read_s2p(tmp_path / "empty.s2p")


@pytest.mark.parametrize("keep", [0.3, 0.55, 0.8, 0.97])
def test_cut_short_anywhere(tmp_path, written, keep):
    _, path = written
    text = path.read_text()
    path.write_text(text[:int(len(text) * keep)])
    with pytest.raises(TouchstoneError, match="cut short|fields|frequencies"):
        read_s2p(path)


def test_cut_short_on_a_row_boundary(tmp_path, written):
    _, path = written
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-3]))
    with pytest.raises(TouchstoneError, match="cut short"):
        read_s2p(path)


def test_version_1_cut_mid_row(tmp_path):
    path = tmp_path / "hand.s2p"
    path.write_text(VERSION_1[:-20] + "\n")
    with pytest.raises(TouchstoneError, match="line 5: row has 5 fields"):
        read_s2p(path)


@pytest.mark.parametrize("bad", ["nan", "inf"])
def test_non_finite_value(tmp_path, bad):
    path = tmp_path / "hand.s2p"
    path.write_text(VERSION_1.replace("0.8 -0.3 0.8", f"0.8 {bad} 0.8"))
    with pytest.raises(TouchstoneError, match="line 4: NaN or inf"):
        read_s2p(path)


def test_frequencies_must_increase(tmp_path):
    path = tmp_path / "hand.s2p"
    path.write_text(VERSION_1.replace("13.6 0.1", "13.3 0.1"))
    with pytest.raises(TouchstoneError, match="does not increase"):
        read_s2p(path)


# ============================================================================
# Wrong port count
# ============================================================================

def test_one_port_rows_in_s2p(tmp_path):
    path = tmp_path / "one.s2p"
    path.write_text("# GHz S RI R 50\n13.4 0.1 0.0\n13.6 0.1 0.0\n")
    with pytest.raises(TouchstoneError, match="a two-port row has 9"):
        read_s2p(path)


def test_wrong_extension(tmp_path):
    path = tmp_path / "three.s3p"
    path.write_text(VERSION_1)
    with pytest.raises(TouchstoneError, match=r"\.s2p"):
        read_s2p(path)


def test_declared_port_count(tmp_path, written):
    _, path = written
    path.write_text(path.read_text().replace("[Number of Ports] 2", "[Number of Ports] 3"))
    with pytest.raises(TouchstoneError, match="declares 3 ports"):
        read_s2p(path)


# ============================================================================
# Writing
# ============================================================================

def test_write_refuses_bad_networks(tmp_path):
    one_port = skrf.Network(frequency=skrf.Frequency(1, 2, 2, unit="GHz"),
                            s=np.zeros((2, 1, 1)), z0=50)
    with pytest.raises(TouchstoneError, match="1 ports"):
        write_s2p(one_port, tmp_path / "one.s2p")

    network = two_port()
    network.s[2, 0, 0] = np.nan
    with pytest.raises(TouchstoneError, match="NaN or inf"):
        write_s2p(network, tmp_path / "bad.s2p")

    with pytest.raises(TouchstoneError, match=r"\.s2p"):
        write_s2p(two_port(), tmp_path / "state.txt")
    with pytest.raises(TouchstoneError, match="scikit-rf Network"):
        write_s2p(np.zeros((5, 2, 2)), tmp_path / "array.s2p")
