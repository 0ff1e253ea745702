import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
SCRIPT = REPOSITORY / "layout" / "via_current.py"
PATHS = REPOSITORY / "tests" / "cases" / "stage_paths.py"
GDS = REPOSITORY / "build" / "layout" / "dunkar_core.gds"

# the script needs scipy beside klayout, which the system python has
PYTHON = sys.executable

RATINGS = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0,
           "Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "TopMetal2": 16.0}


def draw(folder, width=0.83, emitter="single", omit=""):
    gds = folder / f"paths_{width}_{emitter}_{omit.replace('/', '_').replace(',', '_')}.gds"
    subprocess.run([PYTHON, str(PATHS), str(gds), str(width), emitter, omit], check=True)
    return gds


def run(gds, *stages):
    return subprocess.run([PYTHON, str(SCRIPT), str(gds), *stages], capture_output=True, text=True)


def vias(stdout):
    table = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[1] in RATINGS and fields[1].startswith(("Via", "TopVia")):
            table[fields[0], fields[1]] = (float(fields[2]), int(fields[3]), float(fields[4]), float(fields[5]))
    return table


def metals(stdout):
    table = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 7 and "Metal" in fields[1]:
            current, density, rating, width, ratio = map(float, fields[2:])
            table[fields[0], fields[1]] = {"current": current, "density": density, "rating": rating,
                                           "width": width, "ratio": ratio}
    return table


def factors(stdout):
    return {int(fields[0]): float(fields[2]) for fields in map(str.split, stdout.splitlines())
            if len(fields) == 3 and fields[0].isdigit()}


def figure(stdout, name):
    found = re.search(rf"^{name} = (\S+)$", stdout, re.MULTILINE)
    assert found, f"no {name} line"
    return float(found.group(1))


@pytest.fixture(scope="module")
def single(tmp_path_factory):
    result = run(draw(tmp_path_factory.mktemp("single")), "5,5,5")
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_cuts_under_each_strap_are_counted(single):
    table = vias(single)
    assert len(table) == 9 * 6
    for net in ("b1", "c2", "b3"):
        assert [table[net, level][1] for level in ("Via1", "Via4", "TopVia1", "TopVia2")] == [16, 16, 4, 1]
    # the emitter's Via1 is the device's own two cuts
    assert [table["e2", level][1] for level in ("Via1", "Via2", "TopVia1", "TopVia2")] == [2, 36, 9, 4]
    for (_, level), (current, cuts, rating, ratio) in table.items():
        assert rating == pytest.approx(RATINGS[level])
        assert ratio == pytest.approx(current / (cuts * rating), abs=1e-3)
    assert figure(single, "via_current_ratio_max") == pytest.approx(max(row[3] for row in table.values()), abs=1e-3)


def test_strap_of_known_width_carries_current_over_width(single):
    row = metals(single)["e1", "Metal2"]
    assert row["current"] == pytest.approx(5 * (1 + 1 / 300), abs=1e-3)
    assert row["width"] == pytest.approx(0.83, abs=0.03)
    assert row["ratio"] == pytest.approx(row["current"] / (0.83 * 2.0), rel=0.02)


def test_base_is_judged_at_its_narrowest_width(single):
    row = metals(single)["b1", "Metal1"]
    assert row["width"] == pytest.approx(0.24, abs=0.01)
    assert row["ratio"] == pytest.approx(5 / 300 / 0.24, rel=0.03)


def test_worst_is_taken_over_vias_and_metal(single):
    rows = [row["ratio"] for row in metals(single).values()]
    assert figure(single, "metal_current_ratio_max") == pytest.approx(max(rows), abs=1e-3)
    assert figure(single, "current_ratio_max") == pytest.approx(
        max(figure(single, "metal_current_ratio_max"), figure(single, "via_current_ratio_max")), abs=1e-3)


def test_equal_straps_share_the_current(tmp_path):
    result = run(draw(tmp_path, emitter="split"), "5,5,5")
    assert result.returncode == 0, result.stderr
    table = metals(result.stdout)
    half = 5 * (1 + 1 / 300) / 2 / 0.83
    for level in ("Metal2", "Metal3"):
        assert table["e1", level]["density"] == pytest.approx(half, rel=0.1)
    total = table["e1", "Metal2"]["density"] + table["e1", "Metal3"]["density"]
    assert total == pytest.approx(2 * half, rel=0.03)


