import itertools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = REPOSITORY / "trim" / "procedure.py"
TABLE = CASES / "trim_table.csv"

# the hand-table cases are worked out for an 11 db floor, below the production floor
HAND_FLOOR_DB = 11.0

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
    choice = procedure.choose(procedure.read_readings(CASES / "trim_flat.txt"), TABLE, HAND_FLOOR_DB)
    assert_choice(choice, "643", (13.5, 13.5, 13.5))


def test_tilt_down():
    # tilt -0.8 dB is cancelled by 0.6 k2 = 0.8 + 0.2 k1, so k1 = -1 or 2 (k2 = 1 or 2)
    # and the higher gain of the two is k1 = 2, code 553
    choice = procedure.choose(procedure.read_readings(CASES / "trim_tilt_down.txt"), TABLE, HAND_FLOOR_DB)
    assert_choice(choice, "553", (13.6, 13.6, 13.6))


def test_tilt_up():
    # tilt +0.8 dB is cancelled by k1 = 3 k2 + 4, so k1 = 4, 1 or -2 and the highest
    # gain is k1 = 4, k2 = 0, code 733
    choice = procedure.choose(procedure.read_readings(CASES / "trim_tilt_up.txt"), TABLE, HAND_FLOOR_DB)
    assert_choice(choice, "733", (14.6, 14.6, 14.6))


def test_stage1_stays_at_its_default_or_above():
    # tilt -2.6 dB: 0.6 k2 - 0.2 k1 = 2.6 has only k1 = -1, k2 = 4 in range, code 273, flat at 11.5 dB.
    # with k1 >= 0 the best is k2 = 4, k1 = 0, tilt -0.2, so 373 (spread 0.2), and the 0.1 dB window
    # adds 372 and 374 (spread 0.3); 374 has the highest minimum
    choice = procedure.choose(procedure.read_readings(CASES / "trim_stage1_floor.txt"), TABLE, HAND_FLOOR_DB)
    assert_choice(choice, "374", (12.2, 12.3, 12.0))


def test_no_code_reaches_floor():
    # every gain rises with k1 and k3, so k1 = k3 = 4 and k2 = 1 balances the ends
    # at 10.5 and 10.3 dB, short of 11 dB
    choice = procedure.choose(procedure.read_readings(CASES / "trim_low_gain.txt"), TABLE, HAND_FLOOR_DB)
    assert_choice(choice, "747", (10.5, 11.2, 10.3), below_floor=True)


def test_near_tie_takes_higher_minimum():
    # tilt 0.07 dB leaves spreads 0.07 (643, minimum 13.5) and 0.13 (743, minimum 13.97)
    # inside the 0.1 dB window, and any bump pushes the spread past 0.23 dB
    choice = procedure.choose(procedure.read_readings(CASES / "trim_near_tie.txt"), TABLE, HAND_FLOOR_DB)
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
    assert procedure.choose(readings, TABLE, HAND_FLOOR_DB).code == "733"
    assert procedure.choose(pairs, TABLE, HAND_FLOOR_DB).code == "733"


def test_generated_table_format(tmp_path):
    table = tmp_path / "gain_table.csv"
    lines = TABLE.read_text().splitlines()
    table.write_text("# generated\n" + "\n".join(line for line in lines if not line.startswith("#")) + "\n")
    assert np.array_equal(procedure.read_table(table), procedure.read_table(TABLE))
    assert procedure.read_table(TABLE)[1, 7].tolist() == [-1.2, 0.0, 1.2]


# agreement with a search of all 512 codes, stage 1 at its default code or above

