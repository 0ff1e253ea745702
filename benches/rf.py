#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
TOLERANCE = 1e3

BAND = (26.5e9, 40e9)
STABILITY_BAND = (1e9, 100e9)
NOISE_FREQUENCY = 34e9
SPARAM_NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
NOISE_NAMES = ("inoise_spectrum", "onoise_spectrum")


class RFError(Exception):
    pass


# reading
# wrdata gives frequency, real and imaginary columns for each complex vector and two for a real one

def _read_table(path, names, width):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RFError(f"{path}: {error.strerror}") from None

    rows = []
    header = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if not rows and header is None and fields[0] == "frequency":
            header = fields
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RFError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != len(names) * width:
            raise RFError(f"{path}:{number}: {len(values)} columns, "
                          f"expected {len(names) * width}")
        if not all(math.isfinite(value) for value in values):
            raise RFError(f"{path}:{number}: non-finite entry")
        rows.append(values)

    if not rows:
        raise RFError(f"{path}: no data")

    if header is not None:
        expected = []
        for name in names:
            expected += ["frequency"] + [name] * (width - 1)
        if header != expected:
            raise RFError(f"{path}: header {' '.join(header)} does not match "
                          f"{' '.join(names)}")

    table = np.array(rows)
    freq = table[:, 0]
    for column in range(width, table.shape[1], width):
        if not np.allclose(table[:, column], freq, rtol=1e-9, atol=0):
            raise RFError(f"{path}: frequency columns disagree")
    if np.any(np.diff(freq) <= 0):
        raise RFError(f"{path}: frequency not increasing")
    return freq, table


def read_sparams(path):
    """Return (freq, s) with s[k, i, j] = S(i+1)(j+1) at freq[k]."""
    freq, table = _read_table(path, SPARAM_NAMES, 3)
    values = table[:, 1::3] + 1j * table[:, 2::3]
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = values[:, 0]
    s[:, 1, 0] = values[:, 1]
    s[:, 0, 1] = values[:, 2]
    s[:, 1, 1] = values[:, 3]
    return freq, s


def read_noise(path):
    """Return (freq, inoise) in Hz and V/sqrt(Hz).

    The file can hold inoise_spectrum alone or inoise_spectrum followed by
    onoise_spectrum.
    """
    try:
        with open(path) as handle:
            first = next((line.split() for line in handle if line.split()), [])
    except OSError as error:
        raise RFError(f"{path}: {error.strerror}") from None
    names = NOISE_NAMES if len(first) == 4 else NOISE_NAMES[:1]
    freq, table = _read_table(path, names, 2)
    inoise = table[:, 1]
    if np.any(inoise <= 0):
        raise RFError(f"{path}: input noise not positive")
    return freq, inoise


# frequency selection

def band_mask(freq, start, stop):
    if start > stop:
        raise RFError(f"band {start:g} to {stop:g} Hz is empty")
    if freq[0] > start + TOLERANCE or freq[-1] < stop - TOLERANCE:
        raise RFError(f"grid {freq[0]:g} to {freq[-1]:g} Hz does not cover "
                      f"{start:g} to {stop:g} Hz")
    mask = (freq >= start - TOLERANCE) & (freq <= stop + TOLERANCE)
    if not mask.any():
        raise RFError(f"no grid point in {start:g} to {stop:g} Hz")
    return mask


def grid_index(freq, at):
    index = int(np.argmin(np.abs(freq - at)))
    if abs(freq[index] - at) > TOLERANCE:
        raise RFError(f"{at:g} Hz is not on the frequency grid")
    return index


def db(value):
    # an ideal match reads -240 dB rather than -inf
    return 20 * np.log10(np.maximum(np.abs(value), 1e-12))


# matching and gain

def s21_min_db(freq, s, start=BAND[0], stop=BAND[1]):
    return float(np.min(db(s[band_mask(freq, start, stop), 1, 0])))


def flatness_db(freq, s, start=BAND[0], stop=BAND[1]):
    gain = db(s[band_mask(freq, start, stop), 1, 0])
    return float(np.max(gain) - np.min(gain))


def s11_max_db(freq, s, start=BAND[0], stop=BAND[1]):
    return float(np.max(db(s[band_mask(freq, start, stop), 0, 0])))


def s22_max_db(freq, s, start=BAND[0], stop=BAND[1]):
    return float(np.max(db(s[band_mask(freq, start, stop), 1, 1])))


def gain_db(freq, s, at):
    """|S21| in dB at a grid point (within 1 kHz)."""
    return float(db(s[grid_index(freq, at), 1, 0]))


# stability

def _delta(s):
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def _ratio(numerator, denominator):
    # a zero denominator (unilateral and matched) gives +-inf by the sign of
    # the numerator rather than a division warning
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    safe = np.where(denominator > 0, denominator, 1.0)
    limit = np.where(numerator >= 0, np.inf, -np.inf)
    return np.where(denominator > 0, numerator / safe, limit)


def mu(s):
    """Edwards-Sinsky mu (input side) at every point."""
    s11, s22 = s[..., 0, 0], s[..., 1, 1]
    numerator = 1 - np.abs(s11) ** 2
    denominator = (np.abs(s22 - np.conj(s11) * _delta(s))
                   + np.abs(s[..., 0, 1] * s[..., 1, 0]))
    return _ratio(numerator, denominator)


