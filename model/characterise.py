#!/usr/bin/env python3
"""Fits the model's parameters from runs of the converter's own netlist at one corner and seed."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

GROUPS = ["128a", "128b", "64a", "64b", "32a", "32b", "32", "16", "8", "4", "2", "1"]
SIDES = ["p", "n"]
LEVELS = [round(0.2 * k, 3) for k in range(7)]
CENTER = 0.6
LEAK_HELD = 1.0
LEAK_INPUTS = [0.0, 0.15, 0.3]
FREQUENCY = 1e6
OUTPUTS = ["SAMPLE", "CMPCLK"] + [f"DP{bit}" for bit in range(8, -1, -1)] + [f"DN{bit}" for bit in range(8, -1, -1)] \
    + [f"DOUT{bit}" for bit in range(9, -1, -1)] + ["DONE"]

# The bench's own switches and test sources swing to this level at every corner
BENCH_HIGH = 1.2

# Runs print on a 50 ps grid and step at most 10 ns. Nearly all time points fall in the
# first nanosecond after an edge, and a step of 10 ns in place of 2 ns moved no reading
# by more than 2 uV (tt, seed 15).
PRINT_STEP, MAX_STEP = "50p", "10n"

# The transient runs at reltol 1e-4. At 3e-4, a quarter fewer iterations, the run stopped
# on "timestep too small" in the middle of a comparator decision at two of the 60 seeds of
# make model (tt seed 20, ff_hot seed 12), and both ran through at 1e-4. At ngspice's
# default of 1e-3 the weights moved by up to 3e-4 at ss_cold and the model's SNDR by
# 0.26 dB, and a decision next to the threshold had turned at two of the 20 tt seeds.
TRANSIENT_RELTOL = 1e-4

# Every reading of a held plate comes at least QUIET after the last bottom-plate edge. The
# drivers and VREF keep settling for tens of nanoseconds after a step, and readings taken
# 4.5 ns after one wandered by 0.4 mV at ss_cold and put 2.4 % between the 64 halves.
QUIET = 40.0
AHEAD = 0.5

# Times in ns from the start of each transient run

# Switch slots, one a level. Each starts with a Ron track of its own, the input already at
# the level and the plate still where the slot before left it, as a conversion's track
# starts away from the input, and a test current that lifts the plate above its input. A
# switch with its boot capacitor at a tenth boosts slowly: 28 ns into such a track its
# plate was still 98 mV below a 1.2 V input at ss_cold, and that took the model's SNDR
# below the row. One long track through all the levels read the same switch at 407 ohm
# against 2.9 kohm and missed the fault. Every other level has a Ron track, and the levels
# between take the geometric mean of their neighbours: over the healthy switch's nearly
# straight table that is within 0.01 ohm, and over the faulty switch's steep one within
# 16 %.
RON_LEVELS = (0, 2, 4, 6)
TEST_CURRENT = 100e-6
SLOT_START = 10.0
INPUT_LEAD = 30.0
RON_TRACK = 50.0
RON_BEFORE, RON_DURING = 28.0, 41.0
CURRENT_FROM, CURRENT_TO = 30.0, 42.0

# A pedestal track follows, without the test current. An ideal switch holds the plate at
# its input for the first PRECHARGE_CLOSED of the track and opens PRECHARGE_LEAD before the
# hold edge, so only the real switch holds the plate there. A weak switch would otherwise
# carry the lift of the Ron track into the pedestal: with the boot capacitor at a tenth,
# the plate was still 189 mV above a 1.2 V input after 200 ns. The ideal switch stays
# closed while the boosted gate settles: opened after 10 ns, it left that faulty plate
# 71 uV above a 1.2 V input at the hold edge (ss_cold). Every track follows RECHARGE of
# hold, so that the boot capacitor starts it recharged, as in a conversion.
RECHARGE = 90.0
PRECHARGE_CLOSED = 100.0
PRECHARGE_LEAD = 100.0
PEDESTAL_TRACK = PRECHARGE_CLOSED + PRECHARGE_LEAD
PEDESTAL_AT = 6.0

# A plate that has not reached its input before the hold edge would put its tracking error
# into the pedestal
SETTLED_LIMIT = 50e-6

# Weights. In a conversion the comparator starts to decide about 6.3 ns after a logic
# output moves the array, so each step is read at that instant, with whatever settling
# the drivers and VREF have left. Each logic output steps alone from mid-scale and
# returns, in this order. Steps that accumulated along conversion paths instead moved the
# weights of the 64 and 32 halves by up to 0.13 % at tt, because the drivers' settling
# depends on which plates are high, and the DNL of the model by 0.08 LSB (seed 15).
CONTROLS = [f"{side}{bit}" for bit in range(8, -1, -1) for side in ("dp", "dn")]
SETTLED = 6.3
STEP_LENGTH = 20.0
WEIGHT_PITCH = STEP_LENGTH + QUIET + 1.0
HOLD_CLOSED = 10.0

# First decisions on the converter's own comparator, its top plates set by the bench. Each
# trial holds the plates at CENTER plus and minus half its level for TRIAL_TRACK, then
# CMPCLK rises and falls as the logic times it after a hold edge. A bisection splits the
# search range in BISECTIONS trials, after an unused trial well below the range: the first
# decision after start-up came out 1 at a level that later runs decided 0. The thresholds
# of make model reach past 16 mV at ff_hot, and the offset row holds 20 mV, so the range
# spans 32 mV either side, and a threshold outside it stops the characterisation. The
# range is offset by half the final step so that no trial sits at 0 V, where a nominal
# corner's decision is decided by the simulator's residues.
TRIAL = 50.0
TRIAL_TRACK = 25.0
DECISION_FROM, DECISION_TO = 6.25, 12.4
DECISION_READ = 45.0
BISECTIONS = 8
SEARCH = (-32.125e-3, 31.875e-3)
PRIME = -40e-3

# The offset moves with the plates' common mode, by up to 1.6 mV between the first decision
# and the plain groups' lowest at five seeds, so a second bisection finds the threshold again
# at LOW_CENTER, within LOW_SPAN of the first, and the model takes the slope between the two.
LOW_CENTER = 0.52
LOW_BISECTIONS = 5
LOW_SPAN = 4e-3


class CharacterisationError(Exception):
    pass


def moves(control):
    """What one logic output moves on each side: (side, group, bottom-plate step in units of VREF).

    DPk lowers the P side's a half and raises the N side's b half, and DNk the other way
    round, as the decisions do in a conversion. Of the plain groups DP5, DP3 and DP1 lower
    the P side's 32, 8 and 2, and DP4, DP2 and DP0 raise the N side's 16, 4 and 1.
    """
    bit = int(control[2:])
    own, other = ("p", "n") if control.startswith("dp") else ("n", "p")
    if bit >= 6:
        size = 128 >> (8 - bit)
        return [(own, f"{size}a", -1), (other, f"{size}b", 1)]
    group = str(32 >> (5 - bit))
    return [(own, group, -1)] if bit % 2 else [(other, group, 1)]


def pwl(points, end):
    """A PWL source's points as "time value" pairs with 100 ps edges."""
    text, last = [], None
    for time, value in points:
        if last is not None and value != last:
            text.append(f"{time:.2f}n {last:g}")
            text.append(f"{time + 0.1:.2f}n {value:g}")
        elif last is None:
            text.append(f"0 {value:g}")
        last = value
    text.append(f"{end:.2f}n {last:g}")
    return "pwl(" + " ".join(text) + ")"


