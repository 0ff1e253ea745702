import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "p1db.sp"
sys.path.insert(0, str(ROOT / "benches"))

import compression  # noqa: E402
import stepped  # noqa: E402

Z0 = 50.0
ONE_DB = 10 ** (-1 / 20)
FIGURE = re.compile(r"^\w+ = \S+$")


# helpers

def cubic(a1, a3):
    """Fundamental output amplitude of y = a1 x - a3 x^3 for an input amplitude."""
    return lambda amplitude: a1 * amplitude - 0.75 * a3 * amplitude ** 3


def closed_form_dbm(a1, a3):
    # (3/4) (a3/a1) A^2 = 1 - 10^(-1/20), about A^2 = 0.145 a1/a3
    amplitude_squared = 4 / 3 * (1 - ONE_DB) * a1 / a3
    return dbm(amplitude_squared / (2 * Z0))


def dbm(watts):
    return 10 * math.log10(watts) + 30


def amplitude(level_dbm):
    return np.sqrt(2 * Z0 * 10 ** ((np.asarray(level_dbm) - 30) / 10))


def schedule(center_dbm, step=2.0, below=10.0, above=5.0, small_signal=40.0):
    dense = np.arange(math.floor(center_dbm - below), center_dbm + above, step)
    return np.concatenate(([dense[0] - small_signal, dense[0] - small_signal + 5], dense))


