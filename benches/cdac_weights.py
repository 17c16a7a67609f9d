#!/usr/bin/env python3
"""Group weights of the CDAC as netlisted by sign-off, from two AC runs in ngspice."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

GROUPS = {"128A": 128, "128B": 128, "64A": 64, "64B": 64, "32A": 32, "32B": 32,
          "32": 32, "16": 16, "8": 8, "4": 4, "2": 2, "1": 1}
TOTAL_UNITS = 512
SIDES = {"P": "TOPP", "N": "TOPN"}
PORTS = ["TOPP", "TOPN"] + [side + group for side in SIDES for group in GROUPS] + ["VREF", "VSS"]
FREQUENCY = 1e6
FIGURE = re.compile(r"^\s*(top[pn]_\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def deck(header, netlist):
    """One top plate driven at a time, every other port held at AC ground, each through its own source."""
    lines = [
        "* Jorsa CDAC weights: top plate driven, the current into every held port read",
        f".include {header}",
        f".include {netlist}",
        "",
        "xcdac " + " ".join(PORTS) + " jorsa_cdac",
    ]
    lines += [f"v{port.lower()} {port} 0 dc 0 ac {1 if port == 'TOPP' else 0}" for port in PORTS]
    lines += ["", ".control", "set num_threads=1"]
    for top in SIDES.values():
        lines.append(f"alter vtopp ac = {1 if top == 'TOPP' else 0}")
        lines.append(f"alter vtopn ac = {1 if top == 'TOPN' else 0}")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for port in PORTS:
            if port != top:
                lines.append(f"let {top.lower()}_{port.lower()} = imag(v{port.lower()}#branch)")
                lines.append(f"print {top.lower()}_{port.lower()}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_figures(text):
    """Every current that the deck printed, by name."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found[1].lower()] = float(found[2])
            except ValueError:
                raise ValueError(f"garbled value in: {line.strip()}")
    return figures


def capacitances(figures, top):
    """Capacitance in fF from the driven top plate to each held port, from the imaginary current at 1 V."""
    caps = {}
    for port in PORTS:
        if port == top:
            continue
        key = f"{top.lower()}_{port.lower()}"
        if key not in figures:
            raise ValueError(f"ngspice printed no {key}")
        caps[port] = figures[key] / (2 * math.pi * FREQUENCY) * 1e15
    return caps


def weight_errors(group_caps, fixed_cap):
    """Each group's weight, 512 C_group over the whole array, against its own unit count, in LSB."""
    total = sum(group_caps.values()) + fixed_cap
    if set(group_caps) != set(GROUPS) or total <= 0 or min(group_caps.values()) <= 0 or fixed_cap <= 0:
        raise ValueError("capacitances missing or not positive")
    return {group: TOTAL_UNITS * cap / total - GROUPS[group] for group, cap in group_caps.items()}


def worst(errors):
    """The name and size of the error furthest from zero."""
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, abs(errors[name])


def measure(text):
    """The figures of one ngspice log, as (name, value) pairs in print order."""
    figures = read_figures(text)
    printed, all_errors = [], {}
    for side, top in SIDES.items():
        caps = capacitances(figures, top)
        errors = weight_errors({group: caps[side + group] for group in GROUPS}, caps["VREF"])
        for group in GROUPS:
            printed.append((f"c_{side.lower()}{group.lower()}_ff", caps[side + group]))
        for group in GROUPS:
            printed.append((f"error_{side.lower()}{group.lower()}_lsb", errors[group]))
            all_errors[side + group] = errors[group]
        printed.append((f"array_{side.lower()}_ff", sum(caps[side + group] for group in GROUPS) + caps["VREF"]))
        printed.append((f"parasitic_{side.lower()}_vss_ff", caps["VSS"]))
    printed.append(("top_coupling_ff", capacitances(figures, "TOPP")["TOPN"]))
    name, size = worst(all_errors)
    printed.append(("worst_error_lsb", size))
    return printed, name


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("cdac_weights: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the netlist")
    (folder / "weights.sp").write_text(deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", "weights.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "weights.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted", run.stdout + run.stderr):
        sys.exit(f"cdac_weights: ngspice failed (exit {run.returncode}), see {folder / 'weights.log'}")
    try:
        printed, name = measure(run.stdout)
    except ValueError as problem:
        sys.exit(f"cdac_weights: {problem}")
    for key, value in printed:
        print(f"{key} = {value:.6g}")
    print(f"* worst group: {name}")


if __name__ == "__main__":
    main()
