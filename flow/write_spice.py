#!/usr/bin/env python3
"""Write the routed jorsa_sar as the jorsa_logic subcircuit on kit cells, with its routed capacitance."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_decode  # noqa: E402

TOP = "jorsa_sar"
SUBCKT = "jorsa_logic"

SCALARS = {"clk": "CLK", "en": "EN", "cmp": "CMP", "sample": "SAMPLE", "cmpclk": "CMPCLK",
           "done": "DONE"}
VECTORS = {"down_p": "DP", "down_n": "DN", "dout": "DOUT"}
SUPPLIES = {"VDD": "logic_vdd", "VSS": "DVSS"}

PINS = (["CLK", "EN", "CMP", "SAMPLE", "CMPCLK"]
        + [f"DP{k}" for k in range(8, -1, -1)]
        + [f"DN{k}" for k in range(8, -1, -1)]
        + [f"DOUT{k}" for k in range(9, -1, -1)]
        + ["DONE", "DVDD", "DVSS"])

# The kit's output pin names. The flow leaves a dummy load's output unconnected,
# and Yosys then gives that pin no direction.
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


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


def read_spef(text):
    """Total capacitance of every net in farads, by the net's name in the SPEF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.MULTILINE)
    if not unit or unit[2].upper() not in SPEF_UNITS:
        raise NetlistError("the SPEF has no capacitance unit")
    scale = float(unit[1]) * SPEF_UNITS[unit[2].upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(PORTS|D_NET)", text, re.MULTILINE | re.DOTALL)
    if section:
        for line in section[1].splitlines():
            words = line.split()
            if len(words) == 2 and words[0].startswith("*"):
                names[words[0]] = words[1]

    capacitance = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        name = names.get(match[1], match[1]).replace("\\", "")
        try:
            value = float(match[2]) * scale
        except ValueError:
            raise NetlistError(f"net {name} has the capacitance {match[2]} in the SPEF") from None
        if not math.isfinite(value) or value < 0:
            raise NetlistError(f"net {name} has the capacitance {match[2]} in the SPEF")
        capacitance[name] = value
    if not capacitance:
        raise NetlistError("no *D_NET in the SPEF")
    return capacitance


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

    missing = set(PINS) - set(pins.values()) - {"DVDD", "DVSS"}
    if missing:
        raise NetlistError(f"no port for pins {' '.join(sorted(missing))}")
    return pins


def bit_labels(module):
    """(bit, name as the flow writes it, 0-based index or None) of every named net bit."""
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        plain = name.lstrip("\\")
        bits = net["bits"]
        offset = net.get("offset", 0)
        vector = len(bits) > 1 or "single_bit_vector" in net.get("attributes", {})
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                continue
            if not vector:
                yield bit, plain, None
            else:
                number = offset + (len(bits) - 1 - index if net.get("upto") else index)
                yield bit, f"{plain}[{number}]", index


def net_names(module, pins):
    """Pin names for port bits, readable names for named nets, n<bit> for the rest."""
    names = dict(pins)
    taken = {pin.lower() for pin in PINS} | {node.lower() for node in SUPPLIES.values()}
    for bit, name, index in bit_labels(module):
        if bit in names:
            continue
        label = re.sub(r"[^A-Za-z0-9_]", "_", name if index is None else name.split("[")[0])
        if index is not None:
            label += f"_{index}"
        if label.lower() in taken:
            continue
        names[bit] = label
        taken.add(label.lower())
    return names


def net_capacitance(module, capacitance):
    """SPEF capacitance of each bit. A net with loads and no SPEF entry fails."""
    found = {}
    for bit, name, _ in bit_labels(module):
        if name in capacitance:
            found[bit] = capacitance[name]

    loaded = set()
    for cell in module["cells"].values():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "input":
                loaded.update(b for b in cell["connections"].get(pin, []) if isinstance(b, int))
    missing = loaded - set(found)
    if missing:
        raise NetlistError(f"{len(missing)} loaded nets have no capacitance in the SPEF")
    return found


def net(names, bit):
    if not isinstance(bit, int):
        raise NetlistError(f"constant {bit} on a cell pin (tie cells are missing)")
    return names.get(bit, f"n{bit}")


def write_subckt(module, kit_cells, capacitance=None):
    pins = port_pins(module)
    names = net_names(module, pins)

    lines = [f"* {SUBCKT}: {TOP} on sg13g2_stdcell"
             " (generated by flow/write_spice.py from the flow's netlist)", ""]
    header = f".subckt {SUBCKT}"
    for pin in PINS:
        if len(header) + len(pin) > 90:
            lines.append(header)
            header = "+"
        header += " " + pin
    lines.append(header)

    # The cells' supply runs through its own source, so that a bench can read the
    # logic's current apart from the kit cells that it drives on DVDD.
    lines += ["vlogic DVDD logic_vdd 0", ""]

    instances = set()
    for number, (name, cell) in enumerate(module["cells"].items(), start=1):
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        if cell.get("hide_name") or instance.lower() in instances:
            instance = f"x{number}"
        instances.add(instance.lower())
        kind = cell["type"]
        if kind not in kit_cells:
            raise NetlistError(f"no kit SPICE for cell {kind}")
        order = kit_cells[kind]
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        extra = set(connections) - set(order)
        if extra:
            raise NetlistError(f"{kind} has no pin {' '.join(sorted(extra))} in the kit SPICE")

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin not in connections and directions.get(pin, "output" if pin in OUTPUT_PINS
                                                           else None) == "output":
                nodes.append(f"{instance[1:]}_{pin}_open")
            elif pin not in connections:
                raise NetlistError(f"pin {pin} of a {kind} is not connected")
            elif len(connections[pin]) != 1:
                raise NetlistError(f"pin {pin} of a {kind} has {len(connections[pin])} bits")
            else:
                nodes.append(net(names, connections[pin][0]))
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    # routed wiring
    # Each net's total from the SPEF goes to DVSS, coupling to its neighbours included.
    if capacitance is not None:
        lines.append("")
        wires = net_capacitance(module, capacitance)
        for number, bit in enumerate(sorted(wires, key=lambda b: names.get(b, f"n{b}")), start=1):
            if wires[bit] > 0:
                lines.append(f"cw{number} {net(names, bit)} DVSS {wires[bit]:.4e}")

    lines += [f".ends {SUBCKT}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path, help="Yosys JSON of the mapped or routed design")
    parser.add_argument("kit_spice", type=Path, help="the kit's sg13g2_stdcell SPICE")
    parser.add_argument("output", type=Path)
    parser.add_argument("--spef", type=Path, help="the flow's extraction of the routed design")
    args = parser.parse_args(argv)

    try:
        design = json.loads(args.json.read_text())
        kit_cells = read_kit_cells(args.kit_spice.read_text())
        capacitance = read_spef(args.spef.read_text()) if args.spef else None
        module = top_module(design)
        check_decode.check(module)
        text = write_subckt(module, kit_cells, capacitance)
    except (OSError, ValueError, KeyError, IndexError, TypeError, NetlistError,
            check_decode.DecodeError) as error:
        print(f"write_spice: {error}", file=sys.stderr)
        return 1

    args.output.write_text(text)
    print(f"write_spice: {len(module['cells'])} cells in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
