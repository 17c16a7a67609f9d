"""Tests of flow/check_clock_gate.py on small routed netlists."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
spec = importlib.util.spec_from_file_location("check_clock_gate", ROOT / "flow" / "check_clock_gate.py")
check_clock_gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_clock_gate)

CLK, EN, EN_BUFFERED, GATED, ROOT_NET, LEAF_A, LEAF_B = 2, 3, 4, 5, 6, 7, 8


def cell(kind, **pins):
    outputs = {"X", "Y", "Q"}
    return {"type": kind, "port_directions": {p: "output" if p in outputs else "input" for p in pins},
            "connections": {p: [b] for p, b in pins.items()}}


def gated():
    """CLK into the gate alone, EN through a port buffer, the tree behind the gate."""
    cells = {
        "input1": cell("sg13g2_buf_1", A=EN, X=EN_BUFFERED),
        "clock_gate": cell("sg13g2_and2_1", A=CLK, B=EN_BUFFERED, X=GATED),
        "clkbuf_0_clk_gated": cell("sg13g2_buf_4", A=GATED, X=ROOT_NET),
        "flop": cell("sg13g2_dfrbpq_1", CLK=ROOT_NET, D=20, RESET_B=EN_BUFFERED, Q=21),
    }
    ports = {"clk": {"direction": "input", "bits": [CLK]}, "en": {"direction": "input", "bits": [EN]}}
    return {"modules": {"jorsa_sar": {"ports": ports, "cells": cells}}}


def ungated():
    """The tree on the raw CLK, as the flow built it with the clock defined at the port."""
    data = gated()
    cells = data["modules"]["jorsa_sar"]["cells"]
    cells["clkbuf_0_clk"] = cell("sg13g2_buf_4", A=CLK, X=ROOT_NET + 10)
    cells["clkbuf_1_0__f_clk"] = cell("sg13g2_buf_4", A=ROOT_NET + 10, X=LEAF_A)
    cells["clkbuf_1_1__f_clk"] = cell("sg13g2_buf_4", A=ROOT_NET + 10, X=LEAF_B)
    cells["clkload0"] = {"type": "sg13g2_buf_1", "port_directions": {"A": "input"}, "connections": {"A": [LEAF_B]}}
    cells["clock_gate"]["connections"]["A"] = [LEAF_B]
    cells["cmpclk_nor"] = cell("sg13g2_nor2_1", A=LEAF_A, B=30, Y=31)
    return data


def run(tmp_path, data):
    path = tmp_path / "6_final.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return check_clock_gate.main([str(path)])


def test_gate_alone_is_one_load(tmp_path, capsys):
    assert run(tmp_path, gated()) == 0
    assert capsys.readouterr().out == "clk_loads = 1\n"


def test_tree_on_raw_clock_counts_every_cell_and_fails(tmp_path, capsys):
    assert run(tmp_path, ungated()) == 1
    captured = capsys.readouterr()
    assert captured.out == "clk_loads = 6\n"
    assert "clkload0/A" in captured.err and "cmpclk_nor/A" in captured.err


def test_second_load_beside_the_gate_fails(tmp_path, capsys):
    data = gated()
    data["modules"]["jorsa_sar"]["cells"]["cmpclk_nor"] = cell("sg13g2_nor2_1", A=30, B=CLK, Y=31)
    assert run(tmp_path, data) == 1
    assert capsys.readouterr().out == "clk_loads = 2\n"


def test_clock_on_the_gates_other_input_fails(tmp_path):
    data = gated()
    connections = data["modules"]["jorsa_sar"]["cells"]["clock_gate"]["connections"]
    connections["A"], connections["B"] = connections["B"], connections["A"]
    assert run(tmp_path, data) == 1


def test_gate_without_en_fails(tmp_path):
    data = gated()
    data["modules"]["jorsa_sar"]["cells"]["clock_gate"]["connections"]["B"] = [21]
    assert run(tmp_path, data) == 1


def test_one_load_that_is_not_the_gate_fails(tmp_path, capsys):
    data = gated()
    cells = data["modules"]["jorsa_sar"]["cells"]
    cells["clkbuf_0_clk"] = cell("sg13g2_and2_1", A=CLK, B=EN_BUFFERED, X=GATED)
    del cells["clock_gate"]
    assert run(tmp_path, data) == 1
    assert capsys.readouterr().out == "clk_loads = 1\n"


@pytest.mark.parametrize("text", ["", "{", '{"modules": {}}', '{"modules": {"jorsa_sar": {"ports": {}, "cells": {}}}}'])
def test_garbled_netlist_fails(tmp_path, text):
    assert run(tmp_path, text) == 1


def test_cells_without_directions_fail(tmp_path):
    data = gated()
    del data["modules"]["jorsa_sar"]["cells"]["flop"]["port_directions"]
    assert run(tmp_path, data) == 1


def test_clock_reaching_nothing_fails(tmp_path, capsys):
    data = gated()
    data["modules"]["jorsa_sar"]["cells"]["clock_gate"]["connections"]["A"] = [40]
    assert run(tmp_path, data) == 1
    captured = capsys.readouterr()
    assert captured.out == "clk_loads = 0\n"
    assert "CLK drives nothing" in captured.err


def test_missing_clock_port_fails(tmp_path, capsys):
    data = gated()
    del data["modules"]["jorsa_sar"]["ports"]["clk"]
    assert run(tmp_path, data) == 1
    assert "no port clk" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    assert check_clock_gate.main([str(tmp_path / "absent.json")]) == 1
