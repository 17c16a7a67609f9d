import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/kit_rules.py"

ACTIV, PSD, NWELL, NBULAY = (1, 0), (14, 0), (31, 0), (32, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def klayout_python():
    if importlib.util.find_spec("klayout"):
        return sys.executable
    return os.environ.get("PYTHON_EXE", "python3")


def write_layout(path, boxes):
    """A GDS2 text file, which KLayout reads like GDS, holding one cell of rectangles in um."""
    lines = ["HEADER 600", "BGNLIB", "LIBNAME LIB", "UNITS 0.001 1e-09", "BGNSTR", "STRNAME TOP"]
    for (layer, datatype), x1, y1, x2, y2 in boxes:
        corners = [(x1, y1), (x1, y2), (x2, y2), (x2, y1), (x1, y1)]
        lines += ["BOUNDARY", f"LAYER {layer}", f"DATATYPE {datatype}", "XY " + "\n".join(
            f"{round(x * 1000)}: {round(y * 1000)}" for x, y in corners), "ENDEL"]
    lines += ["ENDSTR", "ENDLIB"]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(tmp_path, boxes):
    layout = write_layout(tmp_path / "case.txt", boxes)
    run = subprocess.run([klayout_python(), str(SCRIPT), str(layout)], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def closest(text, layer, wider):
    found = re.search(rf"^{layer} wider than {wider} um.*closest ([\d.]+) um", text, re.M)
    assert found, text
    return float(found[1])


def pair(layer, width, length, space, offset=0.0):
    """Two parallel lines of one width, space apart, the second shifted along by offset."""
    return [(layer, 0, 0, length, width), (layer, offset, width + space, offset + length, 2 * width + space)]


# wide-metal spacing

def test_wide_metal2_lines_at_the_rule_pass(tmp_path):
    code, text = measure(tmp_path, pair(METAL2, 0.5, 5, 0.25))
    assert code == 0, text
    assert abs(closest(text, "Metal2", "0.39") - 0.25) < 0.002


def test_wide_metal2_lines_too_close_fail(tmp_path):
    code, text = measure(tmp_path, pair(METAL2, 0.5, 5, 0.23))
    assert code == 1 and "VIOLATION" in text, text
    assert abs(closest(text, "Metal2", "0.39") - 0.23) < 0.002


def test_one_wide_line_is_enough(tmp_path):
    boxes = [(METAL2, 0, 0, 5, 0.5), (METAL2, 0, 0.73, 5, 0.93)]
    code, text = measure(tmp_path, boxes)
    assert code == 1, text
    code, text = measure(tmp_path, list(reversed(boxes)))
    assert code == 1, text


def test_narrow_metal2_lines_are_not_judged(tmp_path):
    code, text = measure(tmp_path, pair(METAL2, 0.3, 5, 0.22))
    assert code == 0, text
    assert "Metal2 wider than 0.39 um, run above 1 um: space at least 0.24 um: no such line" in text


def test_short_run_is_not_judged(tmp_path):
    code, text = measure(tmp_path, pair(METAL2, 0.5, 5, 0.23, offset=4.2))
    assert code == 0, text


def test_metal1_threshold_is_its_own(tmp_path):
    code, text = measure(tmp_path, pair(METAL1, 0.35, 5, 0.21))
    assert code == 1, text
    code, text = measure(tmp_path, pair(METAL1, 0.35, 5, 0.22))
    assert code == 0, text


def test_very_wide_metal3_needs_0_6(tmp_path):
    code, text = measure(tmp_path, pair(METAL3, 12, 12, 0.5))
    assert code == 1, text
    assert abs(closest(text, "Metal3", "10") - 0.5) < 0.002
    code, text = measure(tmp_path, pair(METAL3, 12, 12, 0.6))
    assert code == 0, text


def test_topmetal2_needs_5_um_over_a_long_run(tmp_path):
    code, text = measure(tmp_path, pair(TOPMETAL2, 6, 60, 4.9))
    assert code == 1, text
    code, text = measure(tmp_path, pair(TOPMETAL2, 6, 60, 5.0))
    assert code == 0, text
    code, text = measure(tmp_path, pair(TOPMETAL2, 6, 40, 4.0))
    assert code == 0, text


# substrate-tie reach

def tie_at_origin():
    return [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1)]


def farthest(text):
    found = re.search(r"farthest part from a substrate tie ([\d.]+) um", text)
    assert found, text
    return float(found[1])


def test_nplus_within_reach_passes(tmp_path):
    code, text = measure(tmp_path, tie_at_origin() + [(ACTIV, 18, 0, 19, 1)])
    assert code == 0, text
    assert abs(farthest(text) - 18.0) < 0.1


def test_nplus_beyond_reach_fails(tmp_path):
    code, text = measure(tmp_path, tie_at_origin() + [(ACTIV, 21, 0, 22, 1)])
    assert code == 1 and "VIOLATION" in text, text
    assert abs(farthest(text) - 21.0) < 0.1


def test_every_part_of_an_area_counts(tmp_path):
    code, text = measure(tmp_path, tie_at_origin() + [(ACTIV, 10, 0, 26, 1)])
    assert code == 1, text
    assert abs(farthest(text) - 25.0) < 0.1


def test_nplus_in_a_well_is_not_judged(tmp_path):
    boxes = tie_at_origin() + [(ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2)]
    code, text = measure(tmp_path, boxes)
    assert code == 0 and "no N+ area outside a well" in text, text


def test_nplus_without_any_tie_fails(tmp_path):
    code, text = measure(tmp_path, [(ACTIV, 0, 0, 1, 1)])
    assert code == 1 and "no substrate tie" in text, text


# taps in isolated p-wells

def isolated_well(x1, y1, x2, y2):
    """The buried layer of an isolated p-well with its n-type ring, as the kit's isolbox draws it."""
    return [(NBULAY, x1, y1, x2, y2), (NWELL, x1, y1, x2, y1 + 1), (NWELL, x1, y2 - 1, x2, y2),
            (NWELL, x1, y1, x1 + 1, y2), (NWELL, x2 - 1, y1, x2, y2)]


def test_a_tap_in_an_isolated_well_ties_no_substrate(tmp_path):
    nplus = [(ACTIV, 10, 0, 11, 1)]
    code, text = measure(tmp_path, tie_at_origin() + nplus)
    assert code == 0, text
    assert abs(farthest(text) - 10.0) < 0.1

    code, text = measure(tmp_path, tie_at_origin() + isolated_well(-3, -3, 4, 4) + nplus)
    assert code == 1 and "no substrate tie" in text, text


def test_nplus_in_an_isolated_well_needs_a_tap_in_that_well(tmp_path):
    well = isolated_well(-3, -3, 30, 4)
    code, text = measure(tmp_path, tie_at_origin() + well + [(ACTIV, 18, 0, 19, 1)])
    assert code == 0, text
    found = re.search(r"farthest part from a tap in its own well ([\d.]+) um", text)
    assert found and abs(float(found[1]) - 18.0) < 0.1, text

    code, text = measure(tmp_path, tie_at_origin() + well + [(ACTIV, 24, 0, 25, 1)])
    assert code == 1 and "VIOLATION" in text, text

    outside = [(ACTIV, -10, 0, -9, 1), (PSD, -10.1, -0.1, -8.9, 1.1)]
    code, text = measure(tmp_path, outside + well + [(ACTIV, 18, 0, 19, 1)])
    assert code == 1 and "no tap in a well" in text, text


# n-well tie reach

def pplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def well_tie_distance(text):
    found = re.search(r"farthest part from an N\+ tie in its own well ([\d.]+) um", text)
    assert found, text
    return float(found[1])


def test_pplus_near_its_well_tie_passes(tmp_path):
    boxes = [(NWELL, -1, -1, 30, 2), (ACTIV, 0, 0, 1, 1)] + pplus(17, 0, 18, 1)
    code, text = measure(tmp_path, boxes)
    assert code == 0, text
    assert abs(well_tie_distance(text) - 17.0) < 0.1


def test_pplus_beyond_reach_of_its_well_tie_fails(tmp_path):
    boxes = [(NWELL, -1, -1, 30, 2), (ACTIV, 0, 0, 1, 1)] + pplus(22, 0, 23, 1)
    code, text = measure(tmp_path, boxes)
    assert code == 1 and "VIOLATION" in text, text
    assert abs(well_tie_distance(text) - 22.0) < 0.1


def test_a_tie_in_another_well_does_not_count(tmp_path):
    boxes = [(NWELL, -1, -1, 2, 2), (ACTIV, 0, 0, 1, 1), (NWELL, 4, -1, 12, 2)] + pplus(6, 0, 7, 1)
    code, text = measure(tmp_path, boxes)
    assert code == 1 and "no N+ tie in a well" in text, text


# inputs that cannot be read

def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a layout")
    run = subprocess.run([klayout_python(), str(SCRIPT), str(garbled)], capture_output=True, text=True)
    assert run.returncode == 2, run.stdout + run.stderr


def test_missing_layout_fails(tmp_path):
    run = subprocess.run([klayout_python(), str(SCRIPT), str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert run.returncode == 2, run.stdout + run.stderr
