import importlib.util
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


def run_cli(readings, *options, table=TABLE):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / readings), "--table", str(table), *options],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name.strip()] = value.strip()
    return result, values


def assert_choice(choice, code, predicted, below_floor=False, target_reached=True):
    assert choice.code == code
    assert choice.stage_codes == tuple(int(digit) for digit in code)
    assert choice.predicted_db == pytest.approx(predicted, abs=1e-9)
    assert choice.minimum_db == pytest.approx(min(predicted), abs=1e-9)
    assert choice.spread_db == pytest.approx(max(predicted) - min(predicted), abs=1e-9)
    assert choice.below_floor is below_floor
    assert choice.target_reached is target_reached


NO_SPREAD = np.zeros((3, 5))


def stage_table(stage1, stage2, stage3, bow=(0.0,) * 5, spread=NO_SPREAD):
    """A table whose stage code k - 3 scales one row of five gains per stage."""
    steps = np.arange(8)[:, None] - 3
    deltas = np.stack([steps * np.asarray(row, dtype=float) for row in (stage1, stage2, stage3)])
    return procedure.GainTable(deltas, np.asarray(bow, dtype=float), np.asarray(spread, dtype=float))


def write_table(path, table):
    lines = [",".join(procedure.TABLE_COLUMNS), ",".join(procedure.BOW_ROW + tuple(f"{v:g}" for v in table.bow))]
    for stage in range(3):
        for code in range(8):
            lines.append(",".join([str(stage + 1), str(code)] + [f"{v:.6g}" for v in table.deltas[stage, code]]))
    for stage in range(3):
        lines.append(",".join([str(stage + 1), "spread"] + [f"{v:.6g}" for v in table.spread[stage]]))
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(gain):
    return {frequency: gain for frequency in procedure.FREQUENCIES_GHZ}


# with k = code - 3, stages 1 and 3 add 0.5 k1 and 0.25 k3 at every frequency, so k1 and k3
# trade 1 for 2, and stage 2 adds k2 (0.46, 0.48, 0.5, 0.52, 0.54), a rising tilt of 0.08 |k2|
GAIN_TABLE = stage_table((0.5,) * 5, (0.46, 0.48, 0.5, 0.52, 0.54), (0.25,) * 5)

# stage 2 alone tilts, k2 (-0.2, -0.1, 0, 0.1, 0.2)
TILT_TABLE = stage_table((0.5,) * 5, (-0.2, -0.1, 0.0, 0.1, 0.2), (0.25,) * 5)


# selection

def test_known_case():
    # flat 12 dB readings: flatness 0.08 |k2|, so the 0.2 dB window keeps |k2| <= 2. The target
    # needs 0.5 k1 + 0.25 k3 = 2 at k2 = 0 (733, 635, 537, all 14 dB). Within 0.1 dB of that lie
    # k2 = 1 at 13.96 dB (643, 545, 447, 741), k2 = 2 at 13.92 dB (553, 455, 357, 651),
    # k2 = -1 at 13.96 dB (725, 627) and k2 = -2 at 13.92 dB (717). Stage 3 at 7 leaves 537, 447,
    # 357 and 717, and the lowest stage 1 of those is 357
    choice = procedure.choose(flat(12.0), GAIN_TABLE, HAND_FLOOR_DB, target=14.0, window=0.2)
    assert_choice(choice, "357", (13.92, 13.96, 14.0, 14.04, 14.08))


def test_part_above_target():
    # 15 dB readings need 1 dB less. k2 = 0 gets down to 14.25 dB (330), k2 = -1 and
    # 0.5 k1 + 0.25 k3 = -0.5 gives 13.96 dB (321), k2 = -2 at zero gives 13.92 dB (313, 411),
    # and stage 3 highest of the three is 313
    readings = procedure.read_readings(CASES / "trim_above_target.txt")
    choice = procedure.choose(readings, GAIN_TABLE, HAND_FLOOR_DB, target=14.0, window=0.2)
    assert_choice(choice, "313", (14.08, 14.04, 14.0, 13.96, 13.92))


def test_part_below_target():
    # 13 dB readings need 1 dB more: 503, 435 and 337 at 14 dB, and within 0.1 dB the k2 = -1 codes
    # 623, 525, 427, 721 and k2 = -2 codes 713, 615, 517 among others. Stage 3 at 7 leaves 337,
    # 427 and 517, and stage 1 lowest is 337
    readings = procedure.read_readings(CASES / "trim_below_target.txt")
    choice = procedure.choose(readings, GAIN_TABLE, HAND_FLOOR_DB, target=14.0, window=0.2)
    assert_choice(choice, "337", (14.0,) * 5)