def edges(points):
    """Times at which a PWL's value changes."""
    return [time for (time, value), (_, last) in zip(points[1:], points) if value != last]


# Schedule

def slot_start(k):
    ron_tracks = len([level for level in RON_LEVELS if level < k])
    return SLOT_START + (RON_TRACK + RECHARGE) * ron_tracks + (PEDESTAL_TRACK + RECHARGE) * k


def ron_slot(k):
    if k not in RON_LEVELS:
        raise CharacterisationError(f"level {k} has no Ron track")
    return slot_start(k)


def track_start(k):
    return slot_start(k) + (RON_TRACK + RECHARGE if k in RON_LEVELS else 0.0)


def hold_edge(k):
    return track_start(k) + PEDESTAL_TRACK


# While CMPCLK is low the comparator's tail is off, and a plate lifted above its earlier
# levels lets the input pair charge the common source node towards that plate less a
# threshold, which lifts both plates by tens of microvolts during a 128 step. The last
# slot holds both plates at 1.2 V just before the weights, so the node is already charged
# above anything that the steps reach.
def weight_start():
    return hold_edge(len(LEVELS) - 1) + 20.0


def weight_step(control):
    return weight_start() + HOLD_CLOSED + QUIET + WEIGHT_PITCH * CONTROLS.index(control)


