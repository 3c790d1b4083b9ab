#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_contributions.py   Output noise of one state by device kind
# ----------------------------------------------------------------------------
"""Split the .noise output of one state among transistors, rhigh and spirals.

    noise_contributions.py CORNER STATE

Needs a finished `signoff sim signoff/badsel.toml noise --corner CORNER
--out build/noise_CORNER`, whose deck is rerun for one state with the
per-device summary of .noise switched on.
"""

import collections
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from badsel.rawfile import read_raw  # noqa: E402

# Kind of a device from its instance path and the name of its own total,
# which holds for the schematic and for extracted cores alike
KINDS = (
    ("spirals",        lambda instance, own: re.search(r"\.xl\w+$", instance)),
    ("gate resistors", lambda instance, own: own == "nr1"),
    ("transistors",    lambda instance, own: own.startswith("nsg13_lv_")),
)


def rerun(folder: pathlib.Path, state: int) -> pathlib.Path:
    deck = (folder / "run.sp").read_text()
    start, end = deck.index(".control"), deck.index(".endc")
    control = (f".control\nalterparam code = {state}\nreset\n"
               "noise v(rfout) vsrc lin 1 13.6e9 13.6e9 1\n"
               "write contributions.raw all\n")
    (folder / "run.sp").write_text(deck[:start] + control + deck[end:])
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode:
        sys.exit(f"ngspice failed in {folder}")
    return folder / "contributions.raw"


def kind(instance: str, own: str) -> str:
    for name, test in KINDS:
        if test(instance, own):
            return name
    return "other"


def main() -> int:
    if len(sys.argv) != 3:
        sys.exit("usage: noise_contributions.py CORNER STATE")
    corner, state = sys.argv[1], int(sys.argv[2])
    runs = sorted(pathlib.Path(f"build/noise_{corner}/spec/noise").glob(f"{corner}*"))
    if len(runs) != 1:
        sys.exit(f"no single noise run at {corner}: run signoff sim signoff/badsel.toml noise"
                 f" --corner {corner} --out build/noise_{corner}")

    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch) / "run"
        shutil.copytree(runs[0], folder)
        shutil.copy(pathlib.Path(f"build/noise_{corner}/spice/.spiceinit"), folder)
        plot = read_raw(rerun(folder, state))[-1]

    # Each device gives its total under its own name, then each of its
    # sources under that name with a suffix
    power = np.abs(plot.data[0]) ** 2
    total = power[plot.names.index("onoise_spectrum")]
    entries = collections.defaultdict(list)
    for name, value in zip(plot.names, power):
        match = re.fullmatch(r"onoise_\w\.(.+)\.(\w+)", name)
        if match:
            entries[match.group(1)].append((match.group(2), value))
    device, grouped = collections.Counter(), collections.Counter()
    for instance, items in entries.items():
        own, value = min(items, key=lambda item: len(item[0]))
        device[instance] = value
        grouped[kind(instance, own)] += value

    print(f"output noise of state {state} at 13.6 GHz, {corner}, {runs[0].name}")
    print(f"devices sum to {100 * sum(device.values()) / total:.1f} % of onoise_spectrum")
    print("kind            share_pct")
    for name, value in grouped.most_common():
        print(f"{name:<14}  {100 * value / total:9.2f}")
    print("largest devices")
    for instance, value in device.most_common(8):
        print(f"{instance:<34}  {100 * value / total:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