def test_rising_readings():
    # 12.2, 12.6 and 13 dB give the code-333 band 12.2, 12.415, 12.6, 12.829 and 13 dB. Only k2 = -2
    # is within the window (flatness 0.029 dB, k2 = -1 and -3 are 0.4 dB), at 12.6 dB. The target
    # needs 0.5 k1 + 0.25 k3 = 1.45, so 1.5 (613, 515, 417, 711) at 14.1 dB, and stage 3 highest is 417
    readings = procedure.read_readings(CASES / "trim_tilt_up.txt")
    choice = procedure.choose(readings, TILT_TABLE, HAND_FLOOR_DB, target=14.05, window=0.2)
    assert_choice(choice, "417", (14.1, 14.1 + 0.4 * 3.5 / 6.5 - 0.2, 14.1, 14.1 + 0.4 * 4 / 7 - 0.2, 14.1))


def test_falling_readings():
    # the same readings falling: k2 = +2 flattens the band to a minimum of 12.571 dB at 37 GHz,
    # and 0.5 k1 + 0.25 k3 = 1.5 (653, 555, 457, 751) lands at 14.071 dB
    readings = procedure.read_readings(CASES / "trim_tilt_down.txt")
    choice = procedure.choose(readings, TILT_TABLE, HAND_FLOOR_DB, target=14.05, window=0.2)
    assert_choice(choice, "457", (14.1, 14.1 - 0.4 * 3.5 / 6.5 + 0.2, 14.1, 14.1 - 0.4 * 4 / 7 + 0.2, 14.1))


@pytest.mark.parametrize("target, code, minimum", [(16.0, "737", 15.0), (10.0, "330", 11.25)])
def test_target_out_of_reach(target, code, minimum):
    # the window keeps k2 = 0 only, where the gain runs from 11.25 dB (330) to 15 dB (737)
    choice = procedure.choose(flat(12.0), TILT_TABLE, HAND_FLOOR_DB, target=target, window=0.2)
    assert_choice(choice, code, (minimum,) * 5, target_reached=False)


@pytest.mark.parametrize("target, code", [(11.87, "327"), (12.09, "337"), (12.2, "357")])
def test_stage2_order(target, code):
    # stage 2 alone adds 0.04 k2, so the codes within 0.1 dB of the nearest differ in stage 2 only:
    # codes 0 to 2 near 11.87 dB take the one nearest 3, codes 3 to 7 near 12.09 dB take 3,
    # and codes 5 to 7 near 12.2 dB take 5. Stage 1 stays at 3 and stage 3 goes to 7
    table = stage_table((0.0,) * 5, (0.04,) * 5, (0.0,) * 5)
    assert procedure.choose(flat(12.0), table, HAND_FLOOR_DB, target=target, window=0.2).code == code


def test_order():
    assert procedure.rank((3, 3, 7)) < procedure.rank((3, 3, 6))
    assert procedure.rank((3, 7, 7)) < procedure.rank((4, 3, 7))
    assert procedure.rank((4, 3, 7)) < procedure.rank((4, 4, 7)) < procedure.rank((4, 7, 7))
    assert procedure.rank((4, 7, 7)) < procedure.rank((4, 2, 7)) < procedure.rank((4, 0, 7))


def test_window_is_judged_on_the_band():
    # stage 3 moves 30 GHz twice as far as the tester frequencies, so 331 reads a flat 11.6 dB at
    # the tester but dips to 11.2 dB at 30 GHz. Only |k3| <= 1 is within 0.2 dB of flat, and 332,
    # 11.6 dB at 30 GHz and 11.8 dB elsewhere, is nearest the target
    table = stage_table((0.0,) * 5, (0.0,) * 5, (0.2, 0.4, 0.2, 0.2, 0.2))
    choice = procedure.choose(flat(12.0), table, HAND_FLOOR_DB, target=11.55, window=0.2)
    assert_choice(choice, "332", (11.8, 11.6, 11.8, 11.8, 11.8))


def test_window_width():
    # a zero window keeps the flat k2 = 0 codes only, 0.2 dB lets in |k2| <= 2
    narrow = procedure.choose(flat(12.0), GAIN_TABLE, HAND_FLOOR_DB, target=14.0, window=0.0)
    assert narrow.code == "537"
    assert narrow.spread_db == pytest.approx(0.0, abs=1e-9)
    assert procedure.choose(flat(12.0), GAIN_TABLE, HAND_FLOOR_DB, target=14.0, window=0.2).code == "357"


def test_stage1_held_below_the_threshold(monkeypatch):
    # a steep falling tilt is cancelled best by a low stage-1 code, which a part this slow can't take
    readings = procedure.read_readings(CASES / "trim_stage1_floor.txt")
    choice = procedure.choose(readings, TABLE, HAND_FLOOR_DB, target=11.5)
    assert choice.stage_codes[0] >= procedure.STAGE1_LOWEST_CODE == 3
    assert choice.lowest_stage1 == 3
    monkeypatch.setattr(procedure, "STAGE1_THRESHOLD_DB", 10.0)
    assert procedure.choose(readings, TABLE, HAND_FLOOR_DB, target=11.5).stage_codes[0] < 3


def test_stage1_threshold():
    assert procedure.stage1_lowest(procedure.STAGE1_THRESHOLD_DB - 0.01) == procedure.NOMINAL_CODE
    assert procedure.stage1_lowest(procedure.STAGE1_THRESHOLD_DB) == 0


