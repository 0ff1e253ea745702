import os
import re
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
RAIL = REPOSITORY / "circuits" / "supply_rail.sp"
GDS = REPOSITORY / "build" / "layout" / "dunkar_core.gds"

# rail parameter and the drawn label it stands for, with the coordinate it takes
WRITTEN = {
    "xvcc": ("vcc", 0), "yvcc": ("vcc", 1),
    "xvr1": ("vr1", 0), "xvr2": ("vr2", 0), "xvr3": ("vr3", 0),
    "yvr": ("vr1", 1),
}


def rail_parameters(text):
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=\s|$)", line):
                values[name] = float(value)
    return values


def drawn_pins():
    # the layout is built by make before the unit tests, so a missing gds or klayout fails here
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so the drawn pins can't be read"
    assert GDS.is_file(), f"{GDS} is missing; make layout draws it"
    result = subprocess.run([python, str(REPOSITORY / "layout" / "kit_gds.py"), "pins", str(GDS)],
                            capture_output=True, text=True, check=True)
    pins = {}
    for line in result.stdout.splitlines():
        name, x, y = line.split()
        pins[name] = (float(x), float(y))
    return pins


def test_rail_parameters_are_read():
    values = rail_parameters(".param xvcc=334.75 yvcc=261.43\n.param width=6 careal=3.233e-18\n")
    assert values == {"xvcc": 334.75, "yvcc": 261.43, "width": 6, "careal": 3.233e-18}


def test_rail_follows_the_drawn_pins():
    written = rail_parameters(RAIL.read_text())
    pins = drawn_pins()
    for parameter, (label, axis) in WRITTEN.items():
        assert parameter in written, f"{RAIL.name} has no {parameter}"
        assert label in pins, f"the core has no {label} label"
        assert written[parameter] == pytest.approx(pins[label][axis], abs=0.01), parameter


def test_return_pins_share_one_row():
    pins = drawn_pins()
    assert pins["vr2"][1] == pytest.approx(pins["vr1"][1], abs=0.01)
    assert pins["vr3"][1] == pytest.approx(pins["vr1"][1], abs=0.01)


def test_vcc_pin_stands_above_the_middle_return():
    # the rail writes the arm to vr2 as one straight drop
    pins = drawn_pins()
    assert pins["vcc"][0] == pytest.approx(pins["vr2"][0], abs=0.01)
