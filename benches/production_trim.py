#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks
import rf
from trim import procedure

DEFAULT_CODE = (3, 3, 3)
NOISE_PREFIX = "onoise_total"

PORTS = ("vin rfin 0 dc 0 ac 1 portnum 1 z0 50\nvout rfout 0 dc 0 ac 1 portnum 2 z0 50\n"
         f"xdut rfin rfout vcc 0 iref {decks.PINS} dunkar\n")
TOP = "xdut"

# the summary is the first noise analysis of its deck, so its integrated plot is noise2
SUMMARY = "noise v(rfout) vin lin 2 33.99g 34.01g 1\nsetplot noise2\nprint all > {name}_summary.txt\n"
SPOT_NOISE = "noise v(rfout) vin lin 1 34g 34g\nwrdata {name}.txt inoise_spectrum onoise_spectrum\n"
# the trim pins' sources inside the bench harness
PIN_VOLTAGES = " ".join(f"v(xharness.s{stage}b{bit})" for stage in (1, 2, 3) for bit in range(3))


class NoiseError(RuntimeError):
    pass


def code_name(codes):
    return "".join(str(code) for code in codes)


def run(work, name, header, netlist, code, analyses):
    title = f"dunkar {name} at code {code_name(code)}"
    decks.run(work, name, decks.deck(title, header, netlist, PORTS, analyses, codes=code))


def sparam_lines(name):
    return f"sp lin 199 1g 100g\nwrdata {name}.txt s_1_1 s_2_1 s_1_2 s_2_2\n"


def band_lines(name):
    return sparam_lines(name) + SUMMARY.format(name=name) + SPOT_NOISE.format(name=f"{name}_noise")


# neighbouring codes

def steps(held):
    for stage in range(3):
        for direction, change in (("down", -1), ("up", 1)):
            code = held[stage] + change
            if code in procedure.CODES:
                codes = list(held)
                codes[stage] = code
                yield f"s{stage + 1}_{direction}", tuple(codes)


# each step sets all three codes and prints the trim pin levels, so a step that did not take is caught
def step_lines(held):
    lines = []
    for name, codes in steps(held):
        lines += [f"alterparam code{stage + 1} = {code}" for stage, code in enumerate(codes)]
        lines += ["reset", "op", f"print {PIN_VOLTAGES} > step_{name}_pins.txt",
                  SPOT_NOISE.format(name=f"step_{name}_noise").rstrip("\n")]
    return "\n".join(lines) + "\n"


def read_pin_code(path, vdd):
    values = read_values(path)
    codes = []
    for stage in (1, 2, 3):
        code = 0
        for bit in range(3):
            pin = f"v(xharness.s{stage}b{bit})"
            level = values.get(pin)
            if level is None or not math.isfinite(level):
                raise NoiseError(f"{path}: no trim pin voltage {pin}")
            if abs(level - vdd) < 1e-6:
                code |= 1 << bit
            elif abs(level) > 1e-6:
                raise NoiseError(f"{path}: {pin} is {level:g} V, neither 0 nor {vdd:g} V")
        codes.append(code)
    return tuple(codes)


# noise summary

def read_values(path):
    if not Path(path).is_file():
        raise NoiseError(f"{path} was not written")
    values = {}
    for line in Path(path).read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            continue
        try:
            values.setdefault(name.strip().lower(), float(value))
        except ValueError:
            raise NoiseError(f"{path}: unparsed line '{line.strip()}'") from None
    if not values:
        raise NoiseError(f"{path}: no values")
    return values


def device_noise(path):
    """ngspice's total output noise and each device's own entry, in rms volts. A device's sources
    (name_ib, name_thermal) are left out, because the device entry already holds them."""
    values = read_values(path)
    total = values.pop(NOISE_PREFIX, None)
    if total is None or not math.isfinite(total) or total <= 0:
        raise NoiseError(f"{path}: no positive {NOISE_PREFIX}")
    entries = {name[len(NOISE_PREFIX) + 1:]: value for name, value in values.items()
               if name.startswith(NOISE_PREFIX + "_")}
    devices = {}
    for name, value in entries.items():
        parents = [name[:match.start()] for match in re.finditer("_", name)]
        if any(parent in entries for parent in parents):
            continue
        if not math.isfinite(value):
            raise NoiseError(f"{path}: {name} is {value}")
        devices[name] = value
    return total, devices


# netlist search for q1 and the parts ahead of its base

