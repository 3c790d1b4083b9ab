# ----------------------------------------------------------------------------
# switches.py   Block bench: figures of every switch in a core
# ----------------------------------------------------------------------------
"""Ron, Coff, junction and gate capacitance of each switch at 13.6 GHz.

Run by the sign-off tool as a command bench of one core. Each switch is
simulated alone, all its fingers with its own gate resistor, under the
corner's header. A switch is named after its gate net, because extraction
renames the devices and gives one device per finger. The wiring of an
extracted core is left out, so the figures are those of the devices.
"""

from __future__ import annotations

import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy as np

from badsel import ngspice
from badsel.measure import MeasurementError
from badsel.rawfile import read_raw

FREQUENCY = 13.6e9
OMEGA     = 2 * math.pi * FREQUENCY
SWITCH    = "sg13_lv_nmos"
RESISTOR  = "rhigh"
CORES     = ("core_22", "core_45", "core_90", "core_180", "core_11")


@dataclasses.dataclass
class Device:
    name:   str
    nodes:  list[str]
    model:  str
    params: dict[str, str]


@dataclasses.dataclass
class Switch:
    name:     str
    fingers:  list[Device]
    resistor: Device

    @property
    def width_um(self) -> float:
        return sum(spice_number(finger.params["w"]) for finger in self.fingers) * 1e6


# ============================================================================
# Netlist
# ============================================================================

_NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
_SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    match = _NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * _SCALE.get(suffix, 1.0)


def joined_lines(netlist: str) -> list[str]:
    """Netlist lines with continuations joined, comments and blanks dropped."""
    lines = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuit(netlist: str, cell: str) -> list[Device]:
    """Instances of one subcircuit."""
    body, inside = [], False
    for line in joined_lines(netlist):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and words[0][0] in "xX":
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            body.append(Device(words[0], positional[:-1], positional[-1], params))
    if not inside:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    return body


def switches(devices: list[Device]) -> list[Switch]:
    """Transistors grouped by a gate that hangs on a gate resistor; the driver has none."""
    resistors = [device for device in devices if device.model == RESISTOR]
    found: dict[str, Switch] = {}
    for device in devices:
        if device.model != SWITCH:
            continue
        gate = device.nodes[1]
        feeding = [resistor for resistor in resistors if gate in resistor.nodes[:2]]
        if len(feeding) > 1:
            raise MeasurementError(f"{device.name}: gate {gate} has {len(feeding)} resistors")
        if feeding:
            found.setdefault(gate, Switch(gate, [], feeding[0])).fingers.append(device)
    if not found:
        raise MeasurementError("no switch with a gate resistor was found")

    for switch in found.values():
        channel = {switch.fingers[0].nodes[0], switch.fingers[0].nodes[2]}
        for finger in switch.fingers:
            if {finger.nodes[0], finger.nodes[2]} != channel:
                raise MeasurementError(
                    f"{finger.name}: gate {switch.name} also drives a channel between"
                    f" {finger.nodes[0]} and {finger.nodes[2]}, not {' and '.join(sorted(channel))}")
    return list(found.values())


# ============================================================================
# Seeds
# ============================================================================

