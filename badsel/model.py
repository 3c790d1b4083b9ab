# ----------------------------------------------------------------------------
# model.py   Verilog-A model of the shifter from the block benches
# ----------------------------------------------------------------------------
"""Verilog-A model cores with the switch figures of the block benches.

The topology of each model core is the designed one (model/cores.spice).
Only the figures of each switch and the drawn wiring come from the netlist
under test, so a wiring slip inside a drawn core shows up as a difference
between model and transistors. Each switch carries the bulk and gate network
of the kit's RF card, whose resistances follow from the card's equations,
and its capacitances are fitted to the block bench at 13.6 GHz. The rhigh
gate resistor keeps its own charge to the body at each end, read from a
copy of the resistor in the same bench, so that the fit does not fold it
into the gate network, where the wiring of a core would then expose it.
"""

from __future__ import annotations

import dataclasses
import json
import os
import pathlib
import re
import sys

import numpy as np
from scipy.optimize import least_squares

from badsel import measure, ngspice, switches
from badsel.measure import MeasurementError
from badsel.ports import networks, stack
from badsel.rawfile import read_raw

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CORES  = ROOT / "model" / "cores.spice"
OSDI   = (ROOT / "build" / "model" / "switch.osdi", ROOT / "build" / "model" / "driver.osdi")
CELLS  = ("core_22", "core_45", "core_90", "core_180")   # the four-bit top's cores
OMEGA  = switches.OMEGA
TOP    = "badsel"

BAND   = (13.4e9, 13.8e9, 41)
CENTRE = (13.6e9, 13.6e9, 1)
WIDE   = (9.6e9, 17.6e9, 41)
CHECKS = ((9.6e9, 9.6e9, 1), (13.6e9, 13.6e9, 1), (17.6e9, 17.6e9, 1))


@dataclasses.dataclass
class SwitchModel:
    """Figures of one Verilog-A switch, junctions and channel bulk by net."""

    card:      str
    ron:       float
    con:       float
    coff:      float
    cj:        dict[str, float]
    cbon:      dict[str, float]
    cgon:      float
    cgoff:     float
    cgbon:     float
    cgboff:    float
    rg:        float
    crgon:     float
    crgoff:    float
    crcon:     float
    crcoff:    float
    rgate:     float
    rjunction: float
    rbulk:     float
    rwell:     float


@dataclasses.dataclass
class Instance:
    name:  str
    nodes: list[str]
    card:  str


# ============================================================================
# Lumped reading of the measured two-port, one bulk node (finger table)
# ============================================================================

def _bits(states: int) -> int:
    """Bits of a top from its state count, which measure checks."""
    return measure.state_count(states).bit_length() - 1


def gate_network(cg: float, cgb: float, rg: float, omega: float = OMEGA) -> np.ndarray:
    """Admittance at drain and source of a gate node with Cg/2 to each,
    Cgb to the body and Rg to the control net, both at AC ground."""
    half = 1j * omega * cg / 2
    total = 2 * half + 1j * omega * cgb + 1 / rg
    return np.array([[half - half**2 / total, -half**2 / total],
                     [-half**2 / total, half - half**2 / total]])


def junctions(core: np.ndarray) -> tuple[float, float, float, complex]:
    """Junctions to a shared bulk node and the bulk resistance, from a
    two-port whose gate network is already removed.

    Drain and source each see their junction to one internal node, which
    reaches the body through one resistance. The row sums of the two-port
    then give each junction through that resistance, their ratio splits the
    capacitance, and what is left across is the channel.
    """
    across = (core[0, 1] + core[1, 0]) / 2
    drain, source = core[0, 0] + across, core[1, 1] + across
    series = 1 / (drain + source)
    rbulk = series.real
    total = -1 / (OMEGA * series.imag)
    share = (drain / source).real
    cjd, cjs = total * share / (1 + share), total / (1 + share)
    if not rbulk > 0:
        raise MeasurementError(f"the bulk resistance comes out {rbulk:.3g} ohm, not positive")
    for name, value in (("drain", cjd), ("source", cjs)):
        if not value > 0:
            raise MeasurementError(f"the junction at the {name} comes out {value * 1e15:.3g} fF")
    yd, ys = 1j * OMEGA * cjd, 1j * OMEGA * cjs
    channel = -across - yd * ys / (yd + ys + 1 / rbulk)
    return cjd, cjs, rbulk, channel


