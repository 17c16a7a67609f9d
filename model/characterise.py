#!/usr/bin/env python3
"""Fits the model's parameters from block runs on the netlist that sign-off simulates."""

import argparse
import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cdac_weights  # noqa: E402

GROUPS = ["128a", "128b", "64a", "64b", "32a", "32b", "32", "16", "8", "4", "2", "1"]
SIDES = ["p", "n"]
LEVELS = [round(0.2 * k, 3) for k in range(7)]
CENTER = 0.6
LEAK_HELD = 1.0
LEAK_INPUTS = [0.0, 0.15, 0.3]
TEST_CURRENT = 100e-6
LEAK_SLOT = 200.0
INPUT_LEAD = 30.0
TRACK = 50.0
START = 100.0

# Logic outputs that the bench drives in the weight run, one at a time and in this order.
# At ss_cold the steps read at the decision instant still depend on what else moves, so
# each control steps alone, as in a conversion. Stepping both sides' plain groups together
# moved their weights by up to 1.4 % there and cost the model 2.3 dB of SNDR.
CONTROLS = [f"{side}{bit}" for bit in range(8, -1, -1) for side in ("dp", "dn")]
STEPS = [(control,) for control in CONTROLS]
OUTPUTS = ["SAMPLE", "CMPCLK"] + [f"DP{bit}" for bit in range(8, -1, -1)] + [f"DN{bit}" for bit in range(8, -1, -1)] \
    + [f"DOUT{bit}" for bit in range(9, -1, -1)] + ["DONE"]

# Runs print on a 50 ps grid but step at most 0.5 ns, as the converter benches do.
# ngspice otherwise caps the step at the print step, and a tt characterisation took 25
# minutes in place of 9. The group steps moved by at most 0.4 uV, the pedestals by 45 uV,
# and no first decision changed at tt seeds 1 and 2 or at ss_cold.
PRINT_STEP, MAX_STEP = "50p", "0.5n"

# Every reading of a held plate comes at least QUIET after the last bottom-plate edge. The
# drivers and VREF keep settling for tens of nanoseconds after a step returns, and readings
# taken 4.5 ns after one wandered by 0.4 mV at ss_cold and put 2.4 % between the 64 halves.
QUIET = 40.0
AHEAD = 0.5
STEP_LENGTH = 20.0

# Switch run: for each level a slot with the Ron test current, then a slot without it for
# the pedestal and the two 128 steps. Each side's a half falls in one window and its b half
# rises in the other, as in a conversion. Times in ns from the hold edge of that slot.
RON_SLOT = 60.0
RON_BEFORE, RON_DURING = 28.0, 41.0
CURRENT_FROM, CURRENT_TO = 30.0, 42.0
PEDESTAL_TRACK = 200.0
PEDESTAL_AT = 6.0
WINDOWS = {"first": (10.0, {"p": ("128a", -1), "n": ("128b", 1)}),
           "second": (10.0 + STEP_LENGTH + QUIET + 1.0, {"p": ("128b", 1), "n": ("128a", -1)})}
PEDESTAL_SLOT = PEDESTAL_TRACK + 140.0
SETTLED_IDEAL = 15.0
LEAK_FROM, LEAK_TO = 70.0, 160.0

# A plate that has not reached its input before the hold edge would put its tracking error
# into the pedestal
SETTLED_LIMIT = 50e-6

# An ideal switch brings each plate to its input at the start of a pedestal slot, and opens
# PRECHARGE_LEAD before the hold edge, so only the real switch holds the plate there. A weak
# switch would otherwise carry the lift of the slot before into the pedestal: with the boot
# capacitor at a tenth, the plate was still 189 mV above a 1.2 V input after 200 ns. Its
# tracking is judged by the on-resistance instead.
PRECHARGE_LEAD = 100.0

# In a conversion the comparator starts to decide about 6.3 ns after a logic output moves
# the array, so the weight run reads each step at that instant, with whatever settling the
# drivers and VREF have left.
SETTLED = 6.3
WEIGHT_TRACK = 20.0
WEIGHT_PITCH = STEP_LENGTH + QUIET + 1.0

# While CMPCLK is low the comparator's tail is off, and a lifted plate lets the input pair
# charge the common source node towards that plate less a threshold. The node keeps that
# charge, and through the pair's gates both held plates rose by 75 uV over the first 128
# step, 16 uV over the second and about 9 uV over each later one (tt, seed 15), against
# 0.2 uV for a smaller step. The charging slows as the time spent at the highest plate
# level adds up, so the 128 steps are first held for WARM_UP_LENGTH each.
WARM_UP = ["dp8", "dn8"]
WARM_UP_LENGTH = 200.0
WARM_UP_PITCH = WARM_UP_LENGTH + QUIET + 1.0
WEIGHT_FIRST = WEIGHT_TRACK + TRACK + QUIET + WARM_UP_PITCH * len(WARM_UP)

