import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = REPOSITORY / "trim" / "procedure.py"
TABLE = CASES / "trim_table.csv"

sys.path.insert(0, str(REPOSITORY / "trim"))
import procedure  # noqa: E402


def run_cli(readings, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / readings), "--table", str(TABLE), *options],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name.strip()] = value.strip()
    return result, values


def assert_choice(choice, code, predicted, below_floor=False):
    assert choice.code == code
    assert choice.stage_codes == tuple(int(digit) for digit in code)
    assert choice.predicted_db == pytest.approx(predicted, abs=1e-9)
    assert choice.minimum_db == pytest.approx(min(predicted), abs=1e-9)
    assert choice.spread_db == pytest.approx(max(predicted) - min(predicted), abs=1e-9)
    assert choice.below_floor is below_floor


# selection on the hand table
#
# with k = code - 3 the table gives
#   g26 = r26 + 0.6 k1 - 0.3 k2 + 0.1 k3
#   g33 = r33 + 0.5 k1        + 0.3 k3
#   g40 = r40 + 0.4 k1 + 0.3 k2 + 0.1 k3
# so the end-to-end tilt g40 - g26 = (r40 - r26) - 0.2 k1 + 0.6 k2 and the bump of
# g33 over the mean of the ends is r33 - (r26 + r40)/2 + 0.2 k3, both on a 0.2 dB grid.

def test_flat_readings():
    # zero tilt needs k1 = 3 k2 and zero bump needs k3 = 0, leaving 033, 333 and 643.
    # 033 is at 10.5 dB, under the floor, and 643 at 13.5 dB beats 333 at 12 dB
    choice = procedure.choose(procedure.read_readings(CASES / "trim_flat.txt"), TABLE)
    assert_choice(choice, "643", (13.5, 13.5, 13.5))


def test_tilt_down():
    # tilt -0.8 dB is cancelled by 0.6 k2 = 0.8 + 0.2 k1, so k1 = -1 or 2 (k2 = 1 or 2)
    # and the higher gain of the two is k1 = 2, code 553
    choice = procedure.choose(procedure.read_readings(CASES / "trim_tilt_down.txt"), TABLE)
    assert_choice(choice, "553", (13.6, 13.6, 13.6))


def test_tilt_up():
    # tilt +0.8 dB is cancelled by k1 = 3 k2 + 4, so k1 = 4, 1 or -2 and the highest
    # gain is k1 = 4, k2 = 0, code 733
    choice = procedure.choose(procedure.read_readings(CASES / "trim_tilt_up.txt"), TABLE)
    assert_choice(choice, "733", (14.6, 14.6, 14.6))


def test_no_code_reaches_floor():
    # every gain rises with k1 and k3, so k1 = k3 = 4 and k2 = 1 balances the ends
    # at 10.5 and 10.3 dB, short of 11 dB
    choice = procedure.choose(procedure.read_readings(CASES / "trim_low_gain.txt"), TABLE)
    assert_choice(choice, "747", (10.5, 11.2, 10.3), below_floor=True)


def test_near_tie_takes_higher_minimum():
    # tilt 0.07 dB leaves spreads 0.07 (643, minimum 13.5) and 0.13 (743, minimum 13.97)
    # inside the 0.1 dB window, and any bump pushes the spread past 0.23 dB
    choice = procedure.choose(procedure.read_readings(CASES / "trim_near_tie.txt"), TABLE)
    assert_choice(choice, "743", (14.1, 14.035, 13.97))


def test_floor_is_a_parameter():
    # at 13.6 dB the flat 643 fails and the next zero-tilt codes need a bump
    flat = procedure.read_readings(CASES / "trim_flat.txt")
    assert procedure.choose(flat, TABLE, floor=13.5).code == "643"
    higher = procedure.choose(flat, TABLE, floor=13.6)
    assert higher.minimum_db >= 13.6 - 1e-9
    assert higher.spread_db > 0.1


def test_mapping_and_pairs_agree():
    readings = {40.0: 13.0, 26.5: 12.2, 33.0: 12.6}
    pairs = [("26.5", "12.2"), ("33", "12.6"), ("40", "13.0")]
    assert procedure.choose(readings, TABLE).code == "733"
    assert procedure.choose(pairs, TABLE).code == "733"


def test_generated_table_format(tmp_path):
    table = tmp_path / "gain_table.csv"
    lines = TABLE.read_text().splitlines()
    table.write_text("# generated\n" + "\n".join(line for line in lines if not line.startswith("#")) + "\n")
    assert np.array_equal(procedure.read_table(table), procedure.read_table(TABLE))
    assert procedure.read_table(TABLE)[1, 7].tolist() == [-1.2, 0.0, 1.2]


# agreement with a search of all 512 codes

def exhaustive(readings, table, floor):
    gains = {}
    for codes in itertools.product(range(8), repeat=3):
        gains[codes] = [readings[index] + sum(table[stage, codes[stage], index] for stage in range(3))
                        for index in range(3)]
    passing = [codes for codes in gains if min(gains[codes]) >= floor]
    if not passing:
        best = max(min(values) for values in gains.values())
        return None, best
    flattest = min(max(gains[codes]) - min(gains[codes]) for codes in passing)
    window = [codes for codes in passing if max(gains[codes]) - min(gains[codes]) <= flattest + 0.1 + 1e-9]
    return flattest, max(min(gains[codes]) for codes in window)