def deembed(found: switches.Measured, rg: float, ends: tuple[str, str]) -> dict:
    """Ron, Coff, the junction of each end and the bulk resistance, with the
    gate network removed.

    ends names the nets on the driven (first) and the second port.
    """
    if not rg > 0:
        raise MeasurementError(f"gate resistance {rg} ohm is not positive")
    values = {}
    for state, admittance, cg, cgb in (("off", found.y_off, found.cg_off, found.cgb_off),
                                       ("on", found.y_on, found.cg_on, found.cgb_on)):
        try:
            cjd, cjs, rbulk, channel = junctions(admittance - gate_network(cg, cgb, rg))
        except MeasurementError as error:
            raise MeasurementError(f"{state} state: {error}") from None
        key = "cj" if state == "off" else "cjon"
        values[key] = {ends[0]: cjd, ends[1]: cjs}
        values["rbulkoff" if state == "off" else "rbulkon"] = rbulk
        if state == "off":
            values["coff"] = channel.imag / OMEGA
        else:
            values["ron"] = 1 / channel.real
    if not values["ron"] > 0:
        raise MeasurementError(f"on-state conductance {1 / values['ron']} S is not positive")
    return values


# ============================================================================
# Bulk and gate network of the kit's RF card
# ============================================================================

# sg13g2_lv_nmos_psp_rf in the kit's sg13g2_moslv_parm.lib, PSP defaults
# where the card sets nothing, and ngcon = 2 from the sg13_lv_nmos subcircuit
RBULKO = 0.002          # ohm m, rbulko = 0.002 ng/w
RWELLO = 0.002          # ohm m, rwello = 0.002 ng/w
RJUNO  = 5000.0         # ohm, rjunso = rjundo = 5000 l/w
RSHG   = 3.0            # ohm/sq
RGO    = 40.0           # ohm
RINT   = 1.3025e-11     # ohm m2
XGW    = 1e-7           # m
NGCON  = 2


def unit_network(width: float, length: float) -> dict[str, float]:
    """Resistances that PSP builds for one RF-card unit of one finger.

    PSP scales each O-parameter by nf (1 here), and the kit's card has no
    temperature term on any of them, so they hold at every corner.
    """
    rgate = RSHG * (width / 3 / NGCON + XGW) / (NGCON * length) + RINT / (width * length) + RGO
    return {"rgate":     rgate,
            "rjunction": RJUNO * length / width,
            "rbulk":     RBULKO / width,
            "rwell":     RWELLO / width}


def card_network(switch: switches.Switch) -> dict[str, float]:
    """The units of a switch in parallel, one network of the card."""
    conductance = dict.fromkeys(("rgate", "rjunction", "rbulk", "rwell"), 0.0)
    for finger in switch.fingers:
        for key in ("ng", "m"):
            if switches.spice_number(finger.params.get(key, "1")) != 1:
                raise MeasurementError(f"{finger.name}: {key}={finger.params[key]}, the model"
                                       " takes units of one finger only")
        unit = unit_network(switches.spice_number(finger.params["w"]),
                            switches.spice_number(finger.params["l"]))
        for key, value in unit.items():
            conductance[key] += 1 / value
    return {key: 1 / value for key, value in conductance.items()}


NODES = ("d", "s", "g", "gp", "bd", "bs", "bi", "bp", "ctl")


def nodal(values: dict, on: bool, omega: float) -> np.ndarray:
    """Admittance matrix of the model switch over NODES, body as reference."""
    index = {node: position for position, node in enumerate(NODES)}
    matrix = np.zeros((len(NODES) + 1, len(NODES) + 1), complex)

    def branch(first, second, admittance):
        one, two = index.get(first, len(NODES)), index.get(second, len(NODES))
        matrix[[one, two], [one, two]] += admittance
        matrix[one, two] -= admittance
        matrix[two, one] -= admittance

    cap = lambda farad: 1j * omega * farad
    if on:
        branch("d", "s", 1 / values["ron"] + cap(values["con"]))
        branch("d", "bp", cap(values["cbd"]))
        branch("s", "bp", cap(values["cbs"]))
        cg, cgb = values["cgon"], values["cgbon"]
        crg, crc = values.get("crgon", 0.0), values.get("crcon", 0.0)
    else:
        branch("d", "s", cap(values["coff"]))
        cg, cgb = values["cgoff"], values["cgboff"]
        crg, crc = values.get("crgoff", 0.0), values.get("crcoff", 0.0)

    branch("d", "bd", cap(values["cjd"]))
    branch("s", "bs", cap(values["cjs"]))
    branch("bd", "bi", 1 / values["rjunction"])
    branch("bs", "bi", 1 / values["rjunction"])
    branch("bp", "bi", 1 / values["rbulk"])
    branch("bi", "b", 1 / values["rwell"])

    branch("gp", "d", cap(cg / 2))
    branch("gp", "s", cap(cg / 2))
    branch("gp", "bp", cap(cgb))
    branch("g", "gp", 1 / values["rgate"])
    branch("ctl", "g", 1 / values["rg"])

    # gate resistor's own charge to the body, at each end
    branch("g", "b", cap(crg))
    branch("ctl", "b", cap(crc))
    return matrix[:-1, :-1]


def _reduce(matrix: np.ndarray, ports: list[int], inner: list[int]) -> np.ndarray:
    outer = matrix[np.ix_(ports, ports)]
    return outer - matrix[np.ix_(ports, inner)] @ np.linalg.solve(
        matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, ports)])


