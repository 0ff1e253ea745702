import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
SCRIPT = REPOSITORY / "layout" / "floorplan.py"
CASES = REPOSITORY / "tests" / "cases"
TABLE = REPOSITORY / "layout" / "floorplan.txt"
GDS = REPOSITORY / "build" / "layout" / "dunkar_core.gds"
sys.path.insert(0, str(REPOSITORY / "layout"))

import floorplan  # noqa: E402

CORE = (0.0, 0.0, 200.0, 100.0)
KNOWN_PINS = {"a": (50.0, 2.0), "b": (170.0, 2.0), "g": (110.0, 2.0), "p": (190.0, 2.0)}
CROSSING_PINS = {"a": (40.0, 2.0), "b": (80.0, 2.0)}


def case(name):
    return (CASES / f"floorplan_{name}.txt").read_text()


def plan(text, pins):
    return floorplan.Floorplan(text, pins, CORE)


def records(lines, kind):
    # key=value fields of each output line of one kind, by name
    table = {}
    for line in lines:
        fields = line.split()
        if fields[0] == kind:
            table[fields[1]] = dict(field.split("=", 1) for field in fields[2:] if "=" in field)
    return table


def replaced(text, old, new):
    assert old in text, f"the case has no '{old}'"
    return text.replace(old, new)


def drawn(folder, pins, layer=(134, 25), extra=()):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    top.shapes(layout.layer(134, 0)).insert(db.DBox(*CORE))
    for name, (x, y) in [*pins.items(), *extra]:
        top.shapes(layout.layer(*layer)).insert(db.DText(name, x, y))
    path = folder / "core.gds"
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# lengths

def test_known_lead_lengths():
    result = plan(case("known"), KNOWN_PINS)
    assert result.errors == []
    leads = records(result.lines, "lead")
    assert leads["a_la"] == {"pin": "a", "coil": "la", "from": "(50.000,2.000)", "to": "(70.000,-40.000)",
                             "l1": "12.000", "l2": "20.000", "l3": "30.000", "length": "62.000"}
    assert leads["b_lb"]["to"] == "(145.000,-40.000)"
    assert [leads["b_lb"][key] for key in ("l1", "l2", "l3", "length")] == ["18.000", "25.000", "24.000", "67.000"]
    assert records(result.lines, "ground")["gnd_g"]["length"] == "22.000"
    port = records(result.lines, "port")["out_p"]
    assert (port["to"], port["length"]) == ("(200.000,-8.000)", "20.000")
    assert result.lines[-2:] == ["leads = 2", "crossings = 0"]


def test_lead_straight_above_its_terminal_is_one_run():
    result = plan(case("known"), {**KNOWN_PINS, "a": (70.0, 2.0)})
    assert result.errors == []
    lead = records(result.lines, "lead")["a_la"]
    assert [lead[key] for key in ("l1", "l2", "l3", "length")] == ["42.000", "0.000", "0.000", "42.000"]


def test_port_runs_to_the_edge_beyond_a_coil():
    text = "lead_width 6\nlead_space 4\ncoil_space 10\ncore_space 10\ncoil lx -40 -60 40\nport out_p p -8 left\n"
    result = plan(text, {"p": (190.0, 2.0)})
    assert result.errors == []
    port = records(result.lines, "port")["out_p"]
    assert (port["to"], port["l1"], port["l2"], port["length"]) == ("(-60.000,-8.000)", "10.000", "250.000", "260.000")


# coils

def test_overlapping_coils_fail():
    result = plan(case("overlap"), {})
    assert result.errors == ["coils la and lb overlap"]


def test_coils_closer_than_coil_space_fail():
    result = plan(case("near_coils"), {})
    assert result.errors == ["coils la and lb are 6.000 um apart, less than coil_space 10"]


