#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import compression as levels
import decks
import production_trim
import rf
import stepped
from model import compression, sections
from model.cascade import grid_index
from trim import procedure
from model.sections import ModelError

WHOLE = ROOT / "benches" / "p1db.sp"
FREQUENCY_HZ = 34e9

# the sections take the whole amplifier's drive and stepping, each between the impedances
# that the rest of the chain presents at 34 ghz, because a 50 ohm load puts a different swing
# on a collector than the next section does
SOURCE = ("vlevel level 0 dc -100\n"
          "bsource drive 0 v = 20*pow(10, (v(level)-30)/20)*sin(2*3.141592653589793*freq*time)\n")

# each section takes the whole amplifier's levels up to the stretch target of -15 dbm, which
# the chain's 1 db point can't pass without leaving a measured curve, and a looser settling
# tolerance, because stage 1 alone at its top levels drifts for more than 15 ns; the residual
# drift of 0.005 db a chunk is about 0.05 db of gain, against the 1 db that the model is held to
SECTION_TOP_DBM = -15.0
SECTION_TOLERANCE_DB = 0.005
SECTION_SETTLING_DB = 0.01


class BenchError(RuntimeError):
    pass


def whole_deck():
    """The p1db netlist's title line and the rest of its text."""
    title, text = WHOLE.read_text().split("\n", 1)
    if ".control" in text or len(re.findall(r"(?m)^vlevel level 0 dc -100$", text)) != 1:
        raise BenchError(f"{WHOLE} must be a netlist with one 'vlevel level 0 dc -100' and no control section")
    return title, text


def small_signal(folder, header, netlist):
    """S-parameters of each section at 34 GHz on the schematic, code 333."""
    result = []
    for section in decks.SECTIONS:
        fixture, output = decks.section_fixture(section)
        body = (fixture + "vin port 0 dc 0 ac 1 portnum 1 z0 50\n"
                + f"vout {output} 0 dc 0 ac 1 portnum 2 z0 50\n")
        name = f"section{section}_sp"
        control = f"sp lin 3 33g 35g\nset wr_vecnames\nwrdata {name}.txt s_1_1 s_2_1 s_1_2 s_2_2\n"
        decks.run(folder, name, decks.deck(f"dunkar section {section} at 34 ghz, code 333",
                                           header, netlist, body, control))
        network = sections.read_section(folder / f"{name}.txt")
        result.append(network.s[grid_index(network.f, FREQUENCY_HZ)])
    return result


def impedance_lines(name, start, end, impedance):
    """A series resistor and inductor or capacitor with the impedance at 34 GHz."""
    if impedance.real <= 0:
        raise BenchError(f"{name}: the chain presents {impedance:.1f} ohm, which no passive fixture gives")
    omega = 2 * math.pi * FREQUENCY_HZ
    middle = f"{name}m"
    if impedance.imag >= 0:
        reactance = f"l{name} {middle} {end} {impedance.imag / omega:.6g}"
    else:
        reactance = f"c{name} {middle} {end} {-1 / (omega * impedance.imag):.6g}"
    return f"r{name} {start} {middle} {impedance.real:.6g}\n{reactance}\n"


def terminations(s):
    """Source and load impedance of each section in the chain at 34 GHz, and the power that
    reaches the section per watt of the drive as benches/stepped.py reads it.

    The sweep reads the drive's amplitude as available power from 50 ohm, so a
    source of resistance Rs has Z0/Rs times that reading available.
    """
    result = []
    for index in range(len(s)):
        source = compression.output_impedance(s[:index]) if index else compression.Z0
        load = compression.input_impedance(s[index + 1:]) if index + 1 < len(s) else compression.Z0
        into = compression.input_impedance(s[index:index + 1], load)
        per_reading = compression.delivered_fraction(source, into) * compression.Z0 / source.real
        result.append((complex(source), complex(load), per_reading))
    return result


def run_section(folder, header, netlist, section, schedule, source, load):
    fixture, output = decks.section_fixture(section)
    body = (".param freq=34g\n.csparam freq={freq}\n" + SOURCE
            + impedance_lines("source", "drive", "port", source) + fixture
            + impedance_lines("load", output, "0", load))
    where = folder / f"section{section}"
    where.mkdir(parents=True, exist_ok=True)
    (where / "levels.sp").write_text(decks.deck(f"dunkar section {section}, stepped power at 34 ghz, code 333",
                                                header, netlist, body, ""))
    stepped.sweep(where, "levels.sp", output, FREQUENCY_HZ, schedule, SECTION_TOLERANCE_DB)
    return levels.read_levels(where / "levels.txt"), where