def exhaustive(readings, table, floor):
    gains = {}
    for codes in itertools.product(range(8), repeat=3):
        gains[codes] = [readings[index] + sum(table[stage, codes[stage], index] for stage in range(3))
                        for index in range(3)]
    allowed = [codes for codes in gains if codes[0] >= procedure.STAGE1_LOWEST_CODE]
    passing = [codes for codes in allowed if min(gains[codes]) >= floor]
    if not passing:
        best = max(min(gains[codes]) for codes in allowed)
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
    result, values = run_cli("trim_tilt_down.txt", "--floor", "11")
    assert result.returncode == 0, result.stderr
    assert values["code"] == "553"
    assert float(values["predicted_26p5_db"]) == pytest.approx(13.6, abs=1e-3)
    assert float(values["predicted_33_db"]) == pytest.approx(13.6, abs=1e-3)
    assert float(values["predicted_40_db"]) == pytest.approx(13.6, abs=1e-3)
    assert float(values["predicted_min_db"]) == pytest.approx(13.6, abs=1e-3)
    assert float(values["predicted_flatness_db"]) == pytest.approx(0.0, abs=1e-3)
    assert values["below_floor"] == "0"


def test_cli_below_floor():
    result, values = run_cli("trim_low_gain.txt", "--floor", "11")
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


# one floor

def test_floor_is_shared():
    assert procedure.FLOOR_DB == 16.0
    result = subprocess.run([sys.executable, str(SCRIPT), "--help"], capture_output=True, text=True)
    assert "(default 16)" in " ".join(result.stdout.split())
    bench = (REPOSITORY / "benches" / "production_trim.py").read_text()
    assert "FLOOR_DB =" not in bench
    assert "floor=procedure.FLOOR_DB" in bench


def test_choose_defaults_to_production_floor():
    # at 16 dB no code on the flat readings passes, at 11 dB code 643 does
    flat = procedure.read_readings(CASES / "trim_flat.txt")
    assert procedure.choose(flat, TABLE).below_floor
    assert not procedure.choose(flat, TABLE, HAND_FLOOR_DB).below_floor


# verify step on the hand table

def verify_case(tester, code, case, floor=HAND_FLOOR_DB, **options):
    readings = procedure.read_readings(CASES / tester)
    measured = procedure.read_readings(CASES / case, procedure.VERIFY_FREQUENCIES_GHZ, "verify reading")
    return procedure.verify(readings, code, measured, floor, TABLE, **options)


def run_verify_cli(tester, code, case, *options):
    return run_cli(tester, "--verify", str(CASES / case), "--code", code, *options)


def test_verify_pass():
    verdict = verify_case("trim_flat.txt", "643", "trim_verify_pass.txt")
    assert verdict.passed
    assert verdict.reasons == ()
    assert verdict.code == "643"
    assert verdict.readings_db == pytest.approx((13.45, 13.6, 13.62, 13.7, 13.3), abs=1e-9)
    assert verdict.predicted_db == pytest.approx((13.5, 13.5, 13.5), abs=1e-9)
    assert verdict.disagreement_db == pytest.approx((-0.05, 0.12, -0.2), abs=1e-9)
    assert verdict.worst_disagreement_db == pytest.approx(-0.2, abs=1e-9)
    assert verdict.minimum_db == pytest.approx(13.3, abs=1e-9)
    assert verdict.spread_db == pytest.approx(0.4, abs=1e-9)


def test_verify_accepts_choice_and_digits():
    readings = procedure.read_readings(CASES / "trim_flat.txt")
    measured = procedure.read_readings(CASES / "trim_verify_pass.txt", procedure.VERIFY_FREQUENCIES_GHZ)
    choice = procedure.choose(readings, TABLE, HAND_FLOOR_DB)
    assert choice.code == "643"
    for code in (choice, "643", (6, 4, 3), [6, 4, 3]):
        assert procedure.verify(readings, code, measured, HAND_FLOOR_DB, TABLE).passed


