#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spiral_cells.py   Capacitance of the kit's inductor2 cells
# ----------------------------------------------------------------------------
"""Draw the kit's inductor2 cell, extract it in Magic and count it by hand.

    spiral_cells.py > design/spiral_cells.txt

Each geometry is drawn by the kit's own PCell code in KLayout, and Magic
extracts several views of the drawing from build/spiral_cells/. Two pairs of
plain strips, one Manhattan and one at 45 degrees, show how Magic treats
edges that face each other.
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
import os
import pathlib
import subprocess
import sys

import klayout.db as db

ROOT     = pathlib.Path(__file__).resolve().parent.parent
OUT      = ROOT / "build" / "spiral_cells"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT      = PDK_ROOT / "ihp-sg13g2" / "libs.tech"
MAGICRC  = KIT / "magic" / "ihp-sg13g2.magicrc"
PYCELLS  = KIT / "klayout" / "python"
CELL     = "spiral"
WORKERS  = 2
DBU      = 0.001

# Magic extraction rules of the kit, aF/um^2 and aF/um
TM2_AREA     = 3.233
TM2_EDGE     = 31.175
TM1_AREA     = 5.649
TM1_EDGE     = 37.383
TM2_OVER_TM1 = 12.965

# GDS layers
TM1        = (126, 0)
TM1_PIN    = (126, 2)
TM1_TXT    = (126, 25)
TM1_NOFILL = (126, 23)
TV2        = (133, 0)
TM2        = (134, 0)
TM2_PIN    = (134, 2)
TM2_TXT    = (134, 25)
TM2_NOFILL = (134, 23)
IND        = (27, 0)
METAL      = {TM1, TM1_PIN, TV2, TM2, TM2_PIN}

# (w, s, d asked, turns) in um, None for the PCell defaults
GEOMETRIES = (
    (5.0,  2.1, 60.0,  1),
    (5.0,  2.1, 60.0,  2),
    (5.0,  2.1, 60.0,  3),
    (5.0,  2.1, 60.0,  5),
    (10.0, 2.1, 60.0,  2),
    (10.0, 2.1, 120.0, 2),
    (10.0, 2.1, 60.0,  3),
    (10.0, 2.1, 120.0, 3),
    None,
)

# view: (layers kept, None for all; layers dropped; pieces labelled)
VIEWS = {
    "drawn":     (None, set(), False),
    "no_block2": (None, {TM2_NOFILL}, False),
    "no_block1": (None, {TM1_NOFILL}, False),
    "no_blocks": (None, {TM1_NOFILL, TM2_NOFILL}, False),
    "metal":     (METAL, set(), False),
    "tm2":       ({TM2, TM2_PIN}, set(), False),
    "tm1":       ({TM1, TM1_PIN}, set(), True),
    "no_vias":   ({TM1, TM1_PIN, TM2, TM2_PIN}, set(), True),
}

# strip pairs: width, spacing and length in um
STRIP_WIDTH   = 5.0
STRIP_SPACING = 2.1
STRIP_LENGTH  = 50.0


class SpiralError(RuntimeError):
    """A drawing or an extraction that gives no figure."""


# ============================================================================
# Line-by-line sum
# ============================================================================

def line_by_line(region: db.Region, dbu: float, area_coefficient: float,
                 edge_coefficient: float) -> tuple[float, float, float]:
    """Area (um^2), outline (um) and capacitance (fF) of the merged region."""
    merged = region.merged()
    area = merged.area() * dbu * dbu
    outline = merged.perimeter() * dbu
    return area, outline, (area * area_coefficient + outline * edge_coefficient) * 1e-3


def facing_lengths(region: db.Region, dbu: float, spacing: float) -> tuple[float, float]:
    """Outline (um) facing other metal of the layer across the spacing or less,
    as its Manhattan and its diagonal part.

    The region is closed by a little more than half the spacing, which fills
    every such gap, and the outline left inside the closed shape faces metal.
    Sizing mode 3 keeps the acute ends of 45-degree strips, which the default
    mode cuts back by about a micrometre.
    """
    merged = region.merged()
    grow = round((spacing / 2 + 0.05) / dbu)
    closed = merged.sized(grow, grow, 3).sized(-grow, -grow, 3)
    inside = closed.sized(-round(0.01 / dbu))
    manhattan = diagonal = 0.0
    for edge in merged.edges().inside_part(inside).each():
        if edge.dx() == 0 or edge.dy() == 0:
            manhattan += edge.length() * dbu
        else:
            diagonal += edge.length() * dbu
    return manhattan, diagonal


# ============================================================================
# Kit's PCell
# ============================================================================

def kit_library() -> db.Library:
    for folder in (PYCELLS, PYCELLS / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import sg13g2_pycell_lib  # noqa: F401, E402
    library = db.Library.library_by_name("SG13_dev")
    if library is None or "inductor2" not in library.layout().pcell_names():
        raise SpiralError("the kit's PCell library gave no inductor2")
    return library


def pcell_defaults(library: db.Library) -> tuple[float, float, float, int]:
    declaration = library.layout().pcell_declaration("inductor2")
    values = {item.name: item.default for item in declaration.get_parameters()}
    return (micron(values["w"]), micron(values["s"]), micron(values["d"]), int(values["nr_r"]))


def micron(text: str) -> float:
    if not text.endswith("u"):
        raise SpiralError(f"PCell length '{text}' is not in um")
    return float(text[:-1])


def draw(library: db.Library, geometry: tuple[float, float, float, int]) -> db.Layout:
    width, spacing, diameter, turns = geometry
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    parameters = {"w": f"{width:g}u", "s": f"{spacing:g}u", "d": f"{diameter:g}u", "nr_r": turns}
    variant = layout.create_cell("inductor2", "SG13_dev", parameters)
    if variant is None:
        raise SpiralError(f"inductor2 {parameters} was not drawn")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    if layer_region(layout, TM2).is_empty():
        raise SpiralError(f"inductor2 {parameters} holds no TopMetal2")
    return layout


def layer_region(layout: db.Layout, *layers: tuple[int, int]) -> db.Region:
    region = db.Region()
    top = layout.cell(CELL)
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is not None:
            region.insert(top.begin_shapes_rec(index))
    return region.merged()


def drawn_diameter(layout: db.Layout) -> float:
    """Inner diameter across flats, where the centre line of IND meets TopMetal2.

    The PCell raises d to its own minimum for the turns and width, so the
    asked value is not always the drawn one.
    """
    marker = layer_region(layout, IND).bbox()
    centre_y = (marker.top + marker.bottom) // 2
    probe = db.Region(db.Box(0, centre_y - 5, marker.right, centre_y + 5))
    hits = layer_region(layout, TM2) & probe
    if hits.is_empty():
        raise SpiralError("no TopMetal2 on the centre line of the cell")
    return 2 * min(polygon.bbox().left for polygon in hits.each()) * layout.dbu


def inside_point(polygon: db.Polygon) -> db.Point:
    return polygon.decompose_trapezoids()[0].bbox().center()


def write_view(layout: db.Layout, view: tuple, path: pathlib.Path) -> bool:
    """GDS of one view of the cell, False if it holds no shape.

    A labelled view names every TopMetal1 piece lowerN and every TopMetal2
    piece upperN, in the order of the merged regions, so that Magic's nodes
    can be told apart.
    """
    kept, dropped, labelled = view
    result = db.Layout()
    result.dbu = layout.dbu
    top = result.create_cell(CELL)
    source = layout.cell(CELL)
    drawn = False
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        if (kept is not None and layer not in kept) or layer in dropped:
            continue
        shapes = source.shapes(index)
        if not shapes.is_empty():
            top.shapes(result.layer(info)).insert(shapes)
            drawn = True
    if labelled:
        for prefix, pieces, text_layer in (("lower", (TM1, TM1_PIN), TM1_TXT),
                                           ("upper", (TM2, TM2_PIN), TM2_TXT)):
            if kept is not None and pieces[0] not in kept:
                continue
            target = top.shapes(result.layer(*text_layer))
            for index, polygon in enumerate(layer_region(layout, *pieces).each()):
                target.insert(db.Text(f"{prefix}{index}", db.Trans(inside_point(polygon))))
    if drawn:
        path.parent.mkdir(parents=True, exist_ok=True)
        result.write(str(path))
    return drawn


# ============================================================================
# Magic extraction
# ============================================================================

@dataclasses.dataclass
class Extraction:
    nodes: dict[str, float]
    couplings: list[tuple[str, str, float]]

    def total(self) -> float:
        return sum(self.nodes.values()) * 1e-3

    def coupling(self, first: str, second: str) -> float:
        """Coupling (fF) between two nodes, zero when Magic reports none."""
        return sum(value for a, b, value in self.couplings if {a, b} == {first, second}) * 1e-3

    def total_coupling(self) -> float:
        return sum(value for _, _, value in self.couplings) * 1e-3


SCRIPT = f"""gds read {CELL}.gds
load {CELL}
select top cell
extract all
quit -noprompt
"""

EXT_HEADER = {"timestamp", "version", "tech", "style", "scale", "resistclasses"}


def extract(folder: pathlib.Path) -> Extraction:
    """Magic's extraction of folder/spiral.gds, run in that folder."""
    (folder / "extract.tcl").write_text(SCRIPT)
    for old in folder.glob("*.ext"):
        old.unlink()
    with open(folder / "magic.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                                cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise SpiralError(f"Magic exited with {result.returncode} in {folder}")
    ext = folder / f"{CELL}.ext"
    if not ext.is_file():
        raise SpiralError(f"Magic wrote no {ext}")
    return read_ext(ext.read_text(), str(ext))


def read_ext(text: str, source: str) -> Extraction:
    """Node capacitance to substrate and couplings (aF) of a flat .ext file."""
    nodes, couplings, substrate = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] in EXT_HEADER:
            continue
        if words[0] == "node" and len(words) >= 7:
            nodes[words[1].strip('"')] = float(words[3])
        elif words[0] == "substrate" and len(words) >= 2:
            substrate = words[1].strip('"')
        elif words[0] == "cap" and len(words) == 4:
            couplings.append((words[1].strip('"'), words[2].strip('"'), float(words[3])))
        else:
            raise SpiralError(f"{source}:{number}: unread line '{line}'")
    if not nodes:
        raise SpiralError(f"{source}: no node extracted")

    # a coupling to the substrate node is part of the node's own capacitance
    kept = []
    for first, second, value in couplings:
        if substrate in (first, second):
            nodes[second if first == substrate else first] += value
        elif first not in nodes or second not in nodes:
            raise SpiralError(f"{source}: coupling between unknown nodes {first} and {second}")
        else:
            kept.append((first, second, value))
    return Extraction(nodes, kept)


