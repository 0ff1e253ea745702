import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPOSITORY / "benches"))
sys.path.insert(0, str(REPOSITORY))

import decks  # noqa: E402
import section_compression as bench  # noqa: E402
from model import sections  # noqa: E402

OMEGA = 2 * math.pi * 34e9


def s_of(name):
    return sections.read_section(CASES / f"section_{name}.txt").s[0]


def element(lines, prefix):
    for line in lines.splitlines():
        if line.startswith(prefix):
            return float(line.split()[-1])
    raise AssertionError(f"no {prefix} line in {lines!r}")


def test_inductive_termination():
    lines = bench.impedance_lines("load", "out", "0", 40 + 107j)
    assert element(lines, "rload ") == pytest.approx(40, rel=1e-5)
    assert element(lines, "lload ") * OMEGA == pytest.approx(107, rel=1e-5)
    assert "cload" not in lines


def test_capacitive_termination():
    lines = bench.impedance_lines("source", "drive", "port", 20 - 54j)
    assert element(lines, "rsource ") == pytest.approx(20, rel=1e-5)
    assert 1 / (OMEGA * element(lines, "csource ")) == pytest.approx(54, rel=1e-5)
    assert "lsource" not in lines


@pytest.mark.parametrize("impedance", [0 + 10j, -5 - 3j])
def test_termination_without_resistance_fails(impedance):
    with pytest.raises(bench.BenchError, match="no passive fixture"):
        bench.impedance_lines("load", "out", "0", impedance)


def test_terminations_of_matched_pads():
    pad = s_of("pad_3db")
    for source, load, per_reading in bench.terminations([pad, pad, pad]):
        assert source == pytest.approx(50)
        assert load == pytest.approx(50)
        assert per_reading == pytest.approx(1)


def test_terminations_of_a_mismatched_chain():
    # series 100 ohm, shunt 25 ohm, series 100 ohm between 50 ohm ends
    chain = [s_of("series_100"), s_of("shunt_25"), s_of("series_100")]
    terminations = bench.terminations(chain)
    source, load, per_reading = terminations[0]
    assert source == pytest.approx(50)
    assert load == pytest.approx(25 * 150 / 175)
    assert per_reading == pytest.approx(4 * 50 * (100 + 25 * 150 / 175) / (150 + 25 * 150 / 175) ** 2)

    # the last section is driven from 150 ohm behind the shunt, 21.4 ohm, and reads a drive that
    # assumes 50 ohm, so 50 / 21.4 times the reading is available to it
    source, load, per_reading = terminations[2]
    behind = 150 * 25 / 175
    assert source == pytest.approx(behind)
    assert load == pytest.approx(50)
    assert per_reading == pytest.approx(4 * behind * 150 / (behind + 150) ** 2 * 50 / behind)


def test_whole_deck_is_a_netlist_with_its_level_source():
    title, text = bench.whole_deck()
    assert title.startswith("dunkar input 1 db compression")
    assert ".control" not in text and text.count("vlevel level 0 dc -100\n") == 1


def test_schematic_netlist_swaps_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt dunkar_core a b\nr1 a b 1\n.ends dunkar_core\n.subckt coil a b\n.ends coil\n")
    path = decks.schematic_netlist(netlist, tmp_path)
    text = path.read_text()
    assert "r1 a b 1" not in text
    assert ".subckt coil a b" in text
    assert text.count(".include") == 4 and "circuits/dunkar_core.sp" in text


@pytest.mark.parametrize("text", ["* no core\n", ".subckt dunkar_core a\n.ends dunkar_core\n" * 2])
def test_schematic_netlist_needs_one_core(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(decks.DeckError, match="exactly one dunkar_core"):
        decks.schematic_netlist(netlist, tmp_path)


@pytest.mark.parametrize("section, output, cut", [(1, "x1", "x1 x1coil x2 x2"), (2, "x2", "x1 x1coil x2 x2coil"),
                                                   (3, "rfout", "x1 x1 x2 x2coil")])
def test_section_fixture_cuts(section, output, cut):
    lines, node = decks.section_fixture(section)
    assert node == output
    assert f"{cut} dunkar_chain" in lines
    assert lines.count("cport port ") == 1


def test_header_at_sets_supply_and_temperature():
    header = ".lib x y\n.temp 85\n.param vdd=1.08\n"
    assert decks.header_at(header, 1.2, 27) == ".lib x y\n.temp 27\n.param vdd=1.2\n"
    with pytest.raises(decks.DeckError):
        decks.header_at(".lib x y\n", 1.2, 27)

