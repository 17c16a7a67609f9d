#!/usr/bin/env python3
"""Converter power at 5 MS/s: the power deck's supplies plus the routed logic from OpenSTA."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
ROUTED = FLOW / "results" / "ihp-sg13g2" / "jorsa_sar" / "base" / "6_final.odb"
SUPPLIES = ("vdd_mw", "vref_mw", "dvdd_mw")
ROUTED_SUPPLIES = SUPPLIES + ("dvdd_logic_mw",)
LOGIC = ("logic_clock_mw", "logic_sequential_mw", "logic_combinational_mw", "logic_internal_mw",
         "logic_switching_mw", "logic_leakage_mw", "logic_conditional_mw", "logic_mw")


class PowerError(Exception):
    """A figure that the total needs is missing or unusable."""


def read_figures(text, names, source):
    """The last "name = number" line of each name, every one present, finite and not negative."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise PowerError(f"{source} prints no {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise PowerError(f"{source} prints {name} = {found[-1]}, which is not a number") from None
        if not math.isfinite(value):
            raise PowerError(f"{source} prints {name} = {found[-1]}")
        if value < 0:
            raise PowerError(f"{source} prints a negative {name} ({value:g})")
        figures[name] = value
    return figures


def totals(supplies, logic):
    """Analog power from the deck, whose logic in d_cosim draws nothing, so DVDD feeds only the kit cells."""
    analog = supplies["vdd_mw"] + supplies["vref_mw"] + supplies["dvdd_mw"]
    return {"analog_mw": analog, "logic_mw": logic["logic_mw"], "total_mw": analog + logic["logic_mw"]}


def routed(supplies, logic):
    """The routed logic on transistors beside OpenSTA's figure for it, from the record's deck.

    That deck reads the logic's own share of DVDD apart, and the rest of DVDD is the kit cells.
    """
    kit_cells = supplies["dvdd_mw"] - supplies["dvdd_logic_mw"]
    if kit_cells < 0:
        raise PowerError(f"the logic draws {supplies['dvdd_logic_mw']:g} mW, more than DVDD's "
                         f"{supplies['dvdd_mw']:g} mW")
    analog = supplies["vdd_mw"] + supplies["vref_mw"] + kit_cells
    return {"kit_cells_mw": kit_cells, "analog_mw": analog, "simulated_logic_mw": supplies["dvdd_logic_mw"],
            "logic_mw": logic["logic_mw"], "simulated_total_mw": analog + supplies["dvdd_logic_mw"]}


def run(command, log, what):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PowerError(f"{what} failed, see {log}")
    return Path(log).read_text()


def logic_power(folder):
    """OpenSTA's power of the routed logic, switched by a gate-level run of that same netlist."""
    if not ROUTED.is_file():
        raise PowerError(f"no routed logic at {ROUTED}: run make flow first")
    log = folder / "logic_power.log"
    text = run(["flow/logic_power.sh", str(FLOW), str(folder / "logic")], log, "OpenSTA's power run")
    return read_figures(text, LOGIC, log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--routed", action="store_true",
                        help="the record's deck, with the routed logic on transistors")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise PowerError(f"{log} is missing")
        supplies = read_figures(log.read_text(errors="replace"), ROUTED_SUPPLIES if args.routed else SUPPLIES, log)
        logic = logic_power(folder)
        figures = {name: logic[name] for name in LOGIC[:-1]}
        figures.update(routed(supplies, logic) if args.routed else totals(supplies, logic))
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
