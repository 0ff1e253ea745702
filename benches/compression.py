#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

COLUMNS = ("level", "pavs_w", "pout_w", "pout_early_w", "hold_s")
MINIMUM_LEVELS = 4
SMALL_SIGNAL_LEVELS = 2
SMALL_SIGNAL_SPREAD_DB = 0.05
SETTLING_DB = 0.006
COMPRESSION_DB = 1.0


class CompressionError(Exception):
    pass


# reading

def read_levels(path):
    """Return (pin_dbm, pout_dbm, drift_db) from the levels file of the p1db deck.

    drift_db is the change of the output fundamental over the last 1 ns of
    each level.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CompressionError(f"{path}: {error.strerror}") from None

    rows = []
    header = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            header = fields
            if tuple(header) != COLUMNS:
                raise CompressionError(f"{path}:{number}: header {' '.join(header)!r}, "
                                       f"expected {' '.join(COLUMNS)!r}")
            continue
        if len(fields) != len(COLUMNS):
            raise CompressionError(f"{path}:{number}: {len(fields)} columns, "
                                   f"expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CompressionError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CompressionError(f"{path}:{number}: non-finite entry")
        if values[0] != len(rows) + 1:
            raise CompressionError(f"{path}:{number}: level {fields[0]}, expected {len(rows) + 1}")
        if min(values[1:]) <= 0:
            raise CompressionError(f"{path}:{number}: level {len(rows) + 1} has a reading "
                                   f"that is not positive")
        rows.append(values)

    if not rows:
        raise CompressionError(f"{path}: no levels")

    table = np.array(rows)
    pin_dbm = 10 * np.log10(table[:, 1]) + 30
    pout_dbm = 10 * np.log10(table[:, 2]) + 30
    drift_db = 10 * np.log10(table[:, 2] / table[:, 3])
    if np.any(np.diff(pin_dbm) <= 0):
        raise CompressionError(f"{path}: input power does not rise from level to level")
    return pin_dbm, pout_dbm, drift_db


# compression

def check_settled(pin_dbm, drift_db, limit=SETTLING_DB):
    for pin, drift in zip(pin_dbm, drift_db):
        if abs(drift) > limit:
            raise CompressionError(f"output not settled at {pin:.2f} dBm: it moved {drift:+.4f} dB "
                                   f"in the last 1 ns of the level (limit {limit} dB)")


def small_signal_gain(pin_dbm, pout_dbm, count=SMALL_SIGNAL_LEVELS,
                      spread=SMALL_SIGNAL_SPREAD_DB):
    gain = np.asarray(pout_dbm[:count]) - np.asarray(pin_dbm[:count])
    if np.ptp(gain) > spread:
        raise CompressionError(f"the lowest {count} levels differ by {np.ptp(gain):.4f} dB in gain, "
                               f"so they are not small-signal (limit {spread} dB)")
    return float(np.mean(gain))


def input_compression_point(pin_dbm, pout_dbm, compression=COMPRESSION_DB):
    """Return (input power in dBm at the given compression, small-signal gain in dB).

    The amplitude gain, relative to small signal, is interpolated linearly
    against input power in watts between the two levels that bracket the
    compression. A third-order compression is a straight line in those
    units, so the interpolation is exact for it.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if len(pin_dbm) < MINIMUM_LEVELS:
        raise CompressionError(f"{len(pin_dbm)} levels, at least {MINIMUM_LEVELS} needed")
    gain0 = small_signal_gain(pin_dbm, pout_dbm)
    compressed = gain0 - (pout_dbm - pin_dbm)

    reached = np.flatnonzero(compressed >= compression)
    if reached.size == 0:
        worst = int(np.argmax(compressed))
        raise CompressionError(f"never reaches {compression} dB of compression: at most "
                               f"{compressed[worst]:.3f} dB at {pin_dbm[worst]:.2f} dBm")
    first = int(reached[0])
    if first == len(pin_dbm) - 1:
        raise CompressionError(f"{compression} dB of compression is reached only at the highest "
                               f"level ({pin_dbm[first]:.2f} dBm), so no level confirms it")
    back = np.flatnonzero(compressed[first:] < compression)
    if back.size:
        again = first + int(back[0])
        raise CompressionError(f"compression reaches {compression} dB at {pin_dbm[first]:.2f} dBm "
                               f"and falls back to {compressed[again]:.3f} dB at "
                               f"{pin_dbm[again]:.2f} dBm, so the point is not unique")

    target = 10 ** (-compression / 20)
    ratio = 10 ** (-compressed[first - 1:first + 1] / 20)
    power = 10 ** (pin_dbm[first - 1:first + 1] / 10)
    fraction = (ratio[0] - target) / (ratio[0] - ratio[1])
    point = power[0] + fraction * (power[1] - power[0])
    return float(10 * math.log10(point)), gain0


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="input 1 dB compression from the p1db levels file")
    parser.add_argument("levels", metavar="FILE")
    options = parser.parse_args(argv)

    try:
        pin_dbm, pout_dbm, drift_db = read_levels(options.levels)
        check_settled(pin_dbm, drift_db)
        ip1db, gain0 = input_compression_point(pin_dbm, pout_dbm)
        for name, value in (("ip1db_dbm", ip1db), ("gain34_db", gain0)):
            if not math.isfinite(value):
                raise CompressionError(f"{name} is {value}")
    except CompressionError as error:
        print(f"compression.py: {error}", file=sys.stderr)
        return 1

    print(f"ip1db_dbm = {ip1db:.6g}")
    print(f"gain34_db = {gain0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