def switch_two_port(values: dict, on: bool, omega: float = OMEGA) -> np.ndarray:
    """Drain and source admittance with the control net at AC ground, as in the block bench."""
    matrix = np.delete(np.delete(nodal(values, on, omega), -1, 0), -1, 1)
    return _reduce(matrix, [0, 1], list(range(2, len(NODES) - 1)))


def gate_reading(values: dict, on: bool, omega: float = OMEGA) -> tuple[float, float]:
    """Gate capacitance to drain and source, and to the body, as the block
    bench reads them: gate driven directly, drain and source at AC ground.

    The bench reads the gate of copies without their resistor, so the
    resistor's charge is left out here too.
    """
    matrix = nodal(dict(values, crgon=0.0, crgoff=0.0), on, omega)
    held = [NODES.index("d"), NODES.index("s"), NODES.index("g")]
    free = [NODES.index(node) for node in ("gp", "bd", "bs", "bi", "bp")]
    voltage = np.zeros(len(NODES), complex)
    voltage[NODES.index("g")] = 1
    voltage[free] = np.linalg.solve(matrix[np.ix_(free, free)], -matrix[np.ix_(free, held)] @ voltage[held])
    current = matrix @ voltage
    channel = -(current[0] + current[1]).imag / omega
    return channel, current[2].imag / omega - channel


# Fit in femtofarads and ohms; a misfit above this share of the two-port
# means the card's network no longer describes the switch
MISFIT = 0.01
FEMTO  = 1e-15


def _misfit(values: dict, on: bool, found: switches.Measured) -> np.ndarray:
    measured = found.y_on if on else found.y_off
    cg, cgb = (found.cg_on, found.cgb_on) if on else (found.cg_off, found.cgb_off)
    two_port = (switch_two_port(values, on) - measured) / np.max(np.abs(measured))
    gate = (np.array(gate_reading(values, on)) - (cg, cgb)) / cg
    return np.concatenate([two_port.ravel().view(float), gate])


def fit(found: switches.Measured, rg: float, network: dict[str, float],
        ends: tuple[str, str]) -> dict:
    """Capacitances and Ron of the card's network, fitted to the block
    bench's two-port and gate readings at 13.6 GHz.

    The junctions sit at 0 V in both states, so one pair serves both. The
    resistances are the card's own, so only capacitances and Ron are free.
    The residues across the channel (coff, con) and the gate's charge to
    the bulk take either sign, since the lumped network stands for a
    channel spread under the gate. The gate resistor's charge to the body
    at each end is measured on its own and held.
    ends names the nets on the driven (first) and the second port.
    """
    if not rg > 0:
        raise MeasurementError(f"gate resistance {rg} ohm is not positive")
    fixed = dict(network, rg=rg, crgon=found.crg_on, crgoff=found.crg_off,
                 crcon=found.crc_on, crcoff=found.crc_off)
    for name in ("crgon", "crgoff", "crcon", "crcoff"):
        if not fixed[name] >= 0:
            raise MeasurementError(f"the gate resistor's {name} comes out"
                                   f" {fixed[name] / FEMTO:.3g} fF, below zero")
    shunt = (found.y_off[0, 0] + found.y_off[1, 0]).imag / OMEGA / FEMTO

    def off(x):
        return dict(fixed, coff=x[0] * FEMTO, cjd=x[1] * FEMTO, cjs=x[2] * FEMTO,
                    cgoff=x[3] * FEMTO, cgboff=x[4] * FEMTO)

    result = least_squares(lambda x: _misfit(off(x), False, found),
                           [0.0, shunt, shunt, found.cg_off / FEMTO, found.cgb_off / FEMTO],
                           xtol=1e-12, ftol=1e-12, gtol=1e-12)
    values = off(result.x)
    worst = np.max(np.abs(_misfit(values, False, found)))

    def on(x):
        return dict(values, ron=x[0], con=x[1] * FEMTO, cbd=x[2] * FEMTO, cbs=x[3] * FEMTO,
                    cgon=x[4] * FEMTO, cgbon=x[5] * FEMTO)

    result = least_squares(lambda x: _misfit(on(x), True, found),
                           [(1 / -found.y_on[1, 0]).real, 0.0, 0.0, 0.0,
                            found.cg_on / FEMTO, found.cgb_on / FEMTO],
                           xtol=1e-12, ftol=1e-12, gtol=1e-12)
    values = on(result.x)
    worst = max(worst, np.max(np.abs(_misfit(values, True, found))))

    if worst > MISFIT:
        raise MeasurementError(f"the card's network misses the measured two-port by"
                               f" {100 * worst:.2g} % of its largest entry")
    if not values["ron"] > 0:
        raise MeasurementError(f"Ron comes out {values['ron']:.4g} ohm, not positive")
    for name in ("cjd", "cjs", "cgon", "cgoff"):
        if not values[name] > 0:
            raise MeasurementError(f"{name} comes out {values[name] / FEMTO:.3g} fF, not positive")

    values["cj"] = {ends[0]: values.pop("cjd"), ends[1]: values.pop("cjs")}
    values["cbon"] = {ends[0]: values.pop("cbd"), ends[1]: values.pop("cbs")}
    values["misfit"] = worst
    return values