def steps_end():
    return weight_step(CONTROLS[-1]) + WEIGHT_PITCH


def trial_start(k):
    return steps_end() + TRIAL * k


def trial_read(k):
    return trial_start(k) + DECISION_READ


def trials():
    return 1 + BISECTIONS + LOW_BISECTIONS


def run_end():
    return trial_start(trials())


def sample_points(dvdd):
    points = [(0.0, 0.0)]
    for k in range(len(LEVELS)):
        if k in RON_LEVELS:
            points += [(ron_slot(k), dvdd), (ron_slot(k) + RON_TRACK, 0.0)]
        points += [(track_start(k), dvdd), (hold_edge(k), 0.0)]
    return points


def clock_points(dvdd):
    points = [(0.0, 0.0)]
    for k in range(trials()):
        hold = trial_start(k) + TRIAL_TRACK
        points += [(hold + DECISION_FROM, dvdd), (hold + DECISION_TO, 0.0)]
    return points


def control_points(control, dvdd):
    return [(0.0, 0.0), (weight_step(control), dvdd), (weight_step(control) + STEP_LENGTH, 0.0)]


def input_points():
    points = [(0.0, LEVELS[0])]
    for k in range(1, len(LEVELS)):
        points.append((slot_start(k) - INPUT_LEAD, LEVELS[k]))
    return points + [(weight_start(), CENTER)]


def test_current_points():
    points = [(0.0, 0.0)]
    for k in RON_LEVELS:
        points += [(ron_slot(k) + CURRENT_FROM, TEST_CURRENT), (ron_slot(k) + CURRENT_TO, 0.0)]
    return points


def precharge_points():
    points = [(0.0, 0.0)]
    for k in range(len(LEVELS)):
        points += [(track_start(k), BENCH_HIGH), (track_start(k) + PRECHARGE_CLOSED, 0.0)]
    return points


def hold_points():
    points = [(0.0, 0.0), (weight_start(), BENCH_HIGH), (weight_start() + HOLD_CLOSED, 0.0)]
    for k in range(trials()):
        points += [(trial_start(k), BENCH_HIGH), (trial_start(k) + TRIAL_TRACK, 0.0)]
    return points


def probes():
    """Every fixed reading of the transient run, by name."""
    times = {}
    for k in RON_LEVELS:
        times[f"ron_before_{k}"] = ron_slot(k) + RON_BEFORE
        times[f"ron_during_{k}"] = ron_slot(k) + RON_DURING
    for k in range(len(LEVELS)):
        times[f"settled_{k}"] = hold_edge(k) - AHEAD
        times[f"pedestal_{k}"] = hold_edge(k) + PEDESTAL_AT
    for control in CONTROLS:
        times[f"weight_before_{control}"] = weight_step(control) - AHEAD
        times[f"weight_after_{control}"] = weight_step(control) + SETTLED
        times[f"weight_late_{control}"] = weight_step(control) + STEP_LENGTH - AHEAD
    return times


def reads_input(name):
    return name.startswith(("ron_", "settled_"))


def measure_names():
    names = [f"{name}_{side}" for name in probes() for side in SIDES]
    return names + [f"{name}_{side}_in" for name in probes() if reads_input(name) for side in SIDES]


