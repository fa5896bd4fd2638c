#------------------------------------------------------------------------------
# test_rules.py  Known answers of the layout rule script
#------------------------------------------------------------------------------
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

# The test interpreter may have no klayout module, so the GDS files are
# written by the KLayout Python as well.
WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for number, datatype, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="module")
def python_exe():
    assert Path(PYTHON_EXE).is_file(), f"no KLayout Python at {PYTHON_EXE}"
    probe = subprocess.run([PYTHON_EXE, "-c", "import klayout.db"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{PYTHON_EXE} has no klayout module: {probe.stderr}"
    return PYTHON_EXE


def write_gds(python, path, boxes):
    """boxes: ((layer, datatype), x1, y1, x2, y2) in um."""
    rows = [[gds[0], gds[1], *corners] for gds, *corners in boxes]
    subprocess.run([python, "-c", WRITER, str(path), json.dumps(rows)], check=True)
    return path


def run_rules(python, *paths):
    return subprocess.run([python, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def ptap(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------
@pytest.mark.parametrize("distance, passes", [(19.0, True), (21.0, False)])
def test_nplus_to_tie_distance(python_exe, tmp_path, distance, passes):
    # tie edge at x = 1, far edge of the N+ area at x = 1 + distance
    boxes = ptap(0, 0, 1, 1) + [(ACTIV, 1 + distance - 2, 0, 1 + distance, 1)]
    result = run_rules(python_exe, write_gds(python_exe, tmp_path / "lu.gds", boxes))
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert ("LU.b" in result.stdout) != passes


def test_nplus_on_a_diagonal(python_exe, tmp_path):
    # corner to corner 14.5 um along both axes is 20.5 um apart
    boxes = ptap(0, 0, 1, 1) + [(ACTIV, 15.5 - 0.5, 15.5 - 0.5, 15.5, 15.5)]
    result = run_rules(python_exe, write_gds(python_exe, tmp_path / "lu.gds", boxes))
    assert result.returncode == 1
    assert "LU.b" in result.stdout


def test_nplus_in_a_well_and_no_tie(python_exe, tmp_path):
    # an Activ square with no pSD is N+ itself, and the one in the well is ignored
    boxes = [(NWELL, 0, 0, 60, 10), (ACTIV, 50, 2, 52, 4), (ACTIV, 100, 0, 101, 1)]
    result = run_rules(python_exe, write_gds(python_exe, tmp_path / "well.gds", boxes))
    assert result.returncode == 1
    assert "(100.500, 0.500)" in result.stdout
    assert "(51.000, 3.000)" not in result.stdout


#------------------------------------------------------------------------------
# Wide-metal spacing
#------------------------------------------------------------------------------
def beside(layer, wide, gap, run, narrow=0.2):
    """A line of width wide and length run, and a narrow line gap above it."""
    return [(layer, 0, 0, run, wide), (layer, 0, wide + gap, run, wide + gap + narrow)]


@pytest.mark.parametrize("layer, gap, passes", [
    (METAL1, 0.21, False),
    (METAL1, 0.23, True),
    (METAL2, 0.23, False),
    (METAL2, 0.25, True),
])
def test_wide_line_spacing(python_exe, tmp_path, layer, gap, passes):
    boxes = ptap(0, -5, 1, -4) + beside(layer, 0.5, gap, 2.0)
    result = run_rules(python_exe, write_gds(python_exe, tmp_path / "wide.gds", boxes))
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert ("M1.e" in result.stdout or "Mn.e" in result.stdout) != passes


@pytest.mark.parametrize("boxes", [
    beside(METAL1, 0.3, 0.19, 2.0),                                   # exactly 0.3 um wide
    beside(METAL1, 0.5, 0.19, 1.0),                                   # exactly 1 um of run
    [(METAL1, 0, 0, 5, 0.5), (METAL1, 2, 0.7, 2.2, 3)],               # a narrow line ending beside it
], ids=["width", "run", "end"])
def test_narrow_or_short_is_not_wide(python_exe, tmp_path, boxes):
    result = run_rules(python_exe, write_gds(python_exe, tmp_path / "narrow.gds", ptap(0, -5, 1, -4) + boxes))
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("gap, passes", [(0.5, False), (0.61, True)])
def test_very_wide_line_spacing(python_exe, tmp_path, gap, passes):
    boxes = ptap(0, -5, 1, -4) + beside(METAL3, 12.0, gap, 12.0, 12.0)
    result = run_rules(python_exe, write_gds(python_exe, tmp_path / "wide.gds", boxes))
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert ("Mn.f" in result.stdout) != passes


def test_top_metal2_spacing(python_exe, tmp_path):
    boxes = ptap(0, -5, 1, -4) + beside(TOPMETAL2, 6.0, 4.0, 60.0, 2.0)
    result = run_rules(python_exe, write_gds(python_exe, tmp_path / "tm2.gds", boxes))
    assert result.returncode == 1
    assert "TM2.bR" in result.stdout


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------
def test_missing_file(python_exe, tmp_path):
    result = run_rules(python_exe, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "ERROR" in result.stdout


def test_garbled_file(python_exe, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run_rules(python_exe, path)
    assert result.returncode != 0
    assert "ERROR" in result.stdout


def test_empty_top_cell(python_exe, tmp_path):
    result = run_rules(python_exe, write_gds(python_exe, tmp_path / "empty.gds", []))
    assert result.returncode != 0
    assert "empty" in result.stdout


def test_no_top_cell(python_exe, tmp_path):
    path = tmp_path / "bare.gds"
    subprocess.run([python_exe, "-c", f"import klayout.db as db; db.Layout().write({str(path)!r})"], check=True)
    result = run_rules(python_exe, path)
    assert result.returncode != 0
    assert "no top cell" in result.stdout


def test_one_bad_file_among_good(python_exe, tmp_path):
    good = write_gds(python_exe, tmp_path / "good.gds", ptap(0, 0, 1, 1))
    result = run_rules(python_exe, good, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "clean" in result.stdout
