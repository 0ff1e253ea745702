import os
import re
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
SCRIPT = REPOSITORY / "layout" / "via_current.py"
STACKS = REPOSITORY / "tests" / "cases" / "via_stacks.py"
GDS = REPOSITORY / "build" / "layout" / "dunkar_core.gds"


def python():
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE is not set, so the klayout module can't be loaded"
    return executable


def run(gds):
    return subprocess.run([python(), str(SCRIPT), str(gds)], capture_output=True, text=True)


def rows(stdout):
    table = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] != "net":
            current, cuts, rating, ratio = fields[2:]
            table[fields[0], fields[1]] = (float(current), int(cuts), float(rating), float(ratio))
    return table


def worst(stdout):
    found = re.search(r"^via_current_ratio_max = (\S+)$", stdout, re.MULTILINE)
    assert found, "no via_current_ratio_max line"
    return float(found.group(1))


def stacks(folder, count, omit=""):
    gds = folder / "stacks.gds"
    subprocess.run([python(), str(STACKS), str(gds), str(count), omit], check=True)
    return gds


def test_cuts_under_each_strap_are_counted(tmp_path):
    result = run(stacks(tmp_path, 4))
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert len(table) == 9 * 6
    assert {cuts for _, cuts, _, _ in table.values()} == {4}
    for current, cuts, rating, ratio in table.values():
        assert ratio == pytest.approx(current / (cuts * rating), abs=1e-3)
    assert worst(result.stdout) == pytest.approx(max(ratio for *_, ratio in table.values()), abs=1e-3)


def test_missing_net_fails(tmp_path):
    result = run(stacks(tmp_path, 4, "c2"))
    assert result.returncode != 0
    assert "net c2 has no label" in result.stderr
    assert "via_current_ratio_max" not in result.stdout


def test_missing_level_fails(tmp_path):
    result = run(stacks(tmp_path, 4, "e1/TopVia1"))
    assert result.returncode != 0
    assert "net e1 has no TopVia1 cut" in result.stderr


def test_drawn_core_is_within_rating():
    assert GDS.is_file(), f"{GDS} is missing; make layout draws it"
    result = run(GDS)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert table["c3", "Via1"][1] == 27
    assert table["c3", "TopVia1"][1] == 8
    assert table["c3", "TopVia2"][1] == 2
    # eight for each emitter of the Nx=6 device
    assert table["e3", "Via1"][1] == 48
    assert worst(result.stdout) <= 1.0
