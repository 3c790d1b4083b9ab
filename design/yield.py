# ----------------------------------------------------------------------------
# yield.py   Monte Carlo of RMS phase error on the model
# ----------------------------------------------------------------------------
"""Usage: python3 design/yield.py RUNS

RUNS holds the runs of design/records.toml that make yield makes: nominal
(parameters at tt), mismatch (parameters at tt with seeded samples) and
process (global draws of the kit's statistical libraries, one a seeded
sample). Every model sample adds the deviation of one global draw and that
of one mismatch sample to the nominal figures, over every pair of them.
"""

from __future__ import annotations

import multiprocessing
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from badsel import measure, model                  # noqa: E402
from badsel.measure import MeasurementError        # noqa: E402

WORKERS  = 3
LIMIT    = 8.0
VDD      = 1.20
BAND     = (13.4e9, 13.8e9, 9)
MINIMUM  = 10

MOS      = ("ron", "con", "coff", "cgon", "cgoff", "cgbon", "cgboff",
            "rgate", "rjunction", "rbulk", "rwell")
RESISTOR = ("rg", "crgon", "crgoff", "crcon", "crcoff")
JUNCTION = ("cj", "cbon")


# ============================================================================
# Parameters as flat vectors
# ============================================================================

def flatten(models: dict) -> dict[str, float]:
    """Every figure of every switch, keyed card:figure or card:figure:net."""
    flat = {}
    for cell in model.CELLS:
        for switch in models[cell]:
            for name in (*MOS, *RESISTOR):
                flat[f"{switch.card}:{name}"] = getattr(switch, name)
            for name in JUNCTION:
                for net, value in getattr(switch, name).items():
                    flat[f"{switch.card}:{name}:{net}"] = value
    return flat


def rebuild(template: dict, flat: dict[str, float]) -> dict:
    result = {}
    for cell in model.CELLS:
        result[cell] = []
        for switch in template[cell]:
            values = {name: flat[f"{switch.card}:{name}"] for name in (*MOS, *RESISTOR)}
            for name in JUNCTION:
                values[name] = {net: flat[f"{switch.card}:{name}:{net}"]
                                for net in getattr(switch, name)}
            result[cell].append(model.SwitchModel(card=switch.card, **values))
    return result


def load(folder: pathlib.Path) -> dict:
    path = folder / "model.json"
    if not path.exists():
        raise MeasurementError(f"{path} is missing; run make yield")
    return model.from_json(path.read_text())


# ============================================================================
# Draws
# ============================================================================

def samples(folder: pathlib.Path, keys: list[str], nominal: np.ndarray, what: str) -> np.ndarray:
    """Figures of every seeded sample of one run, checked to be real draws.

    A sample equal to the nominal run, or to another sample, means that the
    statistical sections or the seeds did not reach the simulation.
    """
    found = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(found) < MINIMUM:
        raise MeasurementError(f"{len(found)} {what} samples under {folder}, expected {MINIMUM} or more")
    drawn = []
    for sample in found:
        flat = flatten(load(sample))
        if sorted(flat) != sorted(keys):
            raise MeasurementError(f"{sample}: its switches differ from the nominal run")
        drawn.append([flat[key] for key in keys])
    drawn = np.array(drawn)
    scale = np.abs(nominal)
    for index, row in enumerate(drawn):
        if np.max(np.abs(row - nominal) / scale) < 1e-4:
            raise MeasurementError(f"{what} sample {index + 1} equals the nominal run")
    for first in range(len(drawn)):
        for second in range(first + 1, len(drawn)):
            if np.max(np.abs(drawn[first] - drawn[second]) / scale) < 1e-6:
                raise MeasurementError(f"{what} samples {first + 1} and {second + 1} are equal")
    return drawn


def draws(runs: pathlib.Path):
    """Keys, nominal figures, process draws, mismatch samples and the template."""
    template = load(runs / "nominal" / "spec" / "parameters" / "tt")
    flat = flatten(template)
    keys = list(flat)
    nominal = np.array([flat[key] for key in keys])
    process = samples(runs / "process" / "spec" / "process", keys, nominal, "process")
    mismatch = samples(runs / "mismatch" / "spec" / "parameters", keys, nominal, "mismatch")
    return keys, nominal, process, mismatch, template


def combined(nominal: np.ndarray, process: np.ndarray, mismatch: np.ndarray) -> np.ndarray:
    """Nominal plus one process and one mismatch deviation, every pair."""
    return (nominal + (process - nominal)[:, None, :] + (mismatch - nominal)[None, :, :]
            ).reshape(-1, len(nominal))