@pytest.mark.parametrize("centre, message", [
    ("128 -108", None),
    ("126 -108", None),
    ("126 -106", "coils la and lb are 8.485 um apart, less than coil_space 10"),
])
def test_coil_space_is_measured_corner_to_corner(centre, message):
    text = replaced(case("near_coils"), "coil lb 126 -60 40", f"coil lb {centre} 40")
    assert plan(text, {}).errors == ([message] if message else [])


def test_coil_near_the_core_fails():
    result = plan(case("near_core"), {})
    assert result.errors == ["coil la is 5.000 um from the core, less than core_space 10"]


def test_coil_at_core_space_passes():
    result = plan(replaced(case("near_core"), "coil la 80 -25 40", "coil la 80 -30 40"), {})
    assert result.errors == []


# crossings

def test_crossing_leads_fail():
    result = plan(case("crossing"), CROSSING_PINS)
    assert result.errors == ["lead a_la and lead b_lb cross at (80.000,-10.000) and neither is marked under"]


def test_crossing_under_an_underpass_passes():
    result = plan(case("underpass"), CROSSING_PINS)
    assert result.errors == []
    crossings = [line for line in result.lines if line.startswith("crossing ")]
    assert crossings == ["crossing under=b_lb over=a_la at=(80.000,-10.000) area=36.000"]
    assert result.lines[-1] == "crossings = 1"


def test_two_underpasses_crossing_fail():
    text = replaced(case("underpass"), "lead a_la a la -10 -10", "lead a_la a la -10 -10 under")
    result = plan(text, CROSSING_PINS)
    assert result.errors == ["lead a_la and lead b_lb cross at (80.000,-10.000) and both are marked under"]


def test_underpass_alongside_a_lead_fails():
    result = plan(case("underpass_near"), {"a": (80.0, 2.0), "b": (40.0, 2.0)})
    assert result.errors == ["lead a_la and lead b_lb are 2.000 um apart, less than lead_space 4"]


def test_interleaved_pins_fail():
    pins = {"a1": (20.0, 2.0), "b1": (60.0, 2.0), "a2": (100.0, 2.0), "b2": (140.0, 2.0)}
    result = plan(case("interleaved"), pins)
    assert result.errors == ["lead a2_la and lead b1_lb cross at (80.000,-20.000) and neither is marked under"]


# spacing

@pytest.mark.parametrize("pins, jog", [({"a": (60.0, 2.0), "b": (68.0, 2.0)}, -19), ({"a": (60.0, 2.0), "b": (69.0, 2.0)}, -18)])
def test_least_lead_gap_is_reported(pins, jog):
    # 2 um at the pins and 3 um along the jogs, then 3 um and 2 um, each with the records in both orders
    text = replaced(case("near_leads"), "lead a_la a la 0 -19", f"lead a_la a la 0 {jog}")
    for order in (text, "\n".join(reversed(text.splitlines()))):
        result = plan(order, pins)
        assert len(result.errors) == 1
        assert result.errors[0].endswith("are 2.000 um apart, less than lead_space 4")


def test_lead_corners_are_filled():
    result = plan(case("corner"), {"a": (60.0, 2.0), "b": (30.0, 2.0)})
    assert result.errors == ["lead a_la and lead b_lb are 2.236 um apart, less than lead_space 4"]


def test_same_net_leads_may_touch():
    result = plan(case("same_net"), {"a": (80.0, 2.0)})
    assert result.errors == []
    assert result.lines[-2:] == ["leads = 2", "crossings = 0"]


def test_lead_over_another_coil_fails():
    result = plan(case("over_coil"), {"b": (80.0, 2.0)})
    assert result.errors == ["lead b_lb runs over coil la"]


def test_lead_near_another_coil_fails():
    result = plan(case("over_coil"), {"b": (108.0, 2.0)})
    assert result.errors == ["lead b_lb is 5.000 um from coil la, less than coil_space 10"]


def test_lead_over_its_own_coil_fails():
    text = replaced(case("known"), "lead a_la a la -10 -10", "lead a_la a la -10 -42")
    result = plan(text, KNOWN_PINS)
    assert "lead a_la: the terminal of coil la lies above its jog -42" in result.errors
    assert "lead a_la runs over its own coil la" in result.errors