@pytest.mark.parametrize("seed", range(12))
def test_against_exhaustive_search(seed):
    generator = np.random.default_rng(seed)
    table = generator.normal(0.0, 0.6, (3, 8, 3))
    table[:, 3, :] = 0.0
    readings = generator.uniform(8.0, 14.0) + generator.normal(0.0, 1.0, 3)
    floor = 11.0
    choice = procedure.choose(dict(zip(procedure.FREQUENCIES_GHZ, readings)), table, floor)
    flattest, best_minimum = exhaustive(readings, table, floor)
    if flattest is None:
        assert choice.below_floor
        assert choice.minimum_db == pytest.approx(best_minimum, abs=1e-9)
    else:
        assert not choice.below_floor
        assert choice.minimum_db >= floor - 1e-9
        assert choice.spread_db <= flattest + 0.1 + 1e-9
        assert choice.minimum_db == pytest.approx(best_minimum, abs=1e-9)


# command line

def test_cli_prints_code_and_figures():
    result, values = run_cli("trim_tilt_down.txt")
    assert result.returncode == 0, result.stderr
    assert values["code"] == "553"
    assert float(values["predicted_26p5_db"]) == pytest.approx(13.6, abs=1e-3)
    assert float(values["predicted_33_db"]) == pytest.approx(13.6, abs=1e-3)
    assert float(values["predicted_40_db"]) == pytest.approx(13.6, abs=1e-3)
    assert float(values["predicted_min_db"]) == pytest.approx(13.6, abs=1e-3)
    assert float(values["predicted_flatness_db"]) == pytest.approx(0.0, abs=1e-3)
    assert values["below_floor"] == "0"


def test_cli_below_floor():
    result, values = run_cli("trim_low_gain.txt")
    assert result.returncode == 0, result.stderr
    assert values["code"] == "747"
    assert float(values["predicted_min_db"]) == pytest.approx(10.3, abs=1e-3)
    assert float(values["predicted_flatness_db"]) == pytest.approx(0.9, abs=1e-3)
    assert values["below_floor"] == "1"
    assert "no code reaches the 11 dB floor" in result.stdout


def test_cli_floor_option():
    result, values = run_cli("trim_low_gain.txt", "--floor", "10")
    assert result.returncode == 0, result.stderr
    assert values["below_floor"] == "0"
    assert float(values["predicted_min_db"]) >= 10.0


# bad readings

BAD_READINGS = [
    ("trim_missing.txt", "no reading at 33 GHz"),
    ("trim_duplicated.txt", "33 GHz is given twice"),
    ("trim_garbled.txt", "'12,0' is not a number"),
    ("trim_nan.txt", "'nan' is not finite"),
    ("trim_inf.txt", "'inf' is not finite"),
    ("trim_out_of_range.txt", "45 dB, outside -20 to 40 dB"),
    ("trim_wrong_frequency.txt", "35 GHz is not one of"),
    ("trim_extra_field.txt", "expected 'frequency_ghz gain_db'"),
]


@pytest.mark.parametrize("case, message", BAD_READINGS)
def test_bad_readings_file_refused(case, message):
    with pytest.raises(procedure.TrimError, match=message):
        procedure.choose(procedure.read_readings(CASES / case), TABLE)


@pytest.mark.parametrize("case, message", BAD_READINGS)
def test_bad_readings_cli_refused(case, message):
    result, values = run_cli(case)
    assert result.returncode != 0
    assert "code" not in values
    assert "code =" not in result.stdout
    assert message in result.stderr


@pytest.mark.parametrize("readings, message", [
    ({26.5: 12.0, 40.0: 12.0}, "no reading at 33 GHz"),
    ([(26.5, 12.0), (33.0, 12.0), (33.0, 12.0), (40.0, 12.0)], "33 GHz is given twice"),
    ({26.5: 12.0, 33.0: "twelve", 40.0: 12.0}, "not a number"),
    ({26.5: 12.0, 33.0: float("nan"), 40.0: 12.0}, "not finite"),
    ({26.5: 12.0, 33.0: -20.5, 40.0: 12.0}, "outside -20 to 40 dB"),
    ({26.5: 12.0, 33.0: 12.0, 39.5: 12.0}, "39.5 GHz is not one of"),
    ([12.0, 12.0, 12.0], "frequency and gain pair"),
])
def test_bad_readings_refused_by_function(readings, message):
    with pytest.raises(procedure.TrimError, match=message):
        procedure.choose(readings, TABLE)


def test_range_limits_are_inclusive():
    choice = procedure.choose({26.5: 40.0, 33.0: -20.0, 40.0: 40.0}, TABLE)
    assert len(choice.code) == 3


# bad tables

@pytest.mark.parametrize("case, message", [
    ("trim_table_missing_row.csv", "lacks stage/code rows 2/5"),
    ("trim_table_duplicate_row.csv", "stage 1 code 4 is given twice"),
    ("trim_table_nan.csv", "'nan' is not finite"),
])
def test_bad_table_refused(case, message):
    with pytest.raises(procedure.TrimError, match=message):
        procedure.read_table(CASES / case)
    with pytest.raises(procedure.TrimError, match=message):
        procedure.choose(procedure.read_readings(CASES / "trim_flat.txt"), CASES / case)
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "trim_flat.txt"), "--table", str(CASES / case)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code =" not in result.stdout
    assert message in result.stderr


def test_table_array_checked():
    table = procedure.read_table(TABLE)
    table[2, 6, 1] = np.inf
    with pytest.raises(procedure.TrimError, match="non-finite"):
        procedure.choose({26.5: 12.0, 33.0: 12.0, 40.0: 12.0}, table)
    with pytest.raises(procedure.TrimError, match="shape"):
        procedure.choose({26.5: 12.0, 33.0: 12.0, 40.0: 12.0}, table[:, :7, :])
    table = procedure.read_table(TABLE)
    table[0, 3, 0] = 0.5
    with pytest.raises(procedure.TrimError, match="code 3 must be zero"):
        procedure.choose({26.5: 12.0, 33.0: 12.0, 40.0: 12.0}, table)
