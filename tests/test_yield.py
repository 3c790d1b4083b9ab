# ----------------------------------------------------------------------------
# test_yield.py   Spreads of the model's Monte Carlo
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
import pathlib

import numpy as np
import pytest

from badsel import model
from badsel.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("yield_script", ROOT / "design" / "yield.py")
yield_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_script)


def models(scale: float = 1.0, rg: float = 10e3) -> dict:
    switch = model.SwitchModel(card="c_g1", ron=3.0 * scale, coff=-1e-17, cj={"in": 20e-15, "out": 22e-15},
                               cjon={"in": 22e-15, "out": 24e-15}, cgon=200e-15, cgoff=130e-15,
                               cgbon=1e-15, cgboff=9e-15, rg=rg, rbulkoff=45.0, rbulkon=40.0)
    return {cell: [dataclasses.replace(switch, card=f"{cell}_g1")] for cell in model.CELLS}


def write(folder: pathlib.Path, found: dict):
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(model.to_json(found))


@pytest.fixture
def runs(tmp_path):
    # Corners: ron 3.0 at tt, 3.6 at ss_hot, 2.4 at ff_cold; rg 12k at ss_cold, 9k at ss_hot
    values = {"tt": (1.0, 10e3), "ss_cold": (1.1, 12e3), "ss_hot": (1.2, 9e3), "ff_cold": (0.8, 10e3)}
    for corner, (scale, rg) in values.items():
        write(tmp_path / f"corner.{corner}" / "spec" / "parameters" / corner, models(scale, rg))

    # Mismatch: ron alternates 2.97 and 3.03, so sigma is 0.03 * sqrt(12/11)
    for sample in range(12):
        write(tmp_path / "mismatch" / "spec" / "parameters" / f"tt_sample_{sample + 1}",
              models(1.0 + (0.01 if sample % 2 else -0.01)))
    return tmp_path


def test_flatten_and_rebuild_round_trip():
    flat = yield_script.flatten(models())
    assert flat["core_90_g1:ron"] == 3.0
    assert flat["core_90_g1:cj:out"] == 22e-15
    assert yield_script.rebuild(models(), flat) == models()


def test_spreads_from_corners_and_samples(runs):
    keys, nominal, corner, mismatch, drawn, _ = yield_script.spreads(runs)
    index = {key: position for position, key in enumerate(keys)}
    ron, rg = index["core_180_g1:ron"], index["core_180_g1:rg"]
    assert drawn == 12
    assert nominal[ron] == pytest.approx(3.0)
    assert corner[ron] == pytest.approx((3.6 - 2.4) / 6)
    assert corner[rg] == pytest.approx((12e3 - 9e3) / 6)
    assert mismatch[ron] == pytest.approx(0.03 * np.sqrt(12 / 11))
    assert mismatch[rg] == pytest.approx(0.0)


def test_too_few_samples_fail(runs):
    for folder in list((runs / "mismatch" / "spec" / "parameters").glob("tt_sample_*"))[3:]:
        (folder / "model.json").unlink()
        folder.rmdir()
    with pytest.raises(MeasurementError, match="mismatch samples"):
        yield_script.spreads(runs)


def test_missing_corner_fails(runs):
    (runs / "corner.ss_hot" / "spec" / "parameters" / "ss_hot" / "model.json").unlink()
    with pytest.raises(MeasurementError, match="model.json is missing"):
        yield_script.spreads(runs)