# ============================================================================
# Model cores and their cards
# ============================================================================

def _body(text: str, cell: str) -> list[list[str]]:
    body, inside = [], False
    for line in switches.joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            body.append(words)
        elif inside and words[0].lower().startswith(".ends"):
            return body
        elif inside:
            body.append(words)
    raise MeasurementError(f"no complete subcircuit {cell}")


def model_instances(cell: str, text: str | None = None) -> tuple[list[Instance], list[str]]:
    """Switch instances of a model core and the nets of its wiring instance."""
    text = CORES.read_text() if text is None else text
    found, wiring = [], None
    for words in _body(text, cell)[1:]:
        if words[0][0] in "nN" and words[-1].startswith(cell + "_"):
            if len(words) != 7:
                raise MeasurementError(f"{cell}: {words[0]} needs d g s b ctl and a card")
            found.append(Instance(words[0], words[1:6], words[6]))
        elif words[0][0] in "xX" and words[-1] == f"wiring_{cell}":
            wiring = words[1:-1]
    if not found:
        raise MeasurementError(f"{cell}: the model core has no switch")
    if wiring is None:
        raise MeasurementError(f"{cell}: the model core has no wiring_{cell} instance")
    return found, wiring


def core_models(header: str, netlist: str, cell: str, vdd: float,
                folder: pathlib.Path) -> list[SwitchModel]:
    """Measure each switch of cell and fit the switch of the model core to it."""
    found_switches = switches.switches(switches.subcircuit(netlist, cell))
    measured = {switch.name: switch for switch in found_switches}
    positions = {switch.name: position for position, switch in enumerate(found_switches)}
    instances, _ = model_instances(cell)
    result = []
    for instance in instances:
        drain, gate, source = instance.nodes[:3]
        switch = measured.pop(gate, None)
        if switch is None:
            raise MeasurementError(f"{cell}: the netlist has no switch on gate {gate}")
        first = switch.fingers[0]
        ends = (first.nodes[0], first.nodes[2])
        if set(ends) != {drain, source}:
            raise MeasurementError(f"{cell}: switch {gate} joins {' and '.join(ends)},"
                                   f" the model joins {drain} and {source}")
        own = switches.switch_header(header, cell, positions[gate])
        found = switches.measure(own, switch, vdd, folder)
        rg = switches.resistor_ohm(own, switch, folder)
        try:
            values = fit(found, rg, card_network(switch), ends)
        except MeasurementError as error:
            raise MeasurementError(f"{cell}: switch {gate}: {error}") from None
        values.pop("misfit")
        result.append(SwitchModel(card=instance.card, **values))
    if measured:
        raise MeasurementError(f"{cell}: the model core lacks the switches {', '.join(measured)}")
    return result


def cards(models: list[SwitchModel], cell: str) -> str:
    instances = {instance.card: instance for instance in model_instances(cell)[0]}
    lines = []
    for switch in models:
        drain, source = instances[switch.card].nodes[0], instances[switch.card].nodes[2]
        lines.append(f".model {switch.card} badsel_switch ron={switch.ron:.6g} con={switch.con:.6g}"
                     f" coff={switch.coff:.6g}"
                     f" cjd={switch.cj[drain]:.6g} cjs={switch.cj[source]:.6g}"
                     f" cbdon={switch.cbon[drain]:.6g} cbson={switch.cbon[source]:.6g}"
                     f" rjund={switch.rjunction:.6g} rjuns={switch.rjunction:.6g}"
                     f" rbulk={switch.rbulk:.6g} rwell={switch.rwell:.6g}"
                     f" cgon={switch.cgon:.6g} cgoff={switch.cgoff:.6g}"
                     f" cgbon={switch.cgbon:.6g} cgboff={switch.cgboff:.6g}"
                     f" rgate={switch.rgate:.6g} rg={switch.rg:.6g}"
                     f" crgon={switch.crgon:.6g} crgoff={switch.crgoff:.6g}"
                     f" crcon={switch.crcon:.6g} crcoff={switch.crcoff:.6g}")
    return "\n".join(lines)


def wiring(netlist: str, cell: str, ports: list[str]) -> str:
    """The capacitors of a drawn core between the nets of its model core.

    A net that no model net matches is kept inside only while no device
    touches it (a floating metal piece); anything else fails.
    """
    body = _body(netlist, cell)
    device_nets = {node for words in body[1:] if words[0][0] in "xXmM"
                   for node in words[1:] if "=" not in node}
    elements = []
    for words in body[1:]:
        if words[0][0] not in "cCrR":
            continue
        for net in words[1:3]:
            if net not in ports and net != "0" and net in device_nets:
                raise MeasurementError(f"{cell}: wiring reaches net {net}, which the model core lacks")
        elements.append(" ".join(words[:4]))
    return "\n".join([f".subckt wiring_{cell} {' '.join(ports)}",
                      f"* {len(elements)} elements from the netlist",
                      *elements,
                      f".ends wiring_{cell}"])