def test_verify_stuck_pin():
    # 643 with the stage 1 msb held low runs at 243, k1 = -1 instead of 3, so every table
    # frequency reads 4 stage-1 steps low
    verdict = verify_case("trim_flat.txt", "643", "trim_verify_stuck_pin.txt")
    assert not verdict.passed
    assert verdict.disagreement_db == pytest.approx((-2.4, -2.0, -1.6), abs=1e-9)
    assert verdict.worst_disagreement_db == pytest.approx(-2.4, abs=1e-9)
    assert verdict.minimum_db == pytest.approx(11.1, abs=1e-9)
    assert verdict.spread_db == pytest.approx(0.8, abs=1e-9)
    assert verdict.reasons == (
        "reading at 26.5 GHz differs from the prediction for code 643 by -2.40 dB, more than 0.25 dB",
        "reading at 33 GHz differs from the prediction for code 643 by -2.00 dB, more than 0.25 dB",
        "reading at 40 GHz differs from the prediction for code 643 by -1.60 dB, more than 0.25 dB",
    )


def test_verify_stuck_pin_on_the_right_code():
    # the same readings agree with the code that the part really runs at
    verdict = verify_case("trim_flat.txt", "243", "trim_verify_stuck_pin.txt")
    assert verdict.passed
    assert verdict.disagreement_db == pytest.approx((0.0, 0.0, 0.0), abs=1e-9)


def test_verify_low_part():
    # the dip at 37 GHz falls between the table frequencies, so only the floor sees it
    verdict = verify_case("trim_flat.txt", "643", "trim_verify_low.txt")
    assert not verdict.passed
    assert verdict.reasons == ("reading at 37 GHz is 10.80 dB, under the 11 dB floor",)
    assert verdict.minimum_db == pytest.approx(10.8, abs=1e-9)
    assert verdict.spread_db == pytest.approx(2.7, abs=1e-9)
    assert verdict.disagreement_db == pytest.approx((0.0, 0.0, 0.0), abs=1e-9)
    assert verify_case("trim_flat.txt", "643", "trim_verify_low.txt", floor=10.8).passed
    assert not verify_case("trim_flat.txt", "643", "trim_verify_low.txt", floor=10.81).passed


def test_verify_tilted_part():
    verdict = verify_case("trim_tilt_down.txt", "703", "trim_verify_tilted.txt")
    assert not verdict.passed
    assert verdict.predicted_db == pytest.approx((16.3, 14.6, 12.9), abs=1e-9)
    assert verdict.disagreement_db == pytest.approx((0.0, 0.0, 0.0), abs=1e-9)
    assert verdict.spread_db == pytest.approx(3.4, abs=1e-9)
    assert verdict.minimum_db == pytest.approx(12.9, abs=1e-9)
    assert verdict.reasons == ("spread is 3.40 dB, over 3 dB",)


def test_verify_spread_limit_is_inclusive():
    readings = {26.5: 12.0, 33.0: 12.0, 40.0: 12.0}
    flat = {26.5: 12.0, 33.0: 12.0, 40.0: 12.0}
    assert procedure.verify(readings, "333", {**flat, 30.0: 15.0, 37.0: 12.0}, HAND_FLOOR_DB, TABLE).passed
    verdict = procedure.verify(readings, "333", {**flat, 30.0: 15.01, 37.0: 12.0}, HAND_FLOOR_DB, TABLE)
    assert verdict.reasons == ("spread is 3.01 dB, over 3 dB",)


def test_verify_every_reason():
    # low, tilted and off the prediction at once
    readings = {26.5: 12.0, 33.0: 12.0, 40.0: 12.0}
    measured = {26.5: 10.5, 30.0: 11.5, 33.0: 12.0, 37.0: 13.0, 40.0: 14.0}
    verdict = procedure.verify(readings, "333", measured, HAND_FLOOR_DB, TABLE)
    assert not verdict.passed
    assert verdict.reasons == (
        "reading at 26.5 GHz is 10.50 dB, under the 11 dB floor",
        "spread is 3.50 dB, over 3 dB",
        "reading at 26.5 GHz differs from the prediction for code 333 by -1.50 dB, more than 0.25 dB",
        "reading at 40 GHz differs from the prediction for code 333 by +2.00 dB, more than 0.25 dB",
    )
    assert verdict.worst_disagreement_db == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(26.5, 40.0), (40.0, 26.5)])
