import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPOSITORY))

from model import cascade, compression, sections  # noqa: E402
from model.sections import ModelError  # noqa: E402
from trim import procedure  # noqa: E402

Z0 = 50.0


def section(name):
    return sections.read_section(CASES / f"section_{name}.txt")


def s21_db(network):
    return 20 * np.log10(np.abs(network.s[:, 1, 0]))


# reading

def test_reads_pad():
    pad = section("pad_3db")
    assert pad.f == pytest.approx([1e9, 2e9])
    assert s21_db(pad) == pytest.approx([-3, -3], abs=1e-9)
    assert np.abs(pad.s[:, 0, 0]) == pytest.approx([0, 0])


def test_reads_port_order():
    # the amplifier's S21 is 4 and its S12 zero, so swapped columns would show
    amplifier = section("amplifier")
    assert amplifier.s[0] == pytest.approx(np.array([[0.5, 0], [4, 0.3]]))


@pytest.mark.parametrize("name, message", [
    ("garbled", "not a number"),
    ("nan", "non-finite"),
    ("no_header", "header"),
    ("short_row", "columns"),
    ("empty", "empty"),
])
def test_refuses_broken_file(name, message):
    with pytest.raises(ModelError, match=message):
        section(name)


def test_refuses_missing_file(tmp_path):
    with pytest.raises(ModelError, match="section file"):
        sections.read_section(tmp_path / "absent.txt")


# small-signal cascade

def test_two_matched_pads():
    chain = cascade.cascade([section("pad_3db"), section("pad_3db")])
    assert s21_db(chain) == pytest.approx([-6, -6], abs=1e-9)
    assert np.abs(chain.s[:, 0, 0]) == pytest.approx([0, 0], abs=1e-12)


def test_mismatched_pair_is_not_the_sum_of_db():
    # series 100 ohm then shunt 25 ohm: ABCD [[5, 100], [0.04, 1]], so S21 = 2 / 10
    # each alone is -6.02 dB, and the sum of -12.04 dB would be wrong
    series, shunt = section("series_100"), section("shunt_25")
    assert s21_db(series) == pytest.approx(s21_db(shunt))
    chain = cascade.cascade([series, shunt])
    assert np.abs(chain.s[:, 1, 0]) == pytest.approx([0.2, 0.2], abs=1e-12)
    assert abs(s21_db(chain)[0] - 2 * s21_db(series)[0]) > 1.9

    # its input sees 100 + 25 || 50 ohm one way and 25 || 150 ohm the other
    assert chain.s[0, 0, 0] == pytest.approx(0.4, abs=1e-12)
    assert cascade.cascade([shunt, series]).s[0, 0, 0] == pytest.approx(-0.4, abs=1e-12)


@pytest.mark.parametrize("order", [("amplifier", "series_100"), ("series_100", "amplifier")])
def test_unequal_sections_in_both_orders(order):
    # S21 = S21a S21b / (1 - S22a S11b) for two cascaded two-ports
    first, second = section(order[0]), section(order[1])
    expected = first.s[0, 1, 0] * second.s[0, 1, 0] / (1 - first.s[0, 1, 1] * second.s[0, 0, 0])
    chain = cascade.cascade([first, second])
    assert chain.s[0, 1, 0] == pytest.approx(expected, abs=1e-12)
    assert abs(expected) == pytest.approx(2 / 0.85 if order[0] == "amplifier" else 2 / 0.75, abs=1e-12)


# all 512 codes

FREQUENCIES_HZ = np.arange(26.5e9, 40.25e9, 0.5e9)


def matched(gain_db, name):
    gain = 10 ** (np.asarray(gain_db, dtype=float) / 20)
    s = np.zeros((len(FREQUENCIES_HZ), 2, 2), dtype=complex)
    s[:, 1, 0] = gain
    s[:, 0, 1] = 1e-3
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES_HZ, unit="Hz"), s=s, z0=Z0, name=name)


