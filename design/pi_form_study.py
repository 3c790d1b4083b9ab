#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pi_form_study.py   Shunt switch at the signal node, 22.5 and 45 bits
# ----------------------------------------------------------------------------
"""Compare the present end branches with the switch-first form.

    pi_form_study.py > design/pi_form_study.txt

The present bits hang each end spiral from the signal node to a shunt switch
on vss. The other form puts the switch at the signal node and the spiral
from the switch's source to vss, so the spiral's far end is grounded. Both
run the bit bench on the schematic cores under build/study/, at the drawn
view's scale k, and nothing here is part of the product.
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from badsel import spiral  # noqa: E402
from badsel.measure import MeasurementError  # noqa: E402
from badsel.posts import bit_step_figures  # noqa: E402
from badsel.rawfile import read_raw  # noqa: E402

OUT     = ROOT / "build" / "study" / "runs"
MODELS  = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
OSDI    = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
WORKERS = 2
SCALES  = (0.0, 0.25, 0.5, 1.0)
CORNERS = ("tt", "ss_hot", "ff_cold")

# process, vdd, temperature, res, cap, hbt (signoff/badsel.limits.toml)
CORNER_SET = {
    "tt":      ("tt", 1.20,  27, "typ", "typ", "typ"),
    "ss_hot":  ("ss", 1.08,  85, "bcs", "wcs", "wcs"),
    "ff_cold": ("ff", 1.32, -40, "bcs", "bcs", "bcs"),
}

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {OSDI}/mosvar.osdi
osdi {OSDI}/psp103.osdi
osdi {OSDI}/psp103_nqs.osdi
osdi {OSDI}/r3_cmc.osdi
"""


# ============================================================================
# Bits
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Spiral:
    width:   float
    spacing: float
    turns:   int
    henry:   float

    def geometry(self) -> spiral.Geometry:
        inner = spiral.inner_for(self.henry, self.width, self.spacing, self.turns)
        return spiral.Geometry(self.width, self.spacing, inner, self.turns)


@dataclasses.dataclass(frozen=True)
class Bit:
    degrees: float
    cell:    str
    form:    str               # "present" or "switch_first"
    units:   int               # 10 um units in each end switch
    arm:     Spiral
    end:     Spiral

    @property
    def name(self) -> str:
        return (f"{self.cell}_{self.form}_n{self.units}"
                f"_s{self.arm.henry * 1e12:.1f}_p{self.end.henry * 1e12:.1f}")


# present spirals of spice/bit_22.spice and spice/bit_45.spice
PRESENT = {
    "bit_22": Bit(22.5, "core_22", "present", 2,
                  Spiral(13, 2.1, 1, 0.2142e-9), Spiral(4, 2.1, 5, 4.3336e-9)),
    "bit_45": Bit(45.0, "core_45", "present", 3,
                  Spiral(12, 2.1, 1, 0.3030e-9), Spiral(5, 2.1, 4, 2.3309e-9)),
}

SWITCH = re.compile(r"^XM([23])\[\d+\] (\S+) (\S+) (\S+) (\S+) (.*)$")


def core_netlist(bit: Bit) -> str:
    """Schematic core, its end switches moved for the switch-first form."""
    text = (ROOT / "build" / "xschem" / f"{bit.cell}.spice").read_text()
    if bit.form == "present":
        return text

    lines, moved = [], {"2": 0, "3": 0}
    for line in text.splitlines():
        found = SWITCH.match(line)
        if not found:
            lines.append(line)
            continue
        which, _, gate, _, body, rest = found.groups()
        if moved[which]:
            continue
        moved[which] = 1
        signal, end = ("in", "sha") if which == "2" else ("out", "shb")
        if "m=1" not in rest.split():
            raise MeasurementError(f"{bit.cell} M{which} is not a single unit: {line}")
        for index in reversed(range(bit.units)):
            lines.append(f"XM{which}[{index}] {signal} {gate} {end} {body} "
                         + re.sub(r"\bw=\S+", "w=10u", rest))
    if moved != {"2": 1, "3": 1}:
        raise MeasurementError(f"{bit.cell} has no M2 or M3 to move")
    return "\n".join(lines) + "\n"


