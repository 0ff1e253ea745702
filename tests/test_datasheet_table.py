import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "doc"))

import datasheet_table as sheet  # noqa: E402

ROWS = [
    {"name": "gain", "figure": "trim.s21_min_db", "min": 10, "unit": "dB", "about": "|S21| minimum, trimmed code"},
    {"name": "dc_power", "figure": "power.pdc_mw", "max": 32, "unit": "mW", "about": "DC power", "corners": ["tt"]},
    {"name": "input_p1db", "figure": "compression.ip1db_dbm", "min": -15, "stretch": True, "unit": "dBm",
     "about": "input 1 dB compression point, model"},
]


def run_folder(tmp_path, extracted=True):
    for bench in ("trim", "power", "compression"):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        marker = sheet.EXTRACTED if extracted else "* dunkar_core"
        (folder / "cells.spice").write_text(f"{marker}\n.subckt dunkar_core a\n.ends\n")
    return tmp_path / "spec"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


GOOD = ["gain,tt,18.6337,dB,schematic", "gain,ss_hot,13.7635,dB,schematic", "gain,ss_cold,18.3972,dB,schematic",
        "gain,ff_cold,25.293,dB,schematic", "dc_power,tt,24.612,mW,schematic",
        "input_p1db,tt,-20.37,dBm,schematic", "input_p1db,ss_hot,-19.5,dBm,schematic",
        "input_p1db,ss_cold,-21.6,dBm,schematic", "input_p1db,ff_cold,-22.4,dBm,schematic"]


def test_table_holds_each_corner_and_source(tmp_path):
    runs = run_folder(tmp_path)
    text = sheet.markdown(ROWS, sheet.read_values(values_file(tmp_path, GOOD)), runs)
    lines = text.splitlines()
    assert lines[2] == ("| \\|S21\\| minimum, trimmed code | at least 10 dB | dB | 18.63 | 13.76 | 18.40 | 25.29 "
                        "| extracted, `trim` |")
    assert lines[3] == "| DC power | at most 32 mW | mW | 24.6 |  |  |  | extracted, `power` |"
    assert lines[4].startswith("| input 1 dB compression point, model | at least -15 dBm (stretch) | dBm | -20.37 |")
    assert lines[4].endswith("| model, `compression` |")


def test_schematic_run_is_labelled_schematic(tmp_path):
    runs = run_folder(tmp_path, extracted=False)
    text = sheet.table(ROWS[:1], sheet.read_values(values_file(tmp_path, GOOD)), runs)
    assert "schematic, ``trim``" in text


def test_row_without_a_value_fails(tmp_path):
    runs = run_folder(tmp_path)
    with pytest.raises(sheet.TableError, match="dc_power has no value at tt"):
        sheet.table(ROWS, sheet.read_values(values_file(tmp_path, GOOD[:4] + GOOD[5:])), runs)


def test_row_missing_one_corner_fails(tmp_path):
    runs = run_folder(tmp_path)
    with pytest.raises(sheet.TableError, match="gain has no value at ss_hot"):
        sheet.markdown(ROWS, sheet.read_values(values_file(tmp_path, GOOD[:1] + GOOD[2:])), runs)


def test_non_finite_value_fails(tmp_path):
    with pytest.raises(sheet.TableError, match="is nan"):
        sheet.read_values(values_file(tmp_path, ["gain,tt,nan,dB,schematic"]))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(sheet.TableError):
        sheet.read_values(tmp_path / "absent.csv")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(sheet.TableError, match="no run of bench trim"):
        sheet.source_of("trim.s21_min_db", tmp_path / "spec")


SAMPLED = [
    {"name": "rejected", "figure": "trim_mismatch.good_part_rejected", "max": 0, "samples": 3, "corners": ["tt"],
     "about": "good parts rejected"},
    {"name": "margin", "figure": "trim_mismatch.verify_margin_db", "min": 0, "samples": 3, "corners": ["tt"],
     "unit": "dB", "about": "verify margin"},
    {"name": "slow", "figure": "trim_mismatch.verify_reject", "stretch": True, "samples": 3, "statistic": "mean",
     "corners": ["ss_hot"], "about": "slow rejections"},
]


def sampled_folder(tmp_path):
    folder = tmp_path / "spec" / "trim_mismatch" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"{sheet.EXTRACTED}\n")
    return tmp_path / "spec"


@pytest.mark.parametrize("order", [(0.0, 1.0, 0.0), (1.0, 0.0, 0.0)])
def test_sampled_rows_give_their_worst_sample(tmp_path, order):
    lines = [f"rejected,tt sample {index + 1},{value},,schematic" for index, value in enumerate(order)]
    margins = (0.3, 0.09, 0.5) if order[0] == 0.0 else (0.09, 0.5, 0.3)
    lines += [f"margin,tt sample {index + 1},{value},dB,schematic" for index, value in enumerate(margins)]
    lines += ['slow,"ss_hot, mean of 3 samples",0.333,,schematic']
    text = sheet.markdown(SAMPLED, sheet.read_values(values_file(tmp_path, lines)), sampled_folder(tmp_path))
    rows = text.splitlines()[2:]
    assert rows[0] == "| good parts rejected | at most 0 |  | 1.000 |  |  |  | extracted, `trim_mismatch` |"
    assert rows[1] == "| verify margin | at least 0 dB | dB | 0.09 |  |  |  | extracted, `trim_mismatch` |"
    assert rows[2] == "| slow rejections | printed |  |  | 0.333 |  |  | extracted, `trim_mismatch` |"


def test_sampled_row_missing_its_corner_fails(tmp_path):
    lines = ["rejected,tt sample 1,0,,schematic", "margin,tt sample 1,0.2,dB,schematic"]
    with pytest.raises(sheet.TableError, match="slow has no value at ss_hot"):
        sheet.markdown(SAMPLED, sheet.read_values(values_file(tmp_path, lines)), sampled_folder(tmp_path))


def test_value_given_twice_fails(tmp_path):
    with pytest.raises(sheet.TableError, match="given twice"):
        sheet.read_values(values_file(tmp_path, GOOD + ["gain,tt,18.0,dB,schematic"]))
    with pytest.raises(sheet.TableError, match="has a value and samples"):
        sheet.read_values(values_file(tmp_path, ["rejected,tt,0,,schematic", "rejected,tt sample 1,0,,schematic"]))