def table_regret(readings):
    # band flatness of the pick less that of the flattest of all 512 codes that reach the floor,
    # both on the shipped gain table's prediction
    table = procedure.read_table(procedure.DEFAULT_TABLE)
    predicted = procedure.predict(procedure.check_readings(readings), table)
    choice = procedure.choose(readings)
    best = procedure.select(predicted, lowest_stage1=0).flattest_codes
    flatness = np.ptp(predicted, axis=-1)
    return choice, float(flatness[choice.stage_codes] - flatness[best])


@pytest.mark.parametrize("case", ["trim_falling_band.txt", "trim_rising_band.txt"])
def test_tilted_bands_within_the_regret(case):
    choice, regret = table_regret(procedure.read_readings(CASES / case))
    assert choice.lowest_stage1 == 0
    assert not choice.below_floor
    assert regret <= 0.5


def test_slow_part_keeps_stage1(monkeypatch):
    # 1.4 dB above the ss corner's 14.8 dB at the tester, still slow: without the threshold the
    # flattest window takes stage 1 down to code 0, where q1's current no longer holds the noise
    readings = procedure.read_readings(CASES / "trim_slow_part.txt")
    choice, regret = table_regret(readings)
    assert choice.lowest_stage1 == 3
    assert choice.stage_codes[0] >= 3
    assert regret <= 0.5
    monkeypatch.setattr(procedure, "STAGE1_THRESHOLD_DB", -20.0)
    assert procedure.choose(readings).stage_codes[0] < 3


def test_no_code_reaches_floor():
    # stages 1 and 3 lift every frequency, so k1 = k3 = 4, and k2 = 1 balances 26.5 and 40 GHz
    # at 10.5 and 10.3 dB, with 10.95, 11.2 and 10.65 dB between
    choice = procedure.choose(procedure.read_readings(CASES / "trim_low_gain.txt"), TABLE, HAND_FLOOR_DB)
    assert_choice(choice, "747", (10.5, 10.95, 11.2, 10.65, 10.3), below_floor=True, target_reached=False)


def test_default_band():
    # the straight line between the readings plus the bow of the table, 0.1 and -0.1 dB
    table = procedure.read_table(TABLE)
    assert table.bow == pytest.approx((0.0, 0.1, 0.0, -0.1, 0.0), abs=1e-12)
    band = procedure.default_band(np.array([12.0, 12.65, 13.4]), table.bow)
    assert band == pytest.approx((12.0, 12.35 + 0.1, 12.65, 12.65 + 0.75 * 4 / 7 - 0.1, 13.4), abs=1e-9)
    assert procedure.bow_of(band) == pytest.approx(table.bow, abs=1e-12)
    assert procedure.predict(np.array([12.0, 12.65, 13.4]), table)[3, 3, 3] == pytest.approx(band, abs=1e-12)


def test_mapping_pairs_and_file_agree():
    readings = procedure.read_readings(CASES / "trim_near_tie.txt")
    pairs = [(str(frequency), str(gain)) for frequency, gain in readings.items()]
    codes = {procedure.choose(form, TABLE, HAND_FLOOR_DB, target=13.0).code for form in (readings, pairs)}
    assert len(codes) == 1


def test_generated_table_format(tmp_path):
    lines = procedure.DEFAULT_TABLE.read_text().splitlines()
    assert lines[0].startswith("# generated by trim/make_table.py (make table)")
    table = tmp_path / "gain_table.csv"
    table.write_text("# generated\n" + "\n".join(line for line in TABLE.read_text().splitlines()
                                                 if not line.startswith("#")) + "\n")
    assert np.array_equal(procedure.read_table(table).deltas, procedure.read_table(TABLE).deltas)
    assert procedure.read_table(TABLE).deltas[1, 7].tolist() == [-1.2, -0.6, 0.0, 0.6, 1.2]
    assert np.array_equal(procedure.read_table(TABLE).spread, np.full((3, 5), 0.04))
    spread = procedure.read_table(procedure.DEFAULT_TABLE).spread
    assert np.all(spread > 0.01) and np.all(spread < 0.5)


# against an independent search of all 512 codes

def order(codes):
    # stage 3 highest, stage 1 lowest, stage 2 lowest from 3 up and then nearest 3 below
    return (-codes[2], codes[0], codes[1] < 3, abs(codes[1] - 3))


def reference(predicted, floor, target, window):
    codes = [c for c in itertools.product(range(8), repeat=3) if c[0] >= 3]
    low = {c: min(predicted[c]) for c in codes}
    spread = {c: max(predicted[c]) - min(predicted[c]) for c in codes}
    passing = [c for c in codes if low[c] >= floor - 1e-9]
    if not passing:
        return min(codes, key=lambda c: (-low[c], spread[c], c)), []
    flattest = min(spread[c] for c in passing)
    inside = [c for c in passing if spread[c] <= flattest + window + 1e-9]
    nearest = min(abs(low[c] - target) for c in inside)
    best = min((c for c in inside if abs(low[c] - target) <= nearest + 1e-9), key=order)
    ties = [c for c in inside if abs(low[c] - low[best]) < 0.1 - 1e-9]
    return min(ties, key=order), ties