# First decisions of a conversion in the converter's own netlist, one trial every 50 ns:
# the input moves, SAMPLE tracks for two clock cycles, and CMPCLK rises half a cycle after
# the hold edge, as the logic times it. A coarse run brackets the threshold and a fine one
# splits the bracket. The levels stay off 0 V, where a nominal corner's decision is decided by
# the simulator's residues.
TRIAL = 50.0
TRIAL_TRACK = 25.0
DECISION_FROM, DECISION_TO = 6.25, 12.4
DECISION_READ = 45.0
COARSE_STEP = 4e-3
FINE_POINTS = 16

# The thresholds of CI's sign-off run lay between -11.5 and 9.25 mV over the corners and the
# 20 tt seeds, so the coarse run spans 16 mV either side, and a wide run out to 32 mV
# follows only where it does not bracket the threshold
COARSE_LEVELS = [COARSE_STEP * (k + 0.5) for k in range(-4, 4)]
WIDE_LEVELS = [COARSE_STEP * (k + 0.5) for k in range(-8, 8)]

# The first decision after start-up came out 1 at a level that the coarse run had decided 0
# (tt, 0 V), so every run starts with an unused trial well below the range, and each trial
# then follows one at a lower level, as in the coarse run.
PRIME = WIDE_LEVELS[0] - 2 * COARSE_STEP


class CharacterisationError(Exception):
    pass


def moves(control):
    """What one logic output moves on each side: (side, group, bottom-plate step in units of VREF).

    DPk lowers the P side's a half or plain group and raises the N side's b half, and DNk
    the other way round, as the decisions do in a conversion.
    """
    bit = int(control[2:])
    own, other = ("p", "n") if control.startswith("dp") else ("n", "p")
    if bit >= 6:
        size = 128 >> (8 - bit)
        return [(own, f"{size}a", -1), (other, f"{size}b", 1)]
    return [(own, str(32 >> (5 - bit)), -1)]


def starts_high(group):
    return not group.endswith("b")


def pwl(points, end):
    """A PWL source's points as "time value" pairs with 100 ps edges."""
    text, last = [], None
    for time, value in points:
        if last is not None and value != last:
            text.append(f"{time:.1f}n {last:g}")
            text.append(f"{time + 0.1:.1f}n {value:g}")
        elif last is None:
            text.append(f"0 {value:g}")
        last = value
    text.append(f"{end:.1f}n {last:g}")
    return "pwl(" + " ".join(text) + ")"


# Switch run: tracking, pedestal, leakage and the array's voltage dependence

def ron_slot(k):
    return START + (RON_SLOT + PEDESTAL_SLOT) * k


def hold_edge(k):
    return ron_slot(k) + RON_SLOT + PEDESTAL_TRACK


def leak_slot(k):
    return ron_slot(len(LEVELS)) + LEAK_SLOT * k


def switch_end():
    return leak_slot(len(LEAK_INPUTS))


def switch_sample_points(vdd):
    points = [(0.0, 0.0)]
    for k in range(len(LEVELS)):
        points += [(ron_slot(k), vdd), (ron_slot(k) + TRACK, 0.0)]
        points += [(hold_edge(k) - PEDESTAL_TRACK, vdd), (hold_edge(k), 0.0)]
    for k in range(len(LEAK_INPUTS)):
        points += [(leak_slot(k), vdd), (leak_slot(k) + TRACK, 0.0)]
    return points


def switch_input_points():
    points = [(0.0, LEVELS[0])]
    for k in range(1, len(LEVELS)):
        points.append((ron_slot(k) - INPUT_LEAD, LEVELS[k]))
    for k, low in enumerate(LEAK_INPUTS):
        start = leak_slot(k)
        points.append((start - INPUT_LEAD, LEAK_HELD))
        points.append((start + TRACK + 5.0, low))
    return points


def bottom_points(side, group, vref):
    """Start level and the 128 steps of the pedestal slots."""
    start_level = vref if starts_high(group) else 0.0
    moved = 0.0 if starts_high(group) else vref
    points = [(0.0, start_level)]
    for k in range(len(LEVELS)):
        for at, stepped in WINDOWS.values():
            if group == stepped[side][0]:
                points += [(hold_edge(k) + at, moved), (hold_edge(k) + at + STEP_LENGTH, start_level)]
    return points


