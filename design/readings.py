#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# readings.py   Drawn switches read three ways by the kit's cards
# ----------------------------------------------------------------------------
"""Rerun the sparams and noise benches with the extracted switches rewritten.

    readings.py [CORNER]

Needs finished runs of `signoff sim signoff/badsel.toml sparams --corner
CORNER` and of the noise bench at the same corner (default tt). Each run
folder is copied and rerun with its cells.spice read as drawn, with every
switch merged into one RF-card device, and with every unit on the standard
card. The project's own posts give the figures.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from badsel import measure, ngspice, switches  # noqa: E402
from badsel.measure import MeasurementError  # noqa: E402
from badsel.ports import finished_run  # noqa: E402
from badsel.touchstone import read_s2p  # noqa: E402

RUNS    = ROOT / "build" / "signoff"
OUT     = ROOT / "build" / "readings"
CONFIG  = ROOT / "signoff" / "badsel.toml"
BENCHES = ("sparams", "noise")
BITS    = (1, 2, 4, 8)
OUTPUTS = ("*.raw", "*.s2p", "post.log", "run.log")
AREAS   = (("ad", "as"), ("pd", "ps"))


# ============================================================================
# Readings of the switches
# ============================================================================

def _value(device: switches.Device, key: str) -> float:
    if key not in device.params:
        raise MeasurementError(f"{device.name} has no {key}, so the units cannot be summed")
    return switches.spice_number(device.params[key])


def merged_switch(switch: switches.Switch) -> dict[str, list[str]]:
    """Every unit of a switch as one RF-card device of their total width."""
    first = switch.fingers[0]
    drain = first.nodes[0]
    for unit in switch.fingers:
        if unit.params.get("m", "1") != "1":
            raise MeasurementError(f"{unit.name} carries m={unit.params['m']}, which the merge would lose")
        if unit.params.get("l") != first.params.get("l"):
            raise MeasurementError(f"{unit.name} is {unit.params.get('l')} long, {first.name} is"
                                   f" {first.params.get('l')}")

    # a unit drawn the other way round brings its source areas to the drain
    totals = {key: 0.0 for pair in AREAS for key in pair}
    for unit in switch.fingers:
        flipped = unit.nodes[0] != drain
        for drain_key, source_key in AREAS:
            totals[drain_key] += _value(unit, source_key if flipped else drain_key)
            totals[source_key] += _value(unit, drain_key if flipped else source_key)

    changes = {key: f"{value:.6g}" for key, value in totals.items()}
    changes["w"] = f"{sum(_value(unit, 'w') for unit in switch.fingers):.6g}"
    changes["ng"] = str(sum(int(switches.spice_number(unit.params.get("ng", "1")))
                            for unit in switch.fingers))
    changes["rfmode"] = "1"
    lines = {unit.name: [] for unit in switch.fingers}
    lines[first.name] = [switches._instance(first, first.nodes, **changes)]
    return lines


def standard_switch(switch: switches.Switch) -> dict[str, list[str]]:
    """Every unit kept, on the standard card."""
    return {unit.name: [switches._instance(unit, unit.nodes, rfmode="0")] for unit in switch.fingers}


def rewrite(netlist: str, change) -> str:
    """The netlist with the lines of every switch replaced by change(switch)."""
    lines = switches.joined_lines(netlist)
    cells = [line.split()[1] for line in lines if line.split()[0].lower() == ".subckt"]
    replaced = {}
    for cell in cells:
        for switch in switches.switches(switches.subcircuit(netlist, cell)):
            for name, new in change(switch).items():
                replaced[cell, name] = new

    result, cell = [], None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower().startswith(".ends"):
            cell = None
        result.extend(replaced.get((cell, words[0]), [line]))
    return "\n".join(result) + "\n"


READINGS = {
    "drawn":    lambda netlist: netlist,
    "merged":   lambda netlist: rewrite(netlist, merged_switch),
    "standard": lambda netlist: rewrite(netlist, standard_switch),
}


# ============================================================================
# Reruns
# ============================================================================

def run_folder(bench: str, corner: str) -> pathlib.Path:
    try:
        return finished_run(RUNS, bench, corner)
    except MeasurementError as error:
        sys.exit(f"readings: {error}")


def posts() -> dict[str, str]:
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    return {bench["name"]: bench["post"] for bench in benches if bench["name"] in BENCHES}


def rerun(source: pathlib.Path, folder: pathlib.Path, cells: str, post: str,
          deck: str | None = None) -> dict[str, float]:
    """Run the bench's deck (or deck, when given, in place of run.sp) and post in
    a copy of its run folder; the post's figures."""
    shutil.copytree(source, folder)
    for pattern in OUTPUTS:
        for output in folder.glob(pattern):
            output.unlink()
    (folder / "cells.spice").write_text(cells)
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", folder)

    ngspice.run("run", folder, dict(os.environ, SPICE_USERINIT_DIR=str(folder)))

    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    run = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    (folder / "post.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        sys.exit(f"readings: the post failed in {folder}\n{run.stderr[-2000:]}")
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}


def bit_steps(folder: pathlib.Path) -> np.ndarray:
    networks = [read_s2p(folder / f"state{state:02d}.s2p") for state in range(measure.STATES)]
    centre = measure.centre_index(networks[0].f)
    s21 = np.array([network.s[centre, 1, 0] for network in networks])
    return measure.relative_phase_deg(s21)[list(BITS)]


def main() -> int:
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    sources = {bench: run_folder(bench, corner) for bench in BENCHES}
    post = posts()
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    shutil.rmtree(OUT / corner, ignore_errors=True)

    print(f"# python3 design/readings.py {corner} on {commit}")
    for bench, source in sources.items():
        print(f"# {bench}: signoff sim signoff/badsel.toml {bench} --corner {corner},"
              f" rerun from {source.relative_to(ROOT)}")
    print("reading   step1_deg  step2_deg  step4_deg  step8_deg  rms_phase_error_deg"
          "  insertion_loss_max_db  return_loss_db  noise_figure_db")
    for reading, change in READINGS.items():
        figures = {}
        for bench, source in sources.items():
            cells = change((source / "cells.spice").read_text())
            figures[bench] = rerun(source, OUT / corner / reading / bench, cells, post[bench])
        sparams, noise = figures["sparams"], figures["noise"]
        steps = bit_steps(OUT / corner / reading / "sparams")
        print(f"{reading:<8}  " + "  ".join(f"{step:9.3f}" for step in steps)
              + f"  {sparams['rms_phase_error_deg']:19.3f}  {sparams['insertion_loss_max_db']:21.3f}"
              f"  {sparams['return_loss_db']:14.3f}  {noise['noise_figure_db']:15.3f}")
    print(f"# noise at the noise row's temperature ({sources['noise'].name}), 13.6 GHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        sys.exit(f"readings: {error}")