@pytest.mark.parametrize("seed", range(12))
def test_against_exhaustive_search(seed):
    generator = np.random.default_rng(seed)
    deltas = generator.normal(0.0, 0.6, (3, 8, 5))
    deltas[:, 3, :] = 0.0
    bow = generator.normal(0.0, 0.2, 5)
    bow[list(procedure.TESTER_INDEX)] = 0.0
    table = procedure.GainTable(deltas, bow, NO_SPREAD)
    readings = generator.uniform(10.0, 14.0) + generator.normal(0.0, 1.0, 3)
    target = generator.uniform(11.0, 15.0)
    predicted = procedure.predict(readings, table)
    code, _ = reference(predicted, 11.0, target, 0.2)
    choice = procedure.choose(dict(zip(procedure.FREQUENCIES_GHZ, readings)), table, 11.0, target, 0.2)
    assert choice.stage_codes == code


# tester readings at code 333 from the trim bench at tt and ss_hot (1.2 V and 27 C)
TESTER_TT_DB = {26.5: 16.9479, 33.0: 17.4780, 40.0: 17.7195}
TESTER_SS_DB = {26.5: 14.7700, 33.0: 14.9952, 40.0: 14.9640}
GENERATED_TABLE = procedure.read_table(procedure.DEFAULT_TABLE)


def test_ss_part_above_its_corner():
    # an ss part 0.8 dB up on the ss corner has several codes within the prediction error
    # of the nearest, and the pick must be the first of them in the stated order
    readings = {frequency: gain + 0.8 for frequency, gain in TESTER_SS_DB.items()}
    gains = np.array([readings[frequency] for frequency in procedure.FREQUENCIES_GHZ])
    code, ties = reference(procedure.predict(gains, GENERATED_TABLE), procedure.FLOOR_DB,
                           procedure.TARGET_DB, procedure.WINDOW_DB)
    assert len({c[2] for c in ties}) > 1 and len({c[0] for c in ties}) > 1
    choice = procedure.choose(readings)
    assert choice.stage_codes == code
    assert all(order(code) <= order(other) for other in ties)
    assert not choice.below_floor and choice.target_reached


def test_production_rule():
    assert (procedure.FLOOR_DB, procedure.TARGET_DB, procedure.WINDOW_DB) == (16.0, 16.5, 0.2)
    assert procedure.WINDOW_DB <= procedure.WINDOW_LIMIT_DB == 0.2
    assert procedure.PREDICTION_ERROR_DB == 0.1
    assert (procedure.STAGE1_LOWEST_CODE, procedure.STAGE2_LOWEST_CODE) == (3, 3)


# command line

def test_cli_prints_code_and_figures(tmp_path):
    table = write_table(tmp_path / "gain.csv", GAIN_TABLE)
    result, values = run_cli("trim_flat.txt", "--floor", "11", "--target", "14", table=table)
    assert result.returncode == 0, result.stderr
    assert values["code"] == "357"
    for frequency, gain in zip(procedure.VERIFY_FREQUENCIES_GHZ, (13.92, 13.96, 14.0, 14.04, 14.08)):
        assert float(values[f"predicted_{procedure.frequency_label(frequency)}_db"]) == pytest.approx(gain, abs=1e-3)
    assert float(values["predicted_min_db"]) == pytest.approx(13.92, abs=1e-3)
    assert float(values["predicted_flatness_db"]) == pytest.approx(0.16, abs=1e-3)
    assert float(values["target_db"]) == 14.0
    assert values["target_reached"] == "1"
    assert values["below_floor"] == "0"
    assert "warning" not in result.stdout


def test_cli_target_and_window(tmp_path):
    table = write_table(tmp_path / "gain.csv", GAIN_TABLE)
    result, values = run_cli("trim_flat.txt", "--floor", "11", "--target", "14", "--window", "0", table=table)
    assert result.returncode == 0, result.stderr
    assert values["code"] == "537"
    result, values = run_cli("trim_above_target.txt", "--floor", "11", "--target", "14", table=table)
    assert values["code"] == "313"


def test_cli_target_out_of_reach(tmp_path):
    table = write_table(tmp_path / "tilt.csv", TILT_TABLE)
    result, values = run_cli("trim_flat.txt", "--floor", "11", "--target", "16", table=table)
    assert result.returncode == 0, result.stderr
    assert values["code"] == "737"
    assert values["target_reached"] == "0"
    assert values["below_floor"] == "0"
    assert "warning: no code within 0.2 dB of the flattest comes within 0.1 dB of the 16 dB target" in result.stdout


def test_cli_below_floor():
    result, values = run_cli("trim_low_gain.txt", "--floor", "11")
    assert result.returncode == 0, result.stderr
    assert values["code"] == "747"
    assert float(values["predicted_min_db"]) == pytest.approx(10.3, abs=1e-3)
    assert float(values["predicted_flatness_db"]) == pytest.approx(0.9, abs=1e-3)
    assert values["below_floor"] == "1"
    assert values["target_reached"] == "0"
    assert "no code reaches the 11 dB floor" in result.stdout


