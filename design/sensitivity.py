#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sensitivity.py   Bit step and loss against switch width
# ----------------------------------------------------------------------------
"""Rerun the bits bench with every switch of one core 10 % wider.

Needs a finished `signoff sim signoff/badsel.toml bits --corner CORNER`,
whose assembled deck and cells are reused with the widths changed.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

CORES = ("22", "45", "90", "180")
SCALE = 1.10
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def widen(cells: str, core: str) -> str:
    """Scale w= of the switches of one core; fingers stay the same count."""
    out, inside = [], False
    for line in cells.splitlines():
        words = line.split()
        if words[:2] == [".subckt", f"core_{core}"]:
            inside = True
        elif inside and words and words[0].startswith(".ends"):
            inside = False
        if inside and "pre_layout=0" in line:
            line = re.sub(r" w=([0-9.]+)u", lambda m: f" w={float(m.group(1)) * SCALE:.4g}u", line)
        out.append(line)
    return "\n".join(out) + "\n"


def figures(folder: pathlib.Path) -> dict:
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode:
        sys.exit(f"ngspice failed in {folder}")
    post = subprocess.run([sys.executable, "benches/bits_post.py"], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH="."))
    if post.returncode:
        sys.exit(post.stderr)
    return {name: float(value) for name, value in FIGURE.findall(post.stdout)}


def main() -> int:
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    source = pathlib.Path(f"build/signoff/badsel.sim.bits/spec/bits/{corner}")
    if not (source / "run.sp").exists():
        sys.exit(f"no bits run at {corner}: run signoff sim signoff/badsel.toml bits --corner {corner}")

    with tempfile.TemporaryDirectory() as scratch:
        base = pathlib.Path(scratch) / "base"
        shutil.copytree(source, base)
        for stale in base.glob("*.raw"):
            stale.unlink()
        shutil.copy(source.parent.parent.parent / "spice" / ".spiceinit", base)
        nominal = figures(base)

        print(f"switch width +10 % at {corner}")
        print("bit   step_deg  loss_reference_db  loss_delay_db")
        for core in CORES:
            folder = pathlib.Path(scratch) / core
            shutil.copytree(base, folder)
            for stale in folder.glob("*.raw"):
                stale.unlink()
            cells = folder / "cells.spice"
            cells.write_text(widen(cells.read_text(), core))
            wide = figures(folder)
            print(f"{core:>4}  {wide[f'bit{core}_step_mid_deg'] - nominal[f'bit{core}_step_mid_deg']:8.2f}"
                  f"  {wide[f'bit{core}_loss_reference_db'] - nominal[f'bit{core}_loss_reference_db']:17.3f}"
                  f"  {wide[f'bit{core}_loss_delay_db'] - nominal[f'bit{core}_loss_delay_db']:13.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