@pytest.mark.parametrize("jog, passes", [(-7, True), (-6, False)])
def test_jog_keeps_clear_of_the_core(jog, passes):
    result = plan(replaced(case("known"), "lead a_la a la -10 -10", f"lead a_la a la -10 {jog}"), KNOWN_PINS)
    if passes:
        assert result.errors == []
    else:
        assert result.errors == [f"lead a_la: jog {jog} is not below the core's lower edge by lead_space and half a lead width "
                                 "(at most -7)"]


@pytest.mark.parametrize("tap, passes", [(-17, True), (-18, False), (17, True), (18, False)])
def test_tap_stays_on_the_top_side(tap, passes):
    text = replaced(case("known"), "lead a_la a la -10 -10", f"lead a_la a la {tap} -10")
    errors = plan(text, KNOWN_PINS).errors
    message = f"lead a_la: tap {tap} lies off the top side of coil la (at most 17 either way)"
    assert (message not in errors) if passes else (message in errors)


def test_coil_shorted_by_its_leads_fails():
    text = case("same_net") + "lead a_la2 a la -10 -10\n"
    assert plan(text, {"a": (80.0, 2.0)}).errors == ["coil la has both terminals on net a"]


def test_third_lead_on_a_coil_fails():
    text = case("same_net") + "lead a_la2 a la -10 -10\nlead a_la3 a la 0 -10\n"
    assert plan(text, {"a": (80.0, 2.0)}).errors == ["coil la has 3 leads, more than its two terminals"]


# unreadable tables

def test_missing_pin_fails():
    result = plan(case("missing_pin"), {"a": (50.0, 2.0)})
    assert result.errors == ["line 7: pin z of lead z_la has no TopMetal2 label in the top cell"]
    assert result.lines == []


def test_garbled_record_fails():
    result = plan(case("garbled"), {})
    assert result.errors == ["line 6: coil needs 4 fields after its kind"]
    assert result.lines == []


@pytest.mark.parametrize("old, new, message", [
    ("coil la 80 -60 40", "coil la 80 -60 forty", "line 6: 'forty' is not a valid size in coil la"),
    ("coil la 80 -60 40", "coil la 80 -60 -40", "line 6: '-40' is not a valid size in coil la"),
    ("coil la 80 -60 40", "coil la 80 nan 40", "line 6: 'nan' is not a valid number in coil la"),
    ("coil la 80 -60 40", "coil lb 80 -60 40", "line 7: name lb is used twice"),
    ("coil la 80 -60 40", "inductor la 80 -60 40", "line 6: unknown record 'inductor'"),
    ("lead_space 4", "lead_space", "line 2: lead_space needs one positive number"),
    ("lead_space 4", "lead_space 4\nlead_space 5", "line 3: lead_space is set twice"),
    ("lead_space 4", "", "setting lead_space is missing"),
    ("lead a_la a la -10 -10", "lead a_la a lc -10 -10", "line 9: lead a_la ends on coil lc, which the table does not place"),
    ("lead a_la a la -10 -10", "lead a_la a la -10 -10 over",
     "line 9: lead needs 5 fields after its kind, then under if it is an underpass"),
    ("port out_p p -8 right", "port out_p p -8 up", "line 12: 'up' is not a valid side in port out_p"),
])
def test_unreadable_record_fails(old, new, message):
    result = plan(replaced(case("known"), old, new), KNOWN_PINS)
    assert message in result.errors
    assert not result.readable
    assert result.lines == []


# the script on a drawn layout

def test_script_reads_pins_from_the_layout(tmp_path):
    result = run(CASES / "floorplan_known.txt", drawn(tmp_path, KNOWN_PINS))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert "l1=12.000 l2=20.000 l3=30.000 length=62.000" in result.stdout
    assert result.stdout.splitlines()[-2:] == ["leads = 2", "crossings = 0"]