def schedule(dvdd=1.2):
    """Bottom-plate and sampling edges of the transient run, and its readings of held plates, each with the edge it belongs to."""
    moved = sorted({time for control in CONTROLS for time in edges(control_points(control, dvdd))})
    sampling = edges(sample_points(dvdd)) + edges(precharge_points()) + edges(hold_points())
    readings = [(time, None) for name, time in probes().items() if name.startswith(("settled_", "weight_before_"))]
    readings += [(hold_edge(k) + PEDESTAL_AT, hold_edge(k)) for k in range(len(LEVELS))]
    readings += [(weight_step(control) + later, weight_step(control)) for control in CONTROLS
                 for later in (SETTLED, STEP_LENGTH - AHEAD)]
    return moved, sorted(sampling), readings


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


# Decks

def corner_parameters(header):
    """The header's .param lines, to follow the fixture's own defaults.

    The last .param of a name wins, so without them the fixture's vdd and dvdd of 1.2 V
    would stand at every corner.
    """
    lines = [line.strip() for line in Path(header).read_text().splitlines() if re.match(r"\s*\.param\s", line, re.IGNORECASE)]
    named = {name.lower() for line in lines for name in re.findall(r"(\w+)\s*=", line)}
    missing = [name for name in ("vdd", "vref", "dvdd") if name not in named]
    if missing:
        raise CharacterisationError(f"the header sets no {', '.join(missing)}")
    return lines


def converter_fixture(title, header, netlist, kit_cells, logic, sources, reltol=1e-4):
    """The converter's own top level and bench fixture, with a stand-in for the logic made of sources.

    Its devices come in the staircase deck's order, so that a mismatch seed draws the same
    converter. The sources sit on DVDD, as the logic's outputs do.
    """
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
    ] + ([f".include {kit_cells}"] if kit_cells else []) + [
        f".include {ROOT / 'benches/converter.inc'}",
    ] + corner_parameters(header) + [
        f".options reltol={reltol:g}",
        "",
        ".subckt jorsa_logic CLK EN CMP " + " ".join(OUTPUTS) + " DVDD DVSS",
    ]
    lines += [f"v{name.lower()} {name} DVSS {logic.get(name, 0)}" for name in OUTPUTS]
    return lines + [".ends jorsa_logic", "", "ven EN 0 {dvdd}"] + sources


BENCH_SWITCH = ".model ideal sw vt=0.6 vh=0.1 ron=10 roff=1e15"