def precharge_points(vdd):
    points = [(0.0, 0.0)]
    for k in range(len(LEVELS)):
        points += [(hold_edge(k) - PEDESTAL_TRACK, vdd), (hold_edge(k) - PRECHARGE_LEAD, 0.0)]
    return points


def test_current_points():
    points = [(0.0, 0.0)]
    for k in range(len(LEVELS)):
        points += [(ron_slot(k) + CURRENT_FROM, TEST_CURRENT), (ron_slot(k) + CURRENT_TO, 0.0)]
    return points


def switch_probes():
    times = {}
    for k in range(len(LEVELS)):
        times[f"ron_before_{k}"] = ron_slot(k) + RON_BEFORE
        times[f"ron_during_{k}"] = ron_slot(k) + RON_DURING
        times[f"settled_{k}"] = hold_edge(k) - AHEAD
        times[f"pedestal_{k}"] = hold_edge(k) + PEDESTAL_AT
        for window, (at, _) in WINDOWS.items():
            times[f"{window}_before_{k}"] = hold_edge(k) + at - AHEAD
            times[f"{window}_after_{k}"] = hold_edge(k) + at + SETTLED_IDEAL
    for k in range(len(LEAK_INPUTS)):
        times[f"leak_from_{k}"] = leak_slot(k) + LEAK_FROM
        times[f"leak_to_{k}"] = leak_slot(k) + LEAK_TO
    return times


def reads_input(name):
    return name.startswith(("ron_", "settled_"))


def transient(end):
    return f"tran {PRINT_STEP} {end:.1f}n 0 {MAX_STEP}"


def measures(end, probes, plate, source=None, extra=()):
    """The transient and a measure of each top plate at every probe; the Ron and settling probes read the switch input too."""
    lines = [".control", "set num_threads=1", transient(end)]
    for name, time in probes.items():
        for side in SIDES:
            lines.append(f"meas tran {name}_{side} find v({plate.format(side=side)}) at={time:.2f}n")
            if source and reads_input(name):
                lines.append(f"meas tran {name}_{side}_in find v({source.format(side=side)}) at={time:.2f}n")
    return lines + list(extra) + [".endc", ".end", ""]


def top_plate_wiring():
    """The top level's estimated wire load on each top plate, in F."""
    found = re.search(r"(?im)^cwtopp\s+topp\s+vss\s+(\d+(?:\.\d+)?)f\s*$", (ROOT / "ip/jorsa_adc.sp").read_text())
    if not found:
        raise CharacterisationError("no estimated top-plate wire load (cwtopp) in the top level")
    return float(found[1]) * 1e-15


# The switch with its wells' junctions, as the top level holds it
SAMPLER = ROOT / "ip/jorsa_sampler.sp"


def switch_deck(header, netlist, kit_cells, vdd, vref):
    """Both switches, the CDAC, the comparator and the top plates' wire load, with the bench stepping the array."""
    ports = " ".join([f"bottom_p_{g}" for g in GROUPS] + [f"bottom_n_{g}" for g in GROUPS])
    end = switch_end()
    wire = top_plate_wiring()
    lines = [
        "Jorsa model characterisation: switches, CDAC and comparator together",
        f".include {header}",
        f".include {netlist}",
    ] + ([f".include {kit_cells}"] if kit_cells else []) + [
        f".include {SAMPLER}",
        ".options method=gear reltol=1e-4 klu",
        "",
        f"vsupply vdd 0 {vdd}",
        f"vreference vref 0 {vref}",
        f"vsample sample_source 0 {pwl(switch_sample_points(vdd), end)}",
        "xsample sample sample_source vdd 0 sg13g2_buf_4",
        f"vinputp in_p_source 0 {pwl(switch_input_points(), end)}",
        f"vinputn in_n_source 0 {pwl(switch_input_points(), end)}",
        "rinputp in_p_source in_p 200",
        "rinputn in_n_source in_n 200",
        "xswitchp in_p topp sample vdd 0 jorsa_sampler",
        "xswitchn in_n topn sample vdd 0 jorsa_sampler",
        f"xcdac topp topn {ports} vref 0 jorsa_cdac",
        "xcomparator topp topn 0 compout compoutb vdd 0 jorsa_comparator",
        "xloadp compbuf compout vdd 0 sg13g2_buf_1",
        "xloadn compbufb compoutb vdd 0 sg13g2_buf_1",
        f"cwirep topp 0 {wire:.4g}",
        f"cwiren topn 0 {wire:.4g}",
        f"vprecharge precharge 0 {pwl(precharge_points(vdd), end)}",
        "sprechargep in_p topp precharge 0 ideal",
        "sprechargen in_n topn precharge 0 ideal",
        ".model ideal sw vt=0.6 vh=0.1 ron=10 roff=1e15",
        f"itestp 0 topp {pwl(test_current_points(), end)}",
        f"itestn 0 topn {pwl(test_current_points(), end)}",
    ]
    for side in SIDES:
        for group in GROUPS:
            lines.append(f"vbottom_{side}_{group} bottom_{side}_{group} 0 {pwl(bottom_points(side, group, vref), end)}")
    lines += [
        ".ic v(topp)=0 v(topn)=0",
        ".save v(topp) v(topn) v(in_p) v(in_n)",
        "",
    ]
    return "\n".join(lines + measures(end, switch_probes(), "top{side}", "in_{side}"))


