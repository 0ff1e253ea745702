#!/usr/bin/env python3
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

# the part is held at its code where the corners give the least gain (low supply, hot) and the most
# (high supply, cold)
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


def worst(figures_at_ends, limits):
    """Each acceptance figure at the end where it stands nearest its row's limit."""
    found = {}
    for name, figure in ACCEPTANCE.items():
        values = [figures[figure] for figures in figures_at_ends]
        found[figure] = min(values) if limits[name][0] is not None else max(values)
    return found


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
    return production_trim.band_figures(work, name)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    limits = acceptance_limits()

    # tester readings at code 333, the procedure and the verify readings of its code
    tester, readings, choice = production_trim.tester_choice(work, header, netlist)
    _, verdict, band_error = production_trim.tester_verify(work, tester, netlist, readings, choice)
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
        "prediction_band_error_db": band_error,
        "verify_min_db": verdict.minimum_db,
        "good_part": int(good),
        "good_part_rejected": int(good and not verdict.passed),
    }
    figures.update({f"held_{figure}": value for figure, value in worst(held.values(), limits).items()})
    decks.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.DeckError, rf.RFError, procedure.TrimError, production_trim.NoiseError, BenchError,
            KeyError, ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
