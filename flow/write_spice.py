#!/usr/bin/env python3
"""Write the mapped jorsa_sar from Yosys JSON as the jorsa_logic subcircuit on kit cells."""

import argparse
import json
import re
import sys
from pathlib import Path

TOP = "jorsa_sar"
SUBCKT = "jorsa_logic"

SCALARS = {"clk": "CLK", "en": "EN", "cmp": "CMP", "sample": "SAMPLE", "cmpclk": "CMPCLK",
           "done": "DONE"}
VECTORS = {"down_p": "DP", "down_n": "DN", "dout": "DOUT"}
SUPPLIES = {"VDD": "DVDD", "VSS": "DVSS"}

PINS = (["CLK", "EN", "CMP", "SAMPLE", "CMPCLK"]
        + [f"DP{k}" for k in range(8, -1, -1)]
        + [f"DN{k}" for k in range(8, -1, -1)]
        + [f"DOUT{k}" for k in range(9, -1, -1)]
        + ["DONE", "DVDD", "DVSS"])


class NetlistError(Exception):
    pass


def read_kit_cells(text):
    """Pin order of every .subckt in the kit's cell SPICE, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise NetlistError("no .subckt found in the kit cell SPICE")
    return cells


def top_module(design):
    try:
        return design["modules"][TOP]
    except (KeyError, TypeError):
        raise NetlistError(f"no module {TOP} in the Yosys JSON") from None


def port_pins(module):
    """Subcircuit pin of every port bit."""
    pins = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        if name in SCALARS and len(bits) == 1:
            names = [SCALARS[name]]
        elif name in VECTORS:
            names = [f"{VECTORS[name]}{index}" for index in range(len(bits))]
        else:
            raise NetlistError(f"port {name} ({len(bits)} bits) has no subcircuit pin")

        for bit, pin in zip(bits, names):
            if pin not in PINS:
                raise NetlistError(f"port {name} maps to {pin}, not a pin of {SUBCKT}")
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} is tied to the constant {bit}")
            if bit in pins:
                raise NetlistError(f"pins {pins[bit]} and {pin} share one net")
            pins[bit] = pin

    missing = set(PINS) - set(pins.values()) - set(SUPPLIES.values())
    if missing:
        raise NetlistError(f"no port for pins {' '.join(sorted(missing))}")
    return pins


def net_names(module, pins):
    """Pin names for port bits, readable names for named nets, n<bit> for the rest."""
    names = dict(pins)
    taken = {pin.lower() for pin in PINS}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            label = re.sub(r"[^A-Za-z0-9_]", "_", name)
            if len(bits) > 1:
                label += f"_{index}"
            if label.lower() in taken:
                continue
            names[bit] = label
            taken.add(label.lower())
    return names


def net(names, bit):
    if not isinstance(bit, int):
        raise NetlistError(f"constant {bit} on a cell pin (tie cells are missing)")
    return names.get(bit, f"n{bit}")


def drivers(module):
    """Cell driving each bit, with its type and connections."""
    driven = {}
    for cell in module["cells"].values():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                for bit in cell["connections"].get(pin, []):
                    driven[bit] = cell
    return driven


def check_decode(module):
    """Each DPk must be an AND of decided[k] and decision[k], each DNk a NOR2B with
    decision[k] on A and decided[k] on B_N, all four inputs straight from flops. The
    internal inverter on B_N keeps the rising mask behind a rising decision bit, so
    DNk cannot runt at the capture edge."""
    nets = module["netnames"]
    ports = module["ports"]
    for name in ("decided", "decision"):
        if name not in nets or len(nets[name]["bits"]) != 9:
            raise NetlistError(f"no 9-bit net {name} in the mapped netlist")
    driven = drivers(module)

    for k in range(9):
        decided = nets["decided"]["bits"][k]
        decision = nets["decision"]["bits"][k]
        for bit, label in ((decided, "decided"), (decision, "decision")):
            cell = driven.get(bit)
            if cell is None or not cell["type"].startswith("sg13g2_dfrbp"):
                raise NetlistError(f"{label}[{k}] is not a flop output")

        down_p = driven.get(ports["down_p"]["bits"][k])
        down_n = driven.get(ports["down_n"]["bits"][k])
        if (down_p is None or not down_p["type"].startswith("sg13g2_and2_")
                or sorted([down_p["connections"]["A"], down_p["connections"]["B"]])
                != sorted([[decided], [decision]])):
            raise NetlistError(f"DP{k} is not an AND2 of decided[{k}] and decision[{k}]")
        if (down_n is None or not down_n["type"].startswith("sg13g2_nor2b_")
                or down_n["connections"]["A"] != [decision]
                or down_n["connections"]["B_N"] != [decided]):
            raise NetlistError(f"DN{k} is not a NOR2B of decision[{k}] on A and decided[{k}] on B_N")


def write_subckt(module, kit_cells):
    pins = port_pins(module)
    names = net_names(module, pins)

    lines = [f"* {SUBCKT}: {TOP} mapped onto sg13g2_stdcell"
             " (generated by flow/synth_logic.sh and flow/write_spice.py)", ""]
    header = f".subckt {SUBCKT}"
    for pin in PINS:
        if len(header) + len(pin) > 90:
            lines.append(header)
            header = "+"
        header += " " + pin
    lines.append(header)

    for number, cell in enumerate(module["cells"].values(), start=1):
        kind = cell["type"]
        if kind not in kit_cells:
            raise NetlistError(f"no kit SPICE for cell {kind}")
        order = kit_cells[kind]
        connections = cell["connections"]
        extra = set(connections) - set(order)
        if extra:
            raise NetlistError(f"{kind} has no pin {' '.join(sorted(extra))} in the kit SPICE")

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin not in connections:
                raise NetlistError(f"pin {pin} of a {kind} is not connected")
            elif len(connections[pin]) != 1:
                raise NetlistError(f"pin {pin} of a {kind} has {len(connections[pin])} bits")
            else:
                nodes.append(net(names, connections[pin][0]))
        lines.append(f"x{number} {' '.join(nodes)} {kind}")

    lines += [f".ends {SUBCKT}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path, help="Yosys JSON of the mapped design")
    parser.add_argument("kit_spice", type=Path, help="the kit's sg13g2_stdcell SPICE")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    try:
        design = json.loads(args.json.read_text())
        kit_cells = read_kit_cells(args.kit_spice.read_text())
        module = top_module(design)
        check_decode(module)
        text = write_subckt(module, kit_cells)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"write_spice: {error}", file=sys.stderr)
        return 1

    args.output.write_text(text)
    print(f"write_spice: {len(module['cells'])} cells in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
