#!/usr/bin/env python3
"""Fits the model's parameters from block runs on the netlist that sign-off simulates."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cdac_weights  # noqa: E402

GROUPS = ["128a", "128b", "64a", "64b", "32a", "32b", "32", "16", "8", "4", "2", "1"]
SIDES = ["p", "n"]
LEVELS = [round(0.1 * k, 3) for k in range(13)]
CENTER = 0.6
# The two 128 steps of a level slot: each side's a half falls in one and its b half
# rises in the other, as in a conversion
WINDOW_STEPS = {"first": {"p": ("128a", -1), "n": ("128b", 1)}, "second": {"p": ("128b", 1), "n": ("128a", -1)}}
LEAK_HELD = 1.0
LEAK_INPUTS = [0.0, 0.15, 0.3]
TEST_CURRENT = 100e-6
SLOT = 200.0
TRACK = 50.0
START = 100.0

# Times in ns, from the start of a slot
RON_BEFORE, RON_DURING = 28.0, 41.0
PEDESTAL_AT = 56.0
STEPS = {"first": (60.0, 59.5, 75.0, 80.0), "second": (100.0, 99.5, 115.0, 120.0)}
INPUT_CHANGE = 170.0
WEIGHT_SLOT = 400.0
WEIGHT_FIRST, WEIGHT_PITCH = 60.0, 25.0
LEAK_FROM, LEAK_TO = 70.0, 190.0


class CharacterisationError(Exception):
    pass


# Timeline

def level_slot(k):
    return START + SLOT * k


def weight_slot():
    return level_slot(len(LEVELS))


def leak_slot(k):
    return weight_slot() + WEIGHT_SLOT + SLOT * k


def run_end():
    return leak_slot(len(LEAK_INPUTS))


def starts_high(group):
    return not group.endswith("b")


def pwl(points):
    """A PWL source's points as "time value" pairs with 100 ps edges."""
    text, last = [], None
    for time, value in points:
        if last is not None and value != last:
            text.append(f"{time:.1f}n {last:g}")
            text.append(f"{time + 0.1:.1f}n {value:g}")
        elif last is None:
            text.append(f"0 {value:g}")
        last = value
    text.append(f"{run_end():.1f}n {last:g}")
    return "pwl(" + " ".join(text) + ")"


def sample_points(vdd):
    points = [(0.0, 0.0)]
    slots = [level_slot(k) for k in range(len(LEVELS))] + [weight_slot()] + [leak_slot(k) for k in range(len(LEAK_INPUTS))]
    for start in slots:
        points += [(start, vdd), (start + TRACK, 0.0)]
    return points


def input_points():
    points = [(0.0, LEVELS[0])]
    for k in range(1, len(LEVELS)):
        points.append((level_slot(k) - SLOT + INPUT_CHANGE, LEVELS[k]))
    points.append((weight_slot() - SLOT + INPUT_CHANGE, CENTER))
    for k, low in enumerate(LEAK_INPUTS):
        start = leak_slot(k)
        points.append((start - SLOT + INPUT_CHANGE, LEAK_HELD))
        points.append((start + TRACK + 5.0, low))
    return points


def bottom_points(side, group, vref):
    """Start level, the 128 steps of the level slots and the single steps of the weight slot."""
    start_level = vref if starts_high(group) else 0.0
    moved = 0.0 if starts_high(group) else vref
    points = [(0.0, start_level)]
    for k in range(len(LEVELS)):
        for window, (step, _, _, restore) in STEPS.items():
            if group == WINDOW_STEPS[window][side][0]:
                points += [(level_slot(k) + step, moved), (level_slot(k) + restore, start_level)]
    at = weight_slot() + WEIGHT_FIRST + WEIGHT_PITCH * GROUPS.index(group)
    points += [(at, moved), (at + 15.0, start_level)]
    return points


def test_current_points():
    points = [(0.0, 0.0)]
    for k in range(len(LEVELS)):
        points += [(level_slot(k) + 30.0, TEST_CURRENT), (level_slot(k) + 42.0, 0.0)]
    return points


