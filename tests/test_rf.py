import math
import os
import re
import shutil
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import rf  # noqa: E402

GRID = np.linspace(1e9, 100e9, 199)
FIGURE = re.compile(r"^\w+ = \S+$")


# helpers

def two_port(s11, s21, s12, s22, freq=GRID):
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return s


def write_sparams(path, freq, s, header=False):
    order = [(0, 0), (1, 0), (0, 1), (1, 1)]
    lines = []
    if header:
        lines.append(" ".join(f"frequency {name} {name}" for name in rf.SPARAM_NAMES))
    for k, f in enumerate(freq):
        fields = []
        for i, j in order:
            fields += [f"{f:.8e}", f"{s[k, i, j].real:.8e}", f"{s[k, i, j].imag:.8e}"]
        lines.append(" " + " ".join(fields) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_noise(path, freq, inoise):
    lines = [f" {f:.8e} {v:.8e} {f:.8e} {v / 4:.8e} " for f, v in zip(freq, inoise)]
    path.write_text("\n".join(lines) + "\n")
    return path


def cli(*args):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rf.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=60, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), result.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def assert_refused(result):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert result.stderr.strip()


def run_deck(name, folder, replace=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (CASES / name).read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    return folder


def db20(value):
    return 20 * math.log10(abs(value))


# synthetic two-ports

def test_matched_attenuator():
    a = 0.5 * np.exp(-0.7j)
    s = two_port(0, a, a, 0)
    assert rf.s21_min_db(GRID, s) == pytest.approx(db20(a), abs=1e-9)
    assert rf.flatness_db(GRID, s) == pytest.approx(0, abs=1e-9)
    assert rf.mu_min(GRID, s) == pytest.approx(1 / abs(a) ** 2, rel=1e-12)
    assert rf.k_min(GRID, s) == pytest.approx((1 + abs(a) ** 4) / (2 * abs(a) ** 2), rel=1e-12)
    assert rf.mag_db(GRID, s) == pytest.approx(10 * math.log10(abs(a) ** 2), abs=1e-9)
    assert rf.gain_db(GRID, s, 34e9) == pytest.approx(db20(a), abs=1e-9)


def test_unilateral_amplifier():
    s = two_port(0.2, 3, 0, 0.25j)
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert rf.mu_min(GRID, s) == pytest.approx(4, rel=1e-12)
        assert rf.k_min(GRID, s) == math.inf
        assert rf.mag_db(GRID, s) == pytest.approx(10, abs=1e-9)


def test_unilateral_with_gain_at_input_is_minus_infinity():
    s = two_port(1.5, 3, 0, 0.25)
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert rf.k_min(GRID, s) == -math.inf
        assert rf.mu_min(GRID, s) < 0


def test_unstable_two_port():
    s = two_port(0.5j, 2, 0.5, 0.5)
    assert rf.mu_min(GRID, s) == pytest.approx(6 / 13, rel=1e-12)
    assert rf.k_min(GRID, s) == pytest.approx(0.78125, rel=1e-12)
    assert rf.mag_db(GRID, s) == pytest.approx(10 * math.log10(4), abs=1e-9)


def test_mag_where_k_above_one():
    s = two_port(0, 4, 0.05, 0)
    assert rf.k_min(GRID, s) == pytest.approx(2.6, rel=1e-12)
    assert rf.mag_db(GRID, s) == pytest.approx(10 * math.log10(16), abs=1e-9)


def band_profile(rising):
    inside = (GRID >= 26.5e9) & (GRID <= 40e9)
    slope = (GRID - 26.5e9) / 13.5e9
    if not rising:
        slope = 1 - slope
    gain_db = np.where(inside, 10 + 4 * slope, 0)
    s11_db = np.where(inside, -30 + 10 * (1 - slope), 0)
    s22_db = np.where(inside, -30 + 10 * slope, 0)
    return two_port(10 ** (s11_db / 20), 10 ** (gain_db / 20), 0.01, -10 ** (s22_db / 20))


@pytest.mark.parametrize("rising", [True, False])
def test_band_worst_at_either_edge(rising):
    s = band_profile(rising)
    edge = 26.5e9 if rising else 40e9
    other = 40e9 if rising else 26.5e9
    assert rf.s21_min_db(GRID, s) == pytest.approx(10, abs=1e-6)
    assert rf.gain_db(GRID, s, edge) == pytest.approx(10, abs=1e-6)
    assert rf.flatness_db(GRID, s) == pytest.approx(4, abs=1e-6)
    assert rf.s11_max_db(GRID, s) == pytest.approx(-20, abs=1e-6)
    assert rf.s22_max_db(GRID, s) == pytest.approx(-20, abs=1e-6)
    assert 20 * math.log10(abs(s[rf.grid_index(GRID, other), 1, 1])) == pytest.approx(-20, abs=1e-6)


@pytest.mark.parametrize("falling", [True, False])
def test_stability_worst_at_either_end(falling):
    a = np.linspace(0.9, 0.5, len(GRID))
    if not falling:
        a = a[::-1]
    s = two_port(0, a, a, 0)
    assert rf.mu_min(GRID, s) == pytest.approx(1 / 0.81, rel=1e-12)
    assert rf.k_min(GRID, s) == pytest.approx((1 + 0.9 ** 4) / (2 * 0.81), rel=1e-12)
    assert rf.mu_min(GRID, s, 2e9, 99e9) > 1 / 0.81 + 1e-3


def test_gain_needs_a_grid_point():
    s = two_port(0, 0.5, 0.5, 0)
    assert rf.gain_db(GRID, s, 34e9 + 500) == pytest.approx(db20(0.5))
    with pytest.raises(rf.RFError):
        rf.gain_db(GRID, s, 34.2e9)
    with pytest.raises(rf.RFError):
        rf.mag_db(GRID, s, 34.2e9)


def test_band_not_covered():
    freq = np.linspace(30e9, 100e9, 141)
    s = two_port(0, 0.5, 0.5, 0, freq)
    with pytest.raises(rf.RFError):
        rf.s21_min_db(freq, s)
    with pytest.raises(rf.RFError):
        rf.mu_min(freq, s)
    assert rf.mu_min(freq, s, 30e9, 100e9) == pytest.approx(4)


# reading

def test_round_trip_keeps_port_order(tmp_path):
    s = two_port(0.1 + 0.2j, -2 + 1j, 0.03j, 0.4 - 0.1j)
    freq, back = rf.read_sparams(write_sparams(tmp_path / "s.txt", GRID, s))
    assert np.allclose(freq, GRID)
    assert np.allclose(back, s, atol=1e-8)
    freq, back = rf.read_sparams(write_sparams(tmp_path / "h.txt", GRID, s, header=True))
    assert np.allclose(back, s, atol=1e-8)


def bad_files(folder):
    s = two_port(0, 0.5, 0.5, 0)
    good = write_sparams(folder / "good.txt", GRID, s).read_text().splitlines()
    cases = {
        "missing": None,
        "empty": "",
        "short": "\n".join(good[:5] + [" ".join(good[5].split()[:-1])] + good[6:]),
        "garbled": "\n".join(good[:5] + [good[5].replace("e+00", "e+0x", 1)] + good[6:]),
        "nan": "\n".join(good[:5] + [good[5].replace(good[5].split()[4], "nan")] + good[6:]),
        "inf": "\n".join(good[:5] + [good[5].replace(good[5].split()[4], "inf")] + good[6:]),
        "header": " frequency s_1_1 s_1_1 frequency s_1_2 s_1_2 frequency s_2_1 s_2_1 "
                  "frequency s_2_2 s_2_2\n" + "\n".join(good),
        "narrow": "\n".join(good[60:]),
    }
    paths = {}
    for name, text in cases.items():
        paths[name] = folder / f"{name}.txt"
        if text is not None:
            paths[name].write_text(text + "\n")
    return paths


@pytest.mark.parametrize("case", ["missing", "empty", "short", "garbled", "nan", "inf",
                                  "header", "narrow"])
def test_bad_sparam_file(tmp_path, case):
    path = bad_files(tmp_path)[case]
    with pytest.raises(rf.RFError):
        freq, s = rf.read_sparams(path)
        rf.s21_min_db(freq, s)
    assert_refused(cli("band", path))
    assert_refused(cli("stability", path, "--name", "mu_min_low_code"))
    assert_refused(cli("neutral", tmp_path / "good.txt", path))


@pytest.mark.parametrize("text", ["", " 3.4e10 nan 3.4e10 1e-10\n", " 3.4e10 1e-9 3.4e10\n",
                                  " 3.4e10 -1e-9\n", " 3.3e10 1e-9\n"])
def test_bad_noise_file(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(rf.RFError):
        rf.nf_db(*rf.read_noise(path))
    assert_refused(cli("noise", path))
    assert_refused(cli("noise", tmp_path / "absent.txt"))


def test_noise_file_forms(tmp_path):
    value = math.sqrt(3 * 4 * rf.BOLTZMANN * 290 * 50)
    both = write_noise(tmp_path / "both.txt", [34e9], [value])
    alone = tmp_path / "alone.txt"
    alone.write_text(" frequency       inoise_spectrum\n 3.40000000e+10 %.8e \n" % value)
    for path in (both, alone):
        freq, inoise = rf.read_noise(path)
        assert rf.nf_db(freq, inoise) == pytest.approx(10 * math.log10(4), abs=1e-6)
        assert rf.nf_db(freq, inoise, source="t0") == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert figures(cli("noise", both))["nf34_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures(cli("noise", both, "--source", "t0"))["nf34_db"] == pytest.approx(4.7712, abs=1e-3)


# command line

def test_cli_figures(tmp_path):
    attenuator = write_sparams(tmp_path / "a.txt", GRID, two_port(0.01, 0.5, 0.5, 0.02))
    amplifier = write_sparams(tmp_path / "b.txt", GRID, two_port(0, 4, 0.05, 0))
    band = figures(cli("band", attenuator))
    assert list(band) == ["s21_min_db", "flatness_db", "s11_max_db", "s22_max_db"]
    assert band["s21_min_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert band["s11_max_db"] == pytest.approx(-40, abs=1e-3)
    assert band["s22_max_db"] == pytest.approx(-33.979, abs=1e-3)
    assert figures(cli("stability", amplifier, "--name", "mu_min_high_code")) == {
        "mu_min_high_code": pytest.approx(5, rel=1e-5)}
    first = figures(cli("neutral", attenuator, amplifier))
    assert first["k_min"] == pytest.approx(rf.k_min(GRID, two_port(0.01, 0.5, 0.5, 0.02)), rel=1e-5)
    assert first["mag34_db"] < 0
    second = figures(cli("neutral", amplifier, attenuator))
    assert second["k_min"] == pytest.approx(first["k_min"])
    assert second["mag34_db"] == pytest.approx(10 * math.log10(16), abs=1e-4)


def test_cli_named_k_and_mag(tmp_path):
    weak = two_port(0.5j, 2, 0.5, 0.5)
    strong = two_port(0, 4, 0.05, 0)
    weak_file = write_sparams(tmp_path / "weak.txt", GRID, weak)
    strong_file = write_sparams(tmp_path / "strong.txt", GRID, strong)
    for order in ((weak_file, strong_file), (strong_file, weak_file)):
        assert figures(cli("kmin", *order, "--name", "stage2_k_min")) == {
            "stage2_k_min": pytest.approx(0.78125, rel=1e-5)}
    assert figures(cli("mag", strong_file, "--name", "mag34_low_db")) == {
        "mag34_low_db": pytest.approx(10 * math.log10(16), abs=1e-4)}
    assert_refused(cli("kmin", strong_file, tmp_path / "missing.txt"))
    assert_refused(cli("mag", tmp_path / "missing.txt"))


def test_cli_refuses_infinite_figure(tmp_path):
    unilateral = write_sparams(tmp_path / "u.txt", GRID, two_port(0.2, 3, 0, 0.25))
    assert_refused(cli("neutral", unilateral))


# ngspice

L_PAD = 4.0


def pad_factor(temp, source_kelvin):
    return (source_kelvin + (L_PAD - 1) * (temp + 273.15)) / rf.T0


def test_pad_through_ngspice(tmp_path):
    folder = run_deck("rf_pad.sp", tmp_path / "pad")
    freq, s = rf.read_sparams(folder / "sparam.txt")
    assert len(freq) == 199
    assert freq[0] == 1e9 and freq[-1] == 100e9
    assert rf.grid_index(freq, 26.5e9) == 51 and rf.grid_index(freq, 40e9) == 78
    assert rf.gain_db(freq, s, 34e9) == pytest.approx(-6.0206, abs=0.01)
    assert rf.s11_max_db(freq, s) < -40
    assert np.allclose(s[:, 1, 0], s[:, 0, 1])

    band = figures(cli("band", folder / "sparam.txt"))
    assert band["s21_min_db"] == pytest.approx(-6.0206, abs=0.01)
    assert band["flatness_db"] == pytest.approx(0, abs=1e-3)

    # the port sources carry noiseless 50 ohm resistors in .noise
    nf = figures(cli("noise", folder / "noise.txt"))["nf34_db"]
    assert nf == pytest.approx(10 * math.log10(1 + (L_PAD - 1) * 358.15 / rf.T0), abs=0.01)


def test_unilateral_stage_through_ngspice(tmp_path):
    folder = run_deck("rf_unilateral.sp", tmp_path / "gm")
    freq, s = rf.read_sparams(folder / "sparam.txt")
    assert np.allclose(s[:, 0, 0], 0, atol=1e-6)
    assert np.allclose(s[:, 1, 0], -2, atol=1e-6)
    assert np.allclose(s[:, 0, 1], 0, atol=1e-9)
    assert np.allclose(s[:, 1, 1], 1 / 3, atol=1e-6)
    assert rf.mu_min(freq, s) == pytest.approx(3, rel=1e-5)
    assert figures(cli("stability", folder / "sparam.txt", "--name", "mu_min_low_code")) == {
        "mu_min_low_code": pytest.approx(3, rel=1e-5)}


# source resistor variants: (circuit temperature, source line, mode, source noise temperature)
NOISE_CASES = {
    "noiseless_85": (85, "rs src in 50 noisy=0", "noiseless", 290.0),
    "noiseless_27": (27, "rs src in 50 noisy=0", "noiseless", 290.0),
    "noiseless_cold": (-40, "rs src in 50 noisy=0", "noiseless", 290.0),
    "dtemp_85": (85, "rs src in 50 dtemp=-68.15", "t0", 290.0),
    "dtemp_27": (27, "rs src in 50 dtemp=-10.15", "t0", 290.0),
    "circuit_85": (85, "rs src in 50", "t0", 358.15),
    "instance_temp_85": (85, "rs src in 50 temp=16.85", "t0", 317.0),
}


@pytest.mark.parametrize("case", NOISE_CASES)
def test_pad_noise_figure(tmp_path, case):
    temp, source_line, mode, source_kelvin = NOISE_CASES[case]
    folder = run_deck("rf_pad_noise.sp", tmp_path / case,
                      [(".temp 85", f".temp {temp}"), ("rs src in 50 noisy=0", source_line)])
    freq, inoise = rf.read_noise(folder / "noise.txt")
    expected = 10 * math.log10(pad_factor(temp, source_kelvin))
    assert rf.nf_db(freq, inoise, source=mode) == pytest.approx(expected, abs=0.01)


def test_pad_noise_figure_values(tmp_path):
    hot = run_deck("rf_pad_noise.sp", tmp_path / "hot")
    typical = run_deck("rf_pad_noise.sp", tmp_path / "typical", [(".temp 85", ".temp 27")])
    assert figures(cli("noise", hot / "noise.txt"))["nf34_db"] == pytest.approx(6.70, abs=0.05)
    assert figures(cli("noise", typical / "noise.txt"))["nf34_db"] == pytest.approx(6.13, abs=0.02)
