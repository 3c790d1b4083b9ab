# ----------------------------------------------------------------------------
# fingers.py   Unit switch figures against finger width
# ----------------------------------------------------------------------------
"""Run by `signoff sim design/records.toml fingers --corner CORNER`.

A 120 um switch as single-finger RF units of 4, 6, 8 and 10 um through one
rhigh gate resistor. Each unit copies the first switch unit of the drawn
core_180, with its diffusion area and perimeter scaled to the finger
width. Prints one row a finger width.
"""

from __future__ import annotations

import os
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from badsel import model, switches                 # noqa: E402
from badsel.measure import MeasurementError        # noqa: E402

TOTAL_UM = 120
WIDTHS   = (4, 6, 8, 10)
PITCH_UM = 1.53     # ring stripe to ring stripe across a unit
RING_UM  = 1.18     # ring stripe centres past the finger ends, both sides


def drawn_unit(netlist: str) -> switches.Device:
    """The first switch unit of core_180, which must be one RF finger."""
    unit = switches.switches(switches.subcircuit(netlist, "core_180"))[0].fingers[0]
    if unit.params.get("rfmode") != "1" or unit.params.get("ng", "1") != "1":
        raise MeasurementError(f"{unit.name} is not a single-finger RF unit: {unit.params}")
    return unit


def unit_switch(template: switches.Device, width: float) -> switches.Switch:
    """TOTAL_UM of switch as units of one finger width, diffusion scaled."""
    drawn = switches.spice_number(template.params["w"]) * 1e6
    diffusion = switches.spice_number(template.params["as"]) * 1e12 / drawn
    perimeter = (switches.spice_number(template.params["ps"]) * 1e6 - 2 * drawn) / 2
    params = dict(template.params, w=f"{width}u", ng="1", **{
        "as": f"{width * diffusion:.4g}p", "ad": f"{width * diffusion:.4g}p",
        "ps": f"{2 * (width + perimeter):.4g}u", "pd": f"{2 * (width + perimeter):.4g}u"})
    units = [switches.Device(f"xunit{index}", ["d", "g", "s", "vss"], switches.SWITCH, params)
             for index in range(TOTAL_UM // width)]
    resistor = switches.Device("xrg", ["ctl", "g", "vss"], switches.RESISTOR, {"w": "0.5u", "l": "4u"})
    return switches.Switch("g", units, resistor)


def quality(admittance: complex) -> float:
    return admittance.imag / admittance.real


def main() -> int:
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as error:
        print(f"fingers: missing {error}: run under the sign-off tool", file=sys.stderr)
        return 2

    print("finger_um  units  ron_ohm  coff_ff  fc_ghz  cj_ff  cj_q  rbulk_ohm  cgon_ff  area_um2")
    try:
        template = drawn_unit(netlist)
        for width in WIDTHS:
            switch = unit_switch(template, width)
            found = switches.measure(header, switch, vdd, folder)
            rg = switches.resistor_ohm(header, switch, folder)
            values = model.deembed(found, rg, ("d", "s"))

            # Coff with both ends at AC ground and the drain junction with
            # the source grounded, gate resistor in place
            coff = -found.y_off[1, 0].imag / switches.OMEGA
            junction = found.y_off[0, 0] + found.y_off[1, 0]
            cutoff = 1 / (2 * math.pi * values["ron"] * coff)
            area = len(switch.fingers) * PITCH_UM * (width + RING_UM)
            print(f"{width:9d}  {len(switch.fingers):5d}  {values['ron']:7.3f}  "
                  f"{coff * 1e15:7.2f}  {cutoff / 1e9:6.0f}  "
                  f"{junction.imag / switches.OMEGA * 1e15:5.1f}  {quality(junction):4.1f}  "
                  f"{values['rbulkoff']:9.1f}  {found.cg_on * 1e15:7.1f}  {area:8.0f}")
            print(f"w{width}_ron_ohm = {values['ron']:.6g}")
            print(f"w{width}_cj_q = {quality(junction):.6g}")
    except MeasurementError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