def test_cli_floor_option():
    result, values = run_cli("trim_low_gain.txt", "--floor", "10")
    assert result.returncode == 0, result.stderr
    assert values["below_floor"] == "0"
    assert float(values["predicted_min_db"]) >= 10.0


@pytest.mark.parametrize("options, message", [
    (("--target", "nan"), "target: 'nan' is not finite"),
    (("--target", "inf"), "target: 'inf' is not finite"),
    (("--target", "40.5"), "target is 40.5 dB, outside -20 to 40 dB"),
    (("--target", "-21"), "target is -21 dB, outside -20 to 40 dB"),
    (("--window", "-0.05"), "window is -0.05 dB, outside 0 to 0.2 dB"),
    (("--window", "0.25"), "window is 0.25 dB, outside 0 to 0.2 dB"),
    (("--window", "nan"), "window: 'nan' is not finite"),
    (("--window", "0.1dB"), "invalid float value"),
    (("--target=-inf", "--verify", str(CASES / "trim_verify_pass.txt"), "--code", "643"), "not finite"),
])
def test_cli_bad_target_or_window(options, message):
    result, values = run_cli("trim_flat.txt", "--floor", "11", *options)
    assert result.returncode == procedure.EXIT_BAD_INPUT == 2
    assert values == {}
    assert message in result.stderr


@pytest.mark.parametrize("options", [("--target", "40"), ("--target", "-20"), ("--window", "0"), ("--window", "0.2")])
def test_cli_limits_are_inclusive(options):
    result, values = run_cli("trim_flat.txt", "--floor", "11", *options)
    assert result.returncode == 0, result.stderr
    assert len(values["code"]) == 3


@pytest.mark.parametrize("target, window, message", [
    (float("nan"), 0.2, "target: 'nan' is not finite"),
    (41.0, 0.2, "target is 41 dB"),
    (16.5, -0.1, "window is -0.1 dB"),
    (16.5, 0.21, "window is 0.21 dB"),
    (16.5, float("inf"), "window: 'inf' is not finite"),
])
def test_bad_target_or_window_refused_by_function(target, window, message):
    with pytest.raises(procedure.TrimError, match=re.escape(message)):
        procedure.choose(flat(12.0), TABLE, HAND_FLOOR_DB, target, window)
    with pytest.raises(procedure.TrimError, match=re.escape(message)):
        procedure.select(procedure.predict(np.full(3, 12.0), procedure.read_table(TABLE)),
                         HAND_FLOOR_DB, target, window)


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


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("bow,")], "lacks the bow row"),
    (lambda lines: lines + ["bow,333,0,0,0,0,0"], "the bow row is given twice"),
    (lambda lines: [line.replace("bow,333,0.0,", "bow,333,0.2,") for line in lines], "bow must be zero at 26.5"),
    (lambda lines: ["stage,code,delta_26p5_db,delta_33_db,delta_40_db"]
     + [",".join(line.split(",")[:2] + line.split(",")[2::2]) for line in lines[1:]], "header must be"),
    (lambda lines: [line.replace("1,4,", "1,x,") for line in lines], "stage and code must be integers"),
    (lambda lines: [line for line in lines if not line.startswith("3,spread,")], "lacks stage/code rows 3/spread"),
    (lambda lines: lines + ["2,spread,0.1,0.1,0.1,0.1,0.1"], "the spread row of stage 2 is given twice"),
    (lambda lines: lines + ["4,spread,0.1,0.1,0.1,0.1,0.1"], "spread row for stage '4'"),
    (lambda lines: [line.replace("1,spread,0.04,", "1,spread,-0.04,") for line in lines], "spread must be a fraction"),
    (lambda lines: [line.replace("2,spread,0.04,", "2,spread,1.5,") for line in lines], "spread must be a fraction"),
])
def test_bad_table_rows_refused(tmp_path, change, message):
    lines = [line for line in TABLE.read_text().splitlines() if not line.startswith("#")]
    path = tmp_path / "table.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(procedure.TrimError, match=message):
        procedure.read_table(path)


def test_table_array_checked():
    good = procedure.read_table(TABLE)
    deltas = good.deltas.copy()
    deltas[2, 6, 1] = np.inf
    with pytest.raises(procedure.TrimError, match="non-finite"):
        procedure.choose(flat(12.0), procedure.GainTable(deltas, good.bow, good.spread))
    with pytest.raises(procedure.TrimError, match="shape"):
        procedure.choose(flat(12.0), procedure.GainTable(good.deltas[:, :7, :], good.bow, good.spread))
    with pytest.raises(procedure.TrimError, match="shape"):
        procedure.choose(flat(12.0), procedure.GainTable(good.deltas[:, :, ::2], good.bow, good.spread))
    with pytest.raises(procedure.TrimError, match="spread has shape"):
        procedure.choose(flat(12.0), procedure.GainTable(good.deltas, good.bow, good.spread[:, ::2]))
    spread = good.spread.copy()
    spread[1, 4] = np.nan
    with pytest.raises(procedure.TrimError, match="non-finite"):
        procedure.verify(flat(12.0), "333", {f: 12.0 for f in procedure.VERIFY_FREQUENCIES_GHZ}, 11.0,
                         procedure.GainTable(good.deltas, good.bow, spread))
    deltas = good.deltas.copy()
    deltas[0, 3, 0] = 0.5
    with pytest.raises(procedure.TrimError, match="code 3 must be zero"):
        procedure.choose(flat(12.0), procedure.GainTable(deltas, good.bow, good.spread))
    with pytest.raises(procedure.TrimError, match="GainTable"):
        procedure.choose(flat(12.0), good.deltas)


