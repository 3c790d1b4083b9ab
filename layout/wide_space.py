# ----------------------------------------------------------------------------
# wide_space.py   Space beside a wide line, inside one metal polygon
# ----------------------------------------------------------------------------
"""Measure the kit's wide-line spaces where both sides are one polygon.

M1.e, M1.f, Mn.e and Mn.f ask more space beside a line wider than a bound
over a parallel run longer than a bound. The kit's deck measures them
between the wide part of a metal and the rest of that metal as two layers,
and so passes a gap that opens inside one merged polygon, such as a wide
plate beside a spine that it joins elsewhere. The sign-off's DRC, which
runs that deck, passed a 0.5 um gap of this kind beside a 21.2 um Metal5
plate. This script measures the gaps inside each merged polygon of Metal1
to Metal5, with the values of the kit's rule table under PDK_ROOT; the
gaps between polygons are left to the deck.

    python3 layout/wide_space.py CORE.gds ...

Exit 0 when no gap is short, 1 when one is (each printed), 2 when a file
or the rule table can't be read.
"""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

TABLE = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# Metal name, GDS layer and the prefix of its rules in the table
METALS = [
    ("M1", (8, 0), "M1"),
    ("M2", (10, 0), "Mn"),
    ("M3", (30, 0), "Mn"),
    ("M4", (50, 0), "Mn"),
    ("M5", (67, 0), "Mn"),
]


class SpaceError(Exception):
    pass


def rules(pdk_root):
    """Space, line width and parallel run of rules e and f, in um, per prefix."""
    path = Path(pdk_root) / TABLE
    try:
        table = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SpaceError(f"rule table {path} can't be read ({error})") from None
    values = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(values, dict):
        raise SpaceError(f"rule table {path} has no drc_rules")
    found = {}
    for prefix in ("M1", "Mn"):
        for rule in ("e", "f"):
            keys = [f"{prefix}_{rule}", f"{prefix}_{rule}_w", f"{prefix}_{rule}_cr"]
            missing = [key for key in keys if key not in values]
            if missing:
                raise SpaceError(f"rule table {path} has no {', '.join(missing)}")
            found[prefix, rule] = tuple(float(values[key]) for key in keys)
    return found


def on_wide(edge, wide_edges):
    """Length of an edge that lies on the outline of the wide part."""
    return (db.Edges([edge]) & wide_edges).length()


def short_gaps(path, table):
    """Each gap inside one polygon that is under its rule, as text."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpaceError(f"{path} can't be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SpaceError(f"{path} has {len(tops)} top cells, not one")
    top, um = tops[0], layout.dbu

    found = []
    for name, (number, datatype), prefix in METALS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        for rule in ("e", "f"):
            space, width, run = table[prefix, rule]
            half = round(width / 2 / um)
            wide_edges = metal.sized(-half).sized(half).edges()
            if wide_edges.is_empty():
                continue
            # Gaps of one polygon, over a run longer than the rule's,
            # kept where one side is the wide line itself
            pairs = metal.notch_check(round(space / um), False, db.Metrics.Projection,
                                      None, round(run / um) + 1, None)
            for pair in pairs.each():
                beside = max(on_wide(pair.first, wide_edges), on_wide(pair.second, wide_edges))
                if beside * um <= run:
                    continue
                centre = pair.bbox().center()
                found.append(f"{path.name}: {name}.{rule}: {pair.distance() * um:.3f} um at "
                             f"({centre.x * um:.3f}, {centre.y * um:.3f}) beside a line wider "
                             f"than {width} um over {beside * um:.2f} um; the kit asks {space} um")
    return found


def main(argv) -> int:
    if not argv:
        print("usage: wide_space.py CORE.gds ...", file=sys.stderr)
        return 2
    try:
        table = rules(os.environ.get("PDK_ROOT", "/opt/pdk"))
        found = []
        for name in argv:
            path = Path(name)
            if not path.is_file():
                raise SpaceError(f"{path} is missing")
            found += short_gaps(path, table)
    except SpaceError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    print(f"wide_space: {len(found)} short gaps in {len(argv)} files")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
