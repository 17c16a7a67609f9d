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


def record_folder(root, name, values=VALUES, command="signoff sim signoff/jorsa.toml cmdrop --corner tt -j 2"):
    folder = root / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    if command:
        (folder / "command.txt").write_text(command + "\n")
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


def test_a_row_is_judged_at_its_own_corners_only():
    row = {"name": "sine_tt", "min": 56, "corners": ["tt"]}
    found = at(("tt", 60.2), ("ff_hot", 50.0))
    assert datasheet.judge(row, found, "make corners")[0] == "met"
    assert datasheet.corner_cell(row, found, "ff_hot") == "(50)"


def test_a_row_missing_a_corner_or_beyond_its_limit():
    row = {"name": "cm_drop", "max": 120}
    status, worst = datasheet.judge(row, at(("tt", 72.8), ("ss_cold", 130.0)), "make corners")
    assert status == "no figure at ff_hot, run `make corners`" and worst.value == 130.0
    status, _ = datasheet.judge(row, at(("tt", 72.8), ("ss_cold", 130.0), ("ff_hot", 80.0)), "make corners")
    assert status == "not met"


def test_a_row_without_figures_is_not_recorded():
    status, worst = datasheet.judge({"name": "power", "max": 0.4, "stretch": True}, [], "make corners")
    assert status == "not recorded, run `make corners` (stretch)" and worst is None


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