def probe_times():
    """Every instant that the fit reads, by name."""
    times = {}
    for k in range(len(LEVELS)):
        start = level_slot(k)
        times[f"ron_before_{k}"] = start + RON_BEFORE
        times[f"ron_during_{k}"] = start + RON_DURING
        times[f"pedestal_{k}"] = start + PEDESTAL_AT
        for window, (_, before, after, _) in STEPS.items():
            times[f"{window}_before_{k}"] = start + before
            times[f"{window}_after_{k}"] = start + after
    for g, group in enumerate(GROUPS):
        at = weight_slot() + WEIGHT_FIRST + WEIGHT_PITCH * g
        times[f"weight_before_{group}"] = at - 0.5
        times[f"weight_after_{group}"] = at + 12.0
    for k in range(len(LEAK_INPUTS)):
        times[f"leak_from_{k}"] = leak_slot(k) + LEAK_FROM
        times[f"leak_to_{k}"] = leak_slot(k) + LEAK_TO
    return times


# Decks

def frontend_deck(header, netlist, kit_cells, vdd, vref):
    """Both switches, the CDAC and the comparator of the converter, with the bottom plates stepped by the bench."""
    ports = " ".join([f"bottom_p_{g}" for g in GROUPS] + [f"bottom_n_{g}" for g in GROUPS])
    lines = [
        "Jorsa model characterisation: switches, CDAC and comparator together",
        f".include {header}",
        f".include {netlist}",
        f".include {kit_cells}",
        ".options method=gear reltol=1e-4 klu",
        "",
        f"vsupply vdd 0 {vdd}",
        f"vreference vref 0 {vref}",
        f"vsample sample_source 0 {pwl(sample_points(vdd))}",
        "xsample sample sample_source vdd 0 sg13g2_buf_4",
        f"vinputp in_p_source 0 {pwl(input_points())}",
        f"vinputn in_n_source 0 {pwl(input_points())}",
        "rinputp in_p_source in_p 200",
        "rinputn in_n_source in_n 200",
        "xswitchp in_p topp sample vdd 0 jorsa_bootstrap",
        "xswitchn in_n topn sample vdd 0 jorsa_bootstrap",
        f"xcdac topp topn {ports} vref 0 jorsa_cdac",
        "xcomparator topp topn 0 compout compoutb vdd 0 jorsa_comparator",
        "xloadp compbuf compout vdd 0 sg13g2_buf_1",
        "xloadn compbufb compoutb vdd 0 sg13g2_buf_1",
        f"itestp 0 topp {pwl(test_current_points())}",
        f"itestn 0 topn {pwl(test_current_points())}",
    ]
    for side in SIDES:
        for group in GROUPS:
            lines.append(f"vbottom_{side}_{group} bottom_{side}_{group} 0 {pwl(bottom_points(side, group, vref))}")
    lines += [
        ".ic v(topp)=0 v(topn)=0",
        ".save v(topp) v(topn) v(in_p) v(in_n)",
        "",
        ".control",
        "set num_threads=1",
        f"tran 50p {run_end():.1f}n",
    ]
    for name, time in probe_times().items():
        for side in SIDES:
            lines.append(f"meas tran {name}_{side} find v(top{side}) at={time:.2f}n")
            if name.startswith("ron_"):
                lines.append(f"meas tran {name}_{side}_in find v(in_{side}) at={time:.2f}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def block_deck(bench, header, netlist, kit_cells):
    """A plain bench deck of the project, with the corner's header and cells in place of its own parameters."""
    lines = bench.read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {kit_cells}"] + body) + "\n"


# Runs

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def run_ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", log):
        raise CharacterisationError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / (name + '.log')}")
    return log