def switch_measure_names():
    names = [f"{name}_{side}" for name in switch_probes() for side in SIDES]
    return names + [f"{name}_{side}_in" for name in switch_probes() if reads_input(name) for side in SIDES]


# Weight run: the converter's own top level, its logic outputs driven by the bench

def weight_step(control):
    slot = next(number for number, controls in enumerate(STEPS) if control in controls)
    return WEIGHT_FIRST + WEIGHT_PITCH * slot


def weight_end():
    return WEIGHT_FIRST + WEIGHT_PITCH * len(STEPS)


def weight_control_points(control, vdd):
    points = [(0.0, 0.0)]
    if control in WARM_UP:
        early = WEIGHT_FIRST - WARM_UP_PITCH * (len(WARM_UP) - WARM_UP.index(control))
        points += [(early, vdd), (early + WARM_UP_LENGTH, 0.0)]
    at = weight_step(control)
    return points + [(at, vdd), (at + STEP_LENGTH, 0.0)]


def weight_sample_points(vdd):
    return [(0.0, 0.0), (WEIGHT_TRACK, vdd), (WEIGHT_TRACK + TRACK, 0.0)]


def weight_probes():
    times = {}
    for control in CONTROLS:
        times[f"weight_before_{control}"] = weight_step(control) - AHEAD
        times[f"weight_after_{control}"] = weight_step(control) + SETTLED
        times[f"weight_late_{control}"] = weight_step(control) + STEP_LENGTH - AHEAD
    return times


def converter_fixture(title, header, netlist, kit_cells, logic, sources):
    """The converter's own top level and bench fixture, with a stand-in for the logic made of sources."""
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
    ] + ([f".include {kit_cells}"] if kit_cells else []) + [
        f".include {ROOT / 'benches/converter.inc'}",
        ".options reltol=1e-4",
        "",
        ".subckt jorsa_logic CLK EN CMP " + " ".join(OUTPUTS) + " DVDD DVSS",
    ]
    lines += [f"v{name.lower()} {name} DVSS {logic.get(name, 0)}" for name in OUTPUTS]
    return lines + [".ends jorsa_logic", "", "ven EN 0 {vdd}"] + sources


def weight_deck(header, netlist, kit_cells, vdd):
    """The converter's own top level and bench fixture, each logic output stepped once at mid-scale."""
    end = weight_end()
    logic = {"SAMPLE": pwl(weight_sample_points(vdd), end)}
    logic.update({control.upper(): pwl(weight_control_points(control, vdd), end) for control in CONTROLS})
    sources = [f"vinp sinp 0 {CENTER}", f"vinn sinn 0 {CENTER}", ".save v(xadc.topp) v(xadc.topn)", ""]
    lines = converter_fixture("Jorsa model characterisation: group weights in the converter, logic outputs from the bench",
                              header, netlist, kit_cells, logic, sources)
    return "\n".join(lines + measures(end, weight_probes(), "xadc.top{side}"))


def edges(points):
    """Times at which a PWL's value changes."""
    return [time for (time, value), (_, last) in zip(points[1:], points) if value != last]


def weight_schedule(vdd=1.2):
    """Bottom-plate and sampling edges of the weight run, and its readings, each with the edge it belongs to."""
    moved = sorted(time for control in CONTROLS for time in edges(weight_control_points(control, vdd)))
    sampling = edges(weight_sample_points(vdd))
    readings = [(weight_step(control) - AHEAD, None) for control in CONTROLS]
    readings += [(weight_step(control) + later, weight_step(control)) for control in CONTROLS
                 for later in (SETTLED, STEP_LENGTH - AHEAD)]
    return moved, sampling, readings