def bit_netlist(bit: Bit, scale: float, arm_scale: float | None = None) -> str:
    """The bit with its end spirals at scale k and its arm at arm_scale,
    which is k unless given."""
    arm, end = bit.arm.geometry(), bit.end.geometry()
    arm_scale = scale if arm_scale is None else arm_scale
    far = ("sha", "shb") if bit.form == "present" else ("vss", "vss")
    near = ("in", "out") if bit.form == "present" else ("sha", "shb")
    return "\n".join([
        f".subckt bit_under_test in out bit vdd vss",
        f"xcore  in out sha shb bit vdd vss  {bit.cell}",
        spiral.spice_line("xls", ("in", "out"), arm) + f" k={arm_scale:g}",
        spiral.spice_line("xlpa", (near[0], far[0]), end) + f" k={scale:g}",
        spiral.spice_line("xlpb", (near[1], far[1]), end) + f" k={scale:g}",
        "clin   in  vss  10.5f",
        "clout  out vss  10.5f",
        "clsha  sha vss  4f",
        "clshb  shb vss  4f",
        ".ends bit_under_test",
        ""])


def deck(bit: Bit, corner: str, scale: float, arm_scale: float | None = None) -> str:
    process, vdd, temperature, res, cap, hbt = CORNER_SET[corner]
    header = [
        f"* {bit.name} at {corner}, k = {scale:g}, arm at {arm_scale}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temperature}",
        f".param vdd={vdd}",
    ]
    return "\n".join(header) + "\n" + core_netlist(bit) + (
        f".include {ROOT}/spice/spiral.spice\n"
        + bit_netlist(bit, scale, arm_scale)
        + f".include {ROOT}/benches/bit_fixture.inc\n.end\n")


# ============================================================================
# Runs
# ============================================================================

def run(bit: Bit, corner: str, scale: float, arm_scale: float | None = None) -> dict[str, float]:
    arm = "" if arm_scale is None else f"_arm{arm_scale:g}"
    folder = OUT / bit.name / f"{corner}_k{scale:g}{arm}"
    raw = folder / "bit.raw"
    if raw.exists():
        raw.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(bit, corner, scale, arm_scale))
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT).returncode
    if code:
        raise MeasurementError(f"ngspice stopped with {code} in {folder}")
    plots = read_raw(raw)
    if len(plots) != 2:
        raise MeasurementError(f"{raw} holds {len(plots)} analyses, expected 2")
    s21 = [2 * plot.vector("v(out)")[0] for plot in plots]
    s11 = [2 * plot.vector("v(in)")[0] - 1 for plot in plots]
    figures = bit_step_figures(s21, s11, bit.degrees)
    figures["return_loss_reference_db"] = float(-20 * np.log10(abs(s11[0])))
    figures["return_loss_delay_db"] = float(-20 * np.log10(abs(s11[1])))
    figures["step_deg"] = float((figures["step_deg"] + 180) % 360 - 180)
    return figures


def run_many(jobs):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


# ============================================================================
# Tuning
# ============================================================================

def cost(figures: dict[str, float], degrees: float) -> float:
    """Step error in degrees, then match to 20 dB, then loss."""
    error = (figures["step_deg"] - degrees) / 0.1
    match = sum(max(0.0, 26.0 - figures[key]) / 1.0
                for key in ("return_loss_reference_db", "return_loss_delay_db"))
    loss = figures["loss_reference_db"] + figures["loss_delay_db"]
    return error ** 2 + match ** 2 + 4 * loss


def tune(bit: Bit, scale: float = 0.0, corner: str = "tt") -> tuple[Bit, dict[str, float]]:
    """Arm and end inductance at one unit count, by Nelder-Mead in nH."""
    def trial(values):
        arm_nh, end_nh = values
        candidate = dataclasses.replace(
            bit, arm=dataclasses.replace(bit.arm, henry=arm_nh * 1e-9),
            end=dataclasses.replace(bit.end, henry=end_nh * 1e-9))
        try:
            return cost(run(candidate, corner, scale), bit.degrees)
        except spiral.SpiralError:
            return 1e9

    start = np.array([bit.arm.henry, bit.end.henry]) * 1e9
    result = optimize.minimize(trial, start, method="Nelder-Mead",
                               options={"xatol": 2e-4, "fatol": 1e-3, "maxfev": 120,
                                        "initial_simplex": [start, start * [1.1, 1.0], start * [1.0, 1.1]]})
    arm_nh, end_nh = (round(value, 4) for value in result.x)
    tuned = dataclasses.replace(bit, arm=dataclasses.replace(bit.arm, henry=arm_nh * 1e-9),
                                end=dataclasses.replace(bit.end, henry=end_nh * 1e-9))
    return tuned, run(tuned, corner, scale)


def tune_units(bit: Bit, units: int, end_start: float) -> tuple[Bit, dict[str, float]]:
    start = dataclasses.replace(bit, form="switch_first", units=units,
                                end=dataclasses.replace(bit.end, henry=end_start))
    return tune(start)


