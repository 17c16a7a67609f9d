#!/usr/bin/env python3
"""Figures of the whole-converter benches, read from the waveforms that each deck writes with wrdata."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BITS = 10
CODES = 1 << BITS
WAVES = "waves.txt"
MODEL = Path(__file__).resolve().parent.parent / "model"


class MeasureError(Exception):
    """The waveforms do not hold what the figure needs."""


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name.lower(): data[:, column] for column, name in enumerate(names)}
    if "time" not in table or np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path} has no rising time column")
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"the waveforms lack {name} (only {', '.join(sorted(table))})")
    return table[name]


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == rising]
    start, end = values[edges], values[edges + 1]
    return time[edges] + (level - start) / (end - start) * (time[edges + 1] - time[edges])


def at(table, name, times):
    return np.interp(times, column(table, "time"), column(table, name))


def codes(table, vdd):
    """(DONE rise times, codes): each code read from DOUT 2 ns after DONE rises."""
    time = column(table, "time")
    done = crossings(time, column(table, "done"), vdd / 2, True)
    done = done[done + 2e-9 <= time[-1]]
    found = np.zeros(len(done), dtype=int)
    for bit in range(BITS):
        found += (at(table, f"dout{bit}", done + 2e-9) > vdd / 2).astype(int) << bit
    return done, found


def sampled_inputs(table, vdd, done):
    """The differential source voltage at the last SAMPLE fall before each DONE."""
    time = column(table, "time")
    falls = crossings(time, column(table, "sample"), vdd / 2, False)
    chosen = []
    for moment in done:
        earlier = falls[falls < moment]
        if not len(earlier):
            raise MeasureError(f"DONE at {moment * 1e9:.1f} ns follows no sampling edge")
        chosen.append(earlier[-1])
    return np.array(chosen), at(table, "vin", np.array(chosen))


def staircase(inputs, found, lsb):
    """Largest error from the best-fit line, with the untrimmed gain error and offset.

    The gain error is the full-scale range against its ideal 1024 LSB, in percent, so top-plate
    parasitics, which shrink the range, give a negative figure.
    """
    if len(found) < 3:
        raise MeasureError(f"only {len(found)} codes were read")
    clipped = [int(code) for code in found if code in (0, CODES - 1)]
    if clipped:
        raise MeasureError(f"a staircase level read {clipped[0]}, so the range is clipped")
    slope, intercept = np.polyfit(inputs, found, 1)
    error = found - (slope * inputs + intercept)
    ideal = 1 / lsb
    return {
        "code_error_lsb": float(np.max(np.abs(error))),
        "gain_error_pct": float((ideal / slope - 1) * 100),
        "offset_lsb": float(intercept - (CODES / 2 - 0.5)),
    }


def sndr_db(found, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    samples = np.asarray(found, dtype=float)
    if len(samples) < 8 or not 0 < cycles < len(samples) / 2:
        raise MeasureError(f"{len(samples)} samples can't hold {cycles} cycles")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    # rfft folds every bin but Nyquist's from both halves of the spectrum
    if len(samples) % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise MeasureError("the record holds no noise at all, which no converter gives")
    return float(10 * math.log10(signal / rest))


def sfdr_db(found, cycles):
    """Signal bin against the largest other bin, by the model's own spectrum."""
    sys.path.insert(0, str(MODEL))
    import analysis

    try:
        return analysis.sfdr_db(found, cycles)
    except analysis.AnalysisError as problem:
        raise MeasureError(str(problem)) from None