# ============================================================================
# Strip pairs
# ============================================================================

@dataclasses.dataclass
class Strips:
    name: str
    single: float
    line: float
    pair: float
    coupling: float
    facing: float

    @property
    def kept(self) -> float:
        """Fraction of the edge term that the facing edge of a strip keeps."""
        return 1.0 + (self.pair - self.single) / (self.facing * TM2_EDGE * 1e-3)


def strip_layout(angle: float, count: int) -> db.Layout:
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    shapes = top.shapes(layout.layer(*TM2))
    rotation = db.DCplxTrans(1.0, angle, False, 0.0, 0.0)
    for index in range(count):
        bottom = index * (STRIP_WIDTH + STRIP_SPACING)
        box = db.DPolygon(db.DBox(0.0, bottom, STRIP_LENGTH, bottom + STRIP_WIDTH))
        shapes.insert(rotation * box)
    return layout


def strips(name: str, angle: float, pool) -> Strips:
    jobs, line = {}, None
    for count in (1, 2):
        layout = strip_layout(angle, count)
        folder = OUT / "strips" / f"{name}_{count}"
        write_view(layout, (None, set(), False), folder / f"{CELL}.gds")
        jobs[count] = pool.submit(extract, folder)
        if count == 1:
            line = line_by_line(layer_region(layout, TM2), DBU, TM2_AREA, TM2_EDGE)[2]
    single, pair = jobs[1].result(), jobs[2].result()
    if len(single.nodes) != 1 or len(pair.nodes) != 2:
        raise SpiralError(f"strips {name}: Magic found {len(single.nodes)} and {len(pair.nodes)} nodes")
    first, second = sorted(pair.nodes)
    return Strips(name, single.total(), line, pair.total() / 2,
                  pair.coupling(first, second), STRIP_LENGTH)


