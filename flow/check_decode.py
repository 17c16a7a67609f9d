#!/usr/bin/env python3
"""Check that the placed and routed jorsa_sar decodes every bottom-plate control without a runt."""

import argparse
import json
import re
import sys
from pathlib import Path

TOP = "jorsa_sar"
BITS = 9

# Kit gates that take each input in one sense, with their Liberty functions.
# XOR, XNOR and MUX cells take an input in both senses and are left out.
GATES = {
    "inv": ("not", "A"), "buf": "A", "dlygate4sd1": "A", "dlygate4sd2": "A", "dlygate4sd3": "A",
    "and2": ("and", "A", "B"), "and3": ("and", "A", "B", "C"), "and4": ("and", "A", "B", "C", "D"),
    "or2": ("or", "A", "B"), "or3": ("or", "A", "B", "C"), "or4": ("or", "A", "B", "C", "D"),
    "nand2": ("not", ("and", "A", "B")), "nand3": ("not", ("and", "A", "B", "C")),
    "nand4": ("not", ("and", "A", "B", "C", "D")),
    "nand2b": ("not", ("and", ("not", "A_N"), "B")), "nand3b": ("not", ("and", ("not", "A_N"), "B", "C")),
    "nor2": ("not", ("or", "A", "B")), "nor3": ("not", ("or", "A", "B", "C")),
    "nor4": ("not", ("or", "A", "B", "C", "D")), "nor2b": ("not", ("or", "A", ("not", "B_N"))),
    "a21o": ("or", ("and", "A1", "A2"), "B1"), "a21oi": ("not", ("or", ("and", "A1", "A2"), "B1")),
    "a22oi": ("not", ("or", ("and", "A1", "A2"), ("and", "B1", "B2"))),
    "a221oi": ("not", ("or", ("and", "A1", "A2"), ("and", "B1", "B2"), "C1")),
    "o21ai": ("not", ("and", ("or", "A1", "A2"), "B1")),
}
KIT_CELL = re.compile(r"sg13g2_(\w+?)_\d+")
FLOP = re.compile(r"sg13g2_dfrbpq?_\d+")
LATCH = re.compile(r"sg13g2_dlhq_\d+")
UNKNOWN = None


class DecodeError(Exception):
    pass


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


def output_pin(cell):
    pins = [pin for pin, direction in cell["port_directions"].items() if direction == "output"]
    if len(pins) != 1:
        raise DecodeError(f"a {cell['type']} has {len(pins)} outputs")
    return pins[0]


def function_of(cell):
    match = KIT_CELL.fullmatch(cell["type"])
    if not match or match[1] not in GATES:
        raise DecodeError(f"a {cell['type']} lies on a bottom-plate decode")
    return GATES[match[1]]


def evaluate(expression, values):
    """Three-valued: 0, 1 or UNKNOWN."""
    if isinstance(expression, str):
        return values[expression]
    operation, *terms = expression
    found = [evaluate(term, values) for term in terms]
    if operation == "not":
        return UNKNOWN if found[0] is UNKNOWN else 1 - found[0]
    if operation == "and":
        return 0 if 0 in found else 1 if all(value == 1 for value in found) else UNKNOWN
    return 1 if 1 in found else 0 if all(value == 0 for value in found) else UNKNOWN


def pin_inversions(expression, inverted=False, found=None):
    """Whether the cell's output moves against each input pin."""
    found = {} if found is None else found
    if isinstance(expression, str):
        found[expression] = inverted
    else:
        operation, *terms = expression
        for term in terms:
            pin_inversions(term, inverted != (operation == "not"), found)
    return found


def net_names(module):
    """Every name of each bit, a vector's bits as name[index]."""
    names = {}
    for name, net in module["netnames"].items():
        plain = name.lstrip("\\")
        bits = net["bits"]
        for index, bit in enumerate(bits):
            label = plain if len(bits) == 1 else f"{plain}[{net.get('offset', 0) + index}]"
            names.setdefault(bit, []).append(label)
    return names


