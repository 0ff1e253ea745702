import os
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
SCRIPT = REPOSITORY / "layout" / "wide_spacing.py"
GDS = REPOSITORY / "build" / "layout" / "dunkar_core.gds"

# boxes in um as (layer, datatype, x1, y1, x2, y2), written to a GDS by the klayout module
DRAW = """
import sys, klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for number, datatype, *box in eval(sys.argv[2]):
    top.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""


def python():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set, so the layout can't be read"
    return exe


def run(path):
    result = subprocess.run([python(), str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == f"wide_spacing_errors = {len(lines) - 1}"
    return result.returncode, lines[:-1]


def case(tmp_path, boxes):
    path = tmp_path / "case.gds"
    subprocess.run([python(), "-c", DRAW, str(path), repr(boxes)], check=True)
    return run(path)


@pytest.mark.parametrize("boxes, expected", [
    # two 2 um bars on Metal2, 0.23 um apart along 6 um
    ([(10, 0, 0, 0, 2, 6), (10, 0, 2.23, 0, 4.23, 6)], ["Metal2 Mn.e at (2.115, 3.000): 0.230 um, under 0.24 um"]),
    ([(10, 0, 0, 0, 2, 6), (10, 0, 2.24, 0, 4.24, 6)], []),
    # narrow lines keep only the plain 0.21 um space, which the kit's deck judges
    ([(30, 0, 0, 0, 0.3, 6), (30, 0, 0.52, 0, 0.82, 6)], []),
    # a wide bar beside a narrow line, over a run of 0.9 um and of 1.5 um
    ([(50, 0, 0, 0, 2, 6), (50, 0, 2.23, 0, 2.53, 0.9)], []),
    ([(50, 0, 0, 0, 2, 6), (50, 0, 2.23, 0, 2.53, 1.5)], ["Metal4 Mn.e at (2.115, 0.750): 0.230 um, under 0.24 um"]),
    # two 12 um Metal5 plates 0.3 um apart
    ([(67, 0, 0, 0, 12, 12), (67, 0, 0, 12.3, 12, 24.3)], ["Metal5 Mn.f at (6.000, 12.150): 0.300 um, under 0.6 um"]),
    # the same plates on TopMetal1 are outside these rules
    ([(126, 0, 0, 0, 12, 12), (126, 0, 0, 12.3, 12, 24.3)], []),
])
def test_cases(tmp_path, boxes, expected):
    code, lines = case(tmp_path, boxes)
    assert lines == expected
    assert code == (1 if expected else 0)


def test_drawn_core():
    assert GDS.is_file(), f"{GDS} is missing; make layout draws it"
    code, lines = run(GDS)
    assert lines == [] and code == 0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([python(), str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""