# ============================================================================
# Crossings
# ============================================================================

@dataclasses.dataclass
class Crossing:
    lead: bool
    area: float
    magic: float


def crossings(layout: db.Layout, split: Extraction) -> list[Crossing]:
    """Crossings of TopMetal2 over TopMetal1, from the view without vias.

    An overlap that holds no TopVia2 is a crossing between two points of the
    winding, and one over a via is a landing. Magic gives one coupling for
    each pair of pieces, so only pairs that share exactly one crossing and no
    landing are taken.
    """
    dbu = layout.dbu
    lower = list(layer_region(layout, TM1, TM1_PIN).each())
    upper = list(layer_region(layout, TM2, TM2_PIN).each())
    vias = layer_region(layout, TV2)
    expected = {f"lower{index}" for index in range(len(lower))}
    expected |= {f"upper{index}" for index in range(len(upper))}
    if set(split.nodes) != expected:
        raise SpiralError(f"Magic's nodes without vias {sorted(split.nodes)} are not the drawn pieces")

    found = []
    for index, strip in enumerate(lower):
        for other, track in enumerate(upper):
            parts = list((db.Region(strip) & db.Region(track)).each())
            if len(parts) != 1 or not db.Region(parts[0]).interacting(vias).is_empty():
                continue
            found.append(Crossing(strip.bbox().bottom < 0, parts[0].area() * dbu * dbu,
                                  split.coupling(f"lower{index}", f"upper{other}")))
    return found


