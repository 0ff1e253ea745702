import re
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
BLOCK = REPOSITORY / "circuits" / "stage_bias.sp"
DAC = REPOSITORY / "circuits" / "trim_dac.sp"
SCRIPT = REPOSITORY / "layout" / "dunkar_core.tcl"


def micron(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def schematic_widths():
    default = micron(re.search(r"^\.subckt stage_bias .*\bwout=(\S+)", BLOCK.read_text(), re.MULTILINE).group(1))
    widths = []
    for stage in (1, 2, 3):
        body = re.search(rf"(?ms)^\.subckt stage{stage}_bias .*?^\.ends", BLOCK.read_text()).group(0)
        line = re.search(r"^xbias .*$", body, re.MULTILINE).group(0).split("$")[0]
        found = re.search(r"\bwout=(\S+)", line)
        widths.append(micron(found.group(1)) if found else default)
    return widths


def mirror_device(name):
    found = re.search(rf"^{name} .*\bw=(\S+) l=(\S+) ng=(\S+)", DAC.read_text(), re.MULTILINE)
    assert found, f"no {name} in {DAC.name}"
    return found.groups()


def drawn_fingers():
    found = re.search(r"\bfingers \{(\d+) (\d+) (\d+)\}", SCRIPT.read_text())
    assert found, "the DAC loop of the layout script lists no output fingers"
    return [int(count) for count in found.groups()]


def drawn_length():
    lengths = set(re.findall(r"device sg13_lv_pmos w 10 l (\S+) nf \$fingers", SCRIPT.read_text()))
    assert len(lengths) == 1, lengths
    return float(lengths.pop())


def test_output_fingers_follow_wout():
    # the schematic's fingers are 10 um wide, so each drawn count is wout / 10u
    assert drawn_fingers() == [round(width / 10) for width in schematic_widths()]
    assert mirror_device("xpo")[2] == "{wout/10u}"


def test_diode_is_drawn_at_nine_fingers():
    width, length, fingers = mirror_device("xpd")
    assert (micron(width), micron(length), int(fingers)) == (90, 0.35, 9)
    rows = re.search(r"^set diode_rows \{([\d ]+)\}", SCRIPT.read_text(), re.MULTILINE)
    assert rows and sum(int(count) for count in rows.group(1).split()) == 9


def test_layout_draws_the_schematic_length():
    assert micron(mirror_device("xpo")[1]) == micron(mirror_device("xpd")[1]) == drawn_length()


def test_every_stage_keeps_its_ratio_exactly():
    # 46, 70 and 98 fingers against a diode of 6 set the stage currents, so the counts scale together
    diode = int(mirror_device("xpd")[2])
    assert [count * 6 for count in drawn_fingers()] == [ratio * diode for ratio in (46, 70, 98)]
