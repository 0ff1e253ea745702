#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks
from model import cascade, sections
from model.sections import ModelError
from trim import procedure

SWEEP = "sp lin 28 26.5g 40g\n"
FULL = "vin rfin 0 dc 0 ac 1 portnum 1 z0 50\nvout rfout 0 dc 0 ac 1 portnum 2 z0 50\n" \
       f"xdut rfin rfout vcc 0 iref {decks.PINS} dunkar\n"
WRITE = "set wr_vecnames\nwrdata {name}.txt s_1_1 s_2_1 s_1_2 s_2_2\n"


def section_runs(folder, label, header, netlist):
    """The eight codes of each section's stage, other stages at code 3, as a CodeModel."""
    stages = []
    for section in decks.SECTIONS:
        fixture, output = decks.section_fixture(section)
        body = (fixture + "vin port 0 dc 0 ac 1 portnum 1 z0 50\n"
                + f"vout {output} 0 dc 0 ac 1 portnum 2 z0 50\n")
        control = ("set wr_vecnames\nforeach code 0 1 2 3 4 5 6 7\n"
                   f"alterparam code{section} = $code\nreset\n" + SWEEP
                   + f"wrdata {label}_section{section}_code{{$code}}.txt s_1_1 s_2_1 s_1_2 s_2_2\nend\n")
        name = f"{label}_section{section}"
        decks.run(folder, name, decks.deck(f"dunkar section {section}, {label}, stage codes 0 to 7",
                                           header, netlist, body, control))
        stages.append([sections.read_section(folder / f"{name}_code{code}.txt")
                       for code in range(cascade.CODES)])
    return cascade.CodeModel(stages)


def full_run(folder, label, header, netlist):
    name = f"{label}_full"
    decks.run(folder, name, decks.deck(f"dunkar whole amplifier, {label}, code 333", header, netlist,
                                       FULL, SWEEP + WRITE.format(name=name)))
    return sections.read_section(folder / f"{name}.txt")


def write_codes(path, corner, tester):
    with open(path, "w") as handle:
        handle.write("code,flatness_db,minimum_db,tester_flatness_db,tester_table_minimum_db\n")
        band = cascade.band_mask(corner.frequency)
        minimum = corner.gain_db[..., band].min(axis=-1)
        tester_minimum = tester.table_db.min(axis=-1)
        for codes in np.ndindex(corner.flatness_db.shape):
            handle.write(f"{cascade.code_name(codes)},{corner.flatness_db[codes]:.4f},{minimum[codes]:.4f},"
                         f"{tester.flatness_db[codes]:.4f},{tester_minimum[codes]:.4f}\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # the corner's own supply and temperature
    corner = section_runs(folder, "corner", header, netlist)
    transistors = full_run(folder, "corner", header, netlist)
    at = cascade.grid_index(transistors.f, cascade.GAIN_FREQUENCY_HZ)
    gain_transistors = float(20 * np.log10(abs(transistors.s[at, 1, 0])))
    gain_model = corner.gain_at(cascade.NOMINAL)
    band = cascade.band_mask(transistors.f)
    band_error = np.max(np.abs(corner.gain_db[cascade.NOMINAL][band]
                               - 20 * np.log10(np.abs(transistors.s[band, 1, 0]))))

    # the tester's conditions: the corner's process at 1.2 V and 27 C, where the code is chosen
    at_tester = (vdd, temp) == (decks.TESTER_VDD, decks.TESTER_TEMP)
    if at_tester:
        tester, readings_run = corner, transistors
    else:
        tester_header = decks.header_at(header, decks.TESTER_VDD, decks.TESTER_TEMP)
        tester = section_runs(folder, "tester", tester_header, netlist)
        readings_run = full_run(folder, "tester", tester_header, netlist)
    readings = {f: float(20 * np.log10(abs(readings_run.s[cascade.grid_index(readings_run.f, f * 1e9), 1, 0])))
                for f in procedure.FREQUENCIES_GHZ}

    choice = procedure.choose(readings)
    best = cascade.search(tester)
    tester_band = cascade.band_mask(tester.frequency)
    write_codes(folder / "codes.csv", corner, tester)

    figures = {
        "floor_db": procedure.FLOOR_DB,
        "gain34_model_db": gain_model,
        "gain34_transistors_db": gain_transistors,
        "gain34_error_db": abs(gain_model - gain_transistors),
        "gain_band_error_db": float(band_error),
        "procedure_code1": choice.stage_codes[0],
        "procedure_code2": choice.stage_codes[1],
        "procedure_code3": choice.stage_codes[2],
        "best_code1": best.codes[0],
        "best_code2": best.codes[1],
        "best_code3": best.codes[2],
        "rule_code1": best.rule_codes[0],
        "rule_code2": best.rule_codes[1],
        "rule_code3": best.rule_codes[2],
        "flatness_procedure_db": float(tester.flatness_db[choice.stage_codes]),
        "flatness_best_db": best.flatness_db,
        "flatness_rule_db": float(tester.flatness_db[best.rule_codes]),
        "minimum_procedure_db": float(tester.gain_db[choice.stage_codes][tester_band].min()),
        "trim_regret_db": cascade.regret(tester, choice.stage_codes, best),
        "search_below_floor": int(best.below_floor),
        "procedure_stage1_lowest_code": choice.lowest_stage1,
        "flatness_held_db": float(corner.flatness_db[choice.stage_codes]),
        "flatness_codes_min_db": float(corner.flatness_db.min()),
        "flatness_codes_max_db": float(corner.flatness_db.max()),
    }
    for codes in np.ndindex(corner.flatness_db.shape):
        figures[f"flatness_{cascade.code_name(codes)}_db"] = float(corner.flatness_db[codes])
    decks.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.DeckError, ModelError, procedure.TrimError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
