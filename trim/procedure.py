#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FREQUENCIES_GHZ = (26.5, 33.0, 40.0)
VERIFY_FREQUENCIES_GHZ = (26.5, 30.0, 33.0, 37.0, 40.0)
TESTER_INDEX = tuple(VERIFY_FREQUENCIES_GHZ.index(frequency) for frequency in FREQUENCIES_GHZ)
STAGES = (1, 2, 3)
CODES = tuple(range(8))
NOMINAL_CODE = 3
GAIN_RANGE_DB = (-20.0, 40.0)
VERIFY_SPREAD_DB = 3.0
TABLE_COLUMNS = ("stage", "code", "delta_26p5_db", "delta_30_db", "delta_33_db", "delta_37_db", "delta_40_db")
BOW_ROW = ("bow", "333")
SPREAD_CODE = "spread"
DEFAULT_TABLE = Path(__file__).resolve().parent / "gain_table.csv"

# the code is chosen at 1.2 v and 27 c and then held, so the floor is the 13 db kept at every corner
# plus the largest simulated fall from the tester's prediction to a corner's own supply and temperature
# (2.5 db, ss process at ss_hot, code 577), rounded up to the 16 db that the first circuit's 2.9 db set
FLOOR_DB = 16.0

# the middle of the 16 to 17 db that the plan asks of the trimmed gain at tt, where the tester's
# conditions are the corner's own
TARGET_DB = 16.5

# the window can cost its whole width in flatness, so it is held to the 0.3 db regret budget
# less the 0.1 db prediction error
WINDOW_DB = 0.2
WINDOW_LIMIT_DB = 0.2

# codes whose predicted minimum gains are closer than this can't be told apart on the tester
PREDICTION_ERROR_DB = 0.1

# the tester runs at 1.2 v and 27 c, so it can't tell a hot part from a cold one. a part whose predicted
# minimum gain at code 333 is under this level is slow (the ss corner reads 14.4 db there, tt 16.8 db),
# and q1's current at the default code or above holds its noise figure at ss_hot; a faster part may take
# stage 1 lower to flatten a tilted band
STAGE1_THRESHOLD_DB = 16.5
STAGE1_LOWEST_CODE = NOMINAL_CODE

# stage 2 takes most of the input compression, so below its default code it is ranked last among
# equal gains; it is not barred, because stages 1 and 3 alone can't bring a typical part to the target
STAGE2_LOWEST_CODE = NOMINAL_CODE

# the prediction and the verify reading come from two tester readings of the part, so the agreement
# allows for readings that repeat within this much, the tester's figure that the datasheet asks for
TESTER_REPEATABILITY_DB = 0.1

# a part's stage steps follow its own currents and devices, and differ from the table's by the table's
# spread (one sigma, a fraction of the step). the stages' errors add in line, not in quadrature, because
# a part that reads low for its currents is trimmed up where the same currents make its steps larger
AGREEMENT_SIGMAS = 3.0

EXIT_PASS = 0
EXIT_VERIFY_FAIL = 1
EXIT_BAD_INPUT = 2

# float noise allowance on the floor and tie comparisons
SLACK_DB = 1e-9

# the code 3 rows are zero by definition, a larger value means a misreferenced table
NOMINAL_ROW_LIMIT_DB = 0.01


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class GainTable:
    deltas: np.ndarray
    bow: np.ndarray
    spread: np.ndarray


@dataclass(frozen=True)
class Selection:
    stage_codes: tuple
    flattest_codes: tuple
    below_floor: bool
    target_reached: bool


@dataclass(frozen=True)
class Choice:
    code: str
    stage_codes: tuple
    predicted_db: tuple
    minimum_db: float
    spread_db: float
    below_floor: bool
    target_db: float
    target_reached: bool
    lowest_stage1: int


@dataclass(frozen=True)
class Verdict:
    passed: bool
    code: str
    readings_db: tuple
    predicted_db: tuple
    disagreement_db: tuple
    tolerance_db: tuple
    minimum_db: float
    spread_db: float
    worst_disagreement_db: float
    reasons: tuple


