# ----------------------------------------------------------------------------
# yield.py   Monte Carlo of RMS phase error on the model
# ----------------------------------------------------------------------------
"""Usage: python3 design/yield.py RUNS [SAMPLES]

RUNS holds the parameters runs of design/records.toml that make yield
makes: corner.CORNER for the four corners and mismatch for the seeded
samples at tt. Each Monte Carlo sample moves every switch figure by a
global draw along the corner spread and by its own mismatch draw.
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

SEED     = 20261223
SAMPLES  = 1000
WORKERS  = 4
LIMIT    = 8.0
VDD      = 1.20
BAND     = (13.4e9, 13.8e9, 9)
CORNERS  = ("tt", "ss_cold", "ss_hot", "ff_cold")

# Switch figures that the global MOS draw moves; rg has its own draw
MOS      = ("ron", "coff", "cgon", "cgoff", "cgbon", "cgboff", "rbulkoff", "rbulkon")
JUNCTION = ("cj", "cjon")


# ============================================================================
# Parameters as flat vectors
# ============================================================================

def flatten(models: dict) -> dict[str, float]:
    """Every figure of every switch, keyed card:figure or card:figure:net."""
    flat = {}
    for cell in model.CELLS:
        for switch in models[cell]:
            for name in (*MOS, "rg"):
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
            values = {name: flat[f"{switch.card}:{name}"] for name in (*MOS, "rg")}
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
# Spreads
# ============================================================================

def spreads(runs: pathlib.Path):
    """Nominal figures, the signed corner sigma and the mismatch sigma of each."""
    corners = {corner: flatten(load(runs / f"corner.{corner}" / "spec" / "parameters" / corner))
               for corner in CORNERS}
    samples = sorted((runs / "mismatch" / "spec" / "parameters").glob("tt_sample_*"))
    if len(samples) < 10:
        raise MeasurementError(f"{len(samples)} mismatch samples under {runs / 'mismatch'}, expected 10 or more")
    drawn = [flatten(load(folder)) for folder in samples]

    keys = list(corners["tt"])
    nominal = np.array([corners["tt"][key] for key in keys])

    # ss_hot and ff_cold bound the MOS figures, ss_cold and ss_hot the rhigh
    # corners (wcs and bcs), each taken as 3 sigma from the other
    corner = np.array([(corners["ss_cold"][key] - corners["ss_hot"][key]) / 6
                       if key.endswith(":rg")
                       else (corners["ss_hot"][key] - corners["ff_cold"][key]) / 6
                       for key in keys])
    mismatch = np.array([[sample[key] for key in keys] for sample in drawn]).std(axis=0, ddof=1)
    return keys, nominal, corner, mismatch, len(samples), load(runs / "corner.tt" / "spec" / "parameters" / "tt")


# ============================================================================
# Samples
# ============================================================================

def wiring(runs: pathlib.Path) -> str:
    """The drawn wiring of the tt library, its switch cards dropped."""
    text = (runs / "corner.tt" / "spec" / "parameters" / "tt" / "model.lib").read_text()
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
        result.append(measure.rms_phase_error_deg(s21)[0])
    return result


def main() -> int:
    if len(sys.argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    runs = pathlib.Path(sys.argv[1]).resolve()
    count = int(sys.argv[2]) if len(sys.argv) == 3 else SAMPLES

    try:
        keys, nominal, corner, mismatch, drawn, template = spreads(runs)
        wires = wiring(runs)
    except MeasurementError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    # Draws: a MOS and an rhigh corner number a sample, mismatch per figure
    generator = np.random.default_rng(SEED)
    mos = generator.standard_normal(count)
    resistor = generator.standard_normal(count)
    own = generator.standard_normal((count, len(keys)))
    is_rg = np.array([key.endswith(":rg") for key in keys])
    global_draw = np.where(is_rg, resistor[:, None], mos[:, None])
    vectors = nominal + global_draw * corner + own * mismatch
    signed = np.array([key.endswith(":coff") for key in keys])
    if np.any(vectors[:, ~signed] <= 0):
        print("yield: a draw gave a figure at or below zero; the spreads are too wide for a normal draw",
              file=sys.stderr)
        return 1

    vectors = np.vstack([nominal, vectors])
    chunks = np.array_split(np.arange(len(vectors)), WORKERS)
    jobs = [(runs / "mc" / f"worker{index}", template, wires, keys, vectors[chunk])
            for index, chunk in enumerate(chunks)]
    try:
        with multiprocessing.Pool(WORKERS) as pool:
            rms = np.concatenate(pool.map(rms_of, jobs))
    except MeasurementError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    centre, rms = rms[0], rms[1:]

    # Record
    print(f"samples {count}, seed {SEED}, mismatch sigma from {drawn} seeded samples at tt")
    print()
    print("Spread of each figure as a share of its tt value (median over the switches)")
    print("figure    corner_sigma_pct  mismatch_sigma_pct")
    for name in (*MOS, "rg", *JUNCTION):
        pattern = re.compile(rf":{name}(:|$)")
        chosen = [index for index, key in enumerate(keys) if pattern.search(key)]
        if name == "coff":
            print(f"{name:8s}  {'-':>16s}  {'-':>18s}   (residue near zero, "
                  f"corner sigma {np.median(abs(corner[chosen])) * 1e15:.3f} fF, "
                  f"mismatch {np.median(mismatch[chosen]) * 1e15:.3f} fF)")
            continue
        share = lambda values: 100 * np.median(abs(values[chosen]) / nominal[chosen])
        print(f"{name:8s}  {share(corner):16.2f}  {share(mismatch):18.3f}")
    print()
    print("The spirals, their leads and the drawn wiring stay at their tt values, because")
    print("the project has measured no spread for them.")
    print()
    print("RMS phase error over 13.4 to 13.8 GHz (9 points), model")
    print(f"nominal   {centre:.3f} deg")
    print(f"mean      {rms.mean():.3f} deg")
    print(f"sigma     {rms.std(ddof=1):.3f} deg")
    print(f"best      {rms.min():.3f} deg")
    print(f"worst     {rms.max():.3f} deg (sample {int(rms.argmax()) + 1})")
    passed = int(np.count_nonzero(rms <= LIMIT))
    print(f"yield     {passed} of {count} at most {LIMIT:g} deg ({100 * passed / count:.1f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