def test_verify_worst_disagreement_both_orders(low, high):
    # -0.7 dB at one end and +0.5 dB at the other, then the same mirrored about 12 dB
    readings = {26.5: 12.0, 33.0: 12.0, 40.0: 12.0}
    measured = {30.0: 12.0, 33.0: 12.1, 37.0: 12.0, low: 11.3, high: 12.5}
    verdict = procedure.verify(readings, "333", measured, HAND_FLOOR_DB, TABLE)
    assert verdict.worst_disagreement_db == pytest.approx(-0.7, abs=1e-9)
    index = procedure.FREQUENCIES_GHZ.index(low)
    assert verdict.disagreement_db[index] == pytest.approx(-0.7, abs=1e-9)
    assert verdict.disagreement_db[1] == pytest.approx(0.1, abs=1e-9)
    flipped = {frequency: 24.0 - gain for frequency, gain in measured.items()}
    verdict = procedure.verify(readings, "333", flipped, HAND_FLOOR_DB, TABLE)
    assert verdict.worst_disagreement_db == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("dip", [30.0, 37.0])
def test_verify_minimum_both_orders(dip):
    readings = {26.5: 12.0, 33.0: 12.0, 40.0: 12.0}
    measured = {26.5: 12.0, 30.0: 12.4, 33.0: 12.0, 37.0: 12.4, 40.0: 12.0}
    measured[dip] = 11.6
    verdict = procedure.verify(readings, "333", measured, HAND_FLOOR_DB, TABLE)
    assert verdict.minimum_db == pytest.approx(11.6, abs=1e-9)
    assert verdict.spread_db == pytest.approx(0.8, abs=1e-9)
    verdict = procedure.verify(readings, "333", measured, 11.8, TABLE)
    assert verdict.reasons == (f"reading at {dip:g} GHz is 11.60 dB, under the 11.8 dB floor",)


def test_verify_tolerance_is_a_parameter():
    verdict = verify_case("trim_flat.txt", "643", "trim_verify_pass.txt", tolerance=0.15)
    assert verdict.reasons == (
        "reading at 40 GHz differs from the prediction for code 643 by -0.20 dB, more than 0.15 dB",
    )


def test_verify_uses_production_floor_by_default():
    readings = procedure.read_readings(CASES / "trim_flat.txt")
    measured = procedure.read_readings(CASES / "trim_verify_pass.txt", procedure.VERIFY_FREQUENCIES_GHZ)
    verdict = procedure.verify(readings, "643", measured, table=TABLE)
    assert len(verdict.reasons) == 5
    assert all("under the 16 dB floor" in reason for reason in verdict.reasons)


# verify step on the generated table

# trim bench tester readings at tt
TESTER_TT_DB = {26.5: 18.33, 33.0: 18.63, 40.0: 18.30}
GENERATED_TABLE = procedure.read_table(procedure.DEFAULT_TABLE)


def stuck_readings(code, stage, bit):
    table = GENERATED_TABLE
    gains = np.array([TESTER_TT_DB[frequency] for frequency in procedure.FREQUENCIES_GHZ])
    stuck = list(code)
    stuck[stage] ^= 1 << bit
    at_table = procedure.predict(gains, table)[tuple(stuck)]
    step = table[stage, stuck[stage]] - table[stage, code[stage]]
    measured = dict(zip(procedure.FREQUENCIES_GHZ, at_table))
    measured[30.0] = (at_table[0] + at_table[1]) / 2
    measured[37.0] = (at_table[1] + at_table[2]) / 2
    return measured, step


def agreement_reasons(verdict):
    return [reason for reason in verdict.reasons if "differs from the prediction" in reason]