def converter_deck(header, netlist, kit_cells, dvdd):
    """The converter's own top level with its plates held by the bench for AC and DC, then through one transient.

    The transient runs the switch slots, steps each logic output once at mid-scale and ends
    with the first-decision search.
    """
    end = run_end()
    logic = {"SAMPLE": pwl(sample_points(dvdd), end), "CMPCLK": pwl(clock_points(dvdd), end)}
    logic.update({control.upper(): pwl(control_points(control, dvdd), end) for control in CONTROLS})
    start = LEVELS[0]
    sources = [
        f"vinp sinp inputp {pwl(input_points(), end)}",
        f"vinn sinn inputn {pwl(input_points(), end)}",
        f"itestp 0 xadc.topp {pwl(test_current_points(), end)}",
        f"itestn 0 xadc.topn {pwl(test_current_points(), end)}",
        "vinputp inputp 0 dc 0",
        "vinputn inputn 0 dc 0",
        f"vprecharge precharge 0 {pwl(precharge_points(), end)}",
        "sprechargep inp xadc.topp precharge 0 ideal",
        "sprechargen inn xadc.topn precharge 0 ideal",
        f"vhold hold 0 {pwl(hold_points(), end)}",
        "sholdp xadc.topp holdp hold 0 ideal",
        "sholdn xadc.topn holdn hold 0 ideal",
        "rforcep xadc.topp holdp 1e15",
        "rforcen xadc.topn holdn 1e15",
        f"vholdp holdp 0 dc {CENTER} ac 1",
        f"vholdn holdn 0 dc {CENTER} ac 1 90",
        BENCH_SWITCH,
        ".save v(xadc.topp) v(xadc.topn) v(inp) v(inn) v(xadc.cmpbuf) i(vholdp) i(vholdn)",
        # Every operating point here fails plain Newton and ends in gmin stepping, so it
        # starts there. The nodeset keeps the comparator's SR latch off its metastable point.
        ".options noopiter",
        ".nodeset v(xadc.cmpout)=0 v(xadc.cmpoutb)={vdd}",
        "",
    ]
    lines = converter_fixture("Jorsa model characterisation: the converter with its logic outputs from the bench",
                              header, netlist, kit_cells, logic, sources)

    # Plates held by the bench, at each level over an input at the same level, for the AC
    # analyses. ngspice leaves a voltage-controlled switch open in an AC analysis, so the
    # plates are held through resistors that are lowered for the operating points. The N
    # plate is driven in quadrature with the P plate, so one AC run gives both: each side's
    # capacitance is the part of its current in quadrature with its own drive.
    control = [".control", "set num_threads=1", "alter rforcep = 10", "alter rforcen = 10"]
    for k, level in enumerate(LEVELS):
        control += [f"alter vinputp dc = {level - start:g}", f"alter vinputn dc = {level - start:g}",
                    f"alter vholdp dc = {level}", f"alter vholdn dc = {level}",
                    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let plate_{k}_p = -imag(i(vholdp)) / (2 * pi * {FREQUENCY:g})",
                    f"let plate_{k}_n = real(i(vholdn)) / (2 * pi * {FREQUENCY:g})",
                    f"print plate_{k}_p plate_{k}_n"]

    # leakage of the open switches, plates high over low inputs
    control += [f"alter vholdp dc = {LEAK_HELD}", f"alter vholdn dc = {LEAK_HELD}"]
    for k, level in enumerate(LEAK_INPUTS):
        control += [f"alter vinputp dc = {level - start:g}", f"alter vinputn dc = {level - start:g}", "op",
                    f"let leak_{k}_p = -i(vholdp)", f"let leak_{k}_n = -i(vholdn)", f"print leak_{k}_p leak_{k}_n"]

    # transient
    # CLK reaches only the stand-in logic, which ignores it, so its edges are moved past
    # the end of the run: every one otherwise costs about a hundred time points.
    control += ["alter rforcep = 1e15", "alter rforcen = 1e15", "alter vinputp dc = 0", "alter vinputn dc = 0",
                f"alter vholdp dc = {CENTER}", f"alter vholdn dc = {CENTER}",
                f"option reltol={TRANSIENT_RELTOL:g} abstol=1e-10",
                f"alter @vclk[pulse] = [ 0 {dvdd:g} 1 100p 100p 6.15n 12.5n ]",
                f"stop when time > {trial_start(0) - QUIET / 2:.2f}n",
                f"tran {PRINT_STEP} {end:.2f}n 0 {MAX_STEP}"]
    control += search_control(dvdd) + ["delete all", "resume"]
    for name, time in probes().items():
        for side in SIDES:
            control.append(f"meas tran {name}_{side} find v(xadc.top{side}) at={time:.2f}n")
            if reads_input(name):
                control.append(f"meas tran {name}_{side}_in find v(in{side}) at={time:.2f}n")
    control += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines + control)


def search_control(dvdd):
    """The bisection, run by ngspice between trials: each stop reads a decision and sets the next level.

    The run is stopped ahead of the first trial when it starts.
    """
    lines = [f"let level = {PRIME}", f"let low = {SEARCH[0]}", f"let high = {SEARCH[1]}"]
    for k in range(trials()):
        center = CENTER if k <= BISECTIONS else LOW_CENTER
        if k == BISECTIONS + 1:
            lines += [f"let low = level - {LOW_SPAN}", f"let high = level + {LOW_SPAN}"]
        lines += [f"let plus = {center} + level / 2", f"let minus = {center} - level / 2",
                  "alter vholdp dc = $&plus", "alter vholdn dc = $&minus",
                  "delete all", f"stop when time > {trial_read(k):.2f}n", "resume",
                  "let comparator = v(xadc.cmpbuf)",
                  f"let trial_{k}_level = level",
                  f"let trial_{k}_cmp = comparator[length(comparator) - 1]",
                  f"print trial_{k}_level trial_{k}_cmp"]
        if k > 0:
            lines += [f"if trial_{k}_cmp > {dvdd / 2:g}", "let high = level", "else", "let low = level", "end"]
        lines += ["let level = (low + high) / 2"]
    return lines