def frequency_index(value, frequencies=FREQUENCIES_GHZ):
    for index, frequency in enumerate(frequencies):
        if abs(value - frequency) < 1e-6:
            return index
    return None


def frequency_list(frequencies):
    names = [f"{frequency:g}" for frequency in frequencies]
    return ", ".join(names[:-1]) + " and " + names[-1]


def frequency_label(frequency):
    return f"{frequency:g}".replace(".", "p")


def parse_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrimError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{what}: '{text}' is not finite")
    return value


# readings are a mapping or (frequency, gain) pairs, returned as gains in frequency order
def check_readings(readings, frequencies=FREQUENCIES_GHZ, what="reading"):
    pairs = readings.items() if hasattr(readings, "items") else readings
    gains = [None] * len(frequencies)
    try:
        pairs = [tuple(pair) for pair in pairs]
    except TypeError:
        raise TrimError(f"{what}s must be frequency and gain pairs") from None
    for pair in pairs:
        if len(pair) != 2:
            raise TrimError(f"{what} {pair!r} is not a frequency and gain pair")
        frequency, gain = pair
        frequency = parse_number(frequency, f"{what} frequency")
        index = frequency_index(frequency, frequencies)
        if index is None:
            raise TrimError(f"{what} at {frequency:g} GHz is not one of {frequency_list(frequencies)} GHz")
        gain = parse_number(gain, f"{what} at {frequency:g} GHz")
        if not GAIN_RANGE_DB[0] <= gain <= GAIN_RANGE_DB[1]:
            raise TrimError(f"{what} at {frequency:g} GHz is {gain:g} dB, outside -20 to 40 dB")
        if gains[index] is not None:
            raise TrimError(f"{what} at {frequency:g} GHz is given twice")
        gains[index] = gain
    missing = [f"{f:g}" for f, g in zip(frequencies, gains) if g is None]
    if missing:
        raise TrimError(f"no {what} at {', '.join(missing)} GHz")
    return np.array(gains)


def read_readings(path, frequencies=FREQUENCIES_GHZ, what="reading"):
    pairs = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise TrimError(f"{path}:{number}: expected 'frequency_ghz gain_db', got '{line.strip()}'")
            frequency = parse_number(fields[0], f"{path}:{number}: frequency")
            gain = parse_number(fields[1], f"{path}:{number}: gain")
            pairs.append((frequency, gain))
    try:
        gains = check_readings(pairs, frequencies, what)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None
    return dict(zip(frequencies, gains.tolist()))


def check_code(code):
    if isinstance(code, Choice):
        code = code.stage_codes
    if isinstance(code, str):
        digits = code.strip()
        if len(digits) == len(STAGES) and all(digit in "01234567" for digit in digits):
            return tuple(int(digit) for digit in digits)
    elif isinstance(code, (tuple, list)) and len(code) == len(STAGES):
        if all(isinstance(digit, (int, np.integer)) and not isinstance(digit, bool) and digit in CODES
               for digit in code):
            return tuple(int(digit) for digit in code)
    raise TrimError(f"code {code!r} is not three stage codes of 0 to 7")


def check_table(table):
    if not isinstance(table, GainTable):
        raise TrimError("gain table must be a GainTable or a file")
    deltas = np.asarray(table.deltas, dtype=float)
    bow = np.asarray(table.bow, dtype=float)
    spread = np.asarray(table.spread, dtype=float)
    shape = (len(STAGES), len(CODES), len(VERIFY_FREQUENCIES_GHZ))
    if deltas.shape != shape:
        raise TrimError(f"gain table has shape {deltas.shape}, expected {shape}")
    if bow.shape != shape[2:]:
        raise TrimError(f"gain table bow has shape {bow.shape}, expected {shape[2:]}")
    if spread.shape != (shape[0], shape[2]):
        raise TrimError(f"gain table spread has shape {spread.shape}, expected {(shape[0], shape[2])}")
    if not (np.all(np.isfinite(deltas)) and np.all(np.isfinite(bow)) and np.all(np.isfinite(spread))):
        raise TrimError("gain table has a non-finite value")
    if np.any(spread < 0) or np.any(spread >= 1):
        raise TrimError("gain table spread must be a fraction of the step, from 0 to under 1")
    if np.any(np.abs(deltas[:, NOMINAL_CODE, :]) > NOMINAL_ROW_LIMIT_DB):
        raise TrimError("gain table rows for code 3 must be zero")
    if np.any(np.abs(bow[list(TESTER_INDEX)]) > NOMINAL_ROW_LIMIT_DB):
        raise TrimError(f"gain table bow must be zero at {frequency_list(FREQUENCIES_GHZ)} GHz")
    return GainTable(deltas, bow, spread)