@pytest.mark.parametrize("stage, bit", [(0, 2), (0, 1), (1, 2), (1, 1), (2, 2)])
def test_stuck_pin_seen_at_every_code(stage, bit):
    for code in itertools.product(range(8), repeat=3):
        measured, step = stuck_readings(code, stage, bit)
        verdict = procedure.verify(TESTER_TT_DB, code, measured, table=GENERATED_TABLE)
        assert verdict.disagreement_db == pytest.approx(step, abs=1e-9)
        assert agreement_reasons(verdict), code


def test_stuck_stage3_lsb_not_seen_at_high_codes():
    # a stuck stage-3 lsb at stage codes 4 to 7 moves the gain by 0.12 dB or less
    for code in itertools.product(range(8), range(8), range(4, 8)):
        measured, step = stuck_readings(code, 2, 0)
        assert np.abs(step).max() < 0.13
        assert not agreement_reasons(procedure.verify(TESTER_TT_DB, code, measured, table=GENERATED_TABLE)), code


# verify command line

def test_verify_cli_pass():
    result, values = run_verify_cli("trim_flat.txt", "643", "trim_verify_pass.txt", "--floor", "11")
    assert result.returncode == procedure.EXIT_PASS == 0, result.stderr
    assert values["code"] == "643"
    assert values["verify_pass"] == "1"
    assert float(values["verify_30_db"]) == pytest.approx(13.6, abs=1e-3)
    assert float(values["verify_37_db"]) == pytest.approx(13.7, abs=1e-3)
    assert float(values["predicted_33_db"]) == pytest.approx(13.5, abs=1e-3)
    assert float(values["disagreement_26p5_db"]) == pytest.approx(-0.05, abs=1e-3)
    assert float(values["disagreement_33_db"]) == pytest.approx(0.12, abs=1e-3)
    assert float(values["disagreement_40_db"]) == pytest.approx(-0.2, abs=1e-3)
    assert float(values["verify_disagreement_db"]) == pytest.approx(0.2, abs=1e-3)
    assert float(values["verify_min_db"]) == pytest.approx(13.3, abs=1e-3)
    assert float(values["verify_spread_db"]) == pytest.approx(0.4, abs=1e-3)
    assert "fail:" not in result.stdout


@pytest.mark.parametrize("tester, code, case, reason", [
    ("trim_flat.txt", "643", "trim_verify_stuck_pin.txt",
     "fail: reading at 26.5 GHz differs from the prediction for code 643 by -2.40 dB, more than 0.25 dB"),
    ("trim_flat.txt", "643", "trim_verify_low.txt", "fail: reading at 37 GHz is 10.80 dB, under the 11 dB floor"),
    ("trim_tilt_down.txt", "703", "trim_verify_tilted.txt", "fail: spread is 3.40 dB, over 3 dB"),
])
def test_verify_cli_fail(tester, code, case, reason):
    result, values = run_verify_cli(tester, code, case, "--floor", "11")
    assert result.returncode == procedure.EXIT_VERIFY_FAIL == 1, result.stderr
    assert values["verify_pass"] == "0"
    assert reason in result.stdout.splitlines()


def test_verify_cli_stuck_pin_figure():
    result, values = run_verify_cli("trim_flat.txt", "643", "trim_verify_stuck_pin.txt", "--floor", "11")
    assert float(values["disagreement_26p5_db"]) == pytest.approx(-2.4, abs=1e-3)
    assert float(values["disagreement_40_db"]) == pytest.approx(-1.6, abs=1e-3)
    assert float(values["verify_disagreement_db"]) == pytest.approx(2.4, abs=1e-3)


def test_verify_cli_default_floor():
    result, values = run_verify_cli("trim_flat.txt", "643", "trim_verify_pass.txt")
    assert result.returncode == 1
    assert "fail: reading at 40 GHz is 13.30 dB, under the 16 dB floor" in result.stdout.splitlines()


# bad verify input

