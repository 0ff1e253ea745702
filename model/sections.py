import math
from pathlib import Path

import numpy as np
import skrf

Z0 = 50.0
NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
HEADER = tuple(field for name in NAMES for field in ("frequency", name, name))
MINIMUM_POINTS = 2


class ModelError(ValueError):
    pass


def read_section(path, name=None):
    """Two-port of a section from the wrdata file of an ngspice .sp run.

    The file holds, for each of s_1_1, s_2_1, s_1_2 and s_2_2, a frequency
    column and the real and imaginary parts, under a header of vector names. Lines that
    start with # are comments.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"section file {path}: {error.strerror}") from None

    rows = []
    header = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if header is None:
            header = tuple(fields)
            if header != HEADER:
                raise ModelError(f"{path}:{number}: header {' '.join(fields)!r} is not that of "
                                 f"{' '.join(NAMES)}")
            continue
        if len(fields) != len(HEADER):
            raise ModelError(f"{path}:{number}: {len(fields)} columns, expected {len(HEADER)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: non-finite entry in {line.strip()!r}")
        rows.append(values)

    if header is None:
        raise ModelError(f"section file {path} is empty")
    if len(rows) < MINIMUM_POINTS:
        raise ModelError(f"{path}: {len(rows)} frequency points, at least {MINIMUM_POINTS} needed")

    table = np.array(rows)
    frequency = table[:, 0]
    for column in range(3, len(HEADER), 3):
        if not np.allclose(table[:, column], frequency, rtol=1e-9, atol=0):
            raise ModelError(f"{path}: frequency columns disagree")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError(f"{path}: frequency not positive and rising")

    values = table[:, 1::3] + 1j * table[:, 2::3]
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0,
                        name=name or path.stem)


def same_grid(networks):
    """The common frequency grid of the networks, or an error naming the first that differs."""
    first = networks[0]
    for network in networks[1:]:
        if len(network.f) != len(first.f) or not np.allclose(network.f, first.f, rtol=1e-9, atol=0):
            raise ModelError(f"section {network.name} is not on the grid of {first.name}")
    return first.f