def test_rating_is_derated_at_the_metal_temperature(tmp_path, single):
    result = run(draw(tmp_path), "5,5,5", "110.6,105,60")
    assert result.returncode == 0, result.stderr
    assert factors(result.stdout) == pytest.approx({1: 0.817, 2: 1.0, 3: 1.0}, abs=1e-3)
    hot, rated = metals(result.stdout), metals(single)
    assert hot["e1", "Metal2"]["ratio"] == pytest.approx(rated["e1", "Metal2"]["ratio"] / 0.8175, rel=2e-3)
    assert hot["e3", "Metal2"]["ratio"] == pytest.approx(rated["e3", "Metal2"]["ratio"], rel=2e-3)
    assert vias(result.stdout)["c1", "Via1"][2] == pytest.approx(0.4 * 0.8175, abs=1e-3)


@pytest.mark.parametrize("currents, worst", [("2,5,3", "c2"), ("5,2,3", "c1")])
def test_worst_net_follows_the_largest_current(tmp_path, currents, worst):
    result = run(draw(tmp_path), currents)
    assert result.returncode == 0, result.stderr
    table = metals(result.stdout)
    top = max(table, key=lambda key: table[key]["ratio"])
    assert top == (worst, "Metal1")
    assert figure(result.stdout, "metal_current_ratio_max") == pytest.approx(table[top]["ratio"], abs=1e-3)
    others = [row["ratio"] for (net, level), row in table.items() if level == "Metal1" and net[0] == "c" and net != worst]
    assert max(others) < table[top]["ratio"] * 0.7


def test_missing_label_fails(tmp_path):
    result = run(draw(tmp_path, omit="c2"))
    assert result.returncode != 0
    assert "net c2 has no label" in result.stderr
    assert "ratio_max" not in result.stdout


def test_missing_device_fails(tmp_path):
    result = run(draw(tmp_path, omit="q2"))
    assert result.returncode != 0
    assert "net b2 has no npn13G2 base strip" in result.stderr
    assert "ratio_max" not in result.stdout


def test_missing_via_level_fails(tmp_path):
    result = run(draw(tmp_path, omit="e1/TopVia1"))
    assert result.returncode != 0
    assert "net e1 has no TopVia1 cut" in result.stderr


def test_missing_metal_level_fails(tmp_path):
    result = run(draw(tmp_path, omit="c2/Metal4"))
    assert result.returncode != 0
    assert "net c2: its device strip and its pin are not joined" in result.stderr
    assert "nothing on Metal4 joins Metal3 to Metal5" in result.stderr
    assert "ratio_max" not in result.stdout


@pytest.mark.parametrize("arguments", [("5,x,3",), ("5,5",), ("5,5,5", "105,105"), ("5,5,5", "105,nan,105")])
def test_garbled_arguments_fail(tmp_path, arguments):
    result = run(tmp_path / "unread.gds", *arguments)
    assert result.returncode != 0
    assert "ratio_max" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "ratio_max" not in result.stdout


def test_bench_reads_only_finite_printed_values():
    spec = importlib.util.spec_from_file_location("via_current_bench", REPOSITORY / "benches" / "via_current.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    log = "ie1_a               =  5.72e-03 from=  1.5e-07 to=  2.0e-07\nie1_a = 5.7228570000e-03\nrise1_k = nan\n"
    assert bench.reading(log, "ie1_a", "run.log") == pytest.approx(5.722857e-3)
    for name in ("rise1_k", "rise2_k"):
        with pytest.raises(bench.decks.DeckError):
            bench.reading(log, name, "run.log")
    with pytest.raises(ValueError):
        bench.reading("ie2_a = 5.7e-03x\n", "ie2_a", "run.log")


@pytest.fixture(scope="module")
def core():
    assert GDS.is_file(), f"{GDS} is missing; make layout draws it"
    result = run(GDS)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_drawn_core_vias_are_within_rating(core):
    table = vias(core)
    # the collector pillars run 6 um down their pin straps
    assert table["c3", "Via1"][1] == 42
    assert table["c3", "TopVia1"][1] == 12
    assert table["c3", "TopVia2"][1] == 3
    # eight for each emitter of the Nx=6 device
    assert table["e3", "Via1"][1] == 48
    assert figure(core, "via_current_ratio_max") <= 1.0


def test_drawn_core_metal_is_within_rating(core):
    table = metals(core)
    assert {net for net, _ in table} == {f"{terminal}{stage}" for terminal in "bce" for stage in (1, 2, 3)}
    assert figure(core, "metal_current_ratio_max") <= 1.0