def underpass_strips(layout: db.Layout, alone: Extraction, split: Extraction) -> list[tuple]:
    """Each TopMetal1 underpass (not a lead): area, line sum, Magic alone and with TopMetal2."""
    dbu = layout.dbu
    found = []
    for index, strip in enumerate(layer_region(layout, TM1, TM1_PIN).each()):
        if strip.bbox().bottom < 0:
            continue
        area, _, line = line_by_line(db.Region(strip), dbu, TM1_AREA, TM1_EDGE)
        name = f"lower{index}"
        if name not in alone.nodes or name not in split.nodes:
            raise SpiralError(f"Magic gave no node {name} for an underpass")
        found.append((area, line, alone.nodes[name] * 1e-3, split.nodes[name] * 1e-3))
    return found


# ============================================================================
# One geometry
# ============================================================================

@dataclasses.dataclass
class Row:
    width: float
    spacing: float
    asked: float
    diameter: float
    turns: int
    tm2_area: float
    tm2_outline: float
    tm2_manhattan: float
    tm2_diagonal: float
    tm2_line: float
    tm1_area: float
    tm1_outline: float
    tm1_facing: float
    tm1_line: float
    overlap: float
    views: dict[str, Extraction]
    crossings: list[Crossing]
    underpasses: list[tuple]

    @property
    def drawn_geometry(self) -> tuple:
        return (self.width, self.spacing, round(self.diameter, 2), self.turns)

    def magic(self, view: str) -> float | None:
        return self.views[view].total() if view in self.views else None


def folder_name(geometry) -> str:
    width, spacing, diameter, turns = geometry
    return f"w{width:g}_s{spacing:g}_d{diameter:g}_n{turns}".replace(".", "p")


def measure(library: db.Library, geometry, pool) -> Row:
    width, spacing, asked, turns = geometry
    layout = draw(library, geometry)
    dbu = layout.dbu
    folder = OUT / folder_name(geometry)

    upper = layer_region(layout, TM2, TM2_PIN)
    lower = layer_region(layout, TM1, TM1_PIN)
    tm2_area, tm2_outline, tm2_line = line_by_line(upper, dbu, TM2_AREA, TM2_EDGE)
    tm1_area, tm1_outline, tm1_line = line_by_line(lower, dbu, TM1_AREA, TM1_EDGE)
    tm2_manhattan, tm2_diagonal = facing_lengths(upper, dbu, spacing)
    tm1_facing = sum(facing_lengths(lower, dbu, spacing))
    overlap = (upper & lower).area() * dbu * dbu

    jobs = {}
    for name, view in VIEWS.items():
        path = folder / name / f"{CELL}.gds"
        if write_view(layout, view, path):
            jobs[name] = pool.submit(extract, path.parent)
    views = {name: job.result() for name, job in jobs.items()}
    needed = set(VIEWS) if not lower.is_empty() else set(VIEWS) - {"tm1"}
    if not needed <= set(views):
        raise SpiralError(f"{folder.name}: views {sorted(needed - set(views))} were not extracted")
    for name in ("drawn", "no_block2", "no_block1", "no_blocks", "metal"):
        if len(views[name].nodes) != 1:
            raise SpiralError(f"{folder.name}: Magic found {len(views[name].nodes)} nets in the {name} view")

    found, underpasses = [], []
    if not lower.is_empty():
        found = crossings(layout, views["no_vias"])
        underpasses = underpass_strips(layout, views["tm1"], views["no_vias"])

    return Row(width, spacing, asked, drawn_diameter(layout), turns,
               tm2_area, tm2_outline, tm2_manhattan, tm2_diagonal, tm2_line,
               tm1_area, tm1_outline, tm1_facing, tm1_line, overlap, views, found, underpasses)


