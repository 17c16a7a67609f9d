#!/usr/bin/env python3
"""Check that the placed and routed jorsa_sar still decodes both sides as flow/write_spice.py demands."""

import argparse
import json
import re
import sys
from pathlib import Path

TOP = "jorsa_sar"


class DecodeError(Exception):
    pass


def bit_names(module):
    """Bit of every decided[k] and decision[k], whether written as a bus or bit by bit."""
    found = {}
    for name, net in module["netnames"].items():
        bits = net["bits"]
        single = re.fullmatch(r"\\?(decided|decision)\[(\d)\]", name)
        if single and len(bits) == 1:
            found[(single[1], int(single[2]))] = bits[0]
        elif name in ("decided", "decision") and len(bits) == 9:
            for index, bit in enumerate(bits):
                found[(name, index)] = bit
    for kind in ("decided", "decision"):
        missing = [k for k in range(9) if (kind, k) not in found]
        if missing:
            raise DecodeError(f"no net {kind}[{missing[0]}] in the netlist")
    return found


def drivers(module):
    driven = {}
    for cell in module["cells"].values():
        directions = cell.get("port_directions")
        if not directions:
            raise DecodeError(f"cell type {cell['type']} has no pin directions (Liberty not read)")
        for pin, direction in directions.items():
            if direction == "output":
                for bit in cell["connections"].get(pin, []):
                    driven[bit] = cell
    return driven


def gate_behind(driven, bit):
    """The first cell behind a port bit that is not a plain buffer."""
    cell = driven.get(bit)
    while cell is not None and cell["type"].startswith("sg13g2_buf_"):
        cell = driven.get(cell["connections"]["A"][0])
    if cell is None:
        raise DecodeError("an output is not driven by a cell")
    return cell


def check(module):
    names = bit_names(module)
    driven = drivers(module)
    ports = module["ports"]

    # Decision and mask must come straight from their flops: a buffer on the
    # decision bit would let the mask rise first and runt DN.
    for (kind, k), bit in names.items():
        cell = driven.get(bit)
        if cell is None or not cell["type"].startswith("sg13g2_dfrbp"):
            raise DecodeError(f"{kind}[{k}] is not driven by a flop")

    for k in range(9):
        decided = names[("decided", k)]
        decision = names[("decision", k)]
        down_p = gate_behind(driven, ports["down_p"]["bits"][k])
        down_n = gate_behind(driven, ports["down_n"]["bits"][k])
        pins = down_p["connections"]
        if (not down_p["type"].startswith("sg13g2_and2_")
                or sorted([pins["A"], pins["B"]]) != sorted([[decided], [decision]])):
            raise DecodeError(f"DP{k} is not an AND2 of decided[{k}] and decision[{k}]")
        pins = down_n["connections"]
        if (not down_n["type"].startswith("sg13g2_nor2b_")
                or pins["A"] != [decision] or pins["B_N"] != [decided]):
            raise DecodeError(f"DN{k} is not a NOR2B of decision[{k}] on A and decided[{k}] on B_N")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path, help="Yosys JSON of the routed netlist")
    args = parser.parse_args(argv)
    try:
        module = json.loads(args.json.read_text())["modules"][TOP]
        check(module)
    except (OSError, ValueError, KeyError, IndexError, TypeError, DecodeError) as error:
        print(f"check_decode: {error}", file=sys.stderr)
        return 1
    print("check_decode: DP and DN decoded straight from their flops on all 9 bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
