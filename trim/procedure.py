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
STAGES = (1, 2, 3)
CODES = tuple(range(8))
NOMINAL_CODE = 3
GAIN_RANGE_DB = (-20.0, 40.0)
TIE_WINDOW_DB = 0.1
VERIFY_SPREAD_DB = 3.0
TABLE_COLUMNS = ("stage", "code", "delta_26p5_db", "delta_33_db", "delta_40_db")
DEFAULT_TABLE = Path(__file__).resolve().parent / "gain_table.csv"

# the code is chosen at 1.2 v and 27 c and then held, so the floor is the 13 db kept at every corner
# plus the largest simulated fall from the tester's prediction to a corner's own supply and temperature
# (2.9 db, ss process at ss_hot, code 327), rounded up
FLOOR_DB = 16.0

# stage 1 is never trimmed below its default code: q1's current holds the noise figure at ss_hot,
# and a lower stage-1 code flattens the band by tilting it, so the flattest code alone would pick one
STAGE1_LOWEST_CODE = NOMINAL_CODE

# over the 0.02 db largest prediction error at the trim bench corners, under the 0.47 db smallest msb or bit 1 step
AGREEMENT_TOLERANCE_DB = 0.25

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
class Choice:
    code: str
    stage_codes: tuple
    predicted_db: tuple
    minimum_db: float
    spread_db: float
    below_floor: bool


@dataclass(frozen=True)
class Verdict:
    passed: bool
    code: str
    readings_db: tuple
    predicted_db: tuple
    disagreement_db: tuple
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
    table = np.asarray(table, dtype=float)
    shape = (len(STAGES), len(CODES), len(FREQUENCIES_GHZ))
    if table.shape != shape:
        raise TrimError(f"gain table has shape {table.shape}, expected {shape}")
    if not np.all(np.isfinite(table)):
        raise TrimError("gain table has a non-finite value")
    if np.any(np.abs(table[:, NOMINAL_CODE, :]) > NOMINAL_ROW_LIMIT_DB):
        raise TrimError("gain table rows for code 3 must be zero")
    return table


def read_table(path):
    table = np.full((len(STAGES), len(CODES), len(FREQUENCIES_GHZ)), np.nan)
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
        try:
            stage, code = int(fields[0]), int(fields[1])
        except ValueError:
            raise TrimError(f"{where}: stage and code must be integers") from None
        if stage not in STAGES or code not in CODES:
            raise TrimError(f"{where}: stage {stage} code {code} out of range")
        if (stage, code) in seen:
            raise TrimError(f"{where}: stage {stage} code {code} is given twice")
        seen.add((stage, code))
        table[stage - 1, code] = [parse_number(text, f"{where}: value") for text in fields[2:]]

    missing = [f"{s}/{c}" for s in STAGES for c in CODES if (s, c) not in seen]
    if missing:
        raise TrimError(f"{path}: gain table lacks stage/code rows {' '.join(missing)}")
    return check_table(table)


# indexed [c1, c2, c3, frequency]
def predict(gains, table):
    return (gains
            + table[0][:, None, None, :]
            + table[1][None, :, None, :]
            + table[2][None, None, :, :])


def load_table(table):
    if isinstance(table, (str, Path)):
        return read_table(table)
    return check_table(table)


def choose(readings, table=DEFAULT_TABLE, floor=FLOOR_DB):
    gains = check_readings(readings)
    table = load_table(table)
    floor = parse_number(floor, "floor")

    predicted = predict(gains, table).reshape(-1, len(FREQUENCIES_GHZ))
    minimum = predicted.min(axis=1)
    spread = predicted.max(axis=1) - minimum
    allowed = np.arange(len(predicted)) // len(CODES) ** 2 >= STAGE1_LOWEST_CODE

    # flattest passing codes, or every allowed code when none passes
    passing = allowed & (minimum >= floor - SLACK_DB)
    if passing.any():
        candidates = passing & (spread <= spread[passing].min() + TIE_WINDOW_DB + SLACK_DB)
    else:
        candidates = allowed

    # highest minimum, then lowest spread, then lowest code
    ranked = np.lexsort((np.arange(len(predicted)), spread, -minimum))
    pick = next(index for index in ranked if candidates[index])

    stage_codes = tuple(int(c) for c in np.unravel_index(pick, (len(CODES),) * len(STAGES)))
    return Choice(
        code="".join(str(c) for c in stage_codes),
        stage_codes=stage_codes,
        predicted_db=tuple(float(g) for g in predicted[pick]),
        minimum_db=float(minimum[pick]),
        spread_db=float(spread[pick]),
        below_floor=not passing.any(),
    )


