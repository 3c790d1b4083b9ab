# ----------------------------------------------------------------------------
# test_plots.py   Datasheet plots from small and damaged inputs
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "design" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture
def empty_build(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(plots, "LAYOUTS", tmp_path / "layout")
    monkeypatch.setattr(plots, "SWEEP", tmp_path / "sweep.csv")
    monkeypatch.setattr(plots, "OUT", tmp_path / "out")
    return tmp_path


# ============================================================================
# Sweep
# ============================================================================

def test_sweep_from_the_test_case(tmp_path):
    path = plots.sweep(tmp_path, CASES / "sweep_small.csv")

    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < path.stat().st_size < 150_000


def test_sweep_missing_fails_the_command(empty_build, capsys):
    assert plots.main(["sweep"]) == 1
    assert "sweep.csv is missing" in capsys.readouterr().err
    assert not (empty_build / "out" / "sweep.png").exists()


def test_sweep_without_a_corner_fails(tmp_path):
    lines = (CASES / "sweep_small.csv").read_text().splitlines(keepends=True)
    damaged = tmp_path / "sweep.csv"
    damaged.write_text("".join(line for line in lines if not line.startswith("ss_hot,")))

    with pytest.raises(plots.PlotError, match="no rows at corner ss_hot"):
        plots.sweep(tmp_path, damaged)


def test_sweep_with_a_bad_number_fails(tmp_path):
    text = (CASES / "sweep_small.csv").read_text()
    damaged = tmp_path / "sweep.csv"
    damaged.write_text(text.replace("tt,3,13.6,", "tt,3,13.6x,", 1))

    with pytest.raises(plots.PlotError, match="line 29 is not numeric"):
        plots.sweep(tmp_path, damaged)


SMALL_GHZ = np.array([9.6, 11.6, 13.4, 13.6, 13.8, 15.6, 17.6])


def ramp_deg(ghz, start=60.0, slope=25.0):
    return start + slope * (np.asarray(ghz) - 9.6)


def test_error_through_180_is_unwrapped():
    error = np.zeros((16, SMALL_GHZ.size))
    error[7] = plots.measure.wrap_180(ramp_deg(SMALL_GHZ))
    error[9] = plots.measure.wrap_180(-ramp_deg(SMALL_GHZ))

    traces = plots.continuous_error(SMALL_GHZ, error)

    assert traces[7] == pytest.approx(ramp_deg(SMALL_GHZ))
    assert traces[9] == pytest.approx(-ramp_deg(SMALL_GHZ))
    assert traces[0] == pytest.approx(np.zeros(SMALL_GHZ.size))


def test_unwrapped_error_stays_within_a_half_turn_at_13p6_ghz():
    error = np.zeros((16, SMALL_GHZ.size))
    error[4] = plots.measure.wrap_180(ramp_deg(SMALL_GHZ, start=260.0))
    error[5] = ramp_deg(SMALL_GHZ, start=-460.0)

    traces = plots.continuous_error(SMALL_GHZ, error)

    assert traces[4] == pytest.approx(ramp_deg(SMALL_GHZ, start=-100.0))
    assert traces[5] == pytest.approx(ramp_deg(SMALL_GHZ, start=-100.0))


def test_error_without_13p6_ghz_fails():
    with pytest.raises(plots.measure.MeasurementError, match="13.6 GHz"):
        plots.continuous_error(SMALL_GHZ[SMALL_GHZ != 13.6], np.zeros((16, 6)))


def test_state_through_180_is_drawn_without_a_jump(tmp_path, monkeypatch):
    lines = []
    for line in (CASES / "sweep_small.csv").read_text().splitlines():
        fields = line.split(",")
        if fields[:2] == ["tt", "7"]:
            fields[4] = f"{float(plots.measure.wrap_180(ramp_deg(float(fields[2])))):.4f}"
        lines.append(",".join(fields))
    crossing = tmp_path / "sweep.csv"
    crossing.write_text("\n".join(lines) + "\n")

    drawn = []
    original = plots.save

    def keep_state_7(figure, name, out):
        drawn.append(figure.axes[0].lines[7].get_ydata())
        return original(figure, name, out)

    monkeypatch.setattr(plots, "save", keep_state_7)
    plots.sweep(tmp_path, crossing)

    trace, = drawn
    assert trace == pytest.approx(ramp_deg(SMALL_GHZ), abs=1e-3)
    assert np.abs(np.diff(trace)).max() < 60


# ============================================================================
# Bench runs and layouts
# ============================================================================

@pytest.mark.parametrize("name", ["phase", "loss", "noise", "switching", "compression",
                                  "layout_core_90"])
def test_missing_run_fails(empty_build, capsys, name):
    assert plots.main([name]) == 1
    assert f"plots: {name}: " in capsys.readouterr().err


def test_cut_raw_file_fails(empty_build):
    folder = empty_build / "runs" / "sparams.tt" / "spec" / "sparams" / "tt"
    folder.mkdir(parents=True)
    (folder / "sparams.raw").write_text(
        "Title: sparams\nPlotname: AC Analysis\nFlags: complex\n"
        "No. Variables: 2\nNo. Points: 2\nVariables:\n"
        "\t0\tfrequency\tfrequency\n\t1\tv(rfout)\tvoltage\nValues:\n 0\t1.0,0.0\n")

    with pytest.raises(plots.RawFileError):
        plots.phase(empty_build)


def test_unknown_plot_is_refused(empty_build):
    assert plots.main(["gain"]) == 2


def test_garbled_layout_fails(empty_build):
    (empty_build / "layout").mkdir()
    (empty_build / "layout" / "core_90.gds").write_bytes(b"not a stream file")

    with pytest.raises(plots.PlotError, match="KLayout cannot read it"):
        plots.layout("core_90", empty_build)