def run_whole(folder, header, netlist, title, text, name="whole"):
    where = folder / name
    text = text.replace(".include circuits/dunkar.sp\n", "")
    text = text.replace(".include benches/harness.sp\n", f".include {ROOT / 'benches' / 'harness.sp'}\n")
    deck = f"{title}\n{header}.include {netlist}\n.include {ROOT / 'circuits' / 'dunkar.sp'}\n{text}"
    where.mkdir(parents=True, exist_ok=True)
    (where / "p1db.sp").write_text(deck)
    stepped.sweep(where, "p1db.sp", "rfout", FREQUENCY_HZ)
    return levels.read_levels(where / "levels.txt")


def held():
    """The whole amplifier at the corner's held code, the code that a part ships with."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    extracted = os.environ["SIGNOFF_NETLIST"]
    codes = production_trim.tester_choice(folder, header, extracted)[2].stage_codes
    title, text = whole_deck()
    default = ".param code1=3 code2=3 code3=3\n"
    if text.count(default) != 1:
        raise BenchError(f"{WHOLE} must set the default code once, as '{default.strip()}'")
    text = text.replace(default, ".param " + " ".join(f"code{n}={c}" for n, c in enumerate(codes, 1)) + "\n")
    title = title.replace("code 333", "code " + "".join(map(str, codes)))

    pin, pout, drift = run_whole(folder, header, extracted, title, text, "held")
    levels.check_settled(pin, drift)
    p1db, gain = levels.input_compression_point(pin, pout)
    figures = {"held_code1": codes[0], "held_code2": codes[1], "held_code3": codes[2],
               "ip1db_held_transistors_dbm": p1db, "gain34_held_transistors_db": gain}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="input 1 dB compression at 34 GHz, sections and whole amplifier")
    parser.add_argument("--held", action="store_true",
                        help="the whole amplifier alone, at the code that the procedure holds for the corner")
    if parser.parse_args().held:
        return held()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    extracted = os.environ["SIGNOFF_NETLIST"]
    schematic = decks.schematic_netlist(extracted, folder)
    title, text = whole_deck()
    schedule = np.array(stepped.SCHEDULE_DBM)

    with ThreadPoolExecutor(max_workers=1) as pool:
        # the whole amplifier on the extracted core beside the sections on the schematic
        whole = pool.submit(run_whole, folder, header, extracted, title, text)

        s = small_signal(folder, header, schematic)
        delivered, _ = compression.powers(s, np.ones(len(s)), 1.0)
        curves = []
        for section, (source, load, share), into in zip(decks.SECTIONS, terminations(s), delivered):
            # levels read as the fixture's drive, so the section takes the power it takes in the
            # chain at each of the whole amplifier's levels
            shift = 10 * math.log10(into / share)
            steps = schedule[schedule <= SECTION_TOP_DBM + 1e-9] + shift
            (pin, pout, drift), where = run_section(folder, header, schematic, section, steps, source, load)
            levels.check_settled(pin, drift, SECTION_SETTLING_DB)
            curves.append(compression.AmAm.from_levels(10 ** ((pin - 30) / 10), 10 ** ((pout - 30) / 10),
                                                       share, name=f"section {section}"))

        pin, pout, drift = whole.result()
    levels.check_settled(pin, drift)
    p1db_transistors, gain_transistors = levels.input_compression_point(pin, pout)

    chain = compression.Chain(s, curves)
    p1db_model = chain.input_compression_point()
    _, delivered, ratios = chain.state(compression.watts(p1db_model))

    with open(folder / "curve.csv", "w") as handle:
        handle.write("pin_dbm,model_pout_dbm\n")
        for level in np.arange(schedule[0], p1db_model + 3, 0.5):
            try:
                gain = chain.state(compression.watts(level))[0]
            except ModelError:
                break
            handle.write(f"{level:.2f},{level + 10 * math.log10(gain):.4f}\n")

    figures = {
        "ip1db_dbm": p1db_model,
        "gain34_db": chain.small_signal_db,
        "ip1db_transistors_dbm": p1db_transistors,
        "gain34_transistors_db": gain_transistors,
        "ip1db_error_db": abs(p1db_model - p1db_transistors),
    }
    for section, (s_section, ratio) in enumerate(zip(s, ratios), start=1):
        figures[f"section{section}_gain34_db"] = 20 * math.log10(abs(s_section[1, 0]))
        figures[f"section{section}_compression_db"] = -20 * math.log10(ratio)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, decks.DeckError, stepped.SteppedError, ModelError, levels.CompressionError,
            procedure.TrimError, rf.RFError, production_trim.NoiseError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
