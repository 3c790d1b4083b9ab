# ----------------------------------------------------------------------------
# test_plots.py   Datasheet plots from small and damaged inputs
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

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
