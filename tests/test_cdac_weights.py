import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cdac_weights as weights  # noqa: E402

UNIT = 6.3
OMEGA = 2 * math.pi * weights.FREQUENCY


def printed_currents(caps_ff):
    """ngspice's print lines for the given capacitances in fF, {(top, port): C}."""
    return "\n".join(f"{top.lower()}_{port.lower()} = {OMEGA * cap * 1e-15:.9e}" for (top, port), cap in caps_ff.items())


def ideal_array(extra=None):
    caps = {}
    for side, top in weights.SIDES.items():
        other = "TOPN" if top == "TOPP" else "TOPP"
        for group, units in weights.GROUPS.items():
            caps[(top, side + group)] = units * UNIT
        for group in weights.GROUPS:
            caps[(top, ("N" if side == "P" else "P") + group)] = 0.01
        caps[(top, "VREF")] = UNIT
        caps[(top, "VSS")] = 40.0
        caps[(top, other)] = 0.5
    caps.update(extra or {})
    return caps


def test_deck_holds_every_port_in_the_schematic_order():
    text = weights.deck("header.spice", "cells.spice")
    ports = Path(ROOT / "ip/jorsa_cdac.sp").read_text().split(".subckt jorsa_cdac ")[1].splitlines()[0].split()
    assert weights.PORTS == ports
    assert "xcdac " + " ".join(ports) + " jorsa_cdac" in text
    assert all(f"v{port.lower()} {port} 0" in text for port in ports)
    assert "set num_threads=1" in text and ".include header.spice" in text and ".include cells.spice" in text


def test_current_becomes_capacitance():
    caps = weights.capacitances(weights.read_figures(printed_currents(ideal_array())), "TOPP")
    assert caps["P128A"] == pytest.approx(128 * UNIT, rel=1e-6)
    assert caps["P1"] == pytest.approx(UNIT, rel=1e-6)
    assert caps["VSS"] == pytest.approx(40.0, rel=1e-6)


def test_ideal_array_has_no_error():
    printed, _ = weights.measure(printed_currents(ideal_array()))
    figures = dict(printed)
    assert figures["worst_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["array_p_ff"] == pytest.approx(512 * UNIT, rel=1e-6)
    assert figures["parasitic_n_vss_ff"] == pytest.approx(40.0, rel=1e-6)


def test_one_unit_too_many_in_the_largest_group():
    printed, name = weights.measure(printed_currents(ideal_array({("TOPP", "P128A"): 129 * UNIT})))
    figures = dict(printed)
    assert name == "P128A"
    assert figures["error_p128a_lsb"] == pytest.approx(512 * 129 / 513 - 128, rel=1e-6)
    assert figures["error_p1_lsb"] == pytest.approx(512 / 513 - 1, rel=1e-6)
    assert figures["error_n128a_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["worst_error_lsb"] == pytest.approx(0.74854, rel=1e-4)


def test_a_short_group_is_a_negative_error_and_still_the_worst():
    printed, name = weights.measure(printed_currents(ideal_array({("TOPN", "N16"): 15.5 * UNIT})))
    figures = dict(printed)
    assert name == "N16"
    assert figures["error_n16_lsb"] == pytest.approx(512 * 15.5 / 511.5 - 16, rel=1e-6)
    assert figures["worst_error_lsb"] == pytest.approx(-figures["error_n16_lsb"])


def test_worst_picks_the_largest_size_in_either_order():
    assert weights.worst({"P8": -0.3, "P4": 0.2}) == ("P8", 0.3)
    assert weights.worst({"P4": 0.2, "P8": -0.3}) == ("P8", 0.3)
    assert weights.worst({"P8": 0.1, "P4": -0.25}) == ("P4", 0.25)


def test_missing_current_fails():
    caps = ideal_array()
    del caps[("TOPN", "N4")]
    with pytest.raises(ValueError, match="topn_n4"):
        weights.measure(printed_currents(caps))


def test_garbled_current_fails():
    with pytest.raises(ValueError, match="garbled"):
        weights.read_figures("topp_p128a = 3.1e-07x\n")


def test_non_positive_capacitance_fails():
    with pytest.raises(ValueError):
        weights.measure(printed_currents(ideal_array({("TOPP", "P2"): -2 * UNIT})))


def fake_array(folder, scale_128a=1.0):
    """A jorsa_cdac of plain capacitors with a known answer, for the whole script and ngspice."""
    lines = [".subckt jorsa_cdac " + " ".join(weights.PORTS)]
    for side, top in weights.SIDES.items():
        for group, units in weights.GROUPS.items():
            size = units * (scale_128a if group == "128A" else 1.0)
            lines.append(f"c{side}{group} {top} {side}{group} {size * UNIT}f")
        lines.append(f"c{side}fixed {top} VREF {UNIT}f")
        lines.append(f"c{side}vss {top} VSS 25f")
    lines.append(".ends jorsa_cdac")
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    (folder / "header.spice").write_text("* no models needed\n")


def run_script(folder, **changes):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                                "SIGNOFF_NETLIST": str(folder / "cells.spice")} | changes
    return subprocess.run([sys.executable, str(ROOT / "benches/cdac_weights.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_whole_script_on_a_known_array(tmp_path):
    fake_array(tmp_path, scale_128a=1.01)
    run = run_script(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(figures["c_p128a_ff"]) == pytest.approx(128 * 1.01 * UNIT, rel=1e-4)
    assert float(figures["parasitic_n_vss_ff"]) == pytest.approx(25.0, rel=1e-4)
    expected = 512 * 128 * 1.01 / (512 + 128 * 0.01) - 128
    assert float(figures["error_p128a_lsb"]) == pytest.approx(expected, rel=1e-3)
    assert float(figures["worst_error_lsb"]) == pytest.approx(expected, rel=1e-3)


def test_failed_simulation_fails(tmp_path):
    fake_array(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt jorsa_cdac TOPP\n.ends jorsa_cdac\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_netlist_fails(tmp_path):
    fake_array(tmp_path)
    assert run_script(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "absent.spice")).returncode != 0