def library(netlist: str, models: dict[str, list[SwitchModel]]) -> str:
    parts = ["* Switch cards and drawn wiring, written by badsel.model"]
    for cell in models:
        _, ports = model_instances(cell)
        parts.append(cards(models[cell], cell))
        parts.append(wiring(netlist, cell, ports))
    return "\n\n".join(parts) + "\n"


def to_json(models: dict[str, list[SwitchModel]]) -> str:
    return json.dumps({cell: [dataclasses.asdict(model) for model in found]
                       for cell, found in models.items()}, indent=1)


def from_json(text: str) -> dict[str, list[SwitchModel]]:
    data = json.loads(text)
    return {cell: [SwitchModel(**model) for model in found] for cell, found in data.items()}


# ============================================================================
# Top cell: state pins and model cores from its netlist
# ============================================================================

@dataclasses.dataclass
class Top:
    name:  str
    bits:  int
    cells: tuple[str, ...]

    @property
    def states(self) -> int:
        return 2 ** self.bits

    @property
    def netlist(self) -> pathlib.Path:
        return ROOT / "spice" / f"{self.name}.spice"


_INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
_PIN     = re.compile(r"^b(\d+)$")


def _subcircuits(path: pathlib.Path, found: dict) -> None:
    """Subcircuit ports and instantiated cells of a file and its includes."""
    current = None
    for line in switches.joined_lines(path.read_text()):
        words = line.split()
        include = _INCLUDE.match(line)
        if include:
            _subcircuits(ROOT / include.group(1), found)
        elif words[0].lower() == ".subckt":
            current = found.setdefault(words[1], {"ports": words[2:], "cells": []})
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None and words[0][0] in "xX":
            current["cells"].append([word for word in words[1:] if "=" not in word][-1])


def read_top(name: str) -> Top:
    """State bits from the pins b0, b1, ... of the top, and the model cores it reaches."""
    path = ROOT / "spice" / f"{name}.spice"
    if not path.exists():
        raise MeasurementError(f"no top cell {name}: {path} is missing")
    found: dict = {}
    _subcircuits(path, found)
    if name not in found:
        raise MeasurementError(f"{path} defines no subcircuit {name}")
    pins = sorted(int(match.group(1)) for port in found[name]["ports"] if (match := _PIN.match(port)))
    if not pins or pins != list(range(len(pins))):
        raise MeasurementError(f"{name}: state pins must be b0 to bN, found {pins}")

    cores = [words[1] for words in (line.split() for line in switches.joined_lines(CORES.read_text()))
             if words[0].lower() == ".subckt"]
    reached, queue = set(), [name]
    while queue:
        cell = queue.pop()
        for child in found.get(cell, {"cells": []})["cells"]:
            if child not in reached:
                reached.add(child)
                queue.append(child)
    cells = tuple(cell for cell in cores if cell in reached)
    if not cells:
        raise MeasurementError(f"{name} reaches no model core of {CORES.name}")
    return Top(name, len(pins), cells)


# ============================================================================
# Decks
# ============================================================================

def fixture(vdd: float, sweeps, directions: int = 2, top: Top | None = None) -> str:
    """The shifter between 50-ohm ports in every state, each port driven in
    turn (or port 1 alone, with one direction)."""
    top = top or read_top(TOP)
    analyses = "\n".join(
        f"    ac lin {points} {start:.6g} {stop:.6g}\n    write sparams.raw v(rfin) v(rfout)"
        for start, stop, points in sweeps)
    levels = "\n".join(f"vb{bit:<3d} p{bit} 0  dc 0" for bit in range(top.bits))
    setters = "\n".join(f"  alter vb{bit} dc = {vdd:.6g}*(floor(state/{2**bit}) - 2*floor(state/{2**(bit + 1)}))"
                         for bit in range(top.bits))
    resistors = "\n".join(f"rb{bit:<3d} p{bit} b{bit} 100" for bit in range(top.bits))
    pins = " ".join(f"b{bit}" for bit in range(top.bits))
    return f"""
.param vdd={vdd}

* pins through 100 ohm, code 0 to {top.states - 1}, b0 lowest
{levels}
{resistors}
vsup  vdd 0 {{vdd}}

vp1   s1 0  dc 0 ac 1
vp2   s2 0  dc 0 ac 0
rp1   s1 rfin  50
rp2   s2 rfout 50

xdut  rfin rfout {pins} vdd 0 {top.name}

.control
* alter, not alterparam and reset: every reset of the extracted netlist
* keeps about 80 MB, 5 GB over the 64 runs of the five-bit top
set filetype=binary
set appendwrite
save v(rfin) v(rfout)
let state = 0
while state < {top.states}
{setters}
  let direction = 0
  while direction < {directions}
    alter vp1 ac = 1 - direction
    alter vp2 ac = direction
{analyses}
    let direction = direction + 1
  end
  let state = state + 1
end
.endc
.end
"""


