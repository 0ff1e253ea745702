import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTER_VDD = 1.2
TESTER_TEMP = 27.0

PINS = "t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2"

# supply feed, reference current and trim pins, as in every deck; codes follow code1 to code3,
# so alterparam and reset step a stage's code
HARNESS = (f".include {ROOT / 'benches' / 'harness.sp'}\n"
           f"xharness vcc iref {PINS} harness code1={{code1}} code2={{code2}} code3={{code3}}\n")


class DeckError(RuntimeError):
    pass


def print_figures(figures):
    """Print a bench's figures as 'name = value' lines, none of them before all are known to be finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DeckError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def header_at(header, vdd, temp):
    """The sign-off header with its supply and temperature set to other values."""
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", header)
    if f".temp {temp:g}" not in header or f".param vdd={vdd:g}" not in header:
        raise DeckError("the sign-off header has no .temp or vdd line to set")
    return header


def deck(title, header, netlist, body, control, codes=(3, 3, 3)):
    return (f"{title}\n{header}"
            f".include {netlist}\n"
            f".include {ROOT / 'circuits' / 'dunkar.sp'}\n"
            f".param code1={codes[0]} code2={codes[1]} code3={codes[2]}\n"
            + HARNESS + body
            + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")


def run(folder, name, text, timeout=3600):
    """Run one deck in folder with ngspice in batch mode, and fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise DeckError(f"ngspice ran past {timeout} s on {name}.sp, see {log}") from None
    output = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|fatal", output):
        raise DeckError(f"ngspice failed on {name}.sp, see {log}")
    return log


# the amplifier cut at the interstage coupling-cap pins: the dunkar_chain instance's cut nodes,
# the section's input and output, and the 50 ohm ends of the parts that the section leaves out
SECTIONS = {
    1: ("x1 x1coil x2 x2", "rfin", "x1",
        "cend1 x1coil end1 1u\nrend1 end1 0 50\nrendout rfout 0 50\n"),
    2: ("x1 x1coil x2 x2coil", "x1coil", "x2",
        "rendin rfin 0 50\nrend1 x1 0 50\ncend2 x2coil end2 1u\nrend2 end2 0 50\nrendout rfout 0 50\n"),
    3: ("x1 x1 x2 x2coil", "x2coil", "rfout",
        "rendin rfin 0 50\nrend2 x2 0 50\n"),
}


def section_fixture(section):
    """Netlist lines and output node of one section. Its input is the node port, behind a
    1 uF block because the interstage inputs carry base bias, and its output is its cut pin."""
    cut, input_node, output_node, ends = SECTIONS[section]
    lines = (f"* section {section}\n"
             f"xdut rfin rfout vcc 0 iref {PINS} {cut} dunkar_chain\n"
             f"cport port {input_node} 1u\n" + ends)
    return lines, output_node


def schematic_netlist(netlist, folder):
    """A copy of the sign-off netlist with the drawn core's schematic in place of its
    extraction, for benches that the plan puts on the schematic."""
    text = Path(netlist).read_text()
    start = [m.start() for m in re.finditer(r"(?im)^\.subckt dunkar_core\b", text)]
    end = [m.end() for m in re.finditer(r"(?im)^\.ends dunkar_core\b.*$", text)]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise DeckError(f"{netlist} does not hold exactly one dunkar_core")
    includes = "".join(f".include {ROOT / 'circuits' / name}\n"
                       for name in ("dunkar_core.sp", "bias_ref.sp", "trim_dac.sp", "stage_bias.sp"))
    path = Path(folder) / "schematic_cells.spice"
    path.write_text(text[:start[0]] + includes + text[end[0]:])
    return path