def plates_names():
    return [f"plate_{k}_{side}" for k in range(len(LEVELS)) for side in SIDES] \
        + [f"leak_{k}_{side}" for k in range(len(LEAK_INPUTS)) for side in SIDES]


def trial_names():
    return [f"trial_{k}_{what}" for k in range(trials()) for what in ("level", "cmp")]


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

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)
FAILED = re.compile(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small|failed!|no such command|is not a valid .* line, ignored"
                    r"|^\s*undefined parameter|unable to open input file|too (few|many) parameters for subcircuit|warning from checkvalid")
COUNTS = {"analysis_s": r"Total analysis time \(seconds\)\s*=\s*(\S+)", "points": r"Accepted timepoints\s*=\s*(\S+)",
          "rejected": r"Rejected timepoints\s*=\s*(\S+)", "iterations": r"Total iterations\s*=\s*(\S+)"}


def child_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    started = child_cpu()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr + f"\n* cpu_s = {child_cpu() - started:.3f}\n"
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise CharacterisationError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / (name + '.log')}")
    return log


def read_measures(text, names):
    """The named figures that a log printed; a missing or unparsed one fails."""
    found = {}
    for match in MEASURE.finditer(text):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            if match[1].lower() in names:
                raise CharacterisationError(f"garbled value for {match[1]}: {match[2]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"not measured: {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise CharacterisationError(f"not a number: {bad[0]}")
    return values


def run_counts(text):
    """The CPU time of one run and ngspice's own counts, where its rusage printed them."""
    counts = {"cpu_s": float(re.findall(r"(?m)^\* cpu_s = (\S+)", text)[-1])}
    for name, pattern in COUNTS.items():
        found = re.search(pattern, text)
        if found:
            counts[name] = float(found[1])
    return counts


# Fits

def charge(x, slope, curve):
    """Top-plate charge over the total capacitance at CENTER, for a plate x volts from CENTER."""
    return x + slope * x ** 2 / 2 + curve * x ** 3 / 3


def fit_plate_capacitance(levels, capacitances):
    """Total capacitance at CENTER in F, and its slope and curvature per volt, from one plate's small-signal capacitance at each level."""
    x = np.asarray(levels, dtype=float) - CENTER
    found = np.asarray(capacitances, dtype=float)
    if len(found) != len(x) or len(x) < 4:
        raise CharacterisationError("too few capacitance levels to fit")
    if np.any(~np.isfinite(found)) or np.any(found <= 0):
        raise CharacterisationError("a plate capacitance is not positive")
    curve, slope, total = np.polyfit(x, found, 2)
    residual = np.max(np.abs(np.polyval([curve, slope, total], x) - found)) / total
    return float(total), float(slope / total), float(curve / total), float(residual)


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
    """On-resistance and pedestal of one side over the input range, from the transient run's readings."""
    params = {}
    for k, level in enumerate(LEVELS):
        error = values[f"settled_{k}_{side}"] - values[f"settled_{k}_{side}_in"]
        if abs(error) > SETTLED_LIMIT:
            raise CharacterisationError(f"the {side} plate is {error * 1e6:.1f} uV from its input before the hold edge "
                                        f"at {level} V, so the pedestal there would hold a tracking error")
        params[f"pedestal_{k}_{side}"] = values[f"pedestal_{k}_{side}"] - level
    ron = {}
    for k in RON_LEVELS:
        before = values[f"ron_before_{k}_{side}"] - values[f"ron_before_{k}_{side}_in"]
        during = values[f"ron_during_{k}_{side}"] - values[f"ron_during_{k}_{side}_in"]
        ron[k] = (during - before) / TEST_CURRENT
        if ron[k] <= 0:
            raise CharacterisationError(f"the {side} switch read {ron[k]:.3g} ohm at {LEVELS[k]} V")
    for k in range(len(LEVELS)):
        params[f"ron_{k}_{side}"] = ron[k] if k in ron else math.sqrt(ron[k - 1] * ron[k + 1])
    return params


def fit_weights(values, side, vref, slope, curve):
    """Each group's weight on one side, from the one control that moves it, read at the decision instant and late."""
    read = lambda name: values[f"{name}_{side}"]  # noqa: E731
    weights, late = {}, {}
    for control in CONTROLS:
        for moved_side, group, sign in moves(control):
            if moved_side == side:
                before = read(f"weight_before_{control}")
                name = f"weight_{GROUPS.index(group)}_{side}"
                weights[name] = group_weight(before, read(f"weight_after_{control}"), sign * vref, slope, curve)
                late[name] = group_weight(before, read(f"weight_late_{control}"), sign * vref, slope, curve)
    missing = [g for g in range(len(GROUPS)) if f"weight_{g}_{side}" not in weights]
    if missing:
        raise CharacterisationError(f"no step moved group {GROUPS[missing[0]]} of side {side}")
    return weights, late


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


def before_spread(values, side):
    """Spread of the readings before the steps, all taken at mid-scale after QUIET."""
    befores = [values[f"weight_before_{control}_{side}"] for control in CONTROLS]
    return max(befores) - min(befores)


def decisions(values, count, dvdd):
    """The comparator's decisions, 1 where the P plate was judged higher; a level between the rails fails."""
    found = []
    for k in range(count):
        level = values[f"trial_{k}_cmp"]
        if 0.2 * dvdd < level < 0.8 * dvdd:
            raise CharacterisationError(f"trial {k} left CMP at {level:.3f} V, between the rails")
        found.append(int(level > dvdd / 2))
    return found


def bisection(levels, found, bracket, first=0):
    """The threshold that a bisection's trials bracket, numbered from first.

    Each trial must sit in the middle of the bracket that the decisions before it left, and
    the threshold is the middle of the last bracket. A search whose bracket kept one of its
    ends has not seen the threshold inside the range.
    """
    low, high = bracket
    for k, (level, decided) in enumerate(zip(levels, found), start=first):
        if abs(level - (low + high) / 2) > 1e-9:
            raise CharacterisationError(f"trial {k} sat at {level * 1e3:.4f} mV, off the middle of its bracket")
        if decided:
            high = level
        else:
            low = level
    if low == bracket[0] or high == bracket[1]:
        raise CharacterisationError(f"every decision fell on one side, so the threshold lies outside "
                                    f"{bracket[0] * 1e3:.3f} to {bracket[1] * 1e3:.3f} mV")
    return (low + high) / 2


def search_threshold(levels, found):
    """(threshold at CENTER, threshold at LOW_CENTER) from every trial, the unused first one left out."""
    if len(levels) != len(found) or len(levels) != trials():
        raise CharacterisationError(f"{len(levels)} trial levels and {len(found)} decisions, where {trials()} were run")
    split = 1 + BISECTIONS
    offset = bisection(levels[1:split], found[1:split], SEARCH, first=1)
    low = bisection(levels[split:], found[split:], (offset - LOW_SPAN, offset + LOW_SPAN), first=split)
    return offset, low


def pedestal_difference(params, difference):
    """P pedestal less N pedestal where a conversion's first decision samples, CENTER plus and minus half the difference."""
    pedestal = {side: np.interp(CENTER + sign * difference / 2, LEVELS, [params[f"pedestal_{k}_{side}"] for k in range(len(LEVELS))])
                for side, sign in (("p", 1), ("n", -1))}
    return float(pedestal["p"] - pedestal["n"])


def write_parameters(path, params):
    lines = [f"{name} {value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def characterise(folder, header, netlist, kit_cells, vref, dvdd, temperature):
    """The model's parameters, the fit's figures and each run's counts, from the runs in folder."""
    counts = {}

    def simulate(deck, name, names, simulated):
        log = run_ngspice(deck, name, folder)
        counts[name] = {"simulated_ns": simulated} | run_counts(log)
        return read_measures(log, names)

    values = simulate(converter_deck(header, netlist, kit_cells, dvdd), "converter",
                      plates_names() + measure_names() + trial_names(), run_end())
    noise_deck = block_deck(ROOT / "benches/comparator_noise.sp", header, netlist, kit_cells)
    noise_deck = "rusage all\n.endc".join(noise_deck.rsplit(".endc", 1))
    noise = simulate(noise_deck, "noise", ["input_noise_mv"], 4.0)["input_noise_mv"]
    params, figures = fit(values, noise, vref, dvdd, temperature)
    return params, figures, counts


def fit(values, noise, vref, dvdd, temperature):
    """The model's parameters and the fit's figures from the converter run's readings and the comparator's noise."""
    params, figures = {}, {}
    for side in SIDES:
        total, slope, curve, residual = fit_plate_capacitance(LEVELS, [values[f"plate_{k}_{side}"] for k in range(len(LEVELS))])
        params.update(fit_switch(values, side))
        weights, late = fit_weights(values, side, vref, slope, curve)
        params.update(weights)
        params[f"total_ff_{side}"] = total * 1e15
        params[f"slope_per_v_{side}"] = slope
        params[f"curve_per_v2_{side}"] = curve
        currents = [values[f"leak_{k}_{side}"] for k in range(len(LEAK_INPUTS))]
        params[f"leak_a_{side}"], params[f"leak_decade_v_{side}"] = fit_leak(LEAK_INPUTS, currents)

        rons = [params[f"ron_{k}_{side}"] for k in range(len(LEVELS))]
        pedestals = [params[f"pedestal_{k}_{side}"] * 1e3 for k in range(len(LEVELS))]
        figures[f"fit_ron_max_ohm_{side}"] = max(rons)
        figures[f"fit_pedestal_spread_mv_{side}"] = max(pedestals) - min(pedestals)
        figures[f"fit_total_ff_{side}"] = total * 1e15
        figures[f"fit_slope_per_v_{side}"] = slope
        figures[f"fit_capacitance_residual_ppm_{side}"] = residual * 1e6
        figures[f"fit_before_spread_uv_{side}"] = before_spread(values, side) * 1e6
        figures[f"fit_split_difference_pct_{side}"] = split_difference(params, side) * 100
        figures[f"fit_late_split_difference_pct_{side}"] = split_difference(late, side) * 100
    figures["fit_differential_split_pct"] = differential_split_difference(values) * 100

    # The model adds each side's pedestal before it compares, and the bench sets the plates
    # themselves, so the comparator's threshold on its plates is the model's offset as it is
    levels = [values[f"trial_{k}_level"] for k in range(trials())]
    offset, low = search_threshold(levels, decisions(values, trials(), dvdd))
    slope = (low - offset) / (LOW_CENTER - CENTER)
    figures["fit_offset_mv"] = offset * 1e3
    figures["fit_offset_low_mode_mv"] = low * 1e3
    figures["fit_offset_slope_mv_per_v"] = slope * 1e3
    figures["fit_threshold_mv"] = (offset - pedestal_difference(params, offset)) * 1e3
    figures["fit_noise_mv"] = noise

    params.update({
        "vref": vref,
        "temperature_c": temperature,
        "center_v": CENTER,
        "table_start_v": LEVELS[0],
        "table_step_v": LEVELS[1] - LEVELS[0],
        "table_levels": len(LEVELS),
        "comparator_offset_v": offset,
        "comparator_offset_cm_v": CENTER,
        "comparator_offset_slope": slope,
        "comparator_noise_v": noise * 1e-3,
    })
    return params, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file to write")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    pdk = os.environ.get("PDK_ROOT")
    if not header or not netlist or not pdk:
        sys.exit("characterise: SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set")
    kit_file = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    try:
        vref, dvdd, temperature = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VREF", "DVDD", "TEMP"))
    except (KeyError, ValueError):
        sys.exit("characterise: SIGNOFF_VREF, SIGNOFF_DVDD and SIGNOFF_TEMP must be set to numbers")

    try:
        params, figures, counts = characterise(Path(args.folder), header, netlist, kit_include(netlist, kit_file),
                                               vref, dvdd, temperature)
    except (CharacterisationError, ValueError, OSError) as problem:
        sys.exit(f"characterise: {problem}")
    write_parameters(args.parameters, params)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for run, found in counts.items():
        print("* " + run + ": " + ", ".join(f"{name} {value:g}" for name, value in found.items()))


if __name__ == "__main__":
    main()