def mismatched(random, name):
    s = random.normal(scale=0.3, size=(len(FREQUENCIES_HZ), 2, 2)) \
        + 1j * random.normal(scale=0.3, size=(len(FREQUENCIES_HZ), 2, 2))
    s[:, 1, 0] += 2
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES_HZ, unit="Hz"), s=s, z0=Z0, name=name)


def test_code_model_matches_the_skrf_cascade():
    random = np.random.default_rng(7)
    stages = [[mismatched(random, f"s{stage}c{code}") for code in range(8)] for stage in range(3)]
    model = cascade.CodeModel(stages)
    for codes in [(0, 0, 0), (3, 3, 3), (7, 1, 4), (2, 6, 5), (7, 7, 7)]:
        expected = s21_db(cascade.cascade([stages[k][c] for k, c in enumerate(codes)]))
        assert model.gain_db[codes] == pytest.approx(expected, abs=1e-9)


# matched sections, so the gain in dB adds: stage 1 code k tilts the band by (k - 3) * 0.2 dB
# from 26.5 to 40 GHz against its own -0.6 dB, stage 2 adds a bump of (code - 3) * 0.1 dB at
# 33 GHz, and stage 3 moves the level by code dB, with a tilt of +0.3 dB at code 7 only
def level_model():
    position = (FREQUENCIES_HZ - 26.5e9) / 13.5e9
    bump = np.isclose(FREQUENCIES_HZ, 33e9).astype(float)
    stage1 = [matched(5 + (k - 3) * 0.2 * position - 0.6 * position, f"s1c{k}") for k in range(8)]
    stage2 = [matched(5 + (k - 3) * 0.1 * bump, f"s2c{k}") for k in range(8)]
    stage3 = [matched(k + (0.3 * position if k == 7 else 0), f"s3c{k}") for k in range(8)]
    return cascade.CodeModel([stage1, stage2, stage3])


def test_search_finds_the_flattest_code_above_the_floor():
    model = level_model()
    # codes 63x are flat at 10 + x dB up to x = 6, so a 15 dB floor leaves 635 and 636,
    # and the search takes the lowest index among equals
    best = cascade.search(model, floor=15)
    assert best.code == "635"
    assert best.flatness_db == pytest.approx(0, abs=1e-9)
    assert best.minimum_db == pytest.approx(15, abs=1e-9)
    assert not best.below_floor


def test_search_floor_excludes_flatter_codes():
    model = level_model()
    # a 16.5 dB floor leaves only stage-3 code 7, whose +0.3 dB tilt stage 1 cancels to within
    # 0.1 dB at code 4 (16.9 to 17 dB) or 5 (17 to 17.1 dB), so the flat 636 at 16 dB is out
    best = cascade.search(model, floor=16.5)
    assert best.code == "437"
    assert best.flatness_db == pytest.approx(0.1, abs=1e-9)
    assert best.minimum_db == pytest.approx(16.9, abs=1e-9)
    assert model.flatness_db[6, 3, 6] == pytest.approx(0, abs=1e-9)


def test_search_without_a_passing_code_returns_the_highest_and_flags_it():
    model = level_model()
    best = cascade.search(model, floor=40)
    assert best.below_floor
    assert best.rule_codes == best.codes
    band = model.gain_db[..., cascade.band_mask(model.frequency)]
    assert best.minimum_db == pytest.approx(band.min(axis=-1).max())


def test_search_takes_every_code():
    # stage 1 tilts up by 0.6 dB against a falling band here, so code 0 is flat; the model's code 333
    # sits under the stage-1 threshold, so the rule keeps stage 1 at 3 or above and the best does not
    position = (FREQUENCIES_HZ - 26.5e9) / 13.5e9
    stage1 = [matched(5 + (k - 3) * 0.2 * position + 0.6 * position, f"s1c{k}") for k in range(8)]
    stage2 = [matched(5.0 + 0 * position, f"s2c{k}") for k in range(8)]
    stage3 = [matched(k + 0 * position, f"s3c{k}") for k in range(8)]
    model = cascade.CodeModel([stage1, stage2, stage3])
    best = cascade.search(model, floor=11)
    assert best.codes[0] == 0
    assert best.flatness_db == pytest.approx(0, abs=1e-9)
    assert best.rule_codes[0] >= procedure.STAGE1_LOWEST_CODE
    assert cascade.regret(model, best.rule_codes, best) > 0