def test_script_fails_on_a_missing_label(tmp_path):
    pins = {name: where for name, where in KNOWN_PINS.items() if name != "b"}
    table = CASES / "floorplan_known.txt"
    result = run(table, drawn(tmp_path, pins))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"{table}: line 10: pin b of lead b_lb has no TopMetal2 label in the top cell\n"


def test_label_off_topmetal2_is_no_pin(tmp_path):
    result = run(CASES / "floorplan_known.txt", drawn(tmp_path, KNOWN_PINS, layer=(30, 25)))
    assert result.returncode == 1
    assert result.stderr.count("has no TopMetal2 label") == 4


def test_pin_labelled_twice_fails(tmp_path):
    result = run(CASES / "floorplan_known.txt", drawn(tmp_path, KNOWN_PINS, extra=[("a", (60.0, 2.0))]))
    assert result.returncode == 1
    assert "line 9: pin a of lead a_la is labelled at more than one point" in result.stderr


def test_script_fails_on_a_missing_layout(tmp_path):
    result = run(CASES / "floorplan_known.txt", tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "the pins can't be read" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_a_geometry_error(tmp_path):
    result = run(CASES / "floorplan_crossing.txt", drawn(tmp_path, CROSSING_PINS))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "neither is marked under" in result.stderr


def test_plot_is_drawn(tmp_path):
    picture = tmp_path / "floorplan.png"
    result = run(CASES / "floorplan_underpass.txt", drawn(tmp_path, CROSSING_PINS), "--plot", picture)
    assert result.returncode == 0, result.stderr
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# netlist against the floorplan

def instances(text):
    # name, subcircuit and parameters of every x line, continuation lines joined
    lines = []
    for line in text.splitlines():
        stripped = line.split(" $", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    found = []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        fields = line.lower().split()
        nodes = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        found.append((fields[0], nodes[-1] if nodes else None, parameters))
    return found


def test_instances_are_read():
    text = ("* leads\nxa_la a la_a gnd tm2_line l1=12 l2=20\n+ l3=30 $ from the floorplan\n"
            "xb b x gnd coil outer=40\n")
    assert instances(text) == [("xa_la", "tm2_line", {"l1": "12", "l2": "20", "l3": "30"}),
                               ("xb", "coil", {"outer": "40"})]


def test_netlist_leads_match_floorplan():
    assert TABLE.is_file(), f"{TABLE} is missing"
    assert GDS.is_file(), f"{GDS} is missing; make layout draws it"
    pins, core = floorplan.read_pins(str(GDS))
    result = floorplan.Floorplan(TABLE.read_text(), pins, core)
    assert result.readable, "; ".join(result.errors)
    leads = [route for route in result.routes if route.kind == "lead"]
    assert leads, f"{TABLE} has no lead"

    found = [instance for path in sorted((REPOSITORY / "circuits").glob("*.sp")) for instance in instances(path.read_text())]
    problems = []
    for lead in leads:
        name = "x" + lead.name.lower()
        named = [instance for instance in found if instance[0] == name]
        if len(named) != 1:
            problems.append(f"{name}: {len(named)} instances in circuits, not one")
            continue
        if named[0][1] != "tm2_line":
            problems.append(f"{name}: an instance of {named[0][1]}, not of tm2_line")
            continue
        parameters = named[0][2]
        for index, length in enumerate(lead.parts, 1):
            text = parameters.get(f"l{index}", "0")
            try:
                value = float(text)
            except ValueError:
                problems.append(f"{name}: l{index}={text} is not a number in um")
                continue
            if abs(value - length) > 0.01:
                problems.append(f"{name}: l{index}={text}, the floorplan gives {length:.3f}")
    assert not problems, "\n".join(problems)


def test_drawn_floorplan_passes():
    assert TABLE.is_file(), f"{TABLE} is missing"
    assert GDS.is_file(), f"{GDS} is missing; make layout draws it"
    result = run(TABLE, GDS)
    assert result.returncode == 0, result.stderr
