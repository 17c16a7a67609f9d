import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def regenerate(generator, committed, tmp_path):
    target = tmp_path / committed.name
    subprocess.run([sys.executable, str(ROOT / generator), str(target)], check=True)
    return target.read_text()


def test_cdac_netlist_is_its_generator_output(tmp_path):
    committed = ROOT / "ip/jorsa_cdac.sp"
    assert regenerate("ip/gen_cdac.py", committed, tmp_path) == committed.read_text()


def test_staircase_input_is_its_generator_output(tmp_path):
    committed = ROOT / "benches/staircase_input.inc"
    assert regenerate("benches/gen_staircase.py", committed, tmp_path) == committed.read_text()


def test_cdac_holds_512_units_a_side_each_its_own_instance():
    text = (ROOT / "ip/jorsa_cdac.sp").read_text()
    units = [line.split() for line in text.splitlines() if line.startswith("xc")]
    assert len(units) == 1024
    assert sum(words[1] == "TOPP" for words in units) == 512
    assert not any("m=" in " ".join(words) for words in units)
    weights = {}
    for words in units:
        weights[words[2]] = weights.get(words[2], 0) + 1
    assert weights["P128A"] == weights["P128B"] == weights["N128A"] == weights["N128B"] == 128
    assert weights["P1"] == weights["N1"] == 1 and weights["VREF"] == 2


def test_cdac_ports_end_with_the_shield_supply():
    text = (ROOT / "ip/jorsa_cdac.sp").read_text()
    ports = text.split(".subckt jorsa_cdac ")[1].splitlines()[0].split()
    assert ports[:2] == ["TOPP", "TOPN"] and ports[-2:] == ["VREF", "VSS"] and len(ports) == 28
    assert not any(line.startswith("xc") and "VSS" in line.split() for line in text.splitlines())