def transistor_deck(header: str, netlist: pathlib.Path, vdd: float, sweeps,
                    top: Top | None = None) -> str:
    top = top or read_top(TOP)
    return (f"* transistor cascade\n{header}\n.include {netlist}\n"
            f".include {top.netlist}\n" + fixture(vdd, sweeps, top=top))


def model_deck(library_file: pathlib.Path, vdd: float, sweeps, directions: int = 2,
               top: Top | None = None) -> str:
    top = top or read_top(TOP)
    for osdi in OSDI:
        if not osdi.exists():
            raise MeasurementError(f"{osdi} is missing; run make model")
    loads = "\n".join(f"pre_osdi {osdi}" for osdi in OSDI)
    deck = (f"* Verilog-A model\n.control\n{loads}\n.endc\n.include {library_file}\n"
            f".include {CORES}\n.include {top.netlist}\n"
            + fixture(vdd, sweeps, directions, top))
    return deck.replace(".control\nset filetype", ".control\nset num_threads=1\nset filetype", 1)


def run_deck(deck: str, folder: pathlib.Path, name: str, expected: int) -> list:
    """Run a deck that writes sparams.raw and return its analyses."""
    (folder / f"{name}.sp").write_text(deck)
    raw = folder / "sparams.raw"
    raw.unlink(missing_ok=True)
    # Outside the sign-off tool the folder gets its own start-up file, since
    # the spice/ decks include each other from the project root
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( {ROOT} )\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    ngspice.run(name, folder, environment)
    plots = read_raw(raw)
    if len(plots) != expected:
        raise MeasurementError(f"{name}: {len(plots)} analyses, expected {expected}")
    return plots


def simulate(deck: str, folder: pathlib.Path, name: str, sweeps, states: int = measure.STATES) -> list:
    """S-parameters of every state, one list of networks a sweep."""
    count = len(sweeps)
    plots = run_deck(deck, folder, name, 2 * states * count)
    return [networks(plots[index::count], states) for index in range(count)]


def forward_s21(deck: str, folder: pathlib.Path, name: str) -> np.ndarray:
    """S21 of the 16 states from a deck that drives port 1 alone, one sweep."""
    plots = run_deck(deck, folder, name, measure.STATES)
    frequency = plots[0].vector("frequency").real
    for plot in plots:
        if not np.array_equal(plot.vector("frequency").real, frequency):
            raise MeasurementError("frequency grids differ between analyses")
    return np.array([2 * plot.vector("v(rfout)") for plot in plots])


# ============================================================================
# Figures
# ============================================================================

def agreement(model_s21, transistor_s21) -> np.ndarray:
    """Relative phase of the model minus that of the transistors, each state."""
    states = len(model_s21)
    return measure.wrap_180(measure.relative_phase_deg(model_s21, bits=_bits(states))
                            - measure.relative_phase_deg(transistor_s21, bits=_bits(states)))


def loss_db(s21) -> np.ndarray:
    return -20 * np.log10(np.abs(s21))


def check_states(s21, name: str, half_turn: bool = True, states: int = measure.STATES) -> None:
    """Fail on a run whose states did not all change.

    A failed alter leaves the old code in place, and a transistor run
    and a model run stuck alike would agree to 0 degrees. The middle state
    alone switches the 180-degree bit, so in band it lies near 180 degrees.
    """
    s21 = np.asarray(s21)
    if s21.ndim == 1:
        s21 = s21[:, None]
    if s21.shape[0] != states or not np.all(np.isfinite(s21)):
        raise MeasurementError(f"{name}: S21 of {s21.shape[0]} states, or not finite")
    scale = np.abs(s21).mean(axis=0)
    for first in range(states):
        for second in range(first + 1, states):
            # Across a wide sweep two states can cross at one frequency,
            # so a stuck state is one that equals another everywhere
            gap = np.max(np.abs(s21[first] - s21[second]) / scale)
            if gap < 0.01:
                raise MeasurementError(f"{name}: states {first} and {second} give one S21")
    if half_turn:
        half = states // 2
        offset = np.abs(measure.wrap_180(measure.relative_phase_deg(s21, bits=_bits(states))[half] - 180))
        if np.max(offset) > 45:
            raise MeasurementError(f"{name}: state {half} lies {np.max(offset):.1f} degrees from 180")


# ============================================================================
# Command
# ============================================================================

def _environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                float(os.environ["SIGNOFF_VDD"]),
                pathlib.Path(os.environ["SIGNOFF_DIR"]),
                os.environ.get("SIGNOFF_CORNER", ""))
    except KeyError as error:
        raise MeasurementError(f"missing {error}: run under the sign-off tool") from None


