"""Tests of flow/write_spice.py on a small hand-written design."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("write_spice", ROOT / "flow" / "write_spice.py")
write_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_spice)
sys.path.insert(0, str(ROOT / "flow"))
import check_decode  # noqa: E402

KIT = """\
* cut-down cell SPICE in the kit's style
.subckt sg13g2_and2_1 X A B VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
.ends
.SUBCKT sg13g2_buf_1 X A VDD VSS
.ENDS
"""

# Port bits 2 to 35 in pin order, then the internal nets
PORTS = {"clk": [2], "en": [3], "cmp": [4], "sample": [5], "cmpclk": [6],
         "down_p": list(range(7, 16)), "down_n": list(range(16, 25)),
         "dout": list(range(25, 35)), "done": [35]}
DECIDED = list(range(40, 49))
DECISION = list(range(50, 59))
STEP3, READY, WINDOW = 62, 63, 64


def cell(kind, **pins):
    outputs = {"X", "Y", "Q"}
    return {"hide_name": 1, "type": kind,
            "port_directions": {p: "output" if p in outputs else "input" for p in pins},
            "connections": {p: [b] for p, b in pins.items()}}


def design():
    """Each mask an AND of ready and a counter bit, each decision in a latch on cmp."""
    cells = {}
    for k in range(9):
        cells[f"decided{k}"] = cell("sg13g2_and2_1", X=DECIDED[k], A=READY, B=STEP3)
        cells[f"decision{k}"] = cell("sg13g2_dlhq_1", Q=DECISION[k], D=4, GATE=WINDOW)
        cells[f"p{k}"] = cell("sg13g2_and2_1", X=PORTS["down_p"][k], A=DECISION[k], B=DECIDED[k])
        cells[f"n{k}"] = cell("sg13g2_nor2b_1", Y=PORTS["down_n"][k], A=DECISION[k], B_N=DECIDED[k])
    for bit in [5, 6, *PORTS["dout"], 35]:
        cells[f"b{bit}"] = cell("sg13g2_buf_1", X=bit, A=61)
    cells["step"] = cell("sg13g2_dfrbpq_1", Q=STEP3, CLK=2, D=60, RESET_B=READY)
    cells["ready"] = cell("sg13g2_dfrbpq_1", Q=READY, CLK=2, D=61, RESET_B=3)
    cells["window"] = cell("sg13g2_nor2b_1", Y=WINDOW, A=2, B_N=61)

    ports = {name: {"direction": "input" if name in ("clk", "en", "cmp") else "output",
                    "bits": list(bits)} for name, bits in PORTS.items()}
    netnames = {name: {"hide_name": 0, "bits": list(bits)} for name, bits in PORTS.items()}
    netnames["decided"] = {"hide_name": 0, "bits": DECIDED}
    netnames["decision"] = {"hide_name": 0, "bits": DECISION}
    netnames["$auto$hidden"] = {"hide_name": 1, "bits": [60]}
    netnames["step[3]"] = {"hide_name": 0, "bits": [STEP3]}
    netnames["ready"] = {"hide_name": 0, "bits": [READY]}
    return {"modules": {"jorsa_sar": {"ports": ports, "cells": cells, "netnames": netnames}}}


def run(tmp_path, data, kit=KIT, spef=None):
    source = tmp_path / "mapped.json"
    source.write_text(data if isinstance(data, str) else json.dumps(data))
    (tmp_path / "kit.spice").write_text(kit)
    output = tmp_path / "out.sp"
    arguments = [str(source), str(tmp_path / "kit.spice"), str(output)]
    if spef is not None:
        (tmp_path / "routed.spef").write_text(spef)
        arguments += ["--spef", str(tmp_path / "routed.spef")]
    return write_spice.main(arguments), output


def test_pin_order_and_cells(tmp_path):
    code, output = run(tmp_path, design())
    assert code == 0
    lines = output.read_text().splitlines()

    header = " ".join(line.lstrip("+") for line in lines if line.startswith((".subckt", "+")))
    assert header.split()[2:] == write_spice.PINS
    assert header.split()[2:7] == ["CLK", "EN", "CMP", "SAMPLE", "CMPCLK"]
    assert header.split()[-3:] == ["DONE", "DVDD", "DVSS"]

    instances = [line.split() for line in lines if line.startswith("x")]
    assert len(instances) == 9 * 4 + 13 + 3
    assert instances[0] == ["x1", "decided_0", "ready", "step_3_", "logic_vdd", "DVSS", "sg13g2_and2_1"]
    assert ["x2", "decision_0", "CMP", "n64", "logic_vdd", "DVSS", "sg13g2_dlhq_1"] in instances
    assert ["x3", "DP0", "decision_0", "decided_0", "logic_vdd", "DVSS", "sg13g2_and2_1"] in instances
    assert ["x4", "DN0", "decision_0", "decided_0", "logic_vdd", "DVSS", "sg13g2_nor2b_1"] in instances
    assert ["x36", "DN8", "decision_8", "decided_8", "logic_vdd", "DVSS", "sg13g2_nor2b_1"] in instances
    assert any(i[1] == "DOUT9" and i[-1] == "sg13g2_buf_1" for i in instances)
    assert "vlogic DVDD logic_vdd 0" in lines
    assert not any(line.startswith("c") for line in lines)
    assert lines[-1] == ".ends jorsa_logic"


def test_kit_pin_order_is_used(tmp_path):
    kit = KIT.replace("Y A B_N VDD VSS", "Y B_N A VSS VDD")
    code, output = run(tmp_path, design(), kit)
    assert code == 0
    assert "x4 DN0 decided_0 decision_0 DVSS logic_vdd sg13g2_nor2b_1" in output.read_text()


def test_unknown_cell_fails(tmp_path):
    data = design()
    data["modules"]["jorsa_sar"]["cells"]["b5"]["type"] = "sg13g2_buf_3"
    assert run(tmp_path, data)[0] == 1


def test_pin_missing_from_kit_fails(tmp_path):
    data = design()
    data["modules"]["jorsa_sar"]["cells"]["b5"]["connections"]["Z"] = [61]
    assert run(tmp_path, data)[0] == 1


def test_unconnected_cell_pin_fails(tmp_path):
    data = design()
    del data["modules"]["jorsa_sar"]["cells"]["step"]["connections"]["RESET_B"]
    assert run(tmp_path, data)[0] == 1


def test_constant_on_cell_pin_fails(tmp_path):
    data = design()
    data["modules"]["jorsa_sar"]["cells"]["decision0"]["connections"]["GATE"] = ["1"]
    assert run(tmp_path, data)[0] == 1


def test_port_without_pin_fails(tmp_path):
    data = design()
    data["modules"]["jorsa_sar"]["ports"]["busy"] = {"direction": "output", "bits": [62]}
    assert run(tmp_path, data)[0] == 1


def test_missing_port_fails(tmp_path):
    data = design()
    del data["modules"]["jorsa_sar"]["ports"]["done"]
    assert run(tmp_path, data)[0] == 1


def test_wide_vector_fails(tmp_path):
    data = design()
    data["modules"]["jorsa_sar"]["ports"]["dout"]["bits"].append(63)
    assert run(tmp_path, data)[0] == 1


def test_shared_port_net_fails(tmp_path):
    data = design()
    data["modules"]["jorsa_sar"]["ports"]["done"]["bits"] = [5]
    assert run(tmp_path, data)[0] == 1


def test_swapped_down_n_inputs_fail(tmp_path):
    data = design()
    connections = data["modules"]["jorsa_sar"]["cells"]["n4"]["connections"]
    connections["A"], connections["B_N"] = connections["B_N"], connections["A"]
    assert run(tmp_path, data)[0] == 1


def test_down_p_without_a_latch_fails(tmp_path):
    data = design()
    data["modules"]["jorsa_sar"]["cells"]["decision2"] = cell("sg13g2_buf_1", X=DECISION[2], A=61)
    assert run(tmp_path, data)[0] == 1


def test_down_p_from_other_bit_fails(tmp_path):
    data = design()
    data["modules"]["jorsa_sar"]["cells"]["p1"]["connections"]["A"] = [DECISION[2]]
    assert run(tmp_path, data)[0] == 1


def test_net_names_do_not_collide_with_pins(tmp_path):
    data = design()
    data["modules"]["jorsa_sar"]["netnames"]["dvdd"] = {"hide_name": 0, "bits": [61]}
    code, output = run(tmp_path, data)
    assert code == 0
    assert "x37 SAMPLE n61 logic_vdd DVSS sg13g2_buf_1" in output.read_text()


@pytest.mark.parametrize("text", ["", "{", "[]", '{"modules": {}}'])
def test_garbled_json_fails(tmp_path, text):
    assert run(tmp_path, text)[0] == 1


def test_empty_kit_fails(tmp_path):
    assert run(tmp_path, design(), "* nothing\n")[0] == 1


def test_missing_files_fail(tmp_path):
    assert write_spice.main([str(tmp_path / "none.json"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.sp")]) == 1
    assert not (tmp_path / "out.sp").exists()



# SPEF in the flow's style: a name map, then each net's total in pF
def spef(unit="1 PF", clk="0.0050", extra=""):
    lines = ["*SPEF \"ieee 1481-1999\"", "*DESIGN \"jorsa_sar\"", "*DIVIDER /", "*BUS_DELIMITER []",
             "*T_UNIT 1 NS", f"*C_UNIT {unit}", "*R_UNIT 1 OHM", "", "*NAME_MAP", "*1 clk", "*2 decided[3]",
             "*3 down_p[8]", "*4 decision[0]", ""]
    lines += [f"*D_NET *1 {clk}", "*END", "", "*D_NET *2 0.0012", "*END", "", "*D_NET *3 0.0004", "*END", "",
              "*D_NET *4 0.00025", "*END", ""]
    for bit in [3, 4, 60, 61, WINDOW, *DECIDED, *DECISION]:
        if bit not in (DECIDED[3], DECISION[0]):
            lines += [f"*D_NET n{bit}_unused 0.0001", "*END", ""]
    lines += ["*D_NET step[3] 0.0001", "*END", "", "*D_NET ready 0.0001", "*END", ""]
    return "\n".join(lines) + extra


def spef_design():
    """The design with its loaded nets named as the SPEF names them."""
    data = design()
    netnames = data["modules"]["jorsa_sar"]["netnames"]
    for bit in [3, 4, 60, 61, WINDOW]:
        netnames[f"n{bit}_unused"] = {"hide_name": 0, "bits": [bit]}
    for k in range(9):
        if k != 3:
            netnames[f"n{DECIDED[k]}_unused"] = {"hide_name": 0, "bits": [DECIDED[k]]}
        if k != 0:
            netnames[f"n{DECISION[k]}_unused"] = {"hide_name": 0, "bits": [DECISION[k]]}
    return data


def capacitors(output):
    found = {}
    for line in output.read_text().splitlines():
        if line.startswith("cw"):
            _, node, ground, value = line.split()
            assert ground == "DVSS"
            found[node] = float(value)
    return found


def test_spef_capacitance_on_each_net(tmp_path):
    code, output = run(tmp_path, spef_design(), spef=spef())
    assert code == 0
    found = capacitors(output)
    assert found["CLK"] == pytest.approx(5.0e-15)
    assert found["decided_3"] == pytest.approx(1.2e-15)
    assert found["DP8"] == pytest.approx(0.4e-15)
    assert found["decision_0"] == pytest.approx(0.25e-15)


def test_spef_in_femtofarads(tmp_path):
    code, output = run(tmp_path, spef_design(), spef=spef(unit="1 FF", clk="5.0"))
    assert code == 0
    assert capacitors(output)["CLK"] == pytest.approx(5.0e-15)


def test_loaded_net_missing_from_spef_fails(tmp_path):
    text = spef().replace("*D_NET *2 0.0012", "*D_NET *9 0.0012")
    assert run(tmp_path, spef_design(), spef=text)[0] == 1


@pytest.mark.parametrize("text", ["", "*C_UNIT 1 PF\n", spef(unit="1 XF"), spef(clk="0.0o5"),
                                  spef(clk="-0.005"), spef(clk="nan")])
def test_garbled_spef_fails(tmp_path, text):
    assert run(tmp_path, spef_design(), spef=text)[0] == 1


def test_dummy_load_output_left_open(tmp_path):
    data = design()
    data["modules"]["jorsa_sar"]["cells"]["clkload0"] = {
        "hide_name": 0, "type": "sg13g2_buf_1", "port_directions": {"A": "input"}, "connections": {"A": [2]}}
    code, output = run(tmp_path, data)
    assert code == 0
    assert "xclkload0 clkload0_X_open CLK logic_vdd DVSS sg13g2_buf_1" in output.read_text()


def test_routed_decode_through_output_buffer(tmp_path):
    data = design()
    cells = data["modules"]["jorsa_sar"]["cells"]
    cells["p5"]["connections"]["X"] = [70]
    cells["output5"] = cell("sg13g2_buf_1", X=PORTS["down_p"][5], A=70)
    assert run(tmp_path, data)[0] == 0
    cells["p5"]["type"] = "sg13g2_nor2b_1"
    assert run(tmp_path, data)[0] == 1


# check_decode on the same design: each control may move once an edge, from one latch

def check(data):
    try:
        check_decode.check(data["modules"]["jorsa_sar"])
    except check_decode.DecodeError as error:
        return str(error)
    return None


def test_the_plain_decode_passes():
    assert check(design()) is None


def test_ready_twice_in_one_sense_passes():
    # as the mapping gives it: ready ANDed in at two places of one mask
    data = design()
    cells = data["modules"]["jorsa_sar"]["cells"]
    cells["inner3"] = cell("sg13g2_and2_1", X=70, A=READY, B=STEP3)
    cells["decided3"] = cell("sg13g2_and2_1", X=DECIDED[3], A=READY, B=70)
    assert check(data) is None


def test_a_counter_bit_in_both_senses_fails():
    data = design()
    cells = data["modules"]["jorsa_sar"]["cells"]
    cells["inverse3"] = cell("sg13g2_inv_1", Y=70, A=STEP3)
    cells["inner3"] = cell("sg13g2_or2_1", X=71, A=STEP3, B=70)
    cells["decided3"] = cell("sg13g2_and2_1", X=DECIDED[3], A=READY, B=71)
    assert "in both senses" in check(data)


def test_an_xor_on_the_decode_fails():
    data = design()
    data["modules"]["jorsa_sar"]["cells"]["decided4"]["type"] = "sg13g2_xor2_1"
    assert "sg13g2_xor2_1" in check(data)


def test_a_mask_that_ready_does_not_hold_low_fails():
    data = design()
    data["modules"]["jorsa_sar"]["cells"]["decided5"]["type"] = "sg13g2_or2_1"
    assert "held low by ready" in check(data)


def test_a_mask_without_ready_fails():
    data = design()
    data["modules"]["jorsa_sar"]["cells"]["decided6"] = cell("sg13g2_buf_1", X=DECIDED[6], A=STEP3)
    assert "does not take ready" in check(data)


def test_a_mask_from_another_register_fails():
    data = design()
    cells = data["modules"]["jorsa_sar"]["cells"]
    cells["other"] = cell("sg13g2_dfrbpq_1", Q=72, CLK=2, D=60, RESET_B=3)
    cells["decided7"] = cell("sg13g2_and2_1", X=DECIDED[7], A=READY, B=72)
    assert "neither the counter nor ready" in check(data)


def test_a_latch_that_does_not_take_cmp_fails():
    data = design()
    data["modules"]["jorsa_sar"]["cells"]["decision4"]["connections"]["D"] = [61]
    assert "does not take cmp" in check(data)


def test_two_bits_on_one_latch_fail():
    data = design()
    cells = data["modules"]["jorsa_sar"]["cells"]
    cells["p2"]["connections"]["A"] = [DECISION[1]]
    cells["n2"]["connections"]["A"] = [DECISION[1]]
    assert "share a decision latch" in check(data)


def test_swapped_sides_fail():
    data = design()
    cells = data["modules"]["jorsa_sar"]["cells"]
    cells["p0"], cells["n0"] = cell("sg13g2_nor2b_1", Y=PORTS["down_p"][0], A=DECISION[0], B_N=DECIDED[0]), \
        cell("sg13g2_and2_1", X=PORTS["down_n"][0], A=DECISION[0], B=DECIDED[0])
    assert "wrong sense" in check(data)