def read_measures(text, names):
    """The named figures that a log printed; a missing or unparsed one fails."""
    found = {}
    for match in MEASURE.finditer(text):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise CharacterisationError(f"garbled value for {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"not measured: {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    return {name: found[name] for name in names}


# Fits

def charge(x, slope, curve):
    """Top-plate charge over the total capacitance at CENTER, for a plate x volts from CENTER."""
    return x + slope * x ** 2 / 2 + curve * x ** 3 / 3


def fit_capacitance(steps):
    """Slope and curvature of the total top-plate capacitance from steps of two groups.

    Each step is (group, volts before, volts after, bottom-plate step). Every step of one
    group moves the same charge, so we look for the curve that makes charge(after) -
    charge(before) over the bottom step equal for all steps of a group. The problem is
    linear in the groups' weights, the slope and the curvature.
    """
    groups = sorted({s[0] for s in steps})
    if len(steps) < len(groups) + 3:
        raise CharacterisationError("too few capacitance steps to fit")
    before = np.array([s[1] for s in steps]) - CENTER
    after = np.array([s[2] for s in steps]) - CENTER
    bottom = np.array([s[3] for s in steps])
    if np.any(np.abs(after - before) < 1e-3):
        raise CharacterisationError("a capacitance step did not move its top plate")

    columns = [bottom * np.array([s[0] == group for s in steps]) for group in groups]
    columns += [-(after ** 2 - before ** 2) / 2, -(after ** 3 - before ** 3) / 3]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), after - before, rcond=None)
    slope, curve = solution[-2:]
    weights = dict(zip(groups, solution[:-2]))
    residual = [charge(a, slope, curve) - charge(b, slope, curve) - weights[s[0]] * s[3] for s, b, a in zip(steps, before, after)]
    return weights, float(slope), float(curve), float(np.max(np.abs(residual)))


def group_weight(before, after, step, slope, curve):
    return (charge(after - CENTER, slope, curve) - charge(before - CENTER, slope, curve)) / step


def fit_leak(lows, currents, floor=1e-12):
    """Subthreshold current of the open switch as a * 10^(-low / decade), from a few lows."""
    lows = np.asarray(lows, dtype=float)
    currents = np.maximum(np.asarray(currents, dtype=float), floor)
    if np.all(currents <= floor):
        return 0.0, 1.0
    slope, intercept = np.polyfit(lows, np.log10(currents), 1)
    decade = -1.0 / slope if slope < 0 else 10.0
    decade = min(max(decade, 0.02), 10.0)
    return float(10 ** intercept), float(decade)


def fit_frontend(values, vref, capacitances):
    """Model parameters of both sides from the front-end run's probes."""
    params = {}
    for side in SIDES:
        read = lambda name: values[f"{name}_{side}"]  # noqa: E731

        # On-resistance and pedestal over the input range
        for k, level in enumerate(LEVELS):
            before = read(f"ron_before_{k}") - values[f"ron_before_{k}_{side}_in"]
            during = read(f"ron_during_{k}") - values[f"ron_during_{k}_{side}_in"]
            params[f"ron_{k}_{side}"] = (during - before) / TEST_CURRENT
            params[f"pedestal_{k}_{side}"] = read(f"pedestal_{k}") - level

        # Total capacitance against the top-plate voltage, from the 128 steps that stay
        # inside the supplies
        steps = []
        for k in range(len(LEVELS)):
            for window in STEPS:
                group, sign = WINDOW_STEPS[window][side]
                before, after = read(f"{window}_before_{k}"), read(f"{window}_after_{k}")
                if min(before, after) >= 0.0 and max(before, after) <= vref:
                    steps.append((group, before, after, sign * vref))
        _, slope, curve, residual = fit_capacitance(steps)
        params[f"slope_per_v_{side}"] = slope
        params[f"curve_per_v2_{side}"] = curve
        params[f"fit_residual_v_{side}"] = residual

        # Group weights at mid-scale
        for g, group in enumerate(GROUPS):
            step = -vref if starts_high(group) else vref
            params[f"weight_{g}_{side}"] = group_weight(read(f"weight_before_{group}"), read(f"weight_after_{group}"), step, slope, curve)

        # Absolute capacitance from the AC run's largest group
        total = capacitances[f"{side}128a"] / params[f"weight_0_{side}"]
        params[f"total_ff_{side}"] = total

        # Leakage of the open switch with the plate held high and the input low
        currents = []
        for k in range(len(LEAK_INPUTS)):
            duration = (LEAK_TO - LEAK_FROM) * 1e-9
            currents.append(-(read(f"leak_to_{k}") - read(f"leak_from_{k}")) / duration * total * 1e-15)
        params[f"leak_a_{side}"], params[f"leak_decade_v_{side}"] = fit_leak(LEAK_INPUTS, currents)
    return params


