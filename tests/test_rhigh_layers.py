# ----------------------------------------------------------------------------
# test_rhigh_layers.py   Implant layers added over rhigh bodies
# ----------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = "layout/rhigh_layers.py"


def resistor_gds(path, with_body=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    resistor = layout.create_cell("rhigh_1")
    if with_body:
        resistor.shapes(layout.layer(128, 0)).insert(db.Box(0, 0, 500, 1600))
    resistor.shapes(layout.layer(14, 0)).insert(db.Box(-180, -180, 680, 1780))
    top.shapes(layout.layer(14, 0)).insert(db.Box(5000, 0, 6000, 1000))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))
    layout.write(str(path))


def area(path, layer, datatype, cell):
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.cell(cell).shapes(layout.layer(layer, datatype))
    return sum(shape.box.area() for shape in shapes.each())


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *map(str, paths)], capture_output=True, text=True)


def test_only_the_resistor_implant_is_copied(tmp_path):
    resistor_gds(tmp_path / "in.gds")
    assert run(tmp_path / "in.gds", tmp_path / "out.gds").returncode == 0
    implant = 860 * 1960
    for layer, datatype in ((7, 0), (111, 0)):
        assert area(tmp_path / "out.gds", layer, datatype, "rhigh_1") == implant
        assert area(tmp_path / "out.gds", layer, datatype, "core") == 0


@pytest.mark.parametrize("case", ["no body", "missing file", "no output named"])
def test_bad_inputs_fail(tmp_path, case):
    if case == "no body":
        resistor_gds(tmp_path / "in.gds", with_body=False)
        result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    elif case == "missing file":
        result = run(tmp_path / "absent.gds", tmp_path / "out.gds")
    else:
        resistor_gds(tmp_path / "in.gds")
        result = run(tmp_path / "in.gds")
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()
