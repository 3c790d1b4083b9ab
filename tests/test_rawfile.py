# ----------------------------------------------------------------------------
# test_rawfile.py   Raw file reader against real ngspice output
# ----------------------------------------------------------------------------

import math
import subprocess

import numpy as np
import pytest

from badsel.measure import noise_figure_db, tone_amplitude, tone_phase_deg
from badsel.rawfile import Plot, RawFileError, read_raw

NETLIST = """\
* rawfile probe
vin in 0 dc 0 ac 1 sin(0 1 1e9)
r1 in out 1k
c1 out 0 1p
r2 out 0 1k
"""

ANALYSES = """\
ac lin 5 1e8 1e9
tran 20p 3n
noise v(out) vin lin 5 1e8 1e9
"""

PLOTS = "ac1.all tran1.all noise1.all noise2.all"

PLOTNAMES = ["AC Analysis", "Transient Analysis",
             "Noise Spectral Density Curves", "Integrated Noise"]


def simulate(directory, netlist, commands):
    deck = directory / "deck.sp"
    deck.write_text(f"{netlist}.control\nset num_threads=1\n{commands}.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return directory


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    directory = tmp_path_factory.mktemp("raw")
    simulate(directory, NETLIST,
             f"{ANALYSES}write binary.raw {PLOTS}\n"
             f"set filetype=ascii\nwrite ascii.raw {PLOTS}\n")
    return {"binary": directory / "binary.raw", "ascii": directory / "ascii.raw"}


@pytest.fixture(scope="module")
def plots(raw_files):
    return {kind: read_raw(path) for kind, path in raw_files.items()}


# ============================================================================
# Real ngspice output
# ============================================================================

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_every_plot_is_read(plots, kind):
    assert [plot.plotname for plot in plots[kind]] == PLOTNAMES
    assert [plot.flags for plot in plots[kind]] == ["complex", "real", "real", "real"]
    assert all(plot.title == "* rawfile probe" for plot in plots[kind])


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ac_plot(plots, kind):
    ac = plots[kind][0]
    assert ac.names[0] == "frequency"
    assert {"v(in)", "v(out)", "i(vin)"} <= set(ac.names)
    assert ac.data.dtype == np.complex128
    assert ac.data.shape == (5, len(ac.names))

    frequency = ac.vector("frequency").real
    assert frequency == pytest.approx(np.linspace(1e8, 1e9, 5), rel=1e-12)
    divider = 0.5 / (1 + 1j * 2 * math.pi * frequency * 500 * 1e-12)
    assert ac.vector("V(OUT)") == pytest.approx(divider, rel=1e-9)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_tran_plot(plots, kind):
    tran = plots[kind][1]
    time = tran.vector("time")
    assert tran.data.dtype == np.float64
    assert time[0] == 0.0 and time[-1] == pytest.approx(3e-9, rel=1e-9)
    assert np.all(np.diff(time) > 0)
    assert tran.vector("v(in)") == pytest.approx(np.sin(2 * math.pi * 1e9 * time), abs=1e-9)

    # A sine is a cosine 90 degrees late
    source = tran.vector("v(in)")
    assert tone_phase_deg(time, source, 1e9, 0.0, 3e-9) == pytest.approx(-90.0, abs=0.1)
    assert tone_amplitude(time, source, 1e9, 0.0, 3e-9) == pytest.approx(1.0, rel=5e-3)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_noise_plots(plots, kind):
    spectrum, total = plots[kind][2], plots[kind][3]
    assert spectrum.names == ["frequency", "inoise_spectrum", "onoise_spectrum"]

    # Two 1k resistors and 1p seen from the output, in V/sqrt(Hz)
    frequency = spectrum.vector("frequency")
    corner = (2 * math.pi * frequency * 500 * 1e-12) ** 2
    onoise = np.sqrt(4 * 1.380649e-23 * 300.15 * 500 / (1 + corner))
    gain = 0.5 / np.sqrt(1 + corner)
    assert spectrum.vector("onoise_spectrum") == pytest.approx(onoise, rel=1e-4)
    assert spectrum.vector("inoise_spectrum") == pytest.approx(onoise / gain, rel=1e-4)
    assert total.names == ["v(onoise_total)", "v(inoise_total)"]
    assert total.data.shape == (1, 2)


def test_formats_agree(plots):
    for binary, ascii in zip(plots["binary"], plots["ascii"]):
        assert binary.names == ascii.names
        assert ascii.data == pytest.approx(binary.data, rel=1e-14, abs=1e-300)


def test_appended_plots(tmp_path):
    simulate(tmp_path, NETLIST,
             "set appendwrite\nac lin 3 1e8 1e9\nwrite both.raw\n"
             "tran 50p 1n\nwrite both.raw\n")
    appended = read_raw(tmp_path / "both.raw")
    assert [plot.plotname for plot in appended] == PLOTNAMES[:2]
    assert appended[0].data.shape[0] == 3


def test_missing_vector_names_what_exists(plots):
    with pytest.raises(RawFileError, match=r"no vector 'v\(nowhere\)'.*v\(out\)"):
        plots["binary"][0].vector("v(nowhere)")


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_pad_noise_figure_from_ngspice(tmp_path, kind):
    loss_db = 6.0
    k = 10 ** (loss_db / 20)
    series, shunt = 50 * (k - 1) / (k + 1), 100 * k / (k * k - 1)
    netlist = (
        "* pad\nvin src 0 dc 0 ac 1\nrs src in 50 noisy=0\n"
        f"r1 in mid {series!r}\nr2 mid 0 {shunt!r}\nr3 mid out {series!r}\n"
        "rl out 0 50 noisy=0\n.options temp=16.85\n"
    )
    filetype = "set filetype=ascii\n" if kind == "ascii" else ""
    simulate(tmp_path, netlist,
             "set sqrnoise\nnoise v(out) vin lin 3 13.4e9 13.8e9\n"
             f"{filetype}write pad.raw noise1.all\n")

    added = read_raw(tmp_path / "pad.raw")[0].vector("inoise_spectrum")
    assert noise_figure_db(added) == pytest.approx(np.full(3, loss_db), abs=0.01)


# ============================================================================
# Damaged files
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def damaged(tmp_path, raw_files, kind, change):
    content = raw_files[kind].read_bytes()
    path = tmp_path / f"damaged_{kind}.raw"
    path.write_bytes(change(content))
    return path


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("keep", [0.3, 0.6, 0.99])
def test_file_cut_short(tmp_path, raw_files, kind, keep):
    path = damaged(tmp_path, raw_files, kind, lambda content: content[:int(len(content) * keep)])
    with pytest.raises(RawFileError, match="cut short"):
        read_raw(path)


def test_ascii_cut_inside_last_value(tmp_path, raw_files):
    path = damaged(tmp_path, raw_files, "ascii", lambda content: content.rstrip()[:-4])
    with pytest.raises(RawFileError, match="cut short"):
        read_raw(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("points", [b"4", b"6"])
def test_point_count_mismatch(tmp_path, raw_files, kind, points):
    path = damaged(tmp_path, raw_files, kind,
                   lambda content: content.replace(b"No. Points: 5", b"No. Points: " + points, 1))
    with pytest.raises(RawFileError, match="point count|points|Title"):
        read_raw(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("variables", [b"2", b"4"])
def test_variable_count_mismatch(tmp_path, raw_files, kind, variables):
    marker = b"Plotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: "
    path = damaged(tmp_path, raw_files, kind,
                   lambda content: content.replace(marker + b"3", marker + variables))
    with pytest.raises(RawFileError, match="declares .* variables but lists 3"):
        read_raw(path)


@pytest.mark.parametrize("bad", [b"nan", b"inf", b"-inf"])
def test_non_finite_ascii_value(tmp_path, raw_files, bad):
    def spoil(content):
        start = content.index(b"Values:", content.index(b"Transient Analysis"))
        value = content.index(b"\t", content.index(b"\n 3\t", start) + 4) + 1
        end = content.index(b"\n", value)
        return content[:value] + bad + content[end:]

    path = damaged(tmp_path, raw_files, "ascii", spoil)
    with pytest.raises(RawFileError, match="NaN or inf at point 3"):
        read_raw(path)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_binary_value(tmp_path, raw_files, plots, bad):
    variables = len(plots["binary"][1].names)

    def spoil(content):
        start = content.index(b"Binary:\n", content.index(b"Transient Analysis")) + 8
        spot = start + 8 * (variables * 4 + 2)
        return content[:spot] + np.float64(bad).tobytes() + content[spot + 8:]

    path = damaged(tmp_path, raw_files, "binary", spoil)
    with pytest.raises(RawFileError, match="NaN or inf at point 4"):
        read_raw(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_text("* a netlist, not results\nr1 a 0 1k\n.end\n")
    with pytest.raises(RawFileError, match="not 'Key: value'|Title"):
        read_raw(path)


def test_plot_vector_is_case_blind():
    plot = Plot(title="t", plotname="p", flags="real", names=["time", "v(out)"],
                data=np.array([[0.0, 1.0], [1.0, 2.0]]))
    assert plot.vector("V(Out)") == pytest.approx([1.0, 2.0])