# ============================================================================
# Shielding fits
# ============================================================================

def shielded_tm2(row: Row, manhattan: float, diagonal: float) -> float:
    """TopMetal2 capacitance (fF) when facing edges keep the given fractions."""
    exposed = row.tm2_outline - row.tm2_manhattan - row.tm2_diagonal
    edge = exposed + manhattan * row.tm2_manhattan + diagonal * row.tm2_diagonal
    return (row.tm2_area * TM2_AREA + edge * TM2_EDGE) * 1e-3


def shielded_tm1(row: Row, kept: float) -> float:
    edge = row.tm1_outline - (1.0 - kept) * row.tm1_facing
    return (row.tm1_area * TM1_AREA + edge * TM1_EDGE) * 1e-3


def least_squares(samples: list[tuple[float, list[float], float]]) -> list[float]:
    """Fractions that fit target = rest + sum(fraction * term), on relative error.

    Each sample is (rest, terms, target), all in fF.
    """
    size = len(samples[0][1])
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for rest, terms, target in samples:
        weight = 1.0 / target ** 2
        for i in range(size):
            right[i] += weight * terms[i] * (target - rest)
            for j in range(size):
                normal[i][j] += weight * terms[i] * terms[j]
    if size == 1:
        if normal[0][0] == 0.0:
            raise SpiralError("no facing edge to fit a fraction on")
        return [right[0] / normal[0][0]]
    determinant = normal[0][0] * normal[1][1] - normal[0][1] * normal[1][0]
    if abs(determinant) < 1e-12 * normal[0][0] * normal[1][1]:
        raise SpiralError("the two fractions cannot be told apart on these geometries")
    return [(right[0] * normal[1][1] - right[1] * normal[0][1]) / determinant,
            (right[1] * normal[0][0] - right[0] * normal[1][0]) / determinant]


def fits(rows: list[Row]) -> dict[str, list[float]]:
    unique = list({row.drawn_geometry: row for row in rows}.values())
    edge = TM2_EDGE * 1e-3
    single = least_squares([(shielded_tm2(row, 0.0, 0.0),
                             [(row.tm2_manhattan + row.tm2_diagonal) * edge], row.magic("tm2"))
                            for row in unique])
    split = least_squares([(shielded_tm2(row, 0.0, 0.0),
                            [row.tm2_manhattan * edge, row.tm2_diagonal * edge], row.magic("tm2"))
                           for row in unique])
    with_tm1 = [row for row in unique if row.tm1_facing > 0.0]
    tm1 = least_squares([(shielded_tm1(row, 0.0), [row.tm1_facing * TM1_EDGE * 1e-3], row.magic("tm1"))
                         for row in with_tm1])
    return {"single": single, "split": split, "tm1": tm1}


def hand_model(row: Row, fractions: dict[str, list[float]]) -> float:
    """Whole spiral (fF): TopMetal2 less its area over TopMetal1, plus TopMetal1."""
    manhattan, diagonal = fractions["split"]
    return (shielded_tm2(row, manhattan, diagonal) - row.overlap * TM2_AREA * 1e-3
            + shielded_tm1(row, fractions["tm1"][0]))


# ============================================================================
# Report
# ============================================================================

def commit() -> str:
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SpiralError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def percent(value: float, reference: float) -> str:
    return f"{100 * (value / reference - 1):+7.2f}%"