# one rule

def test_rule_is_shared():
    result = subprocess.run([sys.executable, str(SCRIPT), "--help"], capture_output=True, text=True)
    text = " ".join(result.stdout.split())
    assert "(default 16)" in text and "(default 16.5)" in text and "(default 0.2)" in text
    for path in ("benches/production_trim.py", "benches/section_model.py", "model/cascade.py"):
        source = (REPOSITORY / path).read_text()
        assert "FLOOR_DB =" not in source and "TARGET_DB =" not in source and "WINDOW_DB =" not in source
    assert "procedure.choose(readings)" in (REPOSITORY / "benches" / "production_trim.py").read_text()
    assert "tester_choice(" in (REPOSITORY / "benches" / "section_compression.py").read_text()
    assert "procedure.choose(readings)" in (REPOSITORY / "benches" / "section_model.py").read_text()
    assert "procedure.select(" in (REPOSITORY / "model" / "cascade.py").read_text()


def test_choose_defaults_to_production_floor():
    # at 16 dB no code on the flat readings passes, at 11 dB some do
    readings = procedure.read_readings(CASES / "trim_flat.txt")
    assert procedure.choose(readings, TABLE).below_floor
    assert not procedure.choose(readings, TABLE, HAND_FLOOR_DB).below_floor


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
    assert verdict.tolerance_db == pytest.approx((0.352, 0.28, 0.28), abs=1e-9)
    assert verdict.worst_disagreement_db == pytest.approx(-0.2, abs=1e-9)
    assert verdict.minimum_db == pytest.approx(13.3, abs=1e-9)
    assert verdict.spread_db == pytest.approx(0.4, abs=1e-9)


def test_verify_accepts_choice_and_digits():
    readings = procedure.read_readings(CASES / "trim_flat.txt")
    measured = procedure.read_readings(CASES / "trim_verify_pass.txt", procedure.VERIFY_FREQUENCIES_GHZ)
    choice = procedure.choose(readings, TABLE, HAND_FLOOR_DB)
    forms = (choice, choice.code, choice.stage_codes, list(choice.stage_codes))
    verdicts = [procedure.verify(readings, code, measured, HAND_FLOOR_DB, TABLE) for code in forms]
    assert all(verdict == verdicts[0] for verdict in verdicts)
    assert verdicts[0].code == choice.code
    for code in ("643", (6, 4, 3), [6, 4, 3]):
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
        "reading at 26.5 GHz differs from the prediction for code 643 by -2.40 dB, more than its 0.35 dB tolerance",
        "reading at 33 GHz differs from the prediction for code 643 by -2.00 dB, more than its 0.28 dB tolerance",
        "reading at 40 GHz differs from the prediction for code 643 by -1.60 dB, more than its 0.28 dB tolerance",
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
        "reading at 26.5 GHz differs from the prediction for code 333 by -1.50 dB, more than its 0.10 dB tolerance",
        "reading at 40 GHz differs from the prediction for code 333 by +2.00 dB, more than its 0.10 dB tolerance",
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


def test_verify_repeatability_and_sigmas_are_parameters():
    verdict = verify_case("trim_flat.txt", "643", "trim_verify_pass.txt", sigmas=0.0)
    assert verdict.tolerance_db == pytest.approx((0.1, 0.1, 0.1), abs=1e-9)
    assert verdict.reasons == (
        "reading at 33 GHz differs from the prediction for code 643 by +0.12 dB, more than its 0.10 dB tolerance",
        "reading at 40 GHz differs from the prediction for code 643 by -0.20 dB, more than its 0.10 dB tolerance",
    )
    verdict = verify_case("trim_flat.txt", "643", "trim_verify_pass.txt", repeatability=0.2, sigmas=0.0)
    assert verdict.reasons == ()
    for options in ({"repeatability": -0.1}, {"sigmas": -1.0}, {"sigmas": "nan"}):
        with pytest.raises(procedure.TrimError):
            verify_case("trim_flat.txt", "643", "trim_verify_pass.txt", **options)