def build(header: str, netlist_file: pathlib.Path, vdd: float, folder: pathlib.Path,
          cells=CELLS) -> tuple[pathlib.Path, dict]:
    netlist = netlist_file.read_text()
    models = {cell: core_models(header, netlist, cell, vdd, folder) for cell in cells}
    library_file = folder / "model.lib"
    library_file.write_text(library(netlist, models))
    (folder / "model.json").write_text(to_json(models))

    print("switch            ron_ohm  coff_ff  con_ff  cgon_ff  cgoff_ff  rg_kohm  crg_ff  rbulk_ohm"
          "  junctions_ff (channel bulk on)")
    for cell in cells:
        for switch in models[cell]:
            junctions = "  ".join(f"{net} {value * 1e15:.2f} ({switch.cbon[net] * 1e15:.2f})"
                                  for net, value in switch.cj.items())
            print(f"{switch.card:16s}  {switch.ron:7.3f}  {switch.coff * 1e15:7.2f}  {switch.con * 1e15:6.2f}  "
                  f"{switch.cgon * 1e15:7.1f}  {switch.cgoff * 1e15:8.1f}  {switch.rg / 1e3:7.2f}  "
                  f"{switch.crgoff * 1e15:6.2f}  {switch.rbulk:9.1f}  {junctions}")
    return library_file, models


def bench(top: Top) -> int:
    header, netlist_file, vdd, folder, _ = _environment()
    library_file, _ = build(header, netlist_file, vdd, folder, top.cells)

    states = top.states
    transistors, = simulate(transistor_deck(header, netlist_file, vdd, [CENTRE], top),
                            folder, "transistors", [CENTRE], states)
    centre, band = simulate(model_deck(library_file, vdd, [CENTRE, BAND], top=top),
                            folder, "model", [CENTRE, BAND], states)

    model_s21 = stack(centre, 1, 0)[:, 0]
    transistor_s21 = stack(transistors, 1, 0)[:, 0]
    check_states(model_s21, "model", states=states)
    check_states(transistor_s21, "transistors", states=states)
    check_states(stack(band, 1, 0), "model band", states=states)
    difference = agreement(model_s21, transistor_s21)
    model_phase = measure.relative_phase_deg(model_s21, bits=top.bits)
    transistor_phase = measure.relative_phase_deg(transistor_s21, bits=top.bits)

    print("state  transistors_deg  model_deg  difference_deg  transistors_db  model_db  (13.6 GHz)")
    for state in range(states):
        print(f"{state:5d}  {transistor_phase[state]:15.3f}  {model_phase[state]:9.3f}  "
              f"{difference[state]:14.3f}  {loss_db(transistor_s21)[state]:14.3f}  "
              f"{loss_db(model_s21)[state]:8.3f}")

    rms, _ = measure.rms_phase_error_deg(stack(band, 1, 0), bits=top.bits)
    print(f"phase_agreement_deg = {np.max(np.abs(difference)):.6g}")
    print(f"loss_agreement_db = {np.max(np.abs(loss_db(model_s21) - loss_db(transistor_s21))):.6g}")
    print(f"rms_phase_error_deg = {rms:.6g}")
    print(f"transistor_rms_state_error_deg = "
          f"{np.sqrt(np.mean(measure.phase_error_deg(transistor_s21, bits=top.bits)**2)):.6g}")
    return 0


def parameters(top: Top) -> int:
    header, netlist_file, vdd, folder, _ = _environment()
    _, models = build(header, netlist_file, vdd, folder, top.cells)
    print(f"switch_count = {sum(len(found) for found in models.values())}")
    return 0


# Typical sections and their statistical ones, by library file. The kit's
# HV MOS and HBT sections stay typical, because the cores use neither.
STATISTICAL = {"cornerMOSlv.lib": ("mos_tt", "mos_tt_stat"),
               "cornerRES.lib":   ("res_typ", "res_typ_stat"),
               "cornerCAP.lib":   ("cap_typ", "cap_typ_stat")}
TYPICAL     = {"cornerMOShv.lib": "mos_tt", "cornerHBT.lib": "hbt_typ"}

