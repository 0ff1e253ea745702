import re
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
CORE = REPOSITORY / "circuits" / "dunkar_core.sp"
DAC = REPOSITORY / "circuits" / "trim_dac.sp"
SCRIPT = REPOSITORY / "layout" / "dunkar_core.tcl"


def micron(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def schematic_widths():
    default = micron(re.search(r"^\.subckt trim_dac .*\bwout=(\S+)", DAC.read_text(), re.MULTILINE).group(1))
    widths = []
    for stage in (1, 2, 3):
        line = re.search(rf"^xdac{stage} .*$", CORE.read_text(), re.MULTILINE).group(0).split("$")[0]
        found = re.search(r"\bwout=(\S+)", line)
        widths.append(micron(found.group(1)) if found else default)
    return widths


def drawn_fingers():
    found = re.search(r"\bfingers \{(\d+) (\d+) (\d+)\}", SCRIPT.read_text())
    assert found, "the DAC loop of the layout script lists no output fingers"
    return [int(count) for count in found.groups()]


def test_output_fingers_follow_wout():
    # the schematic's fingers are 10 um wide, so each drawn count is wout / 10u
    assert drawn_fingers() == [round(width / 10) for width in schematic_widths()]


def test_diode_is_drawn_at_six_fingers():
    # the layout gives the diode one sum strip of two fingers in each of its first three rows
    diode = re.search(r"^xpd .*\bw=(\S+) l=(\S+) ng=(\d+)", DAC.read_text(), re.MULTILINE)
    assert (micron(diode.group(1)), micron(diode.group(2)), int(diode.group(3))) == (60, 0.5, 6)
    assert "($row < 3 ? 2 : 0)" in SCRIPT.read_text()