def switch_schedule(vref=1.2):
    """Bottom-plate edges of the switch run, and its readings, each with the edge it belongs to."""
    moved = sorted({time for side in SIDES for group in GROUPS for time in edges(bottom_points(side, group, vref))})
    readings = []
    for name, time in switch_probes().items():
        own = None
        if "_after_" in name:
            window, k = name.split("_after_")
            own = hold_edge(int(k)) + WINDOWS[window][0]
        readings.append((time, own))
    return moved, readings


def quiet_before(edge_times, readings):
    """Shortest time from an edge to a reading that follows it, leaving out each reading's own edge."""
    gaps = []
    for time, own in readings:
        earlier = [edge for edge in edge_times if edge < time and edge != own]
        if earlier:
            gaps.append(time - max(earlier))
    if not gaps:
        raise CharacterisationError("no reading follows an edge")
    return min(gaps)


# Offset run: first decisions of a conversion in the converter's own netlist

def trial_points(levels, vdd):
    """Sources of the first-decision run, with the unused PRIME trial ahead of the levels."""
    sample, clock, plus, minus = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, CENTER)], [(0.0, CENTER)]
    for k, level in enumerate([PRIME] + list(levels)):
        start = TRIAL * (k + 1)
        hold = start + TRIAL_TRACK
        sample += [(start, vdd), (hold, 0.0)]
        clock += [(hold + DECISION_FROM, vdd), (hold + DECISION_TO, 0.0)]
        plus.append((start - 0.1, CENTER + level / 2))
        minus.append((start - 0.1, CENTER - level / 2))
    return sample, clock, plus, minus


def offset_deck(header, netlist, kit_cells, vdd, levels):
    """The converter's own top level making one first decision at each differential input level."""
    end = TRIAL * (len(levels) + 2)
    sample, clock, plus, minus = trial_points(levels, vdd)
    logic = {"SAMPLE": pwl(sample, end), "CMPCLK": pwl(clock, end)}
    sources = [f"vinp sinp 0 {pwl(plus, end)}", f"vinn sinn 0 {pwl(minus, end)}",
               ".save v(xadc.cmpbuf) v(xadc.topp) v(xadc.topn)", ""]
    lines = converter_fixture("Jorsa model characterisation: first decisions in the converter, logic outputs from the bench",
                              header, netlist, kit_cells, logic, sources)
    probes = [f"meas tran decision_{k} find v(xadc.cmpbuf) at={TRIAL * (k + 2) + DECISION_READ:.2f}n" for k in range(len(levels))]
    return "\n".join(lines + [".control", "set num_threads=1", transient(end)] + probes + [".endc", ".end", ""])


def decisions(values, count, vdd):
    """The comparator's decisions, 1 where the P side was judged higher; a level between the rails fails."""
    found = []
    for k in range(count):
        level = values[f"decision_{k}"]
        if 0.2 * vdd < level < 0.8 * vdd:
            raise CharacterisationError(f"decision {k} left CMP at {level:.3f} V, between the rails")
        found.append(int(level > vdd / 2))
    return found


def threshold(levels, found):
    """The differential input at which the first decision turns, from decisions at rising levels."""
    if len(levels) != len(found) or len(levels) < 2 or list(levels) != sorted(levels):
        raise CharacterisationError("the decision levels must rise, one decision each")
    if found[0] != 0 or found[-1] != 1:
        raise CharacterisationError(f"the decisions at {levels[0] * 1e3:.2f} and {levels[-1] * 1e3:.2f} mV "
                                    f"were {found[0]} and {found[-1]}, so they do not bracket the threshold")
    turns = [k for k in range(1, len(found)) if found[k] != found[k - 1]]
    if len(turns) != 1:
        raise CharacterisationError(f"the decisions turn {len(turns)} times over the levels")
    return (levels[turns[0] - 1] + levels[turns[0]]) / 2, (levels[turns[0] - 1], levels[turns[0]])


def fine_levels(bracket):
    """The bracket's ends and FINE_POINTS levels between them, each in the middle of its share."""
    low, high = bracket
    return [low] + [low + (high - low) * (k + 0.5) / FINE_POINTS for k in range(FINE_POINTS)] + [high]


def fine_threshold(levels, found):
    """The threshold from the fine run, whose first and last levels are the coarse bracket.

    The comparator keeps a trace of its previous decisions, so a bracket end can decide otherwise
    than it did in the coarse run. Every level then decides alike, and the threshold lies at
    that end.
    """
    if len(found) == len(levels) and len(set(found)) == 1:
        return levels[0] if found[0] else levels[-1]
    return threshold(levels, found)[0]


