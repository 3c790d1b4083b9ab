# ----------------------------------------------------------------------------
# spiral.py   Drawn view of an octagonal TopMetal2 spiral
# ----------------------------------------------------------------------------
"""Inductance, loss and capacitance of the kit's octagonal spiral cell.

A spiral is given as the kit's inductor2 cell gives it: turn width, spacing,
inner diameter (across the flats) and turns, all in micrometres. The
inductance is the current-sheet expression of Mohan, Hershenson, Boyd and
Lee ("Simple accurate expressions for planar spiral inductances", section
III), the capacitance a hand count at the kit's Magic coefficients, and the
form a ladder of equal sections. spice/spiral.spice carries the same
equations for the simulator, and a test holds the two together.

The substrate is a lossless plane, as in Magic, so the view is optimistic on
loss.
"""

from __future__ import annotations

import dataclasses
import math
import sys

import numpy as np

MU0       = 4e-7 * math.pi
CENTRE_HZ = 13.6e9
Q_SPEC    = 15.0
SECTIONS  = 4
TAN8      = math.tan(math.pi / 8)

# current-sheet coefficients of an octagon
C1, C2, C3, C4 = 1.07, 2.29, 0.00, 0.19

# TopMetal2 and TopMetal1, F per um^2 and F per um (kit's Magic rules)
TM2_AREA      = 3.233e-18
TM2_EDGE      = 31.175e-18
TM2_SIDE      = 227.323e-18     # divided by (spacing + TM2_SIDE_GAP)
TM2_SIDE_GAP  = 1.893
TM2_OVER_TM1  = 12.965e-18
TM1_AREA      = 5.649e-18
TM1_EDGE      = 37.383e-18

# TopMetal2 sheet, SG13G2 Process Specification, section 2.13
TM2_SHEET     = 0.011           # ohm per square
TM2_THICK     = 3.0             # um
TM2_TC1       = 3.8e-3          # per K

# Fraction of the edge term kept by an edge that faces the next turn. Magic
# on the kit's cell keeps 0.085 on the straight sides and all of it on the
# diagonal ones; 0.534 fits both together (spiral cell record).
SHIELD        = 0.534

# the cell's two straight leads
LEAD_LENGTH   = 30.0            # um each


class SpiralError(ValueError):
    """A geometry that the cell cannot draw or that has no solution."""