def write_parameters(path, params):
    lines = [f"{name} {value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file to write")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    pdk = os.environ.get("PDK_ROOT")
    if not header or not netlist or not pdk:
        sys.exit("characterise: SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set")
    kit_cells = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vref = float(os.environ.get("SIGNOFF_VREF", "nan"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if math.isnan(vdd) or math.isnan(vref) or math.isnan(temperature):
        sys.exit("characterise: SIGNOFF_VDD, SIGNOFF_VREF and SIGNOFF_TEMP must be set")
    folder = Path(args.folder)

    try:
        # Absolute group capacitances of the extracted array
        log = run_ngspice(cdac_weights.deck(header, netlist), "cdac_ac", folder)
        figures = cdac_weights.read_figures(log)
        capacitances = {}
        for side, top in cdac_weights.SIDES.items():
            for port, value in cdac_weights.capacitances(figures, top).items():
                if port.startswith(side):
                    capacitances[port.lower()] = value

        # Switches, array and comparator in one transient
        names = [f"{name}_{side}" for name in probe_times() for side in SIDES]
        names += [f"{name}_{side}_in" for name in probe_times() if name.startswith("ron_") for side in SIDES]
        log = run_ngspice(frontend_deck(header, netlist, kit_cells, vdd, vref), "frontend", folder)
        params = fit_frontend(read_measures(log, names), vref, capacitances)

        # Comparator offset and noise, on the project's own block benches
        log = run_ngspice(block_deck(ROOT / "benches/comparator_offset.sp", header, netlist, kit_cells), "offset", folder)
        offset = read_measures(log, ["offset_signed_mv"])["offset_signed_mv"]
        log = run_ngspice(block_deck(ROOT / "benches/comparator_noise.sp", header, netlist, kit_cells), "noise", folder)
        noise = read_measures(log, ["input_noise_mv"])["input_noise_mv"]
    except (CharacterisationError, ValueError) as problem:
        sys.exit(f"characterise: {problem}")

    params.update({
        "vref": vref,
        "temperature_c": temperature,
        "center_v": CENTER,
        "table_start_v": LEVELS[0],
        "table_step_v": LEVELS[1] - LEVELS[0],
        "comparator_offset_v": offset * 1e-3,
        "comparator_noise_v": noise * 1e-3,
    })
    residuals = {side: params.pop(f"fit_residual_v_{side}") for side in SIDES}
    write_parameters(args.parameters, params)

    # figures of the fit, for the record
    for side in SIDES:
        rons = [params[f"ron_{k}_{side}"] for k in range(len(LEVELS))]
        pedestals = [params[f"pedestal_{k}_{side}"] * 1e3 for k in range(len(LEVELS))]
        print(f"fit_ron_max_ohm_{side} = {max(rons):.4g}")
        print(f"fit_pedestal_spread_mv_{side} = {max(pedestals) - min(pedestals):.4g}")
        print(f"fit_total_ff_{side} = {params[f'total_ff_{side}']:.6g}")
        print(f"fit_slope_per_v_{side} = {params[f'slope_per_v_{side}']:.4g}")
        print(f"fit_residual_mv_{side} = {residuals[side] * 1e3:.3g}")
    print(f"fit_offset_mv = {offset:.4g}")
    print(f"fit_noise_mv = {noise:.4g}")


if __name__ == "__main__":
    main()