def verify(readings, code, verify_readings, floor=FLOOR_DB, table=DEFAULT_TABLE,
           tolerance=AGREEMENT_TOLERANCE_DB):
    gains = check_readings(readings)
    stage_codes = check_code(code)
    measured = check_readings(verify_readings, VERIFY_FREQUENCIES_GHZ, "verify reading")
    table = load_table(table)
    floor = parse_number(floor, "floor")
    tolerance = parse_number(tolerance, "agreement tolerance")
    code = "".join(str(c) for c in stage_codes)

    predicted = predict(gains, table)[stage_codes]
    at_table = [VERIFY_FREQUENCIES_GHZ.index(frequency) for frequency in FREQUENCIES_GHZ]
    disagreement = measured[at_table] - predicted
    worst = disagreement[int(np.argmax(np.abs(disagreement)))]
    minimum = measured.min()
    spread = measured.max() - minimum

    reasons = []
    for frequency, gain in zip(VERIFY_FREQUENCIES_GHZ, measured):
        if gain < floor - SLACK_DB:
            reasons.append(f"reading at {frequency:g} GHz is {gain:.2f} dB, under the {floor:g} dB floor")
    if spread > VERIFY_SPREAD_DB + SLACK_DB:
        reasons.append(f"spread is {spread:.2f} dB, over {VERIFY_SPREAD_DB:g} dB")
    for frequency, difference in zip(FREQUENCIES_GHZ, disagreement):
        if abs(difference) > tolerance + SLACK_DB:
            reasons.append(f"reading at {frequency:g} GHz differs from the prediction for code {code} "
                           f"by {difference:+.2f} dB, more than {tolerance:g} dB")

    return Verdict(
        passed=not reasons,
        code=code,
        readings_db=tuple(float(g) for g in measured),
        predicted_db=tuple(float(g) for g in predicted),
        disagreement_db=tuple(float(d) for d in disagreement),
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
    print(f"verify_min_db = {verdict.minimum_db:.3f}")
    print(f"verify_spread_db = {verdict.spread_db:.3f}")
    print(f"verify_disagreement_db = {abs(verdict.worst_disagreement_db):.3f}")
    print(f"verify_pass = {int(verdict.passed)}")
    for reason in verdict.reasons:
        print(f"fail: {reason}")


def print_choice(choice, floor):
    if choice.below_floor:
        print(f"warning: no code reaches the {floor:g} dB floor, "
              "the code with the highest predicted minimum gain is chosen")
    print(f"code = {choice.code}")
    for frequency, gain in zip(FREQUENCIES_GHZ, choice.predicted_db):
        print(f"predicted_{frequency_label(frequency)}_db = {gain:.3f}")
    print(f"predicted_min_db = {choice.minimum_db:.3f}")
    print(f"predicted_flatness_db = {choice.spread_db:.3f}")
    print(f"below_floor = {int(choice.below_floor)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the Dunkar gain trim code from the production readings, "
                                                 "or verify a written code.")
    parser.add_argument("readings", help="readings file at code 333, one 'frequency_ghz gain_db' line per frequency")
    parser.add_argument("--table", default=str(DEFAULT_TABLE), help="gain table (default trim/gain_table.csv)")
    parser.add_argument("--floor", default=FLOOR_DB, type=float, help=f"gain floor in dB (default {FLOOR_DB:g})")
    parser.add_argument("--verify", metavar="FILE", help="verify readings at 26.5, 30, 33, 37 and 40 GHz")
    parser.add_argument("--code", help="the written code, three stage digits (with --verify)")
    arguments = parser.parse_args(argv)
    if (arguments.verify is None) != (arguments.code is None):
        parser.error("--verify and --code go together")

    try:
        readings = read_readings(arguments.readings)
        if arguments.verify is None:
            choice = choose(readings, arguments.table, arguments.floor)
        else:
            verify_readings = read_readings(arguments.verify, VERIFY_FREQUENCIES_GHZ, "verify reading")
            verdict = verify(readings, arguments.code, verify_readings, arguments.floor, arguments.table)
    except (TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_BAD_INPUT

    if arguments.verify is None:
        print_choice(choice, arguments.floor)
        return EXIT_PASS
    print_verdict(verdict)
    return EXIT_PASS if verdict.passed else EXIT_VERIFY_FAIL


if __name__ == "__main__":
    sys.exit(main())