@dataclasses.dataclass(frozen=True)
class Geometry:
    width: float
    spacing: float
    inner: float
    turns: int

    def __post_init__(self):
        if self.turns < 1 or int(self.turns) != self.turns:
            raise SpiralError(f"turns must be a whole number of at least 1, not {self.turns}")
        if min(self.width, self.spacing, self.inner) <= 0:
            raise SpiralError(f"geometry {self} has a width, spacing or diameter of zero or less")

    # outline ----------------------------------------------------------------

    @property
    def outer(self) -> float:
        return self.inner + 2 * self.turns * self.width + 2 * (self.turns - 1) * self.spacing

    @property
    def fill(self) -> float:
        return (self.outer - self.inner) / (self.outer + self.inner)

    @property
    def length(self) -> float:
        """Centre-line length of the winding, um."""
        n, w, s, d = self.turns, self.width, self.spacing, self.inner
        return 8 * TAN8 * (n * (d + w) + n * (n - 1) * (w + s))

    @property
    def facing(self) -> float:
        """Length of the track edges that face a neighbouring turn, um."""
        n, w, s, d = self.turns, self.width, self.spacing, self.inner
        return 8 * TAN8 * (2 * (n - 1) * (d + 2 * w + s) + 2 * (w + s) * (n - 1) * (n - 2))

    @property
    def crossings(self) -> int:
        """Turn-to-turn crossings over the underpass."""
        return self.turns - 1

    @property
    def underpasses(self) -> int:
        """TopMetal1 bridges, those of the leads included."""
        return 2 * self.turns - 1 if self.turns > 1 else 0

    # inductance and loss ----------------------------------------------------

    @property
    def inductance(self) -> float:
        """Current-sheet inductance, H."""
        average = (self.outer + self.inner) / 2 * 1e-6
        rho = self.fill
        return (MU0 * self.turns ** 2 * average * C1 / 2
                * (math.log(C2 / rho) + C3 * rho + C4 * rho ** 2))

    @property
    def resistance(self) -> float:
        """Series resistance of the winding at 13.6 GHz by its own skin depth, ohm."""
        resistivity = TM2_SHEET * TM2_THICK * 1e-6
        depth = math.sqrt(resistivity / (math.pi * CENTRE_HZ * MU0))
        thick = depth * (1 - math.exp(-TM2_THICK * 1e-6 / depth))
        return resistivity * self.length / (self.width * thick)

    @property
    def own_q(self) -> float:
        return 2 * math.pi * CENTRE_HZ * self.inductance / self.resistance

    # capacitance ------------------------------------------------------------

    @property
    def substrate(self) -> float:
        """Capacitance to the substrate of winding, leads and underpass, F."""
        w = self.width
        free = 2 * self.length - self.facing
        winding = (w * self.length * TM2_AREA
                   + (free + SHIELD * self.facing) * TM2_EDGE)
        leads = 2 * LEAD_LENGTH * (w * TM2_AREA + 2 * TM2_EDGE)
        return winding + leads + self.underpasses * self.underpass_substrate

    @property
    def underpass_substrate(self) -> float:
        """TopMetal1 bridge of one crossing to the substrate, F."""
        w, s = self.width, self.spacing
        span = 4 * w + 2 * s
        return w * span * TM1_AREA + 2 * (w + span) * TM1_EDGE

    @property
    def between_turns(self) -> float:
        """Capacitance across the terminals, F.

        Adjacent turns differ by about 1/n of the terminal voltage, so the
        sidewall sum counts 1/n^2 of its value, plus the crossing overlaps.
        """
        side = TM2_SIDE / (self.spacing + TM2_SIDE_GAP) * self.facing / 2
        overlap = self.crossings * 2 * self.width ** 2 * TM2_OVER_TM1
        return side / self.turns ** 2 + overlap


def spec_resistance(henry: float) -> float:
    """Series resistance of the specification's spiral, Q of 15 at 13.6 GHz."""
    return 2 * math.pi * CENTRE_HZ * henry / Q_SPEC


# ============================================================================
# Ladder
# ============================================================================

def ladder_abcd(geometry: Geometry, scale: float, hertz: float,
                sections: int = SECTIONS, substrate_ohm: float = 0.0) -> np.ndarray:
    """ABCD matrix of the drawn view at one frequency.

    Each section is L/n and R/n in series, with the substrate capacitance
    spread C/2n, C/n, ..., C/2n over the nodes, and the capacitance between
    turns across the whole.
    """
    omega = 2 * math.pi * hertz
    series = (spec_resistance(geometry.inductance) + 1j * omega * geometry.inductance) / sections
    shunt = scale * geometry.substrate / sections

    def admittance(farads: float) -> complex:
        if farads == 0:
            return 0j
        return 1 / (substrate_ohm + 1 / (1j * omega * farads))

    abcd = np.eye(2, dtype=complex)
    for index in range(sections + 1):
        weight = 0.5 if index in (0, sections) else 1.0
        abcd = abcd @ np.array([[1, 0], [admittance(weight * shunt), 1]])
        if index < sections:
            abcd = abcd @ np.array([[1, series], [0, 1]])

    # bridging capacitance in parallel: add Y-matrices
    y = abcd_to_y(abcd)
    bridge = 1j * omega * scale * geometry.between_turns
    y = y + bridge * np.array([[1, -1], [-1, 1]])
    return y_to_abcd(y)


def abcd_to_y(abcd: np.ndarray) -> np.ndarray:
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return np.array([[d / b, (b * c - a * d) / b], [-1 / b, a / b]])


def y_to_abcd(y: np.ndarray) -> np.ndarray:
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    return np.array([[-y22 / y21, -1 / y21], [(y12 * y21 - y11 * y22) / y21, -y11 / y21]])


