import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "benches"))

import trim_mismatch  # noqa: E402

GOOD = {"s21_min_db": 14.0, "flatness_db": 1.2, "s11_max_db": -10.0, "s22_max_db": -9.0,
        "nf34_db": 5.5, "mu_min": 1.12}


def test_acceptance_limits_from_the_lock():
    limits = trim_mismatch.acceptance_limits()
    assert limits["gain"] == (10, None)
    assert limits["flatness"] == (None, 3)
    assert limits["input_match"] == (None, -6)
    assert limits["output_match"] == (None, -6)
    assert limits["noise_figure"] == (None, 7)
    assert limits["mu_trimmed"] == (1, None)


@pytest.mark.parametrize("text", [
    '[[spec]]\nname = "gain"\nmin = 10\n',
    '[[spec]]\nname = "gain"\nfigure = "trim.s21_min_db"\n',
])
def test_acceptance_limits_missing_row_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(trim_mismatch.BenchError, match="no limit for the row"):
        trim_mismatch.acceptance_limits(path)


def test_acceptance_limits_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = gain\n")
    with pytest.raises(trim_mismatch.tomllib.TOMLDecodeError):
        trim_mismatch.acceptance_limits(path)


def test_good_part_misses_nothing():
    assert trim_mismatch.misses(GOOD, trim_mismatch.acceptance_limits()) == []


@pytest.mark.parametrize("figure, value, row", [
    ("s21_min_db", 9.9, "gain"),
    ("flatness_db", 3.1, "flatness"),
    ("s11_max_db", -5.9, "input_match"),
    ("s22_max_db", -5.0, "output_match"),
    ("nf34_db", 7.2, "noise_figure"),
    ("mu_min", 0.98, "mu_trimmed"),
])
def test_each_row_missed(figure, value, row):
    assert trim_mismatch.misses({**GOOD, figure: value}, trim_mismatch.acceptance_limits()) == [row]


def test_limits_are_inclusive_both_ways():
    limits = trim_mismatch.acceptance_limits()
    assert trim_mismatch.misses({**GOOD, "s21_min_db": 10.0, "flatness_db": 3.0}, limits) == []
    assert trim_mismatch.misses({**GOOD, "s21_min_db": 31.0, "flatness_db": 0.0}, limits) == []


def test_missing_figure_fails():
    figures = dict(GOOD)
    del figures["nf34_db"]
    with pytest.raises(KeyError):
        trim_mismatch.misses(figures, trim_mismatch.acceptance_limits())


@pytest.mark.parametrize("hot, cold", [(0, 1), (1, 0)])
def test_worst_end_of_each_figure(hot, cold):
    low = {**GOOD, "s21_min_db": 11.0, "flatness_db": 2.5, "mu_min": 1.05, "nf34_db": 6.5}
    ends = [GOOD, low]
    found = trim_mismatch.worst([ends[hot], ends[cold]], trim_mismatch.acceptance_limits())
    assert found == {"s21_min_db": 11.0, "flatness_db": 2.5, "s11_max_db": -10.0, "s22_max_db": -9.0,
                     "nf34_db": 6.5, "mu_min": 1.05}


def test_figures_print_only_when_all_finite(capsys):
    trim_mismatch.decks.print_figures({"verify_pass": 1, "verify_margin_db": 0.0937486})
    assert capsys.readouterr().out == "verify_pass = 1\nverify_margin_db = 0.0937486\n"
    with pytest.raises(trim_mismatch.decks.DeckError, match="held_nf34_db is nan"):
        trim_mismatch.decks.print_figures({"verify_pass": 1, "held_nf34_db": float("nan")})
    assert capsys.readouterr().out == ""