def deck_header(deck, header):
    """The corner's models and parameters, as sign-off wrote them at the top of a plain deck's run.

    A plain deck's post script is given no header file of its own, so the lines between the
    title and the deck's cells are copied out for the model's characterisation.
    """
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing, so the corner's header can't be read")
    lines = deck.read_text().splitlines()
    end = next((number for number, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"), None)
    if end is None or end < 2 or not any(line.lower().startswith(".lib ") for line in lines[1:end]):
        raise MeasureError(f"{deck} holds no header of models before its cells")
    header.write_text("\n".join(lines[1:end]) + "\n")
    return header


def model_staircase(inputs, found, lsb, folder):
    """The model's codes for the same sampled inputs, noise off, on parameters that this run characterises.

    The transistor and model codes are written side by side into staircase_codes.txt.
    """
    sys.path.insert(0, str(MODEL))
    import bench
    import run

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if not header.is_file():
        os.environ["SIGNOFF_HEADER"] = str(deck_header(folder.parent / "run.sp", folder / "header.spice"))
    try:
        parameters = bench.characterise(folder)
        binary = run.build(folder)
        model = run.levels(binary, parameters, folder, inputs, noise=False)[:, 0]
    except run.ModelError as problem:
        raise MeasureError(f"model: {problem}") from None
    figures = {f"model_{name}": value for name, value in staircase(inputs, model, lsb).items()}
    figures["model_difference_lsb"] = float(np.max(np.abs(model - np.asarray(found))))
    rows = [f"{volts:.6f} {code} {other}" for volts, code, other in zip(inputs, found, model)]
    (folder / "staircase_codes.txt").write_text("# input_v transistors model\n" + "\n".join(rows) + "\n")
    return figures, model


def conversions(table, vdd):
    """(sample fall, DONE rise) of every complete conversion."""
    done, _ = codes(table, vdd)
    starts, _ = sampled_inputs(table, vdd, done)
    return list(zip(starts, done))


def cm_drop_mv(table, vdd, lead=0.2e-9):
    """Largest fall of the top plates' common mode over a conversion, taken just before each decision."""
    time = column(table, "time")
    clock = crossings(time, column(table, "cmpclk"), vdd / 2, True)
    worst = None
    for start, end in conversions(table, vdd):
        decisions = clock[(clock > start) & (clock < end)]
        if len(decisions) != BITS:
            raise MeasureError(f"the conversion from {start * 1e9:.1f} ns has {len(decisions)} decisions, not {BITS}")
        mode = (at(table, "topp", decisions - lead) + at(table, "topn", decisions - lead)) / 2
        drop = (mode[0] - mode.min()) * 1e3
        worst = drop if worst is None else max(worst, drop)
    if worst is None:
        raise MeasureError("no conversion finished")
    return worst


def supply_dip_mv(table, vdd, before=1e-9, dvdd=None):
    """Largest fall of the analog VDD below its nominal level within the last nanosecond before each sampling
    edge (SAMPLE falling) and each decision (CMPCLK rising). SAMPLE and CMPCLK swing to DVDD."""
    time = column(table, "time")
    supply = column(table, "vdda")
    logic = vdd if dvdd is None else dvdd
    edges = np.concatenate([crossings(time, column(table, "sample"), logic / 2, False),
                            crossings(time, column(table, "cmpclk"), logic / 2, True)])
    edges = edges[edges - before >= time[0]]
    if not len(edges):
        raise MeasureError("no sampling edge or decision to look before")
    worst = 0.0
    for edge in edges:
        inside = (time > edge - before) & (time < edge)
        window = np.concatenate([supply[inside], np.interp([edge - before, edge], time, supply)])
        worst = max(worst, vdd - window.min())
    return worst * 1e3


WAKE_CODES = 3


def wake(table, vdd):
    """First code after each EN rise that follows a fall: its delay and its distance from the
    last code of the same EN-high stretch, which has settled at the input present after the wake.

    The input may step while EN is low, so the code before the power-down says nothing about
    a stale sample; the stretch's own last code does. Each stretch must hold three codes.
    """
    time = column(table, "time")
    enable = column(table, "en")
    rises = crossings(time, enable, vdd / 2, True)
    falls = crossings(time, enable, vdd / 2, False)
    done, found = codes(table, vdd)
    delays, errors = [], []
    for rise in rises:
        if not np.any(falls < rise):
            continue
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        stretch = found[(done > rise) & (done < end)]
        if len(stretch) < WAKE_CODES:
            raise MeasureError(f"the wake at {rise * 1e9:.1f} ns has {len(stretch)} codes before EN falls "
                               f"or the run ends, fewer than {WAKE_CODES}")
        delays.append((done[done > rise][0] - rise) * 1e9)
        errors.append(abs(int(stretch[0]) - int(stretch[-1])))
    if not delays:
        raise MeasureError("EN never fell and rose again")
    low = np.minimum(column(table, "topp"), column(table, "topn")).min()
    return {"first_code_ns": max(delays), "first_code_error_lsb": max(errors), "lowest_top_v": float(low)}


BEHIND = "XSPICE time is behind vtime"
BEHIND_TIME = re.compile(r"^\s*(XSPICE|Cosim)\s+([-+0-9.eE]+)\s*$")


def xspice_behind(text):
    """(count, largest gap in s) of d_cosim's rejected-step messages in an ngspice log.

    d_cosim can't roll its logic back when ngspice rejects a step, and says so with the two
    times on the next lines. Each message must carry both, or the log is not understood.
    """
    lines = text.splitlines()
    count, largest = 0, 0.0
    for number, line in enumerate(lines):
        if BEHIND not in line:
            continue
        times = {}
        for following in lines[number + 1:number + 3]:
            found = BEHIND_TIME.match(following)
            if found:
                times[found[1]] = float(found[2])
        if set(times) != {"XSPICE", "Cosim"}:
            raise MeasureError(f"line {number + 1} of the log reports d_cosim behind without both times")
        count += 1
        largest = max(largest, times["Cosim"] - times["XSPICE"])
    return count, largest


def log_figures(path):
    """The d_cosim figures of a run's ngspice log, which must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so d_cosim's messages can't be counted")
    count, largest = xspice_behind(path.read_text(errors="replace"))
    return {"xspice_behind_count": count, "xspice_behind_max_ps": largest * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=("staircase", "sine", "cmdrop", "wakeup"))
    parser.add_argument("--waves", default=None, help="wrdata file (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--dvdd", type=float, default=None, help="logic supply, the swing of DONE, DOUT, SAMPLE "
                        "and CMPCLK (default: $SIGNOFF_DVDD)")
    parser.add_argument("--vref", type=float, default=None, help="reference (default: $SIGNOFF_VREF)")
    parser.add_argument("--cycles", type=int, default=3, help="sine cycles in the record")
    parser.add_argument("--model", action="store_true", help="staircase: also characterise and run the model")
    parser.add_argument("--log", default=None, help="ngspice log (default: run.log beside the waveforms)")
    args = parser.parse_args(argv)
    try:
        waves = args.waves or Path(os.environ["SIGNOFF_DIR"]) / WAVES
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        dvdd = args.dvdd if args.dvdd is not None else float(os.environ["SIGNOFF_DVDD"])
        vref = args.vref if args.vref is not None else float(os.environ["SIGNOFF_VREF"])
    except KeyError as missing:
        print(f"error: {missing} is not set and no option gives it", file=sys.stderr)
        return 2
    try:
        table = read_table(waves)
        if args.figure == "staircase":
            done, found = codes(table, dvdd)
            _, inputs = sampled_inputs(table, dvdd, done)
            figures = staircase(inputs, found, 2 * vref / CODES)
            figures["levels"] = len(found)
            figures["vdd_dip_mv"] = supply_dip_mv(table, vdd, dvdd=dvdd)
            if args.model:
                folder = Path(os.environ.get("SIGNOFF_DIR", Path(waves).parent)) / "model"
                model_figures, model = model_staircase(inputs, found, 2 * vref / CODES, folder)
                figures.update(model_figures)
                print("model codes: " + " ".join(str(code) for code in model))
        elif args.figure == "sine":
            _, found = codes(table, dvdd)
            figures = {"sndr_db": sndr_db(found, args.cycles), "sfdr_db": sfdr_db(found, args.cycles),
                       "samples": len(found)}
        elif args.figure == "cmdrop":
            figures = {"cm_drop_mv": cm_drop_mv(table, dvdd)}
        else:
            figures = wake(table, dvdd)
        figures.update(log_figures(args.log or Path(waves).parent / "run.log"))
        if args.figure in ("staircase", "sine"):
            print("codes: " + " ".join(str(code) for code in found))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