def effective(geometry: Geometry, scale: float = 1.0,
              hertz: float = CENTRE_HZ) -> tuple[float, float]:
    """Series inductance and Q of the drawn view at one frequency, from -1/Y21."""
    y = abcd_to_y(ladder_abcd(geometry, scale, hertz))
    impedance = -1 / y[1, 0]
    omega = 2 * math.pi * hertz
    return impedance.imag / omega, impedance.imag / impedance.real


# ============================================================================
# Geometry for an inductance
# ============================================================================

def inner_for(henry: float, width: float, spacing: float, turns: int) -> float:
    """Inner diameter that gives the inductance, um, by bisection."""
    low, high = 1.0, 5000.0
    if not Geometry(width, spacing, low, turns).inductance < henry < Geometry(width, spacing, high, turns).inductance:
        raise SpiralError(f"{henry * 1e9:.4g} nH is out of reach at w={width} s={spacing} n={turns}")
    for _ in range(200):
        middle = (low + high) / 2
        if Geometry(width, spacing, middle, turns).inductance < henry:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def spice_line(name: str, nodes: tuple[str, str], geometry: Geometry) -> str:
    return (f"{name:<6} {nodes[0]:<4} {nodes[1]:<4} vss spiral  w={geometry.width:g}u "
            f"s={geometry.spacing:g}u d={geometry.inner:.2f}u nr={geometry.turns}")


def netlist_spirals(text: str) -> list[tuple[str, str, tuple[str, str], Geometry]]:
    """Every spiral instance of a bit netlist with its nodes and geometry."""
    found, inside = [], None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
        elif words[0].lower().startswith(".ends"):
            inside = None
        elif inside and len(words) > 4 and words[4] == "spiral":
            values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            try:
                geometry = Geometry(*(float(values[key].rstrip("u")) for key in ("w", "s", "d")),
                                    int(values["nr"]))
            except (KeyError, ValueError) as error:
                raise SpiralError(f"{inside} {words[0]}: no geometry in '{line.strip()}'") from error
            found.append((inside, words[0], (words[1], words[2]), geometry))
    return found


def table(paths: list[str]) -> list[str]:
    lines = [f"{'bit':<8} {'spiral':<6} {'nodes':<8} {'w_um':>5} {'s_um':>5} {'d_um':>7} {'turns':>5} "
             f"{'outer_um':>8} {'l_nh':>7} {'leff_nh':>7} {'q_own':>6} {'c_sub_ff':>8} {'c_turn_ff':>9}"]
    for path in paths:
        with open(path) as netlist:
            for bit, name, nodes, geometry in netlist_spirals(netlist.read()):
                inductance, _ = effective(geometry)
                lines.append(
                    f"{bit:<8} {name:<6} {'-'.join(nodes):<8} {geometry.width:5g} {geometry.spacing:5g} "
                    f"{geometry.inner:7.2f} {geometry.turns:5d} {geometry.outer:8.1f} "
                    f"{geometry.inductance * 1e9:7.4f} {inductance * 1e9:7.4f} {geometry.own_q:6.1f} "
                    f"{geometry.substrate * 1e15:8.1f} {geometry.between_turns * 1e15:9.2f}")
    return lines


def main(argv: list[str]) -> int:
    if len(argv) > 2 and argv[1] == "table":
        print("\n".join(table(argv[2:])))
        return 0
    if len(argv) != 5:
        print("usage: python3 -m badsel.spiral NH WIDTH SPACING TURNS\n"
              "       python3 -m badsel.spiral table NETLIST...", file=sys.stderr)
        return 2
    henry, width, spacing, turns = float(argv[1]) * 1e-9, float(argv[2]), float(argv[3]), int(argv[4])
    geometry = Geometry(width, spacing, round(inner_for(henry, width, spacing, turns), 2), turns)
    inductance, quality = effective(geometry)
    print(f"d {geometry.inner:.2f} um  outer {geometry.outer:.1f} um  L {geometry.inductance * 1e9:.4f} nH  "
          f"own Q {geometry.own_q:.1f}  substrate {geometry.substrate * 1e15:.1f} fF  "
          f"across {geometry.between_turns * 1e15:.2f} fF  L_eff {inductance * 1e9:.4f} nH  Q_eff {quality:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