def test_search_reads_the_stage1_threshold_at_the_verify_frequencies():
    # code 333 reads 17 dB or more at every verify frequency and dips to 16 dB at 28 GHz, between
    # them: the procedure would see a fast part, so the rule may take stage 1 under its default code
    position = (FREQUENCIES_HZ - 26.5e9) / 13.5e9
    dip = np.where(np.isclose(FREQUENCIES_HZ, 28e9), -1.0, 0.0)
    stage1 = [matched(5 + (k - 3) * 0.2 * position + 0.6 * position + dip, f"s1c{k}") for k in range(8)]
    stage2 = [matched(5.0 + 0 * position, f"s2c{k}") for k in range(8)]
    stage3 = [matched(k + 4 + 0 * position, f"s3c{k}") for k in range(8)]
    model = cascade.CodeModel([stage1, stage2, stage3])
    band = model.gain_db[..., cascade.band_mask(model.frequency)]
    assert band[3, 3, 3].min() < procedure.STAGE1_THRESHOLD_DB
    best = cascade.search(model, floor=11)
    assert best.rule_codes[0] < procedure.STAGE1_LOWEST_CODE
    whole_band = procedure.select(band, 11, procedure.TARGET_DB, procedure.WINDOW_DB)
    assert whole_band.stage_codes[0] >= procedure.STAGE1_LOWEST_CODE


def test_search_applies_the_procedure_rule():
    # the flattest passing code is 631, 11 dB flat; the rule then goes for the 16.5 dB target
    model = level_model()
    best = cascade.search(model, floor=11)
    assert best.code == "631"
    band = model.gain_db[..., cascade.band_mask(model.frequency)]
    selection = procedure.select(band, 11, procedure.TARGET_DB, procedure.WINDOW_DB)
    assert best.rule_codes == selection.stage_codes != best.codes
    assert best.codes == selection.flattest_codes
    assert cascade.search(model, 11, target=11.0, window=0.0).rule_codes == (6, 3, 1)


def test_search_refuses_a_bad_window():
    with pytest.raises(ModelError, match="window"):
        cascade.search(level_model(), floor=15, window=0.5)


def test_regret():
    model = level_model()
    best = cascade.search(model, floor=15)
    # code 335 tilts by -0.6 dB and 345 adds a 0.1 dB bump to it
    assert cascade.regret(model, (3, 3, 5), best) == pytest.approx(0.6, abs=1e-9)
    assert cascade.regret(model, (3, 4, 5), best) == pytest.approx(0.6, abs=1e-9)
    assert cascade.regret(model, (7, 3, 5), best) == pytest.approx(0.2, abs=1e-9)
    assert cascade.regret(model, (6, 3, 5), best) == pytest.approx(0, abs=1e-9)


def test_gain_at_off_grid_frequency_fails():
    model = level_model()
    with pytest.raises(ModelError, match="not on the sections' frequency grid"):
        model.gain_at((3, 3, 3), 34.1e9)


def test_code_model_refuses_a_missing_code():
    model = level_model()
    with pytest.raises(ModelError, match="8 codes"):
        cascade.CodeModel([model.sections[0][:7], model.sections[1], model.sections[2]])


# compression

def cubic_levels(a1, a3, levels_dbm):
    # y = a1 x - a3 x^3 behind a matched input, so x has amplitude A with A^2 = 2 Z0 P and the
    # fundamental is a1 A - 3/4 a3 A^3; two levels at -90 and -86 dBm stand for small signal,
    # and levels compressed below half the small-signal amplitude are left out
    levels_dbm = np.concatenate(([-90.0, -86.0], levels_dbm))
    available = 10 ** ((levels_dbm - 30) / 10)
    amplitude = np.sqrt(2 * Z0 * available)
    ratio = 1 - 0.75 * (a3 / a1) * amplitude ** 2
    keep = ratio > 0.5
    return available[keep], available[keep] * a1 ** 2 * ratio[keep] ** 2