_SEED     = re.compile(r"^\.option\s+seed\s*=\s*(\d+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
_MISMATCH = re.compile(r"^\.lib\s+\S+\s+\w+_mismatch[ \t]*$", re.IGNORECASE | re.MULTILINE)


def switch_header(header: str, cell: str, position: int) -> str:
    """The header with the switch's own seed where it loads mismatch.

    Every switch runs in its own ngspice process, and processes of one seed
    draw one sequence, so switches of one sample would share the draws of
    their first fingers. Without mismatch the header is kept whole, because
    a global statistical draw must then be the same in every process.
    """
    if not _MISMATCH.search(header):
        return header
    seeds = _SEED.findall(header)
    if len(seeds) != 1:
        raise MeasurementError(f"the header loads mismatch and has {len(seeds)} seed lines, not one")
    if cell not in CORES:
        raise MeasurementError(f"{cell} is not one of {', '.join(CORES)}, so it has no seeds")
    if not 0 <= position < 99:
        raise MeasurementError(f"switch position {position} is outside 0 to 98")
    seed = int(seeds[0]) * 1000 + 100 * (CORES.index(cell) + 1) + position + 1
    return _SEED.sub(f".option seed={seed}", header)


# ============================================================================
# Simulation
# ============================================================================

def _instance(device: Device, nodes: list[str], **changes) -> str:
    params = dict(device.params, **changes)
    return " ".join([device.name, *nodes, device.model,
                     *(f"{key}={value}" for key, value in params.items())])


@dataclasses.dataclass
class Measured:
    """Admittances of one switch at 13.6 GHz, gate resistor to an AC ground.

    Gate capacitances are to drain and source together, and to the body,
    in each state. The gate resistor's own capacitance to the body is read
    at its gate end and at its control end, the other end held.
    """

    y_on:     np.ndarray
    y_off:    np.ndarray
    cg_on:    float
    cg_off:   float
    cgb_on:   float
    cgb_off:  float
    crg_on:   float = 0.0
    crg_off:  float = 0.0
    crc_on:   float = 0.0
    crc_off:  float = 0.0


# Drain driven, then source, in each gate state
STATES = (("on", 0), ("on", 1), ("off", 0), ("off", 1))


def deck(header: str, switch: Switch, vdd: float, pre_layout: str | None = None) -> str:
    """Two-port of one switch on and off, and its gate capacitance."""
    changes = {} if pre_layout is None else {"pre_layout": pre_layout}
    first = switch.fingers[0]
    ends = {first.nodes[0]: "d", first.nodes[2]: "s"}
    transistor = "\n".join(
        _instance(finger, [ends[finger.nodes[0]], "g", ends[finger.nodes[2]], "0"], **changes)
        for finger in switch.fingers)
    gate_only = "\n".join(
        _instance(finger, ["gds", "gd", "gds", "0"], **changes).replace(finger.name, finger.name + "c", 1)
        for finger in switch.fingers)
    resistor = _instance(switch.resistor, ["ctl", "g", "0"])
    resistor_only = _instance(switch.resistor, ["rc", "rg", "0"]).replace(
        switch.resistor.name, switch.resistor.name + "c", 1)
    runs = []
    for state, drive in STATES:
        level = vdd if state == "on" else 0
        runs.append(f"alterparam level={level}\nalterparam drive={drive}\nreset\nop\nprint v(g)\n"
                    f"ac lin 1 {FREQUENCY} {FREQUENCY}\nwrite switch.raw i(vd) i(vs) i(vgd) i(vgds) i(vrc) i(vrg)")
    analyses = "\n".join(runs)
    return f"""* one switch
{header}
.param level={vdd} drive=0
vd   d   0 dc 0 ac {{1-drive}}
vs   s   0 dc 0 ac {{drive}}
vctl ctl 0 dc {{level}}
vgd  gd  0 dc {{level}} ac 1
vgds gds 0 dc 0
vrc  rc  0 dc {{level}} ac {{1-drive}}
vrg  rg  0 dc {{level}} ac {{drive}}
{transistor}
{resistor}
{gate_only}
{resistor_only}
.control
set filetype=binary
set appendwrite
{analyses}
.endc
.end
"""


_GATE = re.compile(r"^v\(g\)\s*=\s*(\S+)\s*$", re.MULTILINE)


def gate_levels(stdout: str, vdd: float) -> list[float]:
    """Gate level printed in each state, checked against the state's drive."""
    levels = []
    for text in _GATE.findall(stdout):
        try:
            levels.append(float(text))
        except ValueError:
            raise MeasurementError(f"gate level '{text}' is not a number") from None
    if len(levels) != len(STATES):
        raise MeasurementError(f"{len(levels)} gate levels printed, expected {len(STATES)}")
    for (state, drive), level in zip(STATES, levels):
        wanted = vdd if state == "on" else 0.0
        if abs(level - wanted) > 0.01 * vdd:
            raise MeasurementError(f"{state} state, drive {drive}: the gate sits at {level:.4g} V,"
                                   f" not {wanted:.4g} V")
    return levels


def measure(header: str, switch: Switch, vdd: float, folder: pathlib.Path,
            pre_layout: str | None = None) -> Measured:
    raw = folder / "switch.raw"
    raw.unlink(missing_ok=True)
    (folder / "switch.sp").write_text(deck(header, switch, vdd, pre_layout))
    try:
        stdout = ngspice.run("switch", folder)
        gate_levels(stdout, vdd)
    except MeasurementError as error:
        raise MeasurementError(f"{switch.name}: {error}") from None

    plots = read_raw(raw)
    if len(plots) != len(STATES):
        raise MeasurementError(f"{switch.name}: {len(plots)} analyses, expected {len(STATES)}")

    # Branch currents flow into the sources, so the admittance is minus them
    matrices = {"on": np.zeros((2, 2), complex), "off": np.zeros((2, 2), complex)}
    gate, channel, ends = {}, {}, {}
    for (state, drive), plot in zip(STATES, plots):
        matrices[state][0, drive] = -plot.vector("i(vd)")[0]
        matrices[state][1, drive] = -plot.vector("i(vs)")[0]
        gate[state] = -plot.vector("i(vgd)")[0].imag / OMEGA
        channel[state] = plot.vector("i(vgds)")[0].imag / OMEGA
        end = ("c", "g")[drive]
        ends[state, end] = -plot.vector(f"i(vr{end})")[0].imag / OMEGA

    if np.allclose(matrices["on"], matrices["off"], rtol=1e-3, atol=0):
        raise MeasurementError(f"{switch.name}: the on and off states give one admittance")
    return Measured(matrices["on"], matrices["off"], channel["on"], channel["off"],
                    gate["on"] - channel["on"], gate["off"] - channel["off"],
                    ends["on", "g"], ends["off", "g"], ends["on", "c"], ends["off", "c"])


def figures(header: str, switch: Switch, vdd: float, folder: pathlib.Path,
            pre_layout: str | None = None) -> dict[str, float]:
    """Ron, Coff, drain junction and gate capacitance as the error budget lists them."""
    found = measure(header, switch, vdd, folder, pre_layout)
    y_on, y_off = found.y_on, found.y_off
    return {
        "ron_ohm": (1 / -y_on[1, 0]).real,
        "coff_ff": (-y_off[1, 0]).imag / OMEGA * 1e15,
        "cj_ff":   (y_off[0, 0] + y_off[1, 0]).imag / OMEGA * 1e15,
        "cg_ff":   (found.cg_on + found.cgb_on) * 1e15,
    }


def resistor_ohm(header: str, switch: Switch, folder: pathlib.Path) -> float:
    (folder / "resistor.sp").write_text(f"""* gate resistor
{header}
vr  a 0 dc 1
{_instance(switch.resistor, ["a", "0", "0"])}
.control
op
print -i(vr)
.endc
.end
""")
    try:
        return resistance(ngspice.run("resistor", folder))
    except MeasurementError as error:
        raise MeasurementError(f"{switch.resistor.name}: {error}") from None


def resistance(stdout: str) -> float:
    """Ohms from the printed current of the 1 V resistor run."""
    found = re.findall(r"^-i\(vr\)\s*=\s*(\S+)\s*$", stdout, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the resistor run printed {len(found)} currents, expected 1")
    try:
        current = float(found[0])
    except ValueError:
        raise MeasurementError(f"resistor current '{found[0]}' is not a number") from None
    if not current > 0:
        raise MeasurementError(f"resistor current {current:.4g} A is not positive")
    return 1 / current


# ============================================================================
# Command
# ============================================================================

def main() -> int:
    try:
        cell = sys.argv[1]
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except (IndexError, KeyError) as error:
        print(f"switches: missing {error}: give the cell and run under the sign-off tool",
              file=sys.stderr)
        return 2

    try:
        for position, switch in enumerate(switches(subcircuit(netlist, cell))):
            report(switch_header(header, cell, position), switch, vdd, folder)
    except MeasurementError as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1
    return 0


def report(header: str, switch: Switch, vdd: float, folder: pathlib.Path) -> None:
    name = switch.name.lower()
    values = figures(header, switch, vdd, folder)
    values["rg_kohm"] = resistor_ohm(header, switch, folder) / 1e3
    values["tau_ns"] = values["rg_kohm"] * 1e3 * values["cg_ff"] * 1e-15 * 1e9
    values["width_um"] = switch.width_um
    for key, value in values.items():
        print(f"{name}_{key} = {value:.6g}")

    # Overlap with the pre-layout model, to show what extraction removes
    if switch.fingers[0].params.get("pre_layout") == "0":
        other = figures(header, switch, vdd, folder, pre_layout="1")
        print(f"{name}_coff_prelayout_ff = {other['coff_ff']:.6g}")


if __name__ == "__main__":
    sys.exit(main())
