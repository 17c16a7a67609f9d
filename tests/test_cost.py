import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cost  # noqa: E402


def run(folder, marker, seconds, start=1000.0):
    """A run folder whose first file was written at start and its last seconds later."""
    folder.mkdir(parents=True, exist_ok=True)
    first, last = folder / marker, folder / "post.log"
    for path, moment in ((first, start), (last, start + seconds)):
        path.write_text("x")
        os.utime(path, (moment, moment))


def signoff_run(tmp_path):
    root = tmp_path / "jorsa"
    root.mkdir()
    (root / "report.json").write_text("{}")
    run(root / "spec/staircase/tt", "run.log.cmd", 600)
    run(root / "spec/staircase/ss_cold", "run.log.cmd", 900)
    run(root / "spec/model/tt_sample_1", "command.log.cmd", 90)
    run(root / "faults/split_wiring_slip/run/spec/cmdrop/tt", "run.log.cmd", 120)
    # the fault's own sign-off command spans its nested runs and must not count again
    run(root / "faults/split_wiring_slip", "run.log.cmd", 5000)
    return root


def test_runs_add_up_by_bench_and_fault(tmp_path, capsys):
    root = signoff_run(tmp_path)
    found = cost.costs([root])
    assert sorted(found[("bench", "staircase")]) == pytest.approx([600, 900])
    assert found[("bench", "model")] == pytest.approx([90])
    assert found[("fault", "split_wiring_slip")] == pytest.approx([120])
    assert cost.main([str(root)]) == 0
    printed = capsys.readouterr().out
    assert "benches_core_minutes = 26.5" in printed
    assert "faults_core_minutes = 2.0" in printed
    assert "core_minutes = 28.5" in printed


def test_a_fault_that_runs_no_bench_counts_its_own_folder(tmp_path):
    root = signoff_run(tmp_path)
    run(root / "faults/unit_open", "patch.log.cmd", 30)
    assert cost.costs([root])[("fault", "unit_open")] == pytest.approx([30])


def test_an_unfinished_run_fails(tmp_path):
    root = signoff_run(tmp_path)
    (root / "report.json").unlink()
    with pytest.raises(cost.CostError, match="report.json"):
        cost.costs([root])


def test_a_folder_with_no_runs_fails(tmp_path, capsys):
    root = tmp_path / "empty"
    root.mkdir()
    (root / "report.json").write_text("{}")
    assert cost.main([str(root)]) == 1
    assert "no bench run" in capsys.readouterr().err