def subcircuits(*texts):
    lines = []
    for text in texts:
        for line in text.lower().splitlines():
            line = line.split("$", 1)[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    # ngspice keeps the first definition of a subcircuit and ignores the others
    cells, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            current = ([], []) if fields[1] in cells else cells.setdefault(fields[1], (ports, []))
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            current[1].append((fields[0], nodes[:-1], nodes[-1]))
    return cells


def one(found, what):
    if len(found) != 1:
        names = ", ".join(instance for instance, *_ in found) or "none"
        raise NoiseError(f"expected exactly one {what}, found {names}")
    return found[0][0]


def input_groups(netlist):
    """Instance paths of q1 and of the input network: the input match coils, the input DC block
    and q1's base feed. Extracted device names differ from the schematic's, so the core's parts
    are found by the pins they touch."""
    cells = subcircuits(Path(netlist).read_text(), (ROOT / "circuits" / "dunkar.sp").read_text())
    for cell in ("dunkar", "dunkar_chain", "dunkar_core", "input_match"):
        if cell not in cells:
            raise NoiseError(f"no subcircuit {cell} in {netlist} or circuits/dunkar.sp")

    def instances(cell, model):
        return [entry for entry in cells[cell][1] if entry[2] == model]

    chain = one(instances("dunkar", "dunkar_chain"), "dunkar_chain in dunkar")
    core = one(instances("dunkar_chain", "dunkar_core"), "dunkar_core in dunkar_chain")
    match = one(instances("dunkar_chain", "input_match"), "input_match in dunkar_chain")
    pins = cells["dunkar_core"][0]
    for pin in ("rfin", "in1", "b1"):
        if pin not in pins:
            raise NoiseError(f"dunkar_core has no pin {pin}")

    q1 = one([entry for entry in instances("dunkar_core", "npn13g2") if entry[1][1:2] == ["b1"]],
             "npn13g2 with its base on b1")
    block = one([entry for entry in instances("dunkar_core", "cap_cmim") if set(entry[1][:2]) == {"rfin", "in1"}],
                "cap_cmim from rfin to in1")
    feed = one([entry for entry in instances("dunkar_core", "rppd") if "b1" in entry[1][:2]],
               "rppd on b1")
    coils = [instance for instance, _, _ in instances("input_match", "coil")]
    if not coils:
        raise NoiseError("no coil in input_match")

    core_path = f"{TOP}.{chain}.{core}."
    return {
        "q1": [core_path + q1 + "."],
        "input": [core_path + block + ".", core_path + feed + "."]
                 + [f"{TOP}.{chain}.{match}.{coil}." for coil in coils],
    }


def noise_shares(path, groups):
    """Share of the output noise power from each group, over ngspice's own total. The sum of the
    squared device entries is returned beside it, because it need not equal the total."""
    total, devices = device_noise(path)
    shares = {}
    for group, prefixes in groups.items():
        power = 0.0
        for prefix in prefixes:
            found = [value for name, value in devices.items() if name.partition(".")[2].startswith(prefix)]
            if not found:
                raise NoiseError(f"{path}: no noise entry under {prefix.rstrip('.')}")
            power += sum(value ** 2 for value in found)
        shares[group] = power / total ** 2
    return shares, sum(value ** 2 for value in devices.values()) / total ** 2


def tester_choice(work, header, netlist):
    """The tester's header, its readings at the default code (corner process, 1.2 V, 27 C) and the
    procedure's choice from them, the code that the part is held at."""
    tester = decks.header_at(header, decks.TESTER_VDD, decks.TESTER_TEMP)
    run(work, "tester", tester, netlist, DEFAULT_CODE, sparam_lines("tester"))
    freq, s = rf.read_sparams(work / "tester.txt")
    readings = {f: rf.gain_db(freq, s, f * 1e9) for f in procedure.FREQUENCIES_GHZ}
    return tester, readings, procedure.choose(readings)


def tester_verify(work, tester, netlist, readings, choice):
    """The tester's verify readings of the chosen code, the verdict on them and the largest miss of the
    prediction over the verify frequencies."""
    run(work, "tester_verify", tester, netlist, choice.stage_codes, sparam_lines("tester_verify"))
    freq, s = rf.read_sparams(work / "tester_verify.txt")
    verify_readings = {f: rf.gain_db(freq, s, f * 1e9) for f in procedure.VERIFY_FREQUENCIES_GHZ}
    verdict = procedure.verify(readings, choice, verify_readings)
    band_error = max(abs(verify_readings[f] - predicted)
                     for f, predicted in zip(procedure.VERIFY_FREQUENCIES_GHZ, choice.predicted_db))
    return verify_readings, verdict, band_error


def band_figures(work, name):
    """The acceptance figures of a run that wrote name.txt (sparam_lines) and name_noise.txt (SPOT_NOISE)."""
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
    vdd = float(os.environ["SIGNOFF_VDD"])
    groups = input_groups(netlist)

    # tester readings at the default code, and the procedure
    tester, readings, choice = tester_choice(work, header, netlist)
    (work / "readings.txt").write_text("".join(f"{f:g} {g:.4f}\n" for f, g in readings.items()))
    for warning in procedure.choice_warnings(choice, procedure.FLOOR_DB, procedure.WINDOW_DB):
        print(f"warning: {warning}")

    # tester verify at the chosen code
    verify_readings, verdict, band_error = tester_verify(work, tester, netlist, readings, choice)
    (work / "verify_readings.txt").write_text("".join(f"{f:g} {g:.4f}\n" for f, g in verify_readings.items()))
    differences = ", ".join(f"{d:+.3f}" for d in verdict.disagreement_db)
    print(f"verify: code {verdict.code}, reading minus prediction {differences} dB at 26.5, 33 and 40 GHz",
          file=sys.stderr)
    for reason in verdict.reasons:
        print(f"verify fail: {reason}", file=sys.stderr)

    # held code, default code and the held code's neighbours at the corner
    run(work, "verify", header, netlist, choice.stage_codes, band_lines("verify"))
    run(work, "untrimmed", header, netlist, DEFAULT_CODE, band_lines("untrimmed"))
    run(work, "steps", header, netlist, choice.stage_codes, step_lines(choice.stage_codes))
    held = band_figures(work, "verify")
    untrimmed = band_figures(work, "untrimmed")
    held_shares, held_sum = noise_shares(work / "verify_summary.txt", groups)
    default_shares, default_sum = noise_shares(work / "untrimmed_summary.txt", groups)

    step_nf = {}
    for name, codes in steps(choice.stage_codes):
        ran = read_pin_code(work / f"step_{name}_pins.txt", vdd)
        if ran != codes:
            raise NoiseError(f"step {name} ran at code {code_name(ran)}, not {code_name(codes)}")
        step_nf[name] = rf.nf_db(*rf.read_noise(work / f"step_{name}_noise.txt"))

    table = procedure.read_table(procedure.DEFAULT_TABLE)
    low, high = procedure.TESTER_INDEX[0], procedure.TESTER_INDEX[-1]
    tilt = table.deltas[:, :, high] - table.deltas[:, :, low]
    figures = {
        "code1": choice.stage_codes[0],
        "code2": choice.stage_codes[1],
        "code3": choice.stage_codes[2],
        "target_reached": int(choice.target_reached),
        "stage1_lowest_code": choice.lowest_stage1,
        "predicted_min_db": choice.minimum_db,
        "predicted_flatness_db": choice.spread_db,
        "prediction_band_error_db": band_error,
        "trimmed_tester_gain_db": verdict.minimum_db,
        **held,
        "flatness_untrimmed_db": untrimmed["flatness_db"],
        "flatness_trim_change_db": held["flatness_db"] - untrimmed["flatness_db"],
        "nf34_default_db": untrimmed["nf34_db"],
    }
    figures.update({f"nf34_step_{name}_db": value for name, value in step_nf.items()})
    figures.update({
        "nf34_step_max_db": max(step_nf.values()),
        "noise_share_input_pct": 100 * (held_shares["q1"] + held_shares["input"]),
        "noise_share_q1_pct": 100 * held_shares["q1"],
        "noise_share_input_default_pct": 100 * (default_shares["q1"] + default_shares["input"]),
        "noise_share_q1_default_pct": 100 * default_shares["q1"],
        "noise_sum_over_total": held_sum,
        "noise_sum_over_total_default": default_sum,
        "stage1_tilt_range_db": float(tilt[0].max() - tilt[0].min()),
        "stage2_tilt_range_db": float(tilt[1].max() - tilt[1].min()),
        "stage3_tilt_range_db": float(tilt[2].max() - tilt[2].min()),
        "verify_pass": int(verdict.passed),
        "verify_min_db": verdict.minimum_db,
        "verify_spread_db": verdict.spread_db,
        "verify_disagreement_db": abs(verdict.worst_disagreement_db),
    })
    decks.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.DeckError, rf.RFError, procedure.TrimError, NoiseError, KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