def best_units(bit: Bit, counts, end_start: float) -> tuple[Bit, list]:
    """Tune every unit count, then keep the lowest loss that is matched to
    20 dB in both states, or the best match if none is."""
    with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
        results = list(pool.map(tune_units, [bit] * len(counts), counts,
                                [end_start] * len(counts)))

    def match(figures):
        return min(figures["return_loss_reference_db"], figures["return_loss_delay_db"])

    matched = [item for item in results if match(item[1]) >= 20.0]
    if matched:
        chosen = min(matched, key=lambda item: item[1]["loss_reference_db"] + item[1]["loss_delay_db"])
    else:
        chosen = max(results, key=lambda item: match(item[1]))
    return chosen[0], results


# ============================================================================
# Record
# ============================================================================

COLUMNS = ("step_deg", "loss_reference_db", "loss_delay_db",
           "return_loss_reference_db", "return_loss_delay_db")


def row(label: str, corner: str, scale: float, figures: dict[str, float]) -> str:
    values = "".join(f"{figures[key]:>10.3f}" for key in COLUMNS)
    return f"{label:<24}{corner:<9}{scale:>5.2f}{values}"


def title() -> str:
    return (f"{'bit':<24}{'corner':<9}{'k':>5}{'step':>10}{'IL ref':>10}{'IL del':>10}"
            f"{'RL ref':>10}{'RL del':>10}")


def describe(bit: Bit) -> str:
    arm, end = bit.arm.geometry(), bit.end.geometry()
    return (f"{bit.name}: arm {bit.arm.henry * 1e9:.4f} nH (d {arm.inner:.2f} um, "
            f"{arm.substrate * 1e15:.1f} fF to substrate, {arm.between_turns * 1e15:.2f} fF across), "
            f"ends {bit.end.henry * 1e9:.4f} nH (w {end.width:g} um, {end.turns} turns, d {end.inner:.2f} um, "
            f"{end.substrate * 1e15:.1f} fF to substrate, {end.between_turns * 1e15:.2f} fF across)")


def main() -> int:
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    print(f"# python3 design/pi_form_study.py > design/pi_form_study.txt, on {commit}")
    print("# Bit bench alone at 13.6 GHz on the schematic cores, runs under build/study/runs.")
    print("# Step in degrees, insertion loss (IL) and input return loss (RL) in dB.")

    scans = {"bit_22": (range(2, 9), 1.5e-9), "bit_45": (range(4, 11), 1.2e-9)}
    tuned, recentred = {}, {}
    for name, (counts, end_start) in scans.items():
        print(f"\n## {name}, switch-first form tuned at tt, k = 0\n")
        chosen, results = best_units(PRESENT[name], list(counts), end_start)
        print(title())
        for bit, figures in results:
            print(row(f"n = {bit.units}", "tt", 0.0, figures))
        tuned[name] = chosen
        print(f"\nkept {describe(chosen)}")
        print(f"present {describe(PRESENT[name])}")

    print("\n## Drawn view, no retuning\n")
    print(title())
    for name in scans:
        bits = (("present", PRESENT[name]), ("switch-first", tuned[name]))
        jobs = [(bit, corner, scale) for _, bit in bits for corner in CORNERS for scale in SCALES]
        figures = run_many(jobs)
        for (bit, corner, scale), found in zip(jobs, figures):
            label = f"{name} {'present' if bit.form == 'present' else f'switch n={bit.units}'}"
            print(row(label, corner, scale, found))
        print()

    print("## Drawn view on the arm alone (arm) or on the end spirals alone (ends), tt, k = 1\n")
    print(title())
    for name in scans:
        for bit in (PRESENT[name], tuned[name]):
            label = f"{name} {'present' if bit.form == 'present' else f'switch n={bit.units}'}"
            jobs = [(bit, "tt", 0.0, 1.0), (bit, "tt", 1.0, 0.0)]
            for (_, corner, scale, arm_scale), found in zip(jobs, run_many(jobs)):
                print(row(f"{label} {'arm' if arm_scale else 'ends'}", corner, 1.0, found))
        print()

    print("## Switch-first form recentred at tt, k = 0.5\n")
    for name in scans:
        recentred[name], _ = tune(tuned[name], scale=0.5)
        print(f"kept {describe(recentred[name])}")
    print()
    print(title())
    for name in scans:
        jobs = [(recentred[name], corner, scale) for corner in CORNERS for scale in (0.0, 0.5, 1.0)]
        for (bit, corner, scale), found in zip(jobs, run_many(jobs)):
            print(row(f"{name} recentred", corner, scale, found))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