def search_threshold(decide):
    """The first decision's threshold: a coarse run, a wide one if that does not bracket it, then a fine run.

    decide(levels, stage) gives the decisions of one run at rising levels.
    """
    for stage, levels in (("coarse", COARSE_LEVELS), ("wide", WIDE_LEVELS)):
        found = decide(levels, stage)
        if len(set(found)) > 1:
            break
    fine = fine_levels(threshold(levels, found)[1])
    return fine_threshold(fine, decide(fine, "fine"))


def model_offset(difference, params):
    """The model's comparator offset that puts its first decision where the transistors' turns.

    The model adds each side's pedestal to the sampled input before it compares, so its offset
    is the differential threshold plus the pedestals' difference there.
    """
    pedestal = {side: np.interp(CENTER + sign * difference / 2, LEVELS, [params[f"pedestal_{k}_{side}"] for k in range(len(LEVELS))])
                for side, sign in (("p", 1), ("n", -1))}
    return difference + pedestal["p"] - pedestal["n"]


def block_deck(bench, header, netlist, kit_cells):
    """A plain bench deck of the project, with the corner's header and cells in place of its own parameters."""
    lines = bench.read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE)]
    includes = [f".include {header}", f".include {netlist}"] + ([f".include {kit_cells}"] if kit_cells else [])
    return "\n".join([lines[0]] + includes + body) + "\n"


KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4")


def kit_include(netlist, kit_file):
    """The kit's cell library, unless the netlist already holds the cells that the decks use."""
    defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text()))
    held = [cell for cell in KIT_CELLS if cell in {name.lower() for name in defined}]
    if not held:
        return kit_file
    if len(held) != len(KIT_CELLS):
        raise CharacterisationError(f"the netlist holds only {', '.join(held)} of the kit cells {', '.join(KIT_CELLS)}")
    return None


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


def fit_switch(values, side):
    """On-resistance and pedestal of one side over the input range, from the switch run's probes."""
    params = {}
    for k, level in enumerate(LEVELS):
        error = values[f"settled_{k}_{side}"] - values[f"settled_{k}_{side}_in"]
        if abs(error) > SETTLED_LIMIT:
            raise CharacterisationError(f"the {side} plate is {error * 1e6:.1f} uV from its input before the hold edge "
                                        f"at {level} V, so the pedestal there would hold a tracking error")
        before = values[f"ron_before_{k}_{side}"] - values[f"ron_before_{k}_{side}_in"]
        during = values[f"ron_during_{k}_{side}"] - values[f"ron_during_{k}_{side}_in"]
        params[f"ron_{k}_{side}"] = (during - before) / TEST_CURRENT
        params[f"pedestal_{k}_{side}"] = values[f"pedestal_{k}_{side}"] - level
    return params


def split_difference(params, side):
    """Largest relative difference between the a and b halves of a split group."""
    return max(abs(params[f"weight_{k}_{side}"] / params[f"weight_{k + 1}_{side}"] - 1) for k in (0, 2, 4))


def differential_split_difference(values):
    """Largest relative difference between the differential steps of DPk and DNk for the split bits.

    Each side's halves differ by about 0.1 % at the decision instant even at a nominal corner,
    because both top plates drift up by some tens of microvolts while a step settles, which
    shortens a falling step and lengthens a rising one. The comparator sees the difference of
    the plates, where that drift cancels, so the halves are judged on the differential steps.
    """
    def step(control):
        return sum(abs(values[f"weight_after_{control}_{side}"] - values[f"weight_before_{control}_{side}"]) for side in SIDES)
    return max(abs(step(f"dp{bit}") / step(f"dn{bit}") - 1) for bit in (8, 7, 6))


def fit_frontend(values, vref, capacitances):
    """Model parameters of both sides from the probes of the switch run and the weight run."""
    params = {}
    for side in SIDES:
        read = lambda name: values[f"{name}_{side}"]  # noqa: E731
        params.update(fit_switch(values, side))

        # Total capacitance against the top-plate voltage, from the 128 steps that stay
        # inside the supplies
        steps = []
        for k in range(len(LEVELS)):
            for window, (_, stepped) in WINDOWS.items():
                group, sign = stepped[side]
                before, after = read(f"{window}_before_{k}"), read(f"{window}_after_{k}")
                if min(before, after) >= 0.0 and max(before, after) <= vref:
                    steps.append((group, before, after, sign * vref))
        settled, slope, curve, residual = fit_capacitance(steps)
        params[f"slope_per_v_{side}"] = slope
        params[f"curve_per_v2_{side}"] = curve
        params[f"fit_residual_v_{side}"] = residual

        # Group weights at mid-scale, each from the one control that moves it
        for control in CONTROLS:
            for moved_side, group, sign in moves(control):
                if moved_side == side:
                    params[f"weight_{GROUPS.index(group)}_{side}"] = group_weight(
                        read(f"weight_before_{control}"), read(f"weight_after_{control}"), sign * vref, slope, curve)

        missing = [g for g in range(len(GROUPS)) if f"weight_{g}_{side}" not in params]
        if missing:
            raise CharacterisationError(f"no step moved group {GROUPS[missing[0]]} of side {side}")

        # Absolute capacitance from the AC run's largest group and its settled weight
        total = capacitances[f"{side}128a"] / settled["128a"]
        params[f"total_ff_{side}"] = total
        befores = [read(f"weight_before_{control}") for control in CONTROLS]
        params[f"fit_before_spread_v_{side}"] = max(befores) - min(befores)
        params[f"fit_split_difference_{side}"] = split_difference(params, side)
        late = {}
        for control in CONTROLS:
            for moved_side, group, sign in moves(control):
                if moved_side == side:
                    late[f"weight_{GROUPS.index(group)}_{side}"] = group_weight(
                        read(f"weight_before_{control}"), read(f"weight_late_{control}"), sign * vref, slope, curve)
        params[f"fit_late_split_difference_{side}"] = split_difference(late, side)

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