def read_table(path):
    deltas = np.full((len(STAGES), len(CODES), len(VERIFY_FREQUENCIES_GHZ)), np.nan)
    spread = np.full((len(STAGES), len(VERIFY_FREQUENCIES_GHZ)), np.nan)
    bow = None
    seen = set()
    with open(path, newline="") as handle:
        rows = [(number, line) for number, line in enumerate(handle, 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise TrimError(f"{path}: empty gain table")
    header = tuple(field.strip() for field in next(csv.reader([rows[0][1]])))
    if header != TABLE_COLUMNS:
        raise TrimError(f"{path}:{rows[0][0]}: header must be {','.join(TABLE_COLUMNS)}")

    for number, line in rows[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        where = f"{path}:{number}"
        if len(fields) != len(TABLE_COLUMNS):
            raise TrimError(f"{where}: expected {len(TABLE_COLUMNS)} columns, got {len(fields)}")
        values = [parse_number(text, f"{where}: value") for text in fields[2:]]
        if tuple(fields[:2]) == BOW_ROW:
            if bow is not None:
                raise TrimError(f"{where}: the bow row is given twice")
            bow = np.array(values)
            continue
        if fields[1] == SPREAD_CODE:
            stage = int(fields[0]) if fields[0].isdigit() else None
            if stage not in STAGES:
                raise TrimError(f"{where}: spread row for stage '{fields[0]}', not 1 to 3")
            if (stage, SPREAD_CODE) in seen:
                raise TrimError(f"{where}: the spread row of stage {stage} is given twice")
            seen.add((stage, SPREAD_CODE))
            spread[stage - 1] = values
            continue
        try:
            stage, code = int(fields[0]), int(fields[1])
        except ValueError:
            raise TrimError(f"{where}: stage and code must be integers, '{SPREAD_CODE}' as the code, "
                            f"or '{','.join(BOW_ROW)}'") from None
        if stage not in STAGES or code not in CODES:
            raise TrimError(f"{where}: stage {stage} code {code} out of range")
        if (stage, code) in seen:
            raise TrimError(f"{where}: stage {stage} code {code} is given twice")
        seen.add((stage, code))
        deltas[stage - 1, code] = values

    missing = [f"{s}/{c}" for s in STAGES for c in CODES + (SPREAD_CODE,) if (s, c) not in seen]
    if missing:
        raise TrimError(f"{path}: gain table lacks stage/code rows {' '.join(missing)}")
    if bow is None:
        raise TrimError(f"{path}: gain table lacks the bow row")
    return check_table(GainTable(deltas, bow, spread))


def load_table(table):
    if isinstance(table, (str, Path)):
        return read_table(table)
    return check_table(table)


# the code-333 band between the tester frequencies is the straight line between the neighbouring
# readings plus the typical-corner bow, the gain there less that line
def bow_of(band):
    band = np.asarray(band, dtype=float)
    return band - np.interp(VERIFY_FREQUENCIES_GHZ, FREQUENCIES_GHZ, band[list(TESTER_INDEX)])


def default_band(gains, bow):
    return np.interp(VERIFY_FREQUENCIES_GHZ, FREQUENCIES_GHZ, gains) + bow


# indexed [c1, c2, c3, frequency] over the verify frequencies
def predict(gains, table):
    deltas = table.deltas
    return (default_band(gains, table.bow)
            + deltas[0][:, None, None, :]
            + deltas[1][None, :, None, :]
            + deltas[2][None, None, :, :])


def check_rule(floor, target, window):
    floor = parse_number(floor, "floor")
    target = parse_number(target, "target")
    window = parse_number(window, "window")
    if not GAIN_RANGE_DB[0] <= target <= GAIN_RANGE_DB[1]:
        raise TrimError(f"target is {target:g} dB, outside -20 to 40 dB")
    if not 0 <= window <= WINDOW_LIMIT_DB:
        raise TrimError(f"window is {window:g} dB, outside 0 to {WINDOW_LIMIT_DB:g} dB")
    return floor, target, window


# among equal gains: stage 3 highest for output capacity, then stage 1 lowest, so less gain is
# ahead of stage 2, then stage 2 lowest down to its default code and nearest it below that
def rank(codes):
    code1, code2, code3 = codes
    return (-code3, code1, code2 < STAGE2_LOWEST_CODE, abs(code2 - STAGE2_LOWEST_CODE))


def first(mask):
    return min((tuple(int(code) for code in codes) for codes in np.argwhere(mask)), key=rank)


def stage1_lowest(default_minimum_db):
    """The lowest stage-1 code allowed for a part whose minimum gain at code 333 is given."""
    return STAGE1_LOWEST_CODE if default_minimum_db < STAGE1_THRESHOLD_DB else CODES[0]


def select(gains, floor=FLOOR_DB, target=TARGET_DB, window=WINDOW_DB, lowest_stage1=None):
    """The trim rule on gains[c1, c2, c3, frequency] across the band, predicted or simulated,
    shared by the procedure, the trim bench and the model's search. Stage 1 is held at
    lowest_stage1 or above; by default that follows the gains at code 333."""
    floor, target, window = check_rule(floor, target, window)
    gains = np.asarray(gains, dtype=float)
    shape = (len(CODES),) * len(STAGES)
    if gains.ndim != len(STAGES) + 1 or gains.shape[:-1] != shape or gains.shape[-1] < 2:
        raise TrimError(f"gains have shape {gains.shape}, expected {shape} and a frequency axis")
    if not np.all(np.isfinite(gains)):
        raise TrimError("gains have a non-finite value")

    minimum = gains.min(axis=-1)
    flatness = np.ptp(gains, axis=-1)
    if lowest_stage1 is None:
        lowest_stage1 = stage1_lowest(minimum[(NOMINAL_CODE,) * len(STAGES)])
    allowed = np.indices(shape)[0] >= lowest_stage1
    passing = allowed & (minimum >= floor - SLACK_DB)

    # highest minimum, then lowest spread, then lowest code
    if not passing.any():
        order = np.lexsort((np.arange(minimum.size), flatness.ravel(), -minimum.ravel()))
        pick = next(np.unravel_index(index, shape) for index in order if allowed.ravel()[index])
        pick = tuple(int(code) for code in pick)
        return Selection(pick, pick, below_floor=True, target_reached=False)

    # window on band flatness from the flattest code that reaches the floor
    flattest = np.unravel_index(np.argmin(np.where(passing, flatness, np.inf)), shape)
    flattest = tuple(int(code) for code in flattest)
    candidates = passing & (flatness <= flatness[flattest] + window + SLACK_DB)

    # nearest the target, then the first in rank of the codes within the prediction error of it
    distance = np.abs(minimum - target)
    nearest_distance = distance[candidates].min()
    nearest = first(candidates & (distance <= nearest_distance + SLACK_DB))
    pick = first(candidates & (np.abs(minimum - minimum[nearest]) < PREDICTION_ERROR_DB - SLACK_DB))
    return Selection(pick, flattest, below_floor=False,
                     target_reached=bool(nearest_distance <= PREDICTION_ERROR_DB + SLACK_DB))


def choose(readings, table=DEFAULT_TABLE, floor=FLOOR_DB, target=TARGET_DB, window=WINDOW_DB):
    gains = check_readings(readings)
    table = load_table(table)
    floor, target, window = check_rule(floor, target, window)

    predicted = predict(gains, table)
    lowest = stage1_lowest(predicted[(NOMINAL_CODE,) * len(STAGES)].min())
    selection = select(predicted, floor, target, window, lowest)
    band = predicted[selection.stage_codes]
    return Choice(
        code="".join(str(c) for c in selection.stage_codes),
        stage_codes=selection.stage_codes,
        predicted_db=tuple(float(g) for g in band),
        minimum_db=float(band.min()),
        spread_db=float(band.max() - band.min()),
        below_floor=selection.below_floor,
        target_db=target,
        target_reached=selection.target_reached,
        lowest_stage1=lowest,
    )


def agreement_tolerance(code, table=DEFAULT_TABLE, repeatability=TESTER_REPEATABILITY_DB,
                        sigmas=AGREEMENT_SIGMAS):
    """The largest |reading - prediction| that verify accepts at each tester frequency for a written
    code: the tester's repeatability plus each stage's table step to its code times the step's spread."""
    stage_codes = check_code(code)
    table = load_table(table)
    repeatability = parse_number(repeatability, "tester repeatability")
    sigmas = parse_number(sigmas, "agreement sigmas")
    if repeatability < 0 or sigmas < 0:
        raise TrimError("tester repeatability and agreement sigmas can't be negative")
    tester = list(TESTER_INDEX)
    steps = np.abs(table.deltas[list(range(len(STAGES))), list(stage_codes)][:, tester])
    return repeatability + sigmas * (table.spread[:, tester] * steps).sum(axis=0)


def verify(readings, code, verify_readings, floor=FLOOR_DB, table=DEFAULT_TABLE,
           repeatability=TESTER_REPEATABILITY_DB, sigmas=AGREEMENT_SIGMAS):
    gains = check_readings(readings)
    stage_codes = check_code(code)
    measured = check_readings(verify_readings, VERIFY_FREQUENCIES_GHZ, "verify reading")
    table = load_table(table)
    floor = parse_number(floor, "floor")
    tolerance = agreement_tolerance(stage_codes, table, repeatability, sigmas)
    code = "".join(str(c) for c in stage_codes)

    predicted = predict(gains, table)[stage_codes][list(TESTER_INDEX)]
    disagreement = measured[list(TESTER_INDEX)] - predicted
    worst = disagreement[int(np.argmax(np.abs(disagreement)))]
    minimum = measured.min()
    spread = measured.max() - minimum

    reasons = []
    for frequency, gain in zip(VERIFY_FREQUENCIES_GHZ, measured):
        if gain < floor - SLACK_DB:
            reasons.append(f"reading at {frequency:g} GHz is {gain:.2f} dB, under the {floor:g} dB floor")
    if spread > VERIFY_SPREAD_DB + SLACK_DB:
        reasons.append(f"spread is {spread:.2f} dB, over {VERIFY_SPREAD_DB:g} dB")
    for frequency, difference, allowed in zip(FREQUENCIES_GHZ, disagreement, tolerance):
        if abs(difference) > allowed + SLACK_DB:
            reasons.append(f"reading at {frequency:g} GHz differs from the prediction for code {code} "
                           f"by {difference:+.2f} dB, more than its {allowed:.2f} dB tolerance")

    return Verdict(
        passed=not reasons,
        code=code,
        readings_db=tuple(float(g) for g in measured),
        predicted_db=tuple(float(g) for g in predicted),
        disagreement_db=tuple(float(d) for d in disagreement),
        tolerance_db=tuple(float(t) for t in tolerance),
        minimum_db=float(minimum),
        spread_db=float(spread),
        worst_disagreement_db=float(worst),
        reasons=tuple(reasons),
    )


def print_verdict(verdict):
    print(f"code = {verdict.code}")
    for frequency, gain in zip(VERIFY_FREQUENCIES_GHZ, verdict.readings_db):
        print(f"verify_{frequency_label(frequency)}_db = {gain:.3f}")
    for frequency, gain in zip(FREQUENCIES_GHZ, verdict.predicted_db):
        print(f"predicted_{frequency_label(frequency)}_db = {gain:.3f}")
    for frequency, difference in zip(FREQUENCIES_GHZ, verdict.disagreement_db):
        print(f"disagreement_{frequency_label(frequency)}_db = {difference:.3f}")
    for frequency, allowed in zip(FREQUENCIES_GHZ, verdict.tolerance_db):
        print(f"tolerance_{frequency_label(frequency)}_db = {allowed:.3f}")
    print(f"verify_min_db = {verdict.minimum_db:.3f}")
    print(f"verify_spread_db = {verdict.spread_db:.3f}")
    print(f"verify_disagreement_db = {abs(verdict.worst_disagreement_db):.3f}")
    print(f"verify_pass = {int(verdict.passed)}")
    for reason in verdict.reasons:
        print(f"fail: {reason}")


def choice_warnings(choice, floor, window):
    if choice.below_floor:
        return [f"no code reaches the {floor:g} dB floor, "
                "the code with the highest predicted minimum gain is chosen"]
    if not choice.target_reached:
        return [f"no code within {window:g} dB of the flattest comes within {PREDICTION_ERROR_DB:g} dB "
                f"of the {choice.target_db:g} dB target, the nearest is chosen"]
    return []


def print_choice(choice, floor, window):
    for warning in choice_warnings(choice, floor, window):
        print(f"warning: {warning}")
    print(f"code = {choice.code}")
    for frequency, gain in zip(VERIFY_FREQUENCIES_GHZ, choice.predicted_db):
        print(f"predicted_{frequency_label(frequency)}_db = {gain:.3f}")
    print(f"predicted_min_db = {choice.minimum_db:.3f}")
    print(f"predicted_flatness_db = {choice.spread_db:.3f}")
    print(f"target_db = {choice.target_db:g}")
    print(f"target_reached = {int(choice.target_reached)}")
    print(f"below_floor = {int(choice.below_floor)}")
    print(f"stage1_lowest_code = {choice.lowest_stage1}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the Dunkar gain trim code from the production readings, "
                                                 "or verify a written code.")
    parser.add_argument("readings", help="readings file at code 333, one 'frequency_ghz gain_db' line per frequency")
    parser.add_argument("--table", default=str(DEFAULT_TABLE), help="gain table (default trim/gain_table.csv)")
    parser.add_argument("--floor", default=FLOOR_DB, type=float, help=f"gain floor in dB (default {FLOOR_DB:g})")
    parser.add_argument("--target", default=TARGET_DB, type=float,
                        help=f"predicted minimum gain to trim to, in dB (default {TARGET_DB:g})")
    parser.add_argument("--window", default=WINDOW_DB, type=float,
                        help=f"band flatness allowed over the flattest code, 0 to {WINDOW_LIMIT_DB:g} dB "
                             f"(default {WINDOW_DB:g})")
    parser.add_argument("--verify", metavar="FILE", help="verify readings at 26.5, 30, 33, 37 and 40 GHz")
    parser.add_argument("--code", help="the written code, three stage digits (with --verify)")
    arguments = parser.parse_args(argv)
    if (arguments.verify is None) != (arguments.code is None):
        parser.error("--verify and --code go together")

    try:
        check_rule(arguments.floor, arguments.target, arguments.window)
        readings = read_readings(arguments.readings)
        if arguments.verify is None:
            choice = choose(readings, arguments.table, arguments.floor, arguments.target, arguments.window)
        else:
            verify_readings = read_readings(arguments.verify, VERIFY_FREQUENCIES_GHZ, "verify reading")
            verdict = verify(readings, arguments.code, verify_readings, arguments.floor, arguments.table)
    except (TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_BAD_INPUT

    if arguments.verify is None:
        print_choice(choice, arguments.floor, arguments.window)
        return EXIT_PASS
    print_verdict(verdict)
    return EXIT_PASS if verdict.passed else EXIT_VERIFY_FAIL


if __name__ == "__main__":
    sys.exit(main())