def rollett_k(s):
    """Rollett K at every point.

    K is +inf where S12 * S21 = 0 and the numerator is not negative (a stable
    unilateral two-port), and -inf where the numerator is negative.
    """
    numerator = (1 - np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 1]) ** 2
                 + np.abs(_delta(s)) ** 2)
    denominator = 2 * np.abs(s[..., 0, 1] * s[..., 1, 0])
    return _ratio(numerator, denominator)


def mu_min(freq, s, start=STABILITY_BAND[0], stop=STABILITY_BAND[1]):
    return float(np.min(mu(s[band_mask(freq, start, stop)])))


def k_min(freq, s, start=STABILITY_BAND[0], stop=STABILITY_BAND[1]):
    return float(np.min(rollett_k(s[band_mask(freq, start, stop)])))


def mag_db(freq, s, at=NOISE_FREQUENCY):
    """Maximum available gain in dB at a grid point, or MSG where K < 1.

    K >= 1 gives MAG = |S21/S12| (K - sqrt(K^2 - 1)). K < 1 gives the
    maximum stable gain |S21/S12|. A unilateral point (S12 = 0) gives the
    unilateral limit |S21|^2 / ((1 - |S11|^2) (1 - |S22|^2)).
    """
    point = s[grid_index(freq, at)]
    s11, s21, s12, s22 = point[0, 0], point[1, 0], point[0, 1], point[1, 1]
    if s12 == 0:
        gain = abs(s21) ** 2 / ((1 - abs(s11) ** 2) * (1 - abs(s22) ** 2))
        if gain <= 0:
            raise RFError("unilateral point with |S11| or |S22| above 1")
        return float(10 * math.log10(gain))
    k = float(rollett_k(point))
    ratio = abs(s21 / s12)
    if k >= 1:
        # same as K - sqrt(K^2 - 1), without the cancellation at large K
        ratio /= k + math.sqrt(k * k - 1)
    return float(10 * math.log10(ratio))


# noise

def nf_db(freq, inoise, at=NOISE_FREQUENCY, source="noiseless", resistance=Z0):
    """Noise figure in dB at a grid point from the input-referred noise.

    source="noiseless": the source resistor is noiseless (noisy=0 or an
    ngspice port source), so F = 1 + inoise^2 / (4 k T0 R).
    source="t0": the source resistor is at 290 K, so F = inoise^2 / (4 k T0 R).

    The noiseless source is the default because ngspice 45 does not use a
    resistor's temp instance parameter as its noise temperature (temp=16.85
    is noisy at 16.85 C plus TNOM, 317 K by default). A source at 290 K needs
    dtemp set to 16.85 minus the circuit temperature instead.
    """
    density = inoise[grid_index(freq, at)] ** 2 / (4 * BOLTZMANN * T0 * resistance)
    if source == "noiseless":
        factor = 1 + density
    elif source == "t0":
        factor = density
    else:
        raise RFError(f"unknown source {source!r}")
    return float(10 * math.log10(factor))


# command line

def _figures(options):
    if options.command == "band":
        freq, s = read_sparams(options.files[0])
        return [("s21_min_db", s21_min_db(freq, s)),
                ("flatness_db", flatness_db(freq, s)),
                ("s11_max_db", s11_max_db(freq, s)),
                ("s22_max_db", s22_max_db(freq, s))]
    if options.command == "stability":
        freq, s = read_sparams(options.files[0])
        return [(options.name, mu_min(freq, s))]
    if options.command == "kmin":
        return [(options.name, min(k_min(*read_sparams(path)) for path in options.files))]
    if options.command == "mag":
        return [(options.name, mag_db(*read_sparams(options.files[0])))]
    if options.command == "neutral":
        runs = [read_sparams(path) for path in options.files]
        return [("k_min", min(k_min(freq, s) for freq, s in runs)),
                ("mag34_db", mag_db(*runs[0]))]
    freq, inoise = read_noise(options.files[0])
    return [("nf34_db", nf_db(freq, inoise, source=options.source))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="RF figures from ngspice wrdata files")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("band").add_argument("files", nargs=1, metavar="FILE")
    stability = commands.add_parser("stability")
    stability.add_argument("files", nargs=1, metavar="FILE")
    stability.add_argument("--name", default="mu_min")
    commands.add_parser("neutral").add_argument("files", nargs="+", metavar="FILE")
    kmin = commands.add_parser("kmin")
    kmin.add_argument("files", nargs="+", metavar="FILE")
    kmin.add_argument("--name", default="k_min")
    mag = commands.add_parser("mag")
    mag.add_argument("files", nargs=1, metavar="FILE")
    mag.add_argument("--name", default="mag34_db")
    noise = commands.add_parser("noise")
    noise.add_argument("files", nargs=1, metavar="FILE")
    noise.add_argument("--source", choices=("noiseless", "t0"), default="noiseless")
    options = parser.parse_args(argv)

    try:
        figures = _figures(options)
        for name, value in figures:
            if not math.isfinite(value):
                raise RFError(f"{name} is {value}")
    except RFError as error:
        print(f"rf.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