_LIBRARY = re.compile(r"^\.lib\s+(\S+)\s+(\w+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def statistical_header(header: str) -> str:
    """The typical header with the kit's global statistical sections.

    A sample header of the sign-off tool loads the mismatch sections; they
    are replaced as well, so that the seed of the sample sets one global
    draw, the same in every process of the sample.
    """
    swapped = set()

    def swap(match):
        path, section = match.group(1), match.group(2)
        name = pathlib.Path(path).name
        if name in STATISTICAL:
            typical, statistical = STATISTICAL[name]
            if section not in (typical, typical + "_mismatch"):
                raise MeasurementError(f"{name} section {section} is not the typical one")
            swapped.add(name)
            return f".lib {path} {statistical}"
        if name in TYPICAL and section == TYPICAL[name] + "_mismatch":
            return f".lib {path} {TYPICAL[name]}"
        return match.group(0)

    result = _LIBRARY.sub(swap, header)
    missing = sorted(set(STATISTICAL) - swapped)
    if missing:
        raise MeasurementError(f"the header loads no {', '.join(missing)}")
    if re.search(r"_mismatch\b", result):
        raise MeasurementError("the statistical header still loads a mismatch section")
    if len(re.findall(r"^\.option\s+seed\s*=", result, re.IGNORECASE | re.MULTILINE)) != 1:
        raise MeasurementError("the statistical header needs exactly one seed line")
    return result


def process(top: Top) -> int:
    header, netlist_file, vdd, folder, corner = _environment()
    if corner != "tt":
        raise MeasurementError(f"the statistical libraries are centred on tt, not {corner}")
    if abs(vdd - 1.2) > 1e-6 or not re.search(r"^\.temp\s+27[ \t]*$", header, re.MULTILINE):
        raise MeasurementError("the statistical draw is taken at 1.20 V and 27 C only")
    header = statistical_header(header)
    (folder / "statistical.spice").write_text(header)
    _, models = build(header, netlist_file, vdd, folder, top.cells)
    print(f"switch_count = {sum(len(found) for found in models.values())}")
    return 0


SWEEP_COLUMNS = ("corner", "state", "frequency_ghz", "relative_phase_deg", "phase_error_deg",
                 "loss_db", "s11_db", "s22_db")


def sweep_rows(corner: str, states) -> list[str]:
    """One CSV row a state and frequency."""
    frequency = states[0].f
    s21 = stack(states, 1, 0)
    s11 = stack(states, 0, 0)
    s22 = stack(states, 1, 1)
    relative = measure.relative_phase_deg(s21, bits=_bits(len(states)))
    error = measure.phase_error_deg(s21, bits=_bits(len(states)))
    rows = []
    for state in range(len(states)):
        for index, hertz in enumerate(frequency):
            rows.append(f"{corner},{state},{hertz / 1e9:.4f},{relative[state, index]:.4f},"
                        f"{error[state, index]:.4f},{loss_db(s21[state, index]):.4f},"
                        f"{20 * np.log10(abs(s11[state, index])):.3f},"
                        f"{20 * np.log10(abs(s22[state, index])):.3f}")
    return rows


def sweep(top: Top) -> int:
    header, netlist_file, vdd, folder, corner = _environment()
    library_file, _ = build(header, netlist_file, vdd, folder, top.cells)

    states = top.states
    wide, = simulate(model_deck(library_file, vdd, [WIDE], top=top), folder, "model", [WIDE], states)
    check_states(stack(wide, 1, 0), "model wide", half_turn=False, states=states)
    (folder / "sweep.csv").write_text("\n".join([",".join(SWEEP_COLUMNS), *sweep_rows(corner, wide)]) + "\n")

    # Model against transistors at both ends of the sweep and at its centre
    transistors = simulate(transistor_deck(header, netlist_file, vdd, CHECKS, top), folder,
                           "transistors", CHECKS, states)
    models = simulate(model_deck(library_file, vdd, CHECKS, top=top), folder, "edges", CHECKS, states)
    print("state  " + "  ".join(f"difference_{start / 1e9:g}GHz_deg" for start, _, _ in CHECKS))
    for (start, _, _), model, transistor in zip(CHECKS, models, transistors):
        check_states(stack(model, 1, 0), f"model at {start / 1e9:g} GHz", half_turn=False, states=states)
        check_states(stack(transistor, 1, 0), f"transistors at {start / 1e9:g} GHz", half_turn=False,
                     states=states)
    differences = [agreement(stack(model, 1, 0)[:, 0], stack(transistor, 1, 0)[:, 0])
                   for model, transistor in zip(models, transistors)]
    for state in range(states):
        print(f"{state:5d}  " + "  ".join(f"{difference[state]:22.3f}" for difference in differences))
    for (start, _, _), difference in zip(CHECKS, differences):
        name = f"{start / 1e9:g}".replace(".", "g")
        print(f"agreement_{name}ghz_deg = {np.max(np.abs(difference)):.6g}")

    frequency = wide[0].f
    error = measure.phase_error_deg(stack(wide, 1, 0), bits=top.bits)
    rms = np.sqrt(np.mean(error**2, axis=0))
    band = (frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)
    print(f"rms_phase_error_band_deg = {rms[band].max():.6g}")
    print(f"rms_phase_error_wide_deg = {rms.max():.6g}")
    print(f"sweep_points = {len(frequency)}")
    return 0


MODES = {"bench": bench, "parameters": parameters, "process": process, "sweep": sweep}


def main() -> int:
    """python3 -m badsel.model [MODE] [TOP], by default the bench on badsel."""
    words = sys.argv[1:]
    mode = words.pop(0) if words and words[0] in MODES else "bench"
    if len(words) > 1 or (words and not re.fullmatch(r"\w+", words[0])):
        print(f"model: usage: python3 -m badsel.model [{'|'.join(MODES)}] [TOP]", file=sys.stderr)
        return 2
    try:
        return MODES[mode](read_top(words[0] if words else TOP))
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