def report(rows: list[Row], pairs: list[Strips], fractions: dict[str, list[float]]) -> None:
    single = fractions["single"][0]
    manhattan, diagonal = fractions["split"]
    tm1_kept = fractions["tm1"][0]

    print(f"# Generated by python3 design/spiral_cells.py on {commit()}")
    print("# Kit PCell inductor2 drawn by its own code in KLayout, extracted by Magic with the")
    print("# kit's magicrc (extract all, .ext read directly). Coefficients of the kit's Magic rules")
    print(f"# in aF/um^2 and aF/um: TopMetal2 {TM2_AREA} and {TM2_EDGE}, TopMetal1 {TM1_AREA} and "
          f"{TM1_EDGE}, TopMetal2 over TopMetal1 {TM2_OVER_TM1}.")
    print("# Lengths in um, areas in um^2, capacitances in fF to substrate unless named coupling.")

    print("#")
    print(f"# Table 1: strip pairs, {STRIP_WIDTH:g} x {STRIP_LENGTH:g} um of TopMetal2 "
          f"{STRIP_SPACING:g} um apart")
    print("#   single       Magic, one strip alone")
    print("#   pair         Magic, one strip of the pair, mean of the two")
    print("#   kept         fraction of the edge term the facing edge keeps")
    print(f"{'strips':>9} {'line':>8} {'single':>8} {'pair':>8} {'coupling':>8} {'kept':>7}")
    for pair in pairs:
        print(f"{pair.name:>9} {pair.line:8.3f} {pair.single:8.3f} {pair.pair:8.3f} "
              f"{pair.coupling:8.3f} {pair.kept:7.4f}")

    print("#")
    print("# Table 2: TopMetal2 of the cell, counted line by line and extracted alone")
    print("#   d_ask, d     inner diameter asked of the PCell and drawn")
    print("#   face_m       outline facing another turn across s or less, Manhattan edges")
    print("#   face_d       the same, diagonal edges")
    print("#   line         area and whole outline times the coefficients")
    print("#   magic        Magic, TopMetal2 alone")
    print("#   coupling     Magic, TopMetal2 alone, sum of couplings between its separate pieces")
    print(f"{'w':>5} {'s':>4} {'d_ask':>6} {'d':>7} {'turns':>5} {'area':>9} {'outline':>8} "
          f"{'face_m':>8} {'face_d':>8} {'line':>8} {'magic':>8} {'coupling':>8}")
    for row in rows:
        print(f"{row.width:5.1f} {row.spacing:4.1f} {row.asked:6.2f} {row.diameter:7.2f} {row.turns:5d} "
              f"{row.tm2_area:9.1f} {row.tm2_outline:8.1f} {row.tm2_manhattan:8.1f} {row.tm2_diagonal:8.1f} "
              f"{row.tm2_line:8.3f} {row.magic('tm2'):8.3f} {row.views['tm2'].total_coupling():8.3f}")

    print("#")
    print("# Table 3: TopMetal1 leads and underpasses, counted line by line and extracted alone")
    print("#   facing       TopMetal1 outline facing other TopMetal1 across s or less")
    print("#   overlap      TopMetal2 area over TopMetal1, landings and crossings")
    print(f"{'w':>5} {'d':>7} {'turns':>5} {'area':>9} {'outline':>8} {'facing':>8} {'line':>8} "
          f"{'magic':>8} {'overlap':>8}")
    for row in rows:
        if row.tm1_area == 0.0:
            print(f"{row.width:5.1f} {row.diameter:7.2f} {row.turns:5d}   no TopMetal1 drawn")
            continue
        print(f"{row.width:5.1f} {row.diameter:7.2f} {row.turns:5d} {row.tm1_area:9.1f} "
              f"{row.tm1_outline:8.1f} {row.tm1_facing:8.1f} {row.tm1_line:8.3f} {row.magic('tm1'):8.3f} "
              f"{row.overlap:8.1f}")

    print("#")
    print("# Table 4: Magic on the whole cell, one net (its two terminals join through the winding)")
    print("#   metal        TopMetal1, TopVia2 and TopMetal2 alone")
    print("#   drawn        the cell as the PCell draws it")
    print("#   no_block2    drawn, less TopMetal2.nofill (134/23)")
    print("#   no_block1    drawn, less TopMetal1.nofill (126/23)")
    print("#   no_blocks    drawn, less both")
    print(f"{'w':>5} {'d':>7} {'turns':>5} {'metal':>8} {'drawn':>8} {'no_block2':>9} {'no_block1':>9} "
          f"{'no_blocks':>9}")
    for row in rows:
        print(f"{row.width:5.1f} {row.diameter:7.2f} {row.turns:5d} {row.magic('metal'):8.3f} "
              f"{row.magic('drawn'):8.3f} {row.magic('no_block2'):9.3f} {row.magic('no_block1'):9.3f} "
              f"{row.magic('no_blocks'):9.3f}")

    print("#")
    print("# Table 5: one crossing of TopMetal2 over TopMetal1, vias taken out so that the")
    print("# crossing pieces are separate nets, mean over the pairs of pieces that share one")
    print("# crossing and no landing")
    print("#   kind         underpass between turns, or lead passing under a turn")
    print("#   hand         overlap area times the TopMetal2-over-TopMetal1 coefficient")
    print("#   magic        Magic's coupling between the two pieces")
    print(f"{'w':>5} {'d':>7} {'turns':>5} {'kind':>9} {'pairs':>5} {'area':>8} {'hand':>8} {'magic':>8}")
    for row in rows:
        for lead in (False, True):
            group = [item for item in row.crossings if item.lead == lead]
            if not group:
                continue
            area = sum(item.area for item in group) / len(group)
            magic = sum(item.magic for item in group) / len(group)
            print(f"{row.width:5.1f} {row.diameter:7.2f} {row.turns:5d} {'lead' if lead else 'underpass':>9} "
                  f"{len(group):5d} {area:8.2f} {area * TM2_OVER_TM1 * 1e-3:8.3f} {magic:8.3f}")

    print("#")
    print("# Table 6: one TopMetal1 underpass strip to substrate, mean over the strips")
    print("#   alone        Magic, TopMetal1 alone")
    print("#   in_cell      Magic, with TopMetal2 over it and the vias taken out")
    print(f"{'w':>5} {'d':>7} {'turns':>5} {'strips':>6} {'area':>8} {'line':>8} {'alone':>8} {'in_cell':>8}")
    for row in rows:
        if not row.underpasses:
            continue
        count = len(row.underpasses)
        area, line, alone, in_cell = (sum(item[index] for item in row.underpasses) / count
                                      for index in range(4))
        print(f"{row.width:5.1f} {row.diameter:7.2f} {row.turns:5d} {count:6d} {area:8.2f} {line:8.3f} "
              f"{alone:8.3f} {in_cell:8.3f}")

    print("#")
    print("# Table 7: shielding fits, least squares on the relative error over the distinct drawn")
    print("# geometries")
    print(f"#   one          every facing TopMetal2 edge keeps {single:.4f} of the edge term")
    print(f"#   two          facing Manhattan edges keep {manhattan:.4f}, facing diagonal edges {diagonal:.4f}")
    print(f"#   tm1          facing TopMetal1 edges keep {tm1_kept:.4f}")
    print("#   as_m         facing diagonal edges kept as the Manhattan ones, a hand figure")
    print("#   model        two, less the TopMetal2 area over TopMetal1 at the TopMetal2 area")
    print("#                coefficient, plus TopMetal1 with tm1, against Magic on the metal")
    print(f"{'w':>5} {'d':>7} {'turns':>5} {'magic':>8} {'one':>8} {'error':>8} {'two':>8} {'error':>8} "
          f"{'as_m':>8} {'tm1':>8} {'error':>8} {'metal':>8} {'model':>8} {'error':>8}")
    for row in rows:
        one = shielded_tm2(row, single, single)
        two = shielded_tm2(row, manhattan, diagonal)
        as_manhattan = shielded_tm2(row, manhattan, manhattan)
        magic = row.magic("tm2")
        if row.tm1_area > 0.0:
            tm1 = shielded_tm1(row, tm1_kept)
            tm1_text = f"{tm1:8.3f} {percent(tm1, row.magic('tm1'))}"
        else:
            tm1_text = f"{'-':>8} {'-':>8}"
        model = hand_model(row, fractions)
        print(f"{row.width:5.1f} {row.diameter:7.2f} {row.turns:5d} {magic:8.3f} {one:8.3f} "
              f"{percent(one, magic)} {two:8.3f} {percent(two, magic)} {as_manhattan:8.3f} {tm1_text} "
              f"{row.magic('metal'):8.3f} {model:8.3f} {percent(model, row.magic('metal'))}")


def main() -> int:
    library = kit_library()
    geometries = [geometry or pcell_defaults(library) for geometry in GEOMETRIES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pairs = [strips("manhattan", 0.0, pool), strips("diagonal", 45.0, pool)]
        rows = [measure(library, geometry, pool) for geometry in geometries]
    report(rows, pairs, fits(rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SpiralError as error:
        print(f"spiral_cells: {error}", file=sys.stderr)
        sys.exit(1)
