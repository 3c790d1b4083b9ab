# ----------------------------------------------------------------------------
# test_wide_space.py   Space beside a wide line inside one metal polygon
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "wide_space.py"
# The drawn cores, as make layout finds their scripts
CORES  = sorted(script.stem for script in (ROOT / "layout").glob("core_*.tcl"))
METAL5 = (67, 0)


def joined_plate(path, gap, plate=21.0, run=21.0):
    """A spine 3 um wide and a square plate beside it, joined by a bar
    under both, so that the gap between them is a notch of one polygon."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    shapes = top.shapes(layout.layer(*METAL5))
    um = lambda value: round(value * 1000)
    shapes.insert(db.Box(0, 0, um(3), um(run)))
    shapes.insert(db.Box(um(3 + gap), 0, um(3 + gap + plate), um(plate)))
    shapes.insert(db.Box(0, um(-2), um(3 + gap + plate), 0))
    layout.write(str(path))


def run(*paths, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, env=env)


def test_short_notch_beside_a_wide_plate_is_found(tmp_path):
    joined_plate(tmp_path / "notch.gds", gap=0.5)
    result = run(tmp_path / "notch.gds")
    assert result.returncode == 1
    assert "notch.gds: M5.f: 0.500 um" in result.stdout


@pytest.mark.parametrize("case", ["gap of the rule", "plate under 10 um", "run under 10 um"])
def test_notches_within_the_rule_pass(tmp_path, case):
    if case == "gap of the rule":
        joined_plate(tmp_path / "in.gds", gap=0.6)
    elif case == "plate under 10 um":
        joined_plate(tmp_path / "in.gds", gap=0.5, plate=9.0, run=9.0)
    else:
        joined_plate(tmp_path / "in.gds", gap=0.5, run=9.0)
    result = run(tmp_path / "in.gds")
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("case", ["no file", "no rule table", "no argument"])
def test_a_check_that_cannot_run_fails(tmp_path, case):
    joined_plate(tmp_path / "in.gds", gap=0.6)
    if case == "no file":
        result = run(tmp_path / "absent.gds")
    elif case == "no rule table":
        result = run(tmp_path / "in.gds", env={"PDK_ROOT": str(tmp_path / "nokit")})
    else:
        result = run()
    assert result.returncode == 2


def test_drawn_cores_keep_the_wide_line_spaces():
    assert len(CORES) == 5, CORES
    paths = [ROOT / "build" / "layout" / f"{core}.gds" for core in CORES]
    missing = [path.name for path in paths if not path.is_file()]
    assert not missing, f"make layout draws {', '.join(missing)}"
    result = run(*paths)
    assert result.returncode == 0, result.stdout + result.stderr