def test_agreement_tolerance():
    # hand table: 0.1 dB plus 3 times 4 % of each stage's step at 26.5, 33 and 40 GHz
    assert procedure.agreement_tolerance("333", TABLE) == pytest.approx((0.1, 0.1, 0.1), abs=1e-12)
    assert procedure.agreement_tolerance("643", TABLE) == pytest.approx((0.352, 0.28, 0.28), abs=1e-12)
    assert procedure.agreement_tolerance("043", TABLE) == pytest.approx((0.352, 0.28, 0.28), abs=1e-12)
    # stage 3 lifts 33 GHz most, so moving it up or down widens 33 GHz most
    assert procedure.agreement_tolerance("337", TABLE) == pytest.approx((0.148, 0.244, 0.148), abs=1e-12)
    assert procedure.agreement_tolerance("331", TABLE) == pytest.approx((0.124, 0.172, 0.124), abs=1e-12)
    # the generated table at code 333 allows the repeatability alone, and more at every other code
    assert procedure.agreement_tolerance("333") == pytest.approx((procedure.TESTER_REPEATABILITY_DB,) * 3, abs=1e-12)
    assert all(np.all(procedure.agreement_tolerance(code) > procedure.TESTER_REPEATABILITY_DB)
               for code in ("233", "343", "334", "706"))


def test_verify_uses_production_floor_by_default():
    readings = procedure.read_readings(CASES / "trim_flat.txt")
    measured = procedure.read_readings(CASES / "trim_verify_pass.txt", procedure.VERIFY_FREQUENCIES_GHZ)
    verdict = procedure.verify(readings, "643", measured, table=TABLE)
    assert len(verdict.reasons) == 5
    assert all("under the 16 dB floor" in reason for reason in verdict.reasons)


# verify step on the generated table

def stuck_readings(code, stage, bit, worst=False):
    """Verify readings of a part written with code whose pin is stuck, so it runs with that bit
    flipped. With worst, its own steps and the tester move every reading toward the prediction by the
    whole tolerance at the code that it runs at."""
    table = GENERATED_TABLE
    gains = np.array([TESTER_TT_DB[frequency] for frequency in procedure.FREQUENCIES_GHZ])
    stuck = list(code)
    stuck[stage] ^= 1 << bit
    stuck = tuple(stuck)
    at_table = list(procedure.TESTER_INDEX)
    step = table.deltas[stage, stuck[stage], at_table] - table.deltas[stage, code[stage], at_table]
    measured = procedure.predict(gains, table)[stuck].copy()
    if worst:
        measured[at_table] -= np.sign(step) * procedure.agreement_tolerance(stuck, table)
    return dict(zip(procedure.VERIFY_FREQUENCIES_GHZ, measured)), step


def agreement_reasons(verdict):
    return [reason for reason in verdict.reasons if "differs from the prediction" in reason]


def seen_share(stage, bit, worst):
    seen = 0
    for code in itertools.product(range(8), repeat=3):
        measured, step = stuck_readings(code, stage, bit, worst)
        verdict = procedure.verify(TESTER_TT_DB, code, measured, table=GENERATED_TABLE)
        if not worst:
            assert verdict.disagreement_db == pytest.approx(step, abs=1e-9)
        seen += bool(agreement_reasons(verdict))
    return round(100 * seen / 512)


# the datasheet's stuck-pin table: percent of the 512 written codes at which the agreement check sees
# the pin on every part, and on a part whose own steps are the table's
@pytest.mark.parametrize("stage, bit, every, table_part", [
    (1, 2, 96, 100), (0, 2, 87, 100), (0, 1, 18, 70), (1, 1, 30, 83),
    (0, 0, 0, 20), (1, 0, 2, 34), (2, 2, 2, 48), (2, 1, 0, 14), (2, 0, 0, 1),
])
def test_stuck_pin_seen(stage, bit, every, table_part):
    assert seen_share(stage, bit, worst=True) == every
    assert seen_share(stage, bit, worst=False) == table_part


@pytest.mark.parametrize("code, seen_pins", [
    # the tolerance at code 333 is the repeatability alone, so only stage 3's lsb hides there
    ((3, 3, 3), {(0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2), (2, 1), (2, 2)}),
    # at the typical corner's held code the spread of the part's own steps hides all but the two
    # largest steps of stage 2 and the msb of stage 1
    ((5, 0, 7), {(0, 2), (1, 1), (1, 2)}),
])
def test_stuck_pins_seen_on_every_part(code, seen_pins):
    for stage, bit in itertools.product(range(3), range(3)):
        measured, _ = stuck_readings(code, stage, bit, worst=True)
        seen = agreement_reasons(procedure.verify(TESTER_TT_DB, code, measured, table=GENERATED_TABLE))
        assert bool(seen) == ((stage, bit) in seen_pins), (stage, bit)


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
    assert float(values["tolerance_26p5_db"]) == pytest.approx(0.352, abs=1e-3)
    assert float(values["tolerance_40_db"]) == pytest.approx(0.28, abs=1e-3)
    assert float(values["verify_min_db"]) == pytest.approx(13.3, abs=1e-3)
    assert float(values["verify_spread_db"]) == pytest.approx(0.4, abs=1e-3)
    assert "fail:" not in result.stdout


