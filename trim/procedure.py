#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FREQUENCIES_GHZ = (26.5, 33.0, 40.0)
STAGES = (1, 2, 3)
CODES = tuple(range(8))
NOMINAL_CODE = 3
GAIN_RANGE_DB = (-20.0, 40.0)
DEFAULT_FLOOR_DB = 11.0
TIE_WINDOW_DB = 0.1
TABLE_COLUMNS = ("stage", "code", "delta_26p5_db", "delta_33_db", "delta_40_db")
DEFAULT_TABLE = Path(__file__).resolve().parent / "gain_table.csv"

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


def frequency_index(value):
    for index, frequency in enumerate(FREQUENCIES_GHZ):
        if abs(value - frequency) < 1e-6:
            return index
    return None


def parse_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrimError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{what}: '{text}' is not finite")
    return value


# readings are a mapping or (frequency, gain) pairs, returned as gains in frequency order
def check_readings(readings):
    pairs = readings.items() if hasattr(readings, "items") else readings
    gains = [None] * len(FREQUENCIES_GHZ)
    try:
        pairs = [tuple(pair) for pair in pairs]
    except TypeError:
        raise TrimError("readings must be frequency and gain pairs") from None
    for pair in pairs:
        if len(pair) != 2:
            raise TrimError(f"reading {pair!r} is not a frequency and gain pair")
        frequency, gain = pair
        frequency = parse_number(frequency, "reading frequency")
        index = frequency_index(frequency)
        if index is None:
            raise TrimError(f"reading at {frequency:g} GHz is not one of 26.5, 33 and 40 GHz")
        gain = parse_number(gain, f"reading at {frequency:g} GHz")
        if not GAIN_RANGE_DB[0] <= gain <= GAIN_RANGE_DB[1]:
            raise TrimError(f"reading at {frequency:g} GHz is {gain:g} dB, outside -20 to 40 dB")
        if gains[index] is not None:
            raise TrimError(f"reading at {frequency:g} GHz is given twice")
        gains[index] = gain
    missing = [f"{f:g}" for f, g in zip(FREQUENCIES_GHZ, gains) if g is None]
    if missing:
        raise TrimError(f"no reading at {', '.join(missing)} GHz")
    return np.array(gains)


def read_readings(path):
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
        gains = check_readings(pairs)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None
    return dict(zip(FREQUENCIES_GHZ, gains.tolist()))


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


def choose(readings, table=DEFAULT_TABLE, floor=DEFAULT_FLOOR_DB):
    gains = check_readings(readings)
    if isinstance(table, (str, Path)):
        table = read_table(table)
    else:
        table = check_table(table)
    floor = parse_number(floor, "floor")

    predicted = predict(gains, table).reshape(-1, len(FREQUENCIES_GHZ))
    minimum = predicted.min(axis=1)
    spread = predicted.max(axis=1) - minimum

    # flattest passing codes, or every code when none passes
    passing = minimum >= floor - SLACK_DB
    if passing.any():
        candidates = passing & (spread <= spread[passing].min() + TIE_WINDOW_DB + SLACK_DB)
    else:
        candidates = np.ones(len(predicted), dtype=bool)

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the Dunkar gain trim code from the production readings.")
    parser.add_argument("readings", help="readings file, one 'frequency_ghz gain_db' line per frequency")
    parser.add_argument("--table", default=str(DEFAULT_TABLE), help="gain table (default trim/gain_table.csv)")
    parser.add_argument("--floor", default=DEFAULT_FLOOR_DB, type=float, help="gain floor in dB (default 11)")
    arguments = parser.parse_args(argv)

    try:
        choice = choose(read_readings(arguments.readings), arguments.table, arguments.floor)
    except (TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if choice.below_floor:
        print(f"warning: no code reaches the {arguments.floor:g} dB floor, "
              "the code with the highest predicted minimum gain is chosen")
    print(f"code = {choice.code}")
    for name, value in zip(("predicted_26p5_db", "predicted_33_db", "predicted_40_db"), choice.predicted_db):
        print(f"{name} = {value:.3f}")
    print(f"predicted_min_db = {choice.minimum_db:.3f}")
    print(f"predicted_flatness_db = {choice.spread_db:.3f}")
    print(f"below_floor = {int(choice.below_floor)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
