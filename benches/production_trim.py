#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks
import rf
from trim import procedure

DEFAULT_CODE = (3, 3, 3)

PORTS = ("vin rfin 0 dc 0 ac 1 portnum 1 z0 50\nvout rfout 0 dc 0 ac 1 portnum 2 z0 50\n"
         f"xdut rfin rfout vcc 0 iref {decks.PINS} dunkar\n")


def run(work, name, header, netlist, code, analyses):
    title = f"dunkar {name} at code {''.join(map(str, code))}"
    decks.run(work, name, decks.deck(title, header, netlist, PORTS, analyses, codes=code))


def sparam_lines(name):
    return f"sp lin 199 1g 100g\nwrdata {name}.txt s_1_1 s_2_1 s_1_2 s_2_2\n"


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # tester readings at the default code
    tester = decks.header_at(header, decks.TESTER_VDD, decks.TESTER_TEMP)
    run(work, "tester", tester, netlist, DEFAULT_CODE, sparam_lines("tester"))
    freq, s = rf.read_sparams(work / "tester.txt")
    readings = {f: rf.gain_db(freq, s, f * 1e9) for f in procedure.FREQUENCIES_GHZ}
    (work / "readings.txt").write_text("".join(f"{f:g} {g:.4f}\n" for f, g in readings.items()))

    # procedure
    choice = procedure.choose(readings, floor=procedure.FLOOR_DB)
    if choice.below_floor:
        print(f"warning: no code reaches the {procedure.FLOOR_DB:g} dB floor, {choice.code} has the highest minimum")

    # tester verify at the chosen code
    run(work, "tester_verify", tester, netlist, choice.stage_codes, sparam_lines("tester_verify"))
    freq, s = rf.read_sparams(work / "tester_verify.txt")
    verify_readings = {f: rf.gain_db(freq, s, f * 1e9) for f in procedure.VERIFY_FREQUENCIES_GHZ}
    (work / "verify_readings.txt").write_text("".join(f"{f:g} {g:.4f}\n" for f, g in verify_readings.items()))
    verdict = procedure.verify(readings, choice, verify_readings, floor=procedure.FLOOR_DB)
    differences = ", ".join(f"{d:+.3f}" for d in verdict.disagreement_db)
    print(f"verify: code {verdict.code}, reading minus prediction {differences} dB at 26.5, 33 and 40 GHz",
          file=sys.stderr)
    for reason in verdict.reasons:
        print(f"verify fail: {reason}", file=sys.stderr)

    # held code and untrimmed runs at the corner
    verify_lines = sparam_lines("verify") + "noise v(rfout) vin lin 1 34g 34g\nwrdata noise.txt inoise_spectrum onoise_spectrum\n"
    run(work, "verify", header, netlist, choice.stage_codes, verify_lines)
    run(work, "untrimmed", header, netlist, DEFAULT_CODE, sparam_lines("untrimmed"))
    freq, s = rf.read_sparams(work / "verify.txt")
    noise_freq, inoise = rf.read_noise(work / "noise.txt")
    untrimmed_freq, untrimmed = rf.read_sparams(work / "untrimmed.txt")

    table = procedure.read_table(procedure.DEFAULT_TABLE)
    tilt = table[:, :, 2] - table[:, :, 0]
    figures = {
        "code1": choice.stage_codes[0],
        "code2": choice.stage_codes[1],
        "code3": choice.stage_codes[2],
        "s21_min_db": rf.s21_min_db(freq, s),
        "flatness_db": rf.flatness_db(freq, s),
        "flatness_untrimmed_db": rf.flatness_db(untrimmed_freq, untrimmed),
        "s11_max_db": rf.s11_max_db(freq, s),
        "s22_max_db": rf.s22_max_db(freq, s),
        "mu_min": rf.mu_min(freq, s),
        "nf34_db": rf.nf_db(noise_freq, inoise),
        "stage1_tilt_range_db": float(tilt[0].max() - tilt[0].min()),
        "stage2_tilt_range_db": float(tilt[1].max() - tilt[1].min()),
        "stage3_tilt_range_db": float(tilt[2].max() - tilt[2].min()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"verify_pass = {int(verdict.passed)}")
    print(f"verify_min_db = {verdict.minimum_db:.6g}")
    print(f"verify_spread_db = {verdict.spread_db:.6g}")
    print(f"verify_disagreement_db = {abs(verdict.worst_disagreement_db):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.DeckError, rf.RFError, procedure.TrimError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
