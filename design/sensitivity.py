#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sensitivity.py   Bit step and loss against width and node load
# ----------------------------------------------------------------------------
"""Rerun the bits bench with one change at a time.

    sensitivity.py width [CORNER [CONFIG]]   every switch of one core 10 % wider
    sensitivity.py node [CORNER [CONFIG]]    1 fF more at one node of a bit
    sensitivity.py ground [CORNER [CONFIG]]  drawn ground resistance in the bit

Needs a finished `signoff sim signoff/CONFIG.toml bits --corner CORNER`
(CONFIG badsel by default; design/schematic.toml for the schematic cores),
whose assembled deck and cells are reused with the change made.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

CORES  = ("22", "45", "90", "180")
SCALE  = 1.10
PROBE  = "1f"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# Ground path of each drawn core that carries the shunt-spiral current,
# squares times sheet resistance: shunt plate to pin in the pi cores, pin
# to pin in the T cores
GROUND_OHM = {"22": 0.38, "45": 0.31, "90": 0.32, "180": 0.43}

# nodes of each bit, from its subcircuit line
NODES = {
    "90":  ("in", "mid", "shm"),
    "180": ("in", "m1", "sh1"),
}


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
            # An extracted switch carries its drawn diffusion areas and finger
            # metal, which a wider w would leave behind, so only the schematic
            # gives a true width sensitivity.
            if " ad=" in line:
                sys.exit(f"core_{core} is extracted: run the width mode on design/schematic.toml")
            line = re.sub(r" w=([0-9.]+)u", lambda m: f" w={float(m.group(1)) * SCALE:.4g}u", line)
        out.append(line)
    return "\n".join(out) + "\n"


def load(deck: str, bit: str, node: str) -> str:
    """Add the probe capacitor to one node inside the bit's subcircuit."""
    end = f".ends bit_{bit}"
    if end not in deck:
        sys.exit(f"the bits deck has no subcircuit bit_{bit}")
    return deck.replace(end, f"cprobe {node} vss {PROBE}\n{end}", 1)


def grounded(deck: str, bit: str, shared: bool) -> str:
    """The bit with its ground resistance at each shunt spiral's foot, or
    (shared) with the core and every spiral returning through it together."""
    start, end = deck.find(f".subckt bit_{bit} "), deck.find(f".ends bit_{bit}")
    if start < 0 or end < 0:
        sys.exit(f"the bits deck has no subcircuit bit_{bit}")
    lines, added = [], []
    for line in deck[start:end].splitlines():
        words = line.split()
        core = words and words[0] == "xcore" and shared and "vss" in words
        spiral = words and "spiral" in words and "vss" in words[1:3]
        if core or spiral:
            node = "ground" if shared else f"foot_{words[0]}"
            if node not in added:
                added.append(node)
            # a spiral's third pin is the substrate under it, which stays on vss
            moved = range(len(words)) if core else (1, 2)
            line = " ".join(node if word == "vss" and index in moved else word
                            for index, word in enumerate(words))
        lines.append(line)
    if not added:
        sys.exit(f"bit_{bit} has no spiral to vss")
    resistors = [f"r{node} {node} vss {GROUND_OHM[bit]}" for node in added]
    return deck[:start] + "\n".join(lines + resistors) + "\n" + deck[end:]


def figures(folder: pathlib.Path) -> dict:
    for stale in folder.glob("*.raw"):
        stale.unlink()
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode:
        sys.exit(f"ngspice failed in {folder}")
    post = subprocess.run([sys.executable, "benches/bits_post.py"], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH="."))
    if post.returncode:
        sys.exit(post.stderr)
    return {name: float(value) for name, value in FIGURE.findall(post.stdout)}


def variant(base: pathlib.Path, name: str, filename: str, change) -> dict:
    folder = base.parent / name
    shutil.copytree(base, folder)
    path = folder / filename
    path.write_text(change(path.read_text()))
    return figures(folder)


# ============================================================================
# Reports
# ============================================================================

def width_report(base: pathlib.Path, nominal: dict, corner: str) -> None:
    print(f"switch width +10 % at {corner}")
    print("bit   step_deg  loss_reference_db  loss_delay_db")
    for core in CORES:
        wide = variant(base, f"wide{core}", "cells.spice", lambda text: widen(text, core))
        change = {key: wide[f"bit{core}_{key}"] - nominal[f"bit{core}_{key}"]
                  for key in ("step_mid_deg", "loss_reference_db", "loss_delay_db")}
        print(f"{core:>4}  {change['step_mid_deg']:8.2f}  {change['loss_reference_db']:17.3f}"
              f"  {change['loss_delay_db']:13.3f}")


def node_report(base: pathlib.Path, nominal: dict, corner: str) -> None:
    print(f"lag gained per {PROBE}F at 13.6 GHz, {corner}")
    print("bit   node   reference_deg  delay_deg  step_deg")
    for bit, nodes in NODES.items():
        for node in nodes:
            loaded = variant(base, f"load{bit}{node}", "run.sp", lambda text: load(text, bit, node))
            reference, delay = (loaded[f"bit{bit}_lag_{state}_deg"] - nominal[f"bit{bit}_lag_{state}_deg"]
                                for state in ("reference", "delay"))
            print(f"{bit:>4}  {node:<5}  {reference:13.3f}  {delay:9.3f}  {delay - reference:8.3f}")


def ground_report(base: pathlib.Path, nominal: dict, corner: str) -> None:
    print(f"drawn ground resistance in each bit at {corner}")
    print("bit   ohm   return          reference_db  delay_db  step_deg")
    for bit in CORES:
        for shared, name in ((False, "spiral feet"), (True, "shared")):
            if bit in ("22", "45") and not shared:
                continue
            changed = variant(base, f"ground{bit}{shared}", "run.sp", lambda text: grounded(text, bit, shared))
            change = [changed[f"bit{bit}_{key}"] - nominal[f"bit{bit}_{key}"]
                      for key in ("loss_reference_db", "loss_delay_db", "step_mid_deg")]
            print(f"{bit:>4}  {GROUND_OHM[bit]:4.2f}  {name:<14}  {change[0]:12.3f}  {change[1]:8.3f}"
                  f"  {change[2]:8.2f}")


def main() -> int:
    if len(sys.argv) < 2 or sys.argv[1] not in ("width", "node", "ground"):
        sys.exit("usage: sensitivity.py width|node|ground [CORNER [CONFIG]]")
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    config = sys.argv[3] if len(sys.argv) > 3 else "badsel"
    source = pathlib.Path(f"build/signoff/{config}.sim.bits/spec/bits/{corner}")
    if not (source / "run.sp").exists():
        sys.exit(f"no bits run at {corner}: run signoff sim with the {config} configuration,"
                 f" bench bits, --corner {corner}")

    with tempfile.TemporaryDirectory() as scratch:
        base = pathlib.Path(scratch) / "base"
        shutil.copytree(source, base)
        shutil.copy(source.parent.parent.parent / "spice" / ".spiceinit", base)
        nominal = figures(base)
        reports = {"width": width_report, "node": node_report, "ground": ground_report}
        reports[sys.argv[1]](base, nominal, corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
