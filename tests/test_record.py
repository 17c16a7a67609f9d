import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import record  # noqa: E402

PRINTED = """record: signoff sim signoff/jorsa.toml staircase powerdown --corner tt,ff_hot -j 2
staircase tt: code_error_lsb=0.48, gain_error_pct=-0.905, offset_lsb=1.2, levels=32
staircase ff_hot: ngspice: Error: timestep too small; see build/x/run.log
powerdown ff_hot vdd=1.08: vdd_current_ua=0.2, supply_current_ua=0.9
row staircase, met on the schematic: 0.48 LSB (at most 1.5) at tt
Not a sign-off. Schematic of jorsa_cdac; runs in build/x/spec
"""


def test_summary_keeps_figures_points_and_failures():
    runs = record.parse_summary(PRINTED, ["staircase", "powerdown"])
    assert runs[("staircase", "tt")]["gain_error_pct"] == "-0.905"
    assert runs[("powerdown", "ff_hot vdd=1.08")]["supply_current_ua"] == "0.9"
    assert runs[("staircase", "ff_hot")].startswith("ngspice: Error: timestep too small")
    assert ("row", "staircase, met on the schematic") not in runs
    assert record.parse_rows(PRINTED) == [("staircase", "met on the schematic", "0.48 LSB (at most 1.5) at tt")]


def test_tables_keep_each_bench_to_its_own_points():
    runs = record.parse_summary(PRINTED, ["staircase", "powerdown"])
    text = record.tables(runs, ["staircase", "powerdown", "sine"], ["tt", "ss_cold", "ff_hot"])
    assert "| Figure | tt | ff_hot |\n" in text
    assert "| code_error_lsb | 0.48 | failed |" in text
    assert "| offset_lsb | 1.2 | failed |" in text
    assert "- staircase at ff_hot failed: ngspice: Error" in text
    assert "| Figure | ff_hot vdd=1.08 |\n" in text
    assert "### sine\n\nNo result was printed." in text


def test_a_section_is_written_again_from_a_captured_log(tmp_path):
    log = tmp_path / "corners.log"
    log.write_text("make: entering\n" + PRINTED)
    shown, text = record.from_log(log, "signoff sim signoff/jorsa.toml staircase powerdown --corner tt,ff_hot -j 8")
    assert shown.endswith("--corner tt,ff_hot -j 2")
    assert text.startswith("record: ")
    with pytest.raises(record.RecordError):
        record.from_log(log, "signoff sim signoff/jorsa.toml sine --corner tt -j 8")


def test_summary_refuses_a_run_that_printed_nothing():
    with pytest.raises(record.RecordError):
        record.parse_summary("SIGNOFF ERROR: there is no bench stair\n", ["staircase"])


def test_figures_of_a_log_and_a_missing_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("codes: 50 80\ncode_error_lsb = 0.41\noffset_lsb = -2.5e+00\ngarbled = x1\n")
    assert record.figures_of(log) == {"code_error_lsb": 0.41, "offset_lsb": -2.5}
    with pytest.raises(record.RecordError, match="missing"):
        record.figures_of(tmp_path / "absent.log")


def test_seeds_table_lists_a_failed_seed_and_the_range_of_the_others(tmp_path):
    for seed, error in ((1, 0.4), (3, 0.9)):
        folder = tmp_path / f"tt_sample_{seed}"
        folder.mkdir()
        (folder / "post.log").write_text(f"code_error_lsb = {error}\noffset_lsb = {seed}\n")
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "post.log").write_text("offset_lsb = 2\n")
    text, values = record.seeds_table(tmp_path, 3, ["code_error_lsb", "offset_lsb"])
    assert "| 2 | failed: no code_error_lsb" in text
    assert values == {"code_error_lsb": [0.4, 0.9], "offset_lsb": [1, 3]}


def test_sections_are_replaced_in_place(tmp_path):
    document = tmp_path / "corners.md"
    record.write_section("Corners", "first", document)
    record.write_section("Crossings", "second", document)
    record.write_section("Corners", "third", document)
    text = document.read_text()
    assert text.startswith("# Corners, mismatch and crossings")
    assert "first" not in text
    assert text.index("## Crossings") < text.index("## Corners\n\nthird")


def test_unit_mismatch_refuses_a_run_without_capacitances(tmp_path, monkeypatch):
    folder = tmp_path / "build/record/weights/spec/weights"
    for seed in (1, 2):
        (folder / f"tt_sample_{seed}").mkdir(parents=True)
        (folder / f"tt_sample_{seed}" / "command.log").write_text("c_p128a_ff = 866.1\n")
    monkeypatch.setattr(record, "ROOT", tmp_path)
    monkeypatch.setattr(record, "simulate", lambda *args, **kwargs: ("signoff sim", ""))
    with pytest.raises(record.RecordError, match="group 128b"):
        record.unit_mismatch(1)


def test_each_record_keeps_the_command_that_made_it(tmp_path, monkeypatch):
    log = tmp_path / "mc.log"
    log.write_text(PRINTED.replace("staircase powerdown --corner tt,ff_hot -j 2", "staircase --corner tt -j 2 --samples 20"))
    monkeypatch.setattr(record, "ROOT", tmp_path)
    monkeypatch.setattr(record, "LOG", log)
    shown, _ = record.simulate("signoff/jorsa.toml", ["staircase"], ["tt"], 8, "build/record/mc", samples=20)
    assert shown == "signoff sim signoff/jorsa.toml staircase --corner tt -j 2 --samples 20"
    assert (tmp_path / "build/record/mc/command.txt").read_text() == shown + "\n"
    assert (tmp_path / "build/record/mc/report.txt").read_text() == (
        "row staircase, met on the schematic: 0.48 LSB (at most 1.5) at tt\n")