@pytest.mark.parametrize("tester, code, case, reason", [
    ("trim_flat.txt", "643", "trim_verify_stuck_pin.txt",
     "fail: reading at 26.5 GHz differs from the prediction for code 643 by -2.40 dB, more than its 0.35 dB tolerance"),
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


# trim bench: q1 and the input network in the noise summary

def bench_module():
    spec = importlib.util.spec_from_file_location("production_trim", REPOSITORY / "benches" / "production_trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = bench_module()


def test_bench_finds_q1_and_the_input_network_by_their_pins():
    groups = BENCH.input_groups(CASES / "trim_bench_netlist.txt")
    assert groups["q1"] == ["xdut.xchain.xcore.xq1."]
    assert groups["input"] == ["xdut.xchain.xcore.x146.", "xdut.xchain.xcore.x17.",
                               "xdut.xchain.xinput.xlp.", "xdut.xchain.xinput.xlb."]


@pytest.mark.parametrize("old, new, message", [
    ("Xq1 c1 b1 e1", "Xq1 c1 bx e1", "npn13g2 with its base on b1, found none"),
    ("Xqr1 ref1 bref1", "Xqr1 ref1 b1", "npn13g2 with its base on b1, found xq1, xqr1"),
    ("X146 in1 rfin", "X146 in1 rfx", "cap_cmim from rfin to in1, found none"),
    ("X152 ref2 b2", "X152 ref2 b1", "rppd on b1, found x17, x152"),
    ("gnd coil", "gnd spiral", "no coil in input_match"),
    (".subckt input_match", ".subckt input_net", "no subcircuit input_match"),
    ("b1 nt1 c1", "bx nt1 c1", "dunkar_core has no pin b1"),
])
def test_bench_fails_when_a_part_is_not_found(tmp_path, old, new, message):
    text = (CASES / "trim_bench_netlist.txt").read_text()
    assert old in text
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace(old, new))
    with pytest.raises(BENCH.NoiseError, match=re.escape(message)):
        BENCH.input_groups(netlist)


def test_bench_noise_shares():
    # q1 holds 25 + 1 of 100 and the input network 4 + 1 + 4 + 1 + 1, in units of 1e-12 V^2;
    # the device entries add to 75, and the sources of a device are not counted again
    groups = BENCH.input_groups(CASES / "trim_bench_netlist.txt")
    shares, ratio = BENCH.noise_shares(CASES / "trim_bench_noise.txt", groups)
    assert shares["q1"] == pytest.approx(0.26, abs=1e-9)
    assert shares["input"] == pytest.approx(0.11, abs=1e-9)
    assert ratio == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("drop, message", [
    ("xinput.xlb.", "no noise entry under xdut.xchain.xinput.xlb"),
    ("xcore.xq1.", "no noise entry under xdut.xchain.xcore.xq1"),
    ("onoise_total =", "no positive onoise_total"),
])
def test_bench_noise_share_fails_on_a_missing_entry(tmp_path, drop, message):
    lines = (CASES / "trim_bench_noise.txt").read_text().splitlines()
    summary = tmp_path / "summary.txt"
    summary.write_text("\n".join(line for line in lines if drop not in line) + "\n")
    groups = BENCH.input_groups(CASES / "trim_bench_netlist.txt")
    with pytest.raises(BENCH.NoiseError, match=re.escape(message)):
        BENCH.noise_shares(summary, groups)


def test_bench_noise_share_fails_on_a_garbled_line(tmp_path):
    summary = tmp_path / "summary.txt"
    summary.write_text((CASES / "trim_bench_noise.txt").read_text().replace("= 1.000000e-05", "= 1.0e-05x"))
    with pytest.raises(BENCH.NoiseError, match="unparsed line"):
        BENCH.noise_shares(summary, BENCH.input_groups(CASES / "trim_bench_netlist.txt"))


@pytest.mark.parametrize("held, names", [
    ((3, 0, 5), ["s1_down", "s1_up", "s2_up", "s3_down", "s3_up"]),
    ((7, 3, 0), ["s1_down", "s2_down", "s2_up", "s3_up"]),
])
def test_bench_steps(held, names):
    steps = dict(BENCH.steps(held))
    assert list(steps) == names
    for name, codes in steps.items():
        stage = int(name[1]) - 1
        assert codes[stage] - held[stage] == (1 if name.endswith("up") else -1)
        assert [c for s, c in enumerate(codes) if s != stage] == [c for s, c in enumerate(held) if s != stage]


def test_bench_reads_the_code_from_the_trim_pins(tmp_path):
    pins = tmp_path / "pins.txt"
    levels = {"s1b0": 0.0, "s1b1": 1.2, "s1b2": 0.0, "s2b0": 1.2, "s2b1": 1.2, "s2b2": 1.2,
              "s3b0": 1.2, "s3b1": 0.0, "s3b2": 1.2}
    pins.write_text("".join(f"v(xharness.{name}) = {level:.10e}\n" for name, level in levels.items()))
    assert BENCH.read_pin_code(pins, 1.2) == (2, 7, 5)
    pins.write_text(pins.read_text().replace("v(xharness.s2b1) = 1.2", "v(xharness.s2b1) = 0.6"))
    with pytest.raises(BENCH.NoiseError, match="neither 0 nor 1.2 V"):
        BENCH.read_pin_code(pins, 1.2)