class Cone:
    """The gates behind one output bit, back to the flops and latches that feed it."""

    def __init__(self, driven, bit):
        self.output = bit
        self.gates = {}
        self.sources = {}
        stack = [bit]
        while stack:
            net = stack.pop()
            if net in self.gates or net in self.sources:
                continue
            cell = driven.get(net)
            if cell is None:
                raise DecodeError("a port or an undriven net feeds a bottom-plate control")
            if FLOP.fullmatch(cell["type"]) or LATCH.fullmatch(cell["type"]):
                self.sources[net] = cell
                continue
            out = output_pin(cell)
            inversions = pin_inversions(function_of(cell))
            inputs = []
            for pin, bits in cell["connections"].items():
                if pin == out:
                    continue
                if pin not in inversions:
                    raise DecodeError(f"a {cell['type']} has an unknown pin {pin}")
                if len(bits) != 1 or not isinstance(bits[0], int):
                    raise DecodeError(f"pin {pin} of a {cell['type']} is tied to a constant")
                inputs.append((pin, bits[0], inversions[pin]))
                stack.append(bits[0])
            self.gates[net] = (cell, inputs)

    def parities(self, source):
        """Inversions on the paths from a source to every net of the cone, each as a set."""
        found = {source: {False}}

        def visit(net):
            if net not in found:
                found[net] = set()
                if net in self.gates:
                    for _, bit, inverted in self.gates[net][1]:
                        found[net] |= {parity != inverted for parity in visit(bit)}
            return found[net]

        visit(self.output)
        return found

    def value(self, values):
        """The output for the sources' values, each 0, 1 or UNKNOWN."""
        found = dict(values)

        def visit(net):
            if net not in found:
                cell, inputs = self.gates[net]
                found[net] = evaluate(function_of(cell), {pin: visit(bit) for pin, bit, _ in inputs})
            return found[net]

        return visit(self.output)


def behind_buffers(driven, bit):
    cell = driven.get(bit)
    while cell is not None and cell["type"].startswith("sg13g2_buf_"):
        bit = cell["connections"]["A"][0]
        cell = driven.get(bit)
    return bit


def check_cone(cone, names, side):
    """One control: the runt checks, and the decision latch with the sense it is taken in."""
    # A single moving input reaches every net by paths of one sense, so each
    # net, the control among them, moves at most once.
    for source in cone.sources:
        for net, parities in cone.parities(source).items():
            if len(parities) > 1:
                raise DecodeError(f"{side} is reached from {'/'.join(names.get(source, ['a register']))} "
                                  "in both senses")

    latches = [net for net, cell in cone.sources.items() if LATCH.fullmatch(cell["type"])]
    if len(latches) != 1:
        raise DecodeError(f"{side} is decoded from {len(latches)} decision latches, not one")
    counter = {}
    ready = None
    for net in cone.sources:
        if net in latches:
            continue
        labels = names.get(net, [])
        step = [int(label[5]) for label in labels if re.fullmatch(r"step\[[0-3]\]", label)]
        if step:
            counter[net] = step[0]
        elif "ready" in labels or "sync[1]" in labels:
            ready = net
        else:
            raise DecodeError(f"{side} is decoded from a register that is neither the counter nor ready")
    if ready is None:
        raise DecodeError(f"{side} does not take ready")

    # EN falls: ready clears first, then the counter's bits all at once.
    # Waking: ready rises with the counter at zero.
    unknown = dict.fromkeys(cone.sources, UNKNOWN)
    if cone.value({**unknown, ready: 0}) != 0:
        raise DecodeError(f"{side} is not held low by ready while the counter clears")
    if cone.value({**unknown, **dict.fromkeys(counter, 0)}) != 0:
        raise DecodeError(f"{side} is not held low by the cleared counter while ready rises")

    parities = cone.parities(latches[0])[cone.output]
    return latches[0], parities.pop()


def check(module):
    driven = drivers(module)
    names = net_names(module)
    ports = module["ports"]
    cmp = ports["cmp"]["bits"][0]
    taken = {}
    for k in range(BITS):
        p_latch, p_inverted = check_cone(Cone(driven, ports["down_p"]["bits"][k]), names, f"DP{k}")
        n_latch, n_inverted = check_cone(Cone(driven, ports["down_n"]["bits"][k]), names, f"DN{k}")
        if p_latch != n_latch:
            raise DecodeError(f"DP{k} and DN{k} come from different latches")
        if p_inverted or not n_inverted:
            raise DecodeError(f"DP{k} or DN{k} takes the decision in the wrong sense")
        if p_latch in taken:
            raise DecodeError(f"bits {taken[p_latch]} and {k} share a decision latch")
        taken[p_latch] = k
        if behind_buffers(driven, driven[p_latch]["connections"]["D"][0]) != cmp:
            raise DecodeError(f"the decision latch of bit {k} does not take cmp")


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
    print(f"check_decode: DP and DN move once an edge and share one decision latch, on all {BITS} bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