def textbook_p1db_dbm(a1, a3):
    # A1dB^2 = 4/3 (1 - 10^(-1/20)) a1/a3, about 0.145 a1/a3
    amplitude_squared = 4 / 3 * (1 - 10 ** (-1 / 20)) * a1 / a3
    return 10 * math.log10(amplitude_squared / (2 * Z0)) + 30


def unilateral(gain):
    return np.array([[0, 0], [gain, 0]], dtype=complex)


def test_single_cubic_section_gives_the_textbook_p1db():
    a1, a3 = 4.0, 200.0
    expected = textbook_p1db_dbm(a1, a3)
    available, output = cubic_levels(a1, a3, [-30, -25, -20, -17, -15, -13, -11])
    curve = compression.AmAm.from_levels(available, output, 1.0)
    chain = compression.Chain([unilateral(a1)], [curve])
    assert chain.small_signal_db == pytest.approx(20 * math.log10(a1), abs=1e-9)
    assert chain.input_compression_point() == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(-15.37, abs=0.01)


def closed_form_chain_p1db(first, second):
    # matched unilateral sections: the second is driven by the first's output power
    (g1, k1), (g2, k2) = first, second

    def compression_db(level_dbm):
        power = 10 ** ((level_dbm - 30) / 10)
        r1 = 1 - k1 * power
        r2 = 1 - k2 * g1 ** 2 * r1 ** 2 * power
        return -20 * math.log10(r1 * r2) - 1

    level = -60.0
    while compression_db(level + 0.5) < 0:
        level += 0.5
    return brentq(compression_db, level, level + 0.5, xtol=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_sections_in_both_orders_compress_as_in_closed_form(order):
    # section a has 12 dB of gain and compresses late, section b 6 dB and early
    parameters = [(4.0, 30.0), (2.0, 400.0)]
    first, second = (parameters[i] for i in order)
    curves, s = [], []
    for a1, a3 in (first, second):
        available, output = cubic_levels(a1, a3, np.arange(-60, 6, 2.0))
        curves.append(compression.AmAm.from_levels(available, output, 1.0))
        s.append(unilateral(a1))
    chain = compression.Chain(s, curves)
    k = [0.75 * a3 / a1 * 2 * Z0 for a1, a3 in (first, second)]
    expected = closed_form_chain_p1db((first[0], k[0]), (second[0], k[1]))
    # the curves are linear in power between levels, as a cubic is, so the model is exact
    assert chain.input_compression_point() == pytest.approx(expected, abs=1e-4)


def test_order_of_unequal_sections_matters():
    parameters = [(4.0, 30.0), (2.0, 400.0)]
    points = {}
    for order in [(0, 1), (1, 0)]:
        curves, s = [], []
        for a1, a3 in (parameters[i] for i in order):
            available, output = cubic_levels(a1, a3, np.arange(-60, 6, 2.0))
            curves.append(compression.AmAm.from_levels(available, output, 1.0))
            s.append(unilateral(a1))
        points[order] = compression.Chain(s, curves).input_compression_point()
    # the early compressor last sees 12 dB more drive than first, so the chain compresses lower
    assert points[(0, 1)] < points[(1, 0)] - 6


def test_mismatched_input_delivers_less_power():
    # |S11| = 0.6 delivers 64 % of the available power, so the same cubic compresses 1.94 dB later
    a1, a3 = 4.0, 200.0
    levels = np.arange(-50, 0, 2.0)
    available, output = cubic_levels(a1, a3, levels)
    matched_curve = compression.AmAm.from_levels(available, output, 1.0)
    s = unilateral(a1)
    s[0, 0] = 0.6
    mismatched_curve = compression.AmAm(matched_curve.delivered_w, matched_curve.ratio)
    chain = compression.Chain([s], [mismatched_curve])
    expected = textbook_p1db_dbm(a1, a3) - 10 * math.log10(1 - 0.36)
    assert chain.input_compression_point() == pytest.approx(expected, abs=1e-4)


def test_curve_too_short_for_the_chain_fails():
    a1, a3 = 4.0, 200.0
    available, output = cubic_levels(a1, a3, [-40, -36])
    chain = compression.Chain([unilateral(a1)], [compression.AmAm.from_levels(available, output, 1.0)])
    with pytest.raises(ModelError, match="above its highest level"):
        chain.input_compression_point()


@pytest.mark.parametrize("change, message", [
    (lambda a, o: (a[:2], o[:2]), "at least 3"),
    (lambda a, o: (a, np.where(np.arange(len(o)) == 3, np.nan, o)), "non-finite"),
    (lambda a, o: (a[::-1], o[::-1]), "does not rise"),
    (lambda a, o: (a, -o), "not positive"),
    (lambda a, o: (a, o[:-1]), "differ in number"),
])
def test_broken_levels_fail(change, message):
    available, output = cubic_levels(4.0, 200.0, [-30, -25, -20])
    with pytest.raises(ModelError, match=message):
        compression.AmAm.from_levels(*change(available, output), 1.0)


# chain impedances for the compression fixtures

def s_of(name):
    return section(name).s[0]


def test_input_impedance_of_known_sections():
    # series 100 ohm into 50 ohm, then a shunt 25 ohm in front of that 150 ohm
    assert compression.input_impedance([s_of("series_100")]) == pytest.approx(150, abs=1e-9)
    assert compression.input_impedance([s_of("shunt_25"), s_of("series_100")]) == pytest.approx(
        25 * 150 / 175, abs=1e-9)
    assert compression.input_impedance([s_of("series_100")], load=10) == pytest.approx(110, abs=1e-9)


def test_output_impedance_of_known_sections():
    # the other way round: 50 ohm behind a shunt 25 ohm is 16.7 ohm, then 100 ohm in series
    assert compression.output_impedance([s_of("shunt_25"), s_of("series_100")]) == pytest.approx(
        100 + 50 * 25 / 75, abs=1e-9)
    assert compression.output_impedance([s_of("series_100"), s_of("shunt_25")]) == pytest.approx(
        150 * 25 / 175, abs=1e-9)


def test_delivered_fraction():
    assert compression.delivered_fraction(50, 50) == pytest.approx(1)
    assert compression.delivered_fraction(50, 150) == pytest.approx(0.75)
    assert compression.delivered_fraction(50 - 20j, 50 + 20j) == pytest.approx(1)
    assert compression.delivered_fraction(50 + 20j, 50 + 20j) == pytest.approx(100 * 100 / (100 ** 2 + 40 ** 2))


def test_drive_share_scales_the_delivered_power():
    available, output = cubic_levels(4.0, 200.0, [-30, -25, -20])
    curve = compression.AmAm.from_levels(available, output, 0.5)
    assert curve.delivered_w == pytest.approx(available / 2)
    assert curve.ratio == pytest.approx(compression.AmAm.from_levels(available, output, 1.0).ratio)


@pytest.mark.parametrize("share", [0.0, -0.5, float("nan"), float("inf")])
def test_drive_share_out_of_range_fails(share):
    available, output = cubic_levels(4.0, 200.0, [-30, -25, -20])
    with pytest.raises(ModelError, match="not a positive number"):
        compression.AmAm.from_levels(available, output, share)


def test_chain_delivers_the_available_power_through_a_matched_pad():
    pad = s_of("pad_3db")
    delivered, gain = compression.powers([pad, pad], [1, 1], 1e-3)
    assert delivered == pytest.approx([1e-3, 1e-3 * 10 ** (-0.3)], rel=1e-9)
    assert gain == pytest.approx(10 ** (-0.6), rel=1e-9)
