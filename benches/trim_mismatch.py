#!/usr/bin/env python3
import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks
import production_trim
import rf
from trim import procedure

LIMITS = ROOT / "signoff" / "dunkar.limits.toml"

# the part is held at its code at both ends of the supply and temperature range, as the corners pair them
HELD_ENDS = (("hot", 1.08, 85.0), ("cold", 1.32, -40.0))

# acceptance rows of the specification and the figure of a held run that each one judges
ACCEPTANCE = {
    "gain": "s21_min_db",
    "flatness": "flatness_db",
    "input_match": "s11_max_db",
    "output_match": "s22_max_db",
    "noise_figure": "nf34_db",
    "mu_trimmed": "mu_min",
}


class BenchError(RuntimeError):
    pass


def acceptance_limits(path=LIMITS):
    """The (min, max) of each acceptance row, read from the locked limits."""
    rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    limits = {}
    for name in ACCEPTANCE:
        row = rows.get(name)
        if row is None or ("min" not in row and "max" not in row):
            raise BenchError(f"{path} has no limit for the row {name}")
        limits[name] = (row.get("min"), row.get("max"))
    return limits


def misses(figures, limits):
    """The acceptance rows that a held run's figures miss."""
    missed = []
    for name, figure in ACCEPTANCE.items():
        low, high = limits[name]
        value = figures[figure]
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(name)
    return missed


def held_figures(work, name, header, netlist, code):
    lines = production_trim.sparam_lines(name) + production_trim.SPOT_NOISE.format(name=f"{name}_noise")
    production_trim.run(work, name, header, netlist, code, lines)
    freq, s = rf.read_sparams(work / f"{name}.txt")
    return {
        "s21_min_db": rf.s21_min_db(freq, s),
        "flatness_db": rf.flatness_db(freq, s),
        "s11_max_db": rf.s11_max_db(freq, s),
        "s22_max_db": rf.s22_max_db(freq, s),
        "mu_min": rf.mu_min(freq, s),
        "nf34_db": rf.nf_db(*rf.read_noise(work / f"{name}_noise.txt")),
    }


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    limits = acceptance_limits()

    # tester readings at code 333, the procedure and the verify readings of its code
    tester, readings, choice = production_trim.tester_choice(work, header, netlist)
    production_trim.run(work, "tester_verify", tester, netlist, choice.stage_codes,
                        production_trim.sparam_lines("tester_verify"))
    freq, s = rf.read_sparams(work / "tester_verify.txt")
    verify_readings = {f: rf.gain_db(freq, s, f * 1e9) for f in procedure.VERIFY_FREQUENCIES_GHZ}
    verdict = procedure.verify(readings, choice, verify_readings)
    for reason in verdict.reasons:
        print(f"verify fail: {reason}", file=sys.stderr)

    # the part held at its code at both ends
    held = {end: held_figures(work, f"held_{end}", decks.header_at(header, vdd, temp), netlist, choice.stage_codes)
            for end, vdd, temp in HELD_ENDS}
    missed = sorted({name for figures in held.values() for name in misses(figures, limits)})
    if missed:
        print(f"held code {choice.code} misses {', '.join(missed)}", file=sys.stderr)

    # a part that the procedure's floor turns away at the pick is not a verify reject
    passed_pick = not choice.below_floor
    good = passed_pick and not missed
    figures = {
        "code1": choice.stage_codes[0],
        "code2": choice.stage_codes[1],
        "code3": choice.stage_codes[2],
        "below_floor": int(choice.below_floor),
        "verify_pass": int(verdict.passed),
        "verify_reject": int(not verdict.passed),
        "verify_disagreement_db": abs(verdict.worst_disagreement_db),
        "verify_margin_db": min(allowed - abs(difference)
                                for allowed, difference in zip(verdict.tolerance_db, verdict.disagreement_db)),
        "prediction_band_error_db": max(abs(verify_readings[f] - predicted)
                                        for f, predicted in zip(procedure.VERIFY_FREQUENCIES_GHZ, choice.predicted_db)),
        "verify_min_db": verdict.minimum_db,
        "good_part": int(good),
        "good_part_rejected": int(good and not verdict.passed),
    }
    for figure in ACCEPTANCE.values():
        values = [held[end][figure] for end, _, _ in HELD_ENDS]
        worst = min(values) if figure in ("s21_min_db", "mu_min") else max(values)
        figures[f"held_{figure}"] = worst
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.DeckError, rf.RFError, procedure.TrimError, production_trim.NoiseError, BenchError,
            KeyError, ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
