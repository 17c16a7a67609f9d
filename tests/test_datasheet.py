import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import datasheet  # noqa: E402

VALUES = """row,where,value,unit,netlist
cm_drop,tt,72.77,mV,schematic
powerdown_current,ff_hot vdd=1.32,1.777,uA,schematic
comparator_offset,tt sample 11,12.89,mV,schematic
"""


REPORT = """row cm_drop, not met on the schematic: 72.77 mV (at most 120) at tt; 1 values from 72.77 to 72.77
row powerdown_current, met on the schematic: 1.777 uA (at most 2) at ff_hot vdd=1.32; 1 values from 1.777 to 1.777
"""


def record_folder(root, name, values=VALUES, command="signoff sim signoff/jorsa.toml cmdrop --corner tt -j 2",
                  report=REPORT):
    folder = root / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    if command:
        (folder / "command.txt").write_text(command + "\n")
    if report is not None:
        (folder / "report.txt").write_text(report)
    return folder


def at(*pairs):
    return [datasheet.Value("row", corner, "", None, value, "") for corner, value in pairs]


def test_a_missing_record_names_the_target_to_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make model"):
        datasheet.load(tmp_path, ["model"], tmp_path / "corners.md")
    record_folder(tmp_path, "corners")
    with pytest.raises(datasheet.DatasheetError, match="make mc"):
        datasheet.load(tmp_path, ["corners", "weights"], tmp_path / "corners.md")


def test_values_keep_corner_supply_and_sample(tmp_path):
    record_folder(tmp_path, "corners")
    corners = datasheet.load(tmp_path, ["corners"], tmp_path / "corners.md")["corners"]
    assert [(value.corner, value.changes, value.sample) for value in corners.values] == [
        ("tt", "", None), ("ff_hot", "vdd=1.32", None), ("tt", "", 11)]
    assert corners.command.endswith("--corner tt -j 2")


@pytest.mark.parametrize("pairs", [(("tt", 0.2), ("ff_hot", 0.9)), (("ff_hot", 0.9), ("tt", 0.2))])
def test_worst_of_a_max_row_is_the_largest(pairs):
    found = datasheet.worst({"max": 1.0}, at(*pairs))
    assert (found.corner, found.value) == ("ff_hot", 0.9)


@pytest.mark.parametrize("pairs", [(("ss_cold", 59.6), ("tt", 61.9)), (("tt", 61.9), ("ss_cold", 59.6))])
def test_worst_of_a_min_row_is_the_smallest(pairs):
    found = datasheet.worst({"min": 56}, at(*pairs))
    assert (found.corner, found.value) == ("ss_cold", 59.6)


def test_a_figure_outside_the_rows_corners_is_bracketed():
    row = {"name": "sine_tt", "min": 56, "corners": ["tt"]}
    found = at(("tt", 60.2), ("ff_hot", 50.0))
    assert datasheet.corner_cell(row, found, "ff_hot") == "(50)"
    assert datasheet.corner_cell(row, found, "tt") == "60.2"


def test_the_status_is_the_sign_off_runs_own(tmp_path):
    # the report calls cm_drop unmet although 72.77 is inside 120: the datasheet must repeat the
    # report, not judge the figure itself
    record_folder(tmp_path, "corners")
    corners = datasheet.load(tmp_path, ["corners"], tmp_path / "corners.md")["corners"]
    assert datasheet.verdict({"name": "cm_drop", "max": 120}, corners) == "not met on the schematic"
    assert datasheet.verdict({"name": "powerdown_current", "max": 2}, corners) == "met on the schematic"
    assert datasheet.verdict({"name": "power", "max": 0.4, "stretch": True}, corners) == datasheet.NO_VERDICT


def test_a_record_without_its_report_fails(tmp_path):
    record_folder(tmp_path, "corners", report=None)
    with pytest.raises(datasheet.DatasheetError, match="report.txt is missing.*make corners"):
        datasheet.load(tmp_path, ["corners"], tmp_path / "corners.md")


def test_a_garbled_report_line_fails(tmp_path):
    record_folder(tmp_path, "corners", report=REPORT + "row cm_drop met 72 mV\n")
    with pytest.raises(datasheet.DatasheetError, match="report.txt:3"):
        datasheet.load(tmp_path, ["corners"], tmp_path / "corners.md")


@pytest.mark.parametrize("line", ["cm_drop,tt,72.7x,mV,schematic", "cm_drop,tt,72.7,mV", "cm_drop,,72.7,mV,schematic",
                                  "cm_drop,tt,nan,mV,schematic"])
def test_a_garbled_line_fails(tmp_path, line):
    record_folder(tmp_path, "corners", VALUES + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match="values.csv:5"):
        datasheet.load(tmp_path, ["corners"], tmp_path / "corners.md")


def test_the_command_falls_back_to_the_corners_document(tmp_path):
    record_folder(tmp_path, "mc", command=None)
    document = tmp_path / "corners.md"
    document.write_text("# Corners\n\n## Mismatch, whole converter\n\n`signoff sim signoff/jorsa.toml staircase --corner tt -j 8`\n")
    assert datasheet.load(tmp_path, ["mc"], document)["mc"].command.endswith("staircase --corner tt -j 8")
    document.write_text("# Corners\n\n## Corners\n\n`signoff sim signoff/jorsa.toml sine --corner tt -j 8`\n")
    with pytest.raises(datasheet.DatasheetError, match="make mc"):
        datasheet.load(tmp_path, ["mc"], document)


def test_walden_figure_of_merit_known_answer():
    # 0.16 mW at 5 MS/s and 9.63 effective bits: 0.16e-3 / (2**9.63 * 5e6) J per step
    assert datasheet.walden_fj(0.16, 9.63) == pytest.approx(40.39, rel=1e-3)
    assert datasheet.walden_fj(0.32, 9.63) == pytest.approx(80.78, rel=1e-3)
    assert datasheet.walden_fj(0.16, 10.63) == pytest.approx(20.19, rel=1e-3)


@pytest.mark.parametrize("total_mw, enob", [(0.0, 9.6), (-0.16, 9.6), (0.16, 0.0), (float("nan"), 9.6)])
def test_walden_figure_of_merit_needs_power_and_bits(total_mw, enob):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.walden_fj(total_mw, enob)