# Reuse

# Files whose text sets what the characterisation simulates, besides the corner and the cells
SOURCES = [Path(__file__), ROOT / "benches/cdac_weights.py", ROOT / "benches/converter.inc",
           ROOT / "ip/jorsa_adc.sp", SAMPLER, ROOT / "benches/comparator_noise.sp"]
CELLS = ("jorsa_bootstrap", "jorsa_cdac", "jorsa_comparator", "jorsa_drivers")
SUBCKT = re.compile(r"(?ims)^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*")


def significant(text):
    """A netlist's lines without comments, blank lines or the names after .ends, which differ between copies of a cell."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        lines.append(".ends" if line.lower().startswith(".ends") else line)
    return "\n".join(lines)


def used_cells(netlist, kit_file):
    """The definitions of the cells that the characterisation's decks reach, with the cells they use in turn.

    A cell comes from the netlist, or from the kit's library when the netlist does not hold it.
    """
    text = Path(netlist).read_text()
    defined = {match[1].lower(): match[0] for match in SUBCKT.finditer(text)}
    outside = SUBCKT.sub("", text)
    kit = {match[1].lower(): match[0] for match in SUBCKT.finditer(Path(kit_file).read_text())} if kit_file else {}
    found, wanted = {}, list(CELLS) + list(KIT_CELLS)
    while wanted:
        name = wanted.pop()
        if name in found:
            continue
        block = defined.get(name) or kit.get(name)
        if block is None:
            raise CharacterisationError(f"neither the netlist nor the kit's library defines {name}")
        found[name] = significant(block)
        for line in re.sub(r"\n\s*\+", " ", block).splitlines()[1:]:
            words = line.split()
            if words and words[0].lower().startswith("x"):
                cell = next((word.lower() for word in reversed(words) if "=" not in word), "")
                if cell in defined:
                    wanted.append(cell)
    return [significant(outside)] + [found[name] for name in sorted(found)]


def reuse_key(header, netlist, kit_file, corner):
    """A hash of all that the characterisation reads: its sources, the corner's header and the cells it reaches."""
    digest = hashlib.sha256()
    for part in [source.read_text() for source in SOURCES] + [significant(Path(header).read_text())] \
            + used_cells(netlist, kit_file) + [repr(corner)]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def characterise(folder, header, netlist, kit_cells, vdd, vref, temperature):
    """The model's parameters and the fit's figures, from the block runs in folder."""
    # Absolute group capacitances of the extracted array
    log = run_ngspice(cdac_weights.deck(header, netlist), "cdac_ac", folder)
    figures = cdac_weights.read_figures(log)
    capacitances = {}
    for side, top in cdac_weights.SIDES.items():
        for port, value in cdac_weights.capacitances(figures, top).items():
            if port.startswith(side):
                capacitances[port.lower()] = value

    # Switches, array and comparator, then the weights in the whole converter
    values = read_measures(run_ngspice(switch_deck(header, netlist, kit_cells, vdd, vref), "switches", folder),
                           switch_measure_names())
    names = [f"{name}_{side}" for name in weight_probes() for side in SIDES]
    values.update(read_measures(run_ngspice(weight_deck(header, netlist, kit_cells, vdd), "weights", folder), names))
    params = fit_frontend(values, vref, capacitances)
    differential_split = differential_split_difference(values)

    # First-decision threshold in the converter itself, so that a mismatch seed's model
    # has that seed's comparator and switches
    def decide(levels, stage):
        log = run_ngspice(offset_deck(header, netlist, kit_cells, vdd, levels), f"offset_{stage}", folder)
        names = [f"decision_{k}" for k in range(len(levels))]
        return decisions(read_measures(log, names), len(names), vdd)

    difference = search_threshold(decide)
    offset = model_offset(difference, params)

    # Comparator noise, on the project's own block bench
    log = run_ngspice(block_deck(ROOT / "benches/comparator_noise.sp", header, netlist, kit_cells), "noise", folder)
    noise = read_measures(log, ["input_noise_mv"])["input_noise_mv"]

    params.update({
        "vref": vref,
        "temperature_c": temperature,
        "center_v": CENTER,
        "table_start_v": LEVELS[0],
        "table_step_v": LEVELS[1] - LEVELS[0],
        "table_levels": len(LEVELS),
        "comparator_offset_v": offset,
        "comparator_noise_v": noise * 1e-3,
    })
    fits = {name: {side: params.pop(f"fit_{name}_{side}") for side in SIDES} for name in ("residual_v", "before_spread_v", "split_difference", "late_split_difference")}

    # figures of the fit, for the record
    lines = []
    for side in SIDES:
        rons = [params[f"ron_{k}_{side}"] for k in range(len(LEVELS))]
        pedestals = [params[f"pedestal_{k}_{side}"] * 1e3 for k in range(len(LEVELS))]
        lines.append(f"fit_ron_max_ohm_{side} = {max(rons):.4g}")
        lines.append(f"fit_pedestal_spread_mv_{side} = {max(pedestals) - min(pedestals):.4g}")
        lines.append(f"fit_total_ff_{side} = {params[f'total_ff_{side}']:.6g}")
        lines.append(f"fit_slope_per_v_{side} = {params[f'slope_per_v_{side}']:.4g}")
        lines.append(f"fit_residual_mv_{side} = {fits['residual_v'][side] * 1e3:.3g}")
        lines.append(f"fit_before_spread_uv_{side} = {fits['before_spread_v'][side] * 1e6:.3g}")
        lines.append(f"fit_split_difference_pct_{side} = {fits['split_difference'][side] * 100:.3g}")
        lines.append(f"fit_late_split_difference_pct_{side} = {fits['late_split_difference'][side] * 100:.3g}")
    lines.append(f"fit_differential_split_pct = {differential_split * 100:.3g}")
    lines.append(f"fit_threshold_mv = {difference * 1e3:.4g}")
    lines.append(f"fit_offset_mv = {offset * 1e3:.4g}")
    lines.append(f"fit_noise_mv = {noise:.4g}")
    return params, "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file to write")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--reuse", help="folder that keeps each characterisation under a hash of all it reads, "
                                        "so that another bench on the same cells and corner takes it from there")
    args = parser.parse_args()

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    pdk = os.environ.get("PDK_ROOT")
    if not header or not netlist or not pdk:
        sys.exit("characterise: SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set")
    kit_file = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vref = float(os.environ.get("SIGNOFF_VREF", "nan"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if math.isnan(vdd) or math.isnan(vref) or math.isnan(temperature):
        sys.exit("characterise: SIGNOFF_VDD, SIGNOFF_VREF and SIGNOFF_TEMP must be set")
    folder = Path(args.folder)

    try:
        kit_cells = kit_include(netlist, kit_file)
        if not args.reuse:
            params, figures = characterise(folder, header, netlist, kit_cells, vdd, vref, temperature)
            write_parameters(args.parameters, params)
            sys.stdout.write(figures)
            return

        # One characterisation at a time for each key: a second bench waits for the first
        store = Path(args.reuse) / reuse_key(header, netlist, kit_cells, (vdd, vref, temperature))
        store.parent.mkdir(parents=True, exist_ok=True)
        with open(store.with_suffix(".lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not (store / "figures.txt").is_file():
                params, figures = characterise(folder, header, netlist, kit_cells, vdd, vref, temperature)
                kept = store.with_suffix(".part")
                shutil.rmtree(kept, ignore_errors=True)
                kept.mkdir()
                write_parameters(kept / "parameters.txt", params)
                (kept / "folder.txt").write_text(f"{folder.resolve()}\n")
                (kept / "figures.txt").write_text(figures)
                kept.rename(store)
            else:
                print(f"characterisation reused from {store}, first made in {(store / 'folder.txt').read_text().strip()}")
            shutil.copy(store / "parameters.txt", args.parameters)
            sys.stdout.write((store / "figures.txt").read_text())
    except (CharacterisationError, ValueError, OSError) as problem:
        sys.exit(f"characterise: {problem}")


if __name__ == "__main__":
    main()