BAD_VERIFY_READINGS = [
    ("trim_verify_missing.txt", "no verify reading at 37 GHz"),
    ("trim_verify_duplicated.txt", "verify reading at 30 GHz is given twice"),
    ("trim_verify_garbled.txt", "'13.5dB' is not a number"),
    ("trim_verify_nan.txt", "'nan' is not finite"),
    ("trim_verify_inf.txt", "'-inf' is not finite"),
    ("trim_verify_out_of_range.txt", "verify reading at 40 GHz is -25 dB, outside -20 to 40 dB"),
    ("trim_verify_wrong_frequency.txt", "verify reading at 36 GHz is not one of 26.5, 30, 33, 37 and 40 GHz"),
    ("trim_flat.txt", "no verify reading at 30, 37 GHz"),
]


@pytest.mark.parametrize("case, message", BAD_VERIFY_READINGS)
def test_bad_verify_readings_refused(case, message):
    with pytest.raises(procedure.TrimError, match=re.escape(message)):
        verify_case("trim_flat.txt", "643", case)


@pytest.mark.parametrize("case, message", BAD_VERIFY_READINGS)
def test_bad_verify_readings_cli_refused(case, message):
    result, values = run_verify_cli("trim_flat.txt", "643", case, "--floor", "11")
    assert result.returncode == procedure.EXIT_BAD_INPUT == 2
    assert "verify_pass" not in values
    assert message in result.stderr


@pytest.mark.parametrize("measured, message", [
    ({26.5: 13.5, 30.0: 13.5, 33.0: 13.5, 40.0: 13.5}, "no verify reading at 37 GHz"),
    ([(26.5, 13.5), (30, 13.5), (33, 13.5), (37, 13.5), (37, 13.5), (40, 13.5)], "37 GHz is given twice"),
    ({26.5: 13.5, 30.0: "13.5 dB", 33.0: 13.5, 37.0: 13.5, 40.0: 13.5}, "not a number"),
    ({26.5: 13.5, 30.0: 13.5, 33.0: float("inf"), 37.0: 13.5, 40.0: 13.5}, "not finite"),
    ({26.5: 13.5, 30.0: 13.5, 33.0: 13.5, 37.0: 40.5, 40.0: 13.5}, "outside -20 to 40 dB"),
    ({26.5: 13.5, 30.0: 13.5, 33.0: 13.5, 37.5: 13.5, 40.0: 13.5}, "37.5 GHz is not one of"),
    ([13.5] * 5, "frequency and gain pair"),
])
def test_bad_verify_readings_refused_by_function(measured, message):
    readings = {26.5: 12.0, 33.0: 12.0, 40.0: 12.0}
    with pytest.raises(procedure.TrimError, match=message):
        procedure.verify(readings, "643", measured, HAND_FLOOR_DB, TABLE)


@pytest.mark.parametrize("code", ["38", "3333", "338", "abc", "", (3, 3), (3, 3, 8), (3.0, 3, 3), (True, 3, 3)])
def test_bad_code_refused(code):
    readings = procedure.read_readings(CASES / "trim_flat.txt")
    measured = procedure.read_readings(CASES / "trim_verify_pass.txt", procedure.VERIFY_FREQUENCIES_GHZ)
    with pytest.raises(procedure.TrimError, match="is not three stage codes of 0 to 7"):
        procedure.verify(readings, code, measured, HAND_FLOOR_DB, TABLE)


def test_bad_code_cli_refused():
    result, values = run_verify_cli("trim_flat.txt", "683", "trim_verify_pass.txt")
    assert result.returncode == 2
    assert "verify_pass" not in values
    assert "'683' is not three stage codes" in result.stderr


def test_bad_tester_readings_refused_by_verify():
    result, values = run_verify_cli("trim_nan.txt", "643", "trim_verify_pass.txt")
    assert result.returncode == 2
    assert "verify_pass" not in values
    assert "'nan' is not finite" in result.stderr


@pytest.mark.parametrize("options", [("--code", "643"), ("--verify", str(CASES / "trim_verify_pass.txt"))])
def test_verify_options_go_together(options):
    result, values = run_cli("trim_flat.txt", *options)
    assert result.returncode == 2
    assert values == {}
    assert "--verify and --code go together" in result.stderr
