# ----------------------------------------------------------------------------
# test_yield.py   Draws of the model's Monte Carlo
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
    switch = model.SwitchModel(card="c_g1", ron=3.0 * scale, con=-1e-14, coff=-1e-17,
                               cj={"in": 20e-15, "out": 22e-15}, cbon={"in": 2e-15, "out": 2.2e-15},
                               cgon=200e-15, cgoff=130e-15, cgbon=1e-15, cgboff=9e-15, rg=rg,
                               crgon=0.8e-15, crgoff=0.8e-15, crcon=0.8e-15, crcoff=0.8e-15,
                               rgate=6.0, rjunction=6.5, rbulk=20.0, rwell=20.0)
    return {cell: [dataclasses.replace(switch, card=f"{cell}_g1")] for cell in model.CELLS}


def write(folder: pathlib.Path, found: dict):
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(model.to_json(found))


@pytest.fixture
def runs(tmp_path):
    write(tmp_path / "nominal" / "spec" / "parameters" / "tt", models())

    # Process: ron 3.0 * (1 + 0.1 k) and rg 10k * (1 - 0.05 k), k = 1 to 12
    for sample in range(12):
        write(tmp_path / "process" / "spec" / "process" / f"tt_sample_{sample + 1}",
              models(1.0 + 0.1 * (sample + 1), 10e3 * (1 - 0.05 * (sample + 1))))

    # Mismatch: ron alternates 2.97 and 3.03, rg 10k + 100 k
    for sample in range(11):
        step = 0.01 if sample % 2 else -0.01
        write(tmp_path / "mismatch" / "spec" / "parameters" / f"tt_sample_{sample + 1}",
              models(1.0 + step, 10e3 + 100 * (sample + 1)))
    return tmp_path


def index(keys):
    return {key: position for position, key in enumerate(keys)}


def test_flatten_and_rebuild_round_trip():
    flat = yield_script.flatten(models())
    assert flat["core_90_g1:ron"] == 3.0
    assert flat["core_90_g1:cj:out"] == 22e-15
    assert yield_script.rebuild(models(), flat) == models()


def test_draws_in_sample_order(runs):
    keys, nominal, process, mismatch, _ = yield_script.draws(runs)
    ron = index(keys)["core_180_g1:ron"]
    assert nominal[ron] == pytest.approx(3.0)
    assert process.shape[0] == 12 and mismatch.shape[0] == 11
    assert process[:, ron] == pytest.approx(3.0 * (1 + 0.1 * np.arange(1, 13)))
    assert mismatch[:2, ron] == pytest.approx([2.97, 3.03])


def test_every_pair_adds_both_deviations(runs):
    keys, nominal, process, mismatch, _ = yield_script.draws(runs)
    ron, rg = index(keys)["core_22_g1:ron"], index(keys)["core_22_g1:rg"]
    vectors = yield_script.combined(nominal, process, mismatch)
    assert vectors.shape == (12 * 11, len(keys))
    # first global draw (+0.3) with the first mismatch sample (-0.03), then its second (+0.03)
    assert vectors[0, ron] == pytest.approx(3.0 + 0.3 - 0.03)
    assert vectors[1, ron] == pytest.approx(3.0 + 0.3 + 0.03)
    assert vectors[11, ron] == pytest.approx(3.0 + 0.6 - 0.03)
    assert vectors[0, rg] == pytest.approx(10e3 - 500 + 100)
    assert vectors[1, rg] == pytest.approx(10e3 - 500 + 200)


def test_shares_of_a_known_spread(runs):
    keys, nominal, _, mismatch, _ = yield_script.draws(runs)
    sigma = np.std([2.97, 3.03] * 5 + [2.97], ddof=1)
    assert yield_script.shares(keys, nominal, mismatch, "ron") == pytest.approx(100 * sigma / 3.0)


def test_too_few_samples_fail(runs):
    for folder in list((runs / "process" / "spec" / "process").glob("tt_sample_*"))[3:]:
        (folder / "model.json").unlink()
        folder.rmdir()
    with pytest.raises(MeasurementError, match="process samples"):
        yield_script.draws(runs)


def test_missing_nominal_fails(runs):
    (runs / "nominal" / "spec" / "parameters" / "tt" / "model.json").unlink()
    with pytest.raises(MeasurementError, match="model.json is missing"):
        yield_script.draws(runs)


def test_a_draw_equal_to_nominal_fails(runs):
    folder = runs / "process" / "spec" / "process" / "tt_sample_4"
    (folder / "model.json").write_text(model.to_json(models()))
    with pytest.raises(MeasurementError, match="process sample 4 equals the nominal run"):
        yield_script.draws(runs)


def test_two_equal_draws_fail(runs):
    folder = runs / "mismatch" / "spec" / "parameters"
    (folder / "tt_sample_5" / "model.json").write_text((folder / "tt_sample_3" / "model.json").read_text())
    with pytest.raises(MeasurementError, match="mismatch samples 3 and 5 are equal"):
        yield_script.draws(runs)


def test_a_sample_with_other_switches_fails(runs):
    other = models()
    other["core_45"][0] = dataclasses.replace(other["core_45"][0], card="core_45_g9", ron=3.3)
    (runs / "mismatch" / "spec" / "parameters" / "tt_sample_2" / "model.json").write_text(model.to_json(other))
    with pytest.raises(MeasurementError, match="switches differ"):
        yield_script.draws(runs)
