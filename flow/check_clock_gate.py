#!/usr/bin/env python3
"""Count the cells on the raw CLK of the routed jorsa_sar, which must be the pin's clock gate alone."""

import argparse
import json
import sys
from pathlib import Path

from check_decode import DecodeError, drivers

TOP = "jorsa_sar"
GATE = "clock_gate"
REPEATERS = ("sg13g2_buf_", "sg13g2_inv_")


class ClockError(Exception):
    pass


def port_bit(module, port):
    try:
        bits = module["ports"][port]["bits"]
    except KeyError:
        raise ClockError(f"no port {port}") from None
    if len(bits) != 1:
        raise ClockError(f"port {port} has {len(bits)} bits")
    return bits[0]


def raw_clock_loads(module):
    """(instance, pin) of every cell input on CLK, or on a net that a buffer or
    inverter drives from it, since all of those toggle while EN is low."""
    nets = [port_bit(module, "clk")]
    seen = set(nets)
    found = []
    while nets:
        bit = nets.pop()
        for name, cell in module["cells"].items():
            for pin, connected in cell["connections"].items():
                if bit not in connected or cell["port_directions"].get(pin) == "output":
                    continue
                found.append((name.lstrip("\\"), pin))
                if cell["type"].startswith(REPEATERS):
                    for out, bits in cell["connections"].items():
                        if cell["port_directions"].get(out) == "output":
                            nets += [b for b in bits if b not in seen]
                            seen.update(bits)
    return sorted(found)


def check_gate(module, found):
    """The one load must be the gate's A pin, with EN on B, perhaps through a port buffer."""
    if not found:
        raise ClockError("CLK drives nothing")
    if found != [(GATE, "A")]:
        raise ClockError("CLK drives " + ", ".join(f"{name}/{pin}" for name, pin in found))
    gate = module["cells"].get(GATE) or module["cells"].get("\\" + GATE)
    driven = drivers(module)
    en = port_bit(module, "en")
    other = gate["connections"].get("B", [None])[0]
    while other != en and driven.get(other, {}).get("type", "").startswith("sg13g2_buf_"):
        other = driven[other]["connections"]["A"][0]
    if other != en:
        raise ClockError(f"{GATE}/B is not EN")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path, help="Yosys JSON of the routed netlist")
    args = parser.parse_args(argv)
    try:
        module = json.loads(args.json.read_text())["modules"][TOP]
        drivers(module)
        found = raw_clock_loads(module)
        print(f"clk_loads = {len(found)}")
        check_gate(module, found)
    except (OSError, ValueError, KeyError, IndexError, TypeError, ClockError, DecodeError) as error:
        print(f"check_clock_gate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