def write_levels(path, level_dbm, transfer, early=None):
    pavs = 10 ** ((np.asarray(level_dbm) - 30) / 10)
    pout = transfer(amplitude(level_dbm)) ** 2 / (2 * Z0)
    pout_early = pout if early is None else early(pout)
    hold = np.full(len(pavs), 4e-9)
    lines = [" level             pavs_w            pout_w            pout_early_w      hold_s"]
    for index, row in enumerate(zip(pavs, pout, pout_early, hold), 1):
        lines.append(f" {index:.10e}" + "".join(f"  {value:.10e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def cli(path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "compression.py"), str(path)],
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), result.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def assert_refused(path, words):
    with pytest.raises(compression.CompressionError, match=words):
        pin, pout, drift = compression.read_levels(path)
        compression.check_settled(pin, drift)
        compression.input_compression_point(pin, pout)
    result = cli(path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert re.search(words, result.stderr), result.stderr


# one cubic stage

A1 = 10.0
A3 = 4000.0


@pytest.mark.parametrize("offset", [0.0, 0.7, 1.3])
def test_cubic_against_closed_form(tmp_path, offset):
    expected = closed_form_dbm(A1, A3)
    path = write_levels(tmp_path / "levels.txt", schedule(expected + offset), cubic(A1, A3))
    values = figures(cli(path))
    assert values["ip1db_dbm"] == pytest.approx(expected, abs=0.005)
    assert values["gain34_db"] == pytest.approx(20 * math.log10(A1), abs=0.005)


def test_closed_form_is_the_textbook_one():
    amplitude_squared = 10 ** ((closed_form_dbm(A1, A3) - 30) / 10) * 2 * Z0
    assert amplitude_squared == pytest.approx(0.145 * A1 / A3, rel=2e-3)
    assert cubic(A1, A3)(math.sqrt(amplitude_squared)) / (A1 * math.sqrt(amplitude_squared)) \
        == pytest.approx(ONE_DB, rel=1e-12)


# two cubic stages

# the interstage passes the fundamental only, as a tuned match does, so each
# stage sees the fundamental amplitude of the one before it
WEAK = (10.0, 4000.0)
STRONG = (5.0, 2.0)


def cascade_point_dbm(first, second):
    gain = first[0] * second[0]
    through = lambda amplitude: cubic(*second)(cubic(*first)(amplitude))
    error = lambda amplitude: through(amplitude) / (gain * amplitude) - ONE_DB
    low, high = 1e-6, 1e-6
    while error(high) > 0:
        low, high = high, high * 1.05
    return dbm(brentq(error, low, high, xtol=1e-16, rtol=1e-14) ** 2 / (2 * Z0)), through


@pytest.mark.parametrize("order", ["weak_first", "strong_first"])
def test_cascade_against_root(tmp_path, order):
    first, second = (WEAK, STRONG) if order == "weak_first" else (STRONG, WEAK)
    expected, through = cascade_point_dbm(first, second)
    path = write_levels(tmp_path / "levels.txt", schedule(expected), through)
    values = figures(cli(path))
    assert values["ip1db_dbm"] == pytest.approx(expected, abs=0.03)
    assert values["gain34_db"] == pytest.approx(20 * math.log10(first[0] * second[0]), abs=0.005)


def test_cascade_orders_differ():
    # the gain ahead of the weak stage sets the cascade's point
    weak_first, _ = cascade_point_dbm(WEAK, STRONG)
    strong_first, _ = cascade_point_dbm(STRONG, WEAK)
    assert weak_first == pytest.approx(closed_form_dbm(*WEAK), abs=0.5)
    assert strong_first == pytest.approx(closed_form_dbm(*WEAK) - 20 * math.log10(STRONG[0]), abs=0.5)


# refused inputs

def test_garbled_file():
    assert_refused(CASES / "p1db_garbled.txt", "not a number")


def test_missing_file():
    path = CASES / "p1db_absent.txt"
    assert not path.exists()
    assert_refused(path, "No such file")


def test_never_compresses():
    assert_refused(CASES / "p1db_uncompressed.txt", "never reaches 1.0 dB")


def test_expansion_is_not_compression(tmp_path):
    path = write_levels(tmp_path / "levels.txt", schedule(closed_form_dbm(A1, A3)), cubic(A1, -A3))
    assert_refused(path, "never reaches")


def bad_levels(folder, case):
    path = write_levels(folder / "good.txt", schedule(closed_form_dbm(A1, A3)), cubic(A1, A3))
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    edits = {
        "empty": [],
        "header": [lines[0].replace("pout_early_w", "pout_late_w")] + lines[1:],
        "nan": lines[:5] + [lines[5].replace(fields[2], "nan")] + lines[6:],
        "inf": lines[:5] + [lines[5].replace(fields[2], "inf")] + lines[6:],
        "short_row": lines[:5] + [" ".join(fields[:3])] + lines[6:],
        "zero": lines[:5] + [lines[5].replace(fields[3], "0.0000000000e+00")] + lines[6:],
        "renumbered": lines[:5] + [lines[5].replace(fields[0], "9.0000000000e+00", 1)] + lines[6:],
        "too_few": lines[:4],
        "not_rising": lines[:6] + [lines[6].replace(lines[6].split()[1], fields[1])] + lines[7:],
    }
    path = folder / f"{case}.txt"
    path.write_text("\n".join(edits[case]) + "\n")
    return path


@pytest.mark.parametrize("case, words", [
    ("empty", "no levels"),
    ("header", "header"),
    ("nan", "non-finite"),
    ("inf", "non-finite"),
    ("short_row", "columns"),
    ("zero", "not positive"),
    ("renumbered", "expected 5"),
    ("too_few", "at least"),
    ("not_rising", "does not rise"),
])
def test_bad_file(tmp_path, case, words):
    assert_refused(bad_levels(tmp_path, case), words)


@pytest.mark.parametrize("moved_db", [0.009, -0.009])
def test_unsettled_level(tmp_path, moved_db):
    levels = schedule(closed_form_dbm(A1, A3))
    moved = np.where(np.arange(len(levels)) == len(levels) - 3, 10 ** (moved_db / 10), 1)
    path = write_levels(tmp_path / "levels.txt", levels, cubic(A1, A3), early=lambda pout: pout * moved)
    assert_refused(path, "not settled")


@pytest.mark.parametrize("moved_db", [0.004, -0.004])
def test_drift_within_limit(tmp_path, moved_db):
    expected = closed_form_dbm(A1, A3)
    levels = schedule(expected)
    moved = np.where(np.arange(len(levels)) == len(levels) - 3, 10 ** (moved_db / 10), 1)
    path = write_levels(tmp_path / "levels.txt", levels, cubic(A1, A3), early=lambda pout: pout * moved)
    assert figures(cli(path))["ip1db_dbm"] == pytest.approx(expected, abs=0.005)


def test_limit_matches_sweep_tolerance():
    # the sweep takes two chunks within tolerance as settled, so a level may drift by twice that
    assert compression.SETTLING_DB == pytest.approx(2 * stepped.TOLERANCE_DB, rel=1e-9)


def test_sweep_ended_on_unsettled_level(tmp_path):
    # the deck ends the sweep at a level that does not settle, as an oscillating amplifier gives
    path = write_levels(tmp_path / "levels.txt", [-55.0], cubic(A1, A3), early=lambda pout: pout / 3)
    assert_refused(path, "not settled")


def test_small_signal_levels_disagree(tmp_path):
    expected = closed_form_dbm(A1, A3)
    levels = np.concatenate(([expected - 8, expected - 5], np.arange(expected - 4, expected + 4, 2)))
    path = write_levels(tmp_path / "levels.txt", levels, cubic(A1, A3))
    assert_refused(path, "not small-signal")


def test_compression_falls_back(tmp_path):
    expected = closed_form_dbm(A1, A3)
    levels = schedule(expected)
    edge = float(amplitude(expected + 2.5))
    recovered = lambda value: np.where(value > edge, A1 * value, cubic(A1, A3)(value))
    assert_refused(write_levels(tmp_path / "levels.txt", levels, recovered), "falls back")


def test_crossing_only_at_last_level(tmp_path):
    expected = closed_form_dbm(A1, A3)
    levels = schedule(expected)
    levels = levels[:np.argmax(levels > expected) + 1]
    assert levels[-1] > expected and levels[-2] < expected
    assert_refused(write_levels(tmp_path / "levels.txt", levels, cubic(A1, A3)), "highest level")


# the stepped sweep on the p1db netlist with a cubic stage in place of the amplifier

DECK_A1 = 20.0
DECK_A3 = 3.0e3


def run_deck(folder, output="rfout", levels=stepped.SCHEDULE_DBM):
    """Sweep the p1db netlist with a cubic stage in place of the amplifier, and return its levels."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = DECK.read_text()
    instance = re.search(r"^xdut .* dunkar$", text, re.MULTILINE)
    assert instance, "the deck has no dunkar instance"
    # a matched 50 ohm input and a 50 ohm source behind the stage, so Pout = (Y/2)^2/(2 Z0)
    # the cube is a product because ngspice takes x^3 of a negative x as |x|^3
    stage = (f"rin rfin 0 50\n"
             f"bstage amp 0 v = {DECK_A1}*v(rfin) - {DECK_A3}*v(rfin)*v(rfin)*v(rfin)\n"
             f"rstage amp {output} 50")
    title, rest = text.split("\n", 1)
    rest = rest.replace(".include circuits/dunkar.sp\n", "")
    rest = rest.replace(".include benches/harness.sp\n", f".include {ROOT / 'benches' / 'harness.sp'}\n")
    rest = rest.replace(instance.group(0), stage)
    if output != "rfout":
        found = re.findall(r"^rout rfout 0 50$", rest, re.MULTILINE)
        assert len(found) == 1
        rest = rest.replace("rout rfout 0 50", f"rout {output} 0 50")
    (folder / "p1db.sp").write_text(title + "\n.param vdd=1.2\n" + rest)
    stepped.sweep(folder, "p1db.sp", output, 34e9, levels)
    log = (folder / "p1db.log").read_text()
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    return compression.read_levels(folder / "levels.txt")


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    return folder, run_deck(folder)


def test_deck_on_cubic_stage(cubic_run):
    folder, (pin, pout, drift) = cubic_run
    assert np.all(np.abs(drift) < compression.SETTLING_DB)
    assert np.all(np.abs(pin - np.round(pin)) < 0.05)

    # the stage input is matched, so the available power is A^2/(2 Z0) at its input amplitude A
    values = figures(cli(folder / "levels.txt"))
    assert values["ip1db_dbm"] == pytest.approx(closed_form_dbm(DECK_A1, DECK_A3), abs=0.02)
    assert values["gain34_db"] == pytest.approx(20 * math.log10(DECK_A1 / 2), abs=0.01)


def test_deck_stops_at_second_compressed_level(cubic_run):
    _, (pin, pout, _) = cubic_run
    compressed = (pout[:2] - pin[:2]).mean() - (pout - pin)
    assert len(pin) < len(stepped.SCHEDULE_DBM)
    assert np.all(compressed[-2:] >= 1)
    assert np.all(compressed[:-2] < 1)


def test_deck_output_node_by_name(tmp_path):
    # the same sweep on a circuit whose output node has another name
    run_deck(tmp_path, output="stage_out")
    values = figures(cli(tmp_path / "levels.txt"))
    assert values["ip1db_dbm"] == pytest.approx(closed_form_dbm(DECK_A1, DECK_A3), abs=0.02)


def test_deck_schedule_ends_before_compression(tmp_path):
    # the sweep runs out of levels below 1 db, writes what it held and ends normally
    levels = [-48, -44, -30, -28, -26]
    pin, pout, drift = run_deck(tmp_path, levels=levels)
    assert np.round(pin).tolist() == levels
    assert np.all(np.abs(drift) < compression.SETTLING_DB)
    assert_refused(tmp_path / "levels.txt", "never reaches 1.0 dB")


def test_sweep_fails_on_a_netlist_error(tmp_path):
    (tmp_path / "bad.sp").write_text("bad\nvlevel level 0 dc -100\nrx drive\n.end\n")
    with pytest.raises(stepped.SteppedError):
        stepped.sweep(tmp_path, "bad.sp", "rfout", 34e9)
    assert not (tmp_path / "levels.txt").exists()