# ============================================================================
# Samples
# ============================================================================

def wiring(runs: pathlib.Path) -> str:
    """The drawn wiring of the nominal library, its switch cards dropped."""
    text = (runs / "nominal" / "spec" / "parameters" / "tt" / "model.lib").read_text()
    return "\n".join(line for line in text.splitlines() if not line.startswith(".model"))


def rms_of(job) -> list[float]:
    folder, template, wires, keys, vectors = job
    folder.mkdir(parents=True, exist_ok=True)
    result = []
    for vector in vectors:
        models = rebuild(template, dict(zip(keys, vector)))
        cards = "\n".join(model.cards(models[cell], cell) for cell in model.CELLS)
        library_file = folder / "sample.lib"
        library_file.write_text(cards + "\n" + wires + "\n")
        s21 = model.forward_s21(model.model_deck(library_file, VDD, [BAND], directions=1),
                                folder, "sample")
        model.check_states(s21, "model sample")
        result.append(measure.rms_phase_error_deg(s21)[0])
    return result


def simulate(runs: pathlib.Path, template, wires, keys, vectors) -> np.ndarray:
    chunks = np.array_split(np.arange(len(vectors)), WORKERS)
    jobs = [(runs / "mc" / f"worker{index}", template, wires, keys, vectors[chunk])
            for index, chunk in enumerate(chunks)]
    with multiprocessing.Pool(WORKERS) as pool:
        return np.concatenate(pool.map(rms_of, jobs))


def shares(keys, nominal, drawn, name) -> float:
    """Median over the switches of one figure's sigma, in % of nominal."""
    pattern = re.compile(rf":{name}(:|$)")
    chosen = [index for index, key in enumerate(keys) if pattern.search(key)]
    return float(np.median(drawn[:, chosen].std(axis=0, ddof=1) / np.abs(nominal[chosen]) * 100))


def summary(label: str, rms: np.ndarray) -> list[str]:
    passed = int(np.count_nonzero(rms <= LIMIT))
    return [f"{label}",
            f"  mean      {rms.mean():.3f} deg",
            f"  sigma     {rms.std(ddof=1):.3f} deg",
            f"  best      {rms.min():.3f} deg",
            f"  worst     {rms.max():.3f} deg",
            f"  yield     {passed} of {len(rms)} at most {LIMIT:g} deg ({100 * passed / len(rms):.1f} %)"]


def main() -> int:
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    runs = pathlib.Path(sys.argv[1]).resolve()

    try:
        keys, nominal, process, mismatch, template = draws(runs)
        wires = wiring(runs)
        vectors = combined(nominal, process, mismatch)
        signed = np.array([key.endswith(":coff") for key in keys])
        if np.any(vectors[:, ~signed] <= 0):
            raise MeasurementError("a model sample has a figure at or below zero")
        everything = np.vstack([nominal, process, vectors])
        rms = simulate(runs, template, wires, keys, everything)
    except MeasurementError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    centre = rms[0]
    alone = rms[1:1 + len(process)]
    both = rms[1 + len(process):]

    print("Drawn: the global process of the kit's statistical libraries (mos_tt_stat,")
    print("res_typ_stat, cap_typ_stat) at tt, 1.20 V and 27 C, one draw a seed and the")
    print("same in every switch and core, and the mismatch of each switch (mos_tt_mismatch,")
    print("res_typ_mismatch, cap_typ_mismatch), its own seed a switch. Nominal: the")
    print("spirals, their leads, the drawn wiring and the junction areas.")
    print()
    print(f"simulated draws   {len(process)} global process, {len(mismatch)} mismatch (transistor benches)")
    print(f"model samples     {len(both)}, every pair of one global and one mismatch draw,"
          " their deviations added")
    print()
    print("Spread of each figure, sigma as a share of its nominal value (median over the switches)")
    print("figure    process_pct  mismatch_pct")
    for name in (*MOS, "rg", *JUNCTION):
        if name == "coff":
            continue
        print(f"{name:8s}  {shares(keys, nominal, process, name):11.3f}"
              f"  {shares(keys, nominal, mismatch, name):12.3f}")
    print("coff is a residue near zero and left out of the table.")
    print()
    print("RMS phase error over 13.4 to 13.8 GHz (9 points), model")
    print(f"nominal   {centre:.3f} deg")
    for line in summary(f"global process alone, {len(alone)} draws", alone):
        print(line)
    for line in summary(f"global process and mismatch, {len(both)} samples", both):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
