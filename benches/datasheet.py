#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the records in build/record (make datasheet)."""

import argparse
import csv
import io
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import adc_measure  # noqa: E402
import analysis  # noqa: E402
import bench as model_bench  # noqa: E402
import characterise  # noqa: E402
import record  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLE_RATE = 5e6
CYCLES_PER_CONVERSION = 16
CLOCK = SAMPLE_RATE * CYCLES_PER_CONVERSION
BITS = 10
UNIT_SIGMA = 0.005
BOLTZMANN = 1.380649e-23
PLAIN_UNITS = sum(int(group) for group in characterise.GROUPS if group.isdigit())

# The make target that writes each record, and its section of doc/corners.md
MADE_BY = {
    "corners": ("make corners", "Corners"),
    "model": ("make model", "Model, long records"),
    "model_mc": ("make model", "Model, mismatch"),
    "mc": ("make mc", "Mismatch, whole converter"),
    "weights": ("make mc", "Mismatch, unit capacitors"),
}

# What each bench simulates. The netlist column of values.csv does not say, so it goes by bench.
SOURCES = {
    "model": "model",
    "staircase": "extracted",
    "sine": "extracted",
    "cmdrop": "extracted",
    "wakeup": "extracted",
    "powerdown": "extracted",
    "power": "extracted",
    "weights": "extracted",
    "bootstrap": "schematic",
    "comparator": "schematic",
    "comparator_noise": "schematic",
    "comparator_offset": "schematic",
    "flow": "routed layout (OpenROAD)",
    "logic": "RTL and gate-level simulation",
}

# Power budget at 5 MS/s and typical, in uW
ANALOG_BUDGET = [("the CDAC's reference charge", 20), ("the drivers, level shifters and comparator", 20), ("the bootstraps", 10)]
LOGIC_BUDGET = 100

PLOT_SIZE = (6.0, 4.0)
PLOT_DPI = 100
WHERE = re.compile(r"^(?P<corner>\w+)(?P<changes>(?: [\w.]+=\S+)*)(?: sample (?P<sample>\d+))?$")
HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    """A record or file that the datasheet needs is missing or unreadable."""


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def walden_fj(total_mw, enob):
    """Walden figure of merit in fJ per conversion step: P / (2^ENOB fs)."""
    if not (math.isfinite(total_mw) and math.isfinite(enob)) or total_mw <= 0 or enob <= 0:
        raise DatasheetError(f"no figure of merit from {total_mw:g} mW and {enob:g} effective bits")
    return total_mw * 1e-3 / (2 ** enob * SAMPLE_RATE) * 1e15


# input absolute maximum, each side; the bootstrap bench sweeps the input out to both ends
ABSOLUTE_MINIMUM = -0.05
ABSOLUTE_MAXIMUM = 1.25


# Records

@dataclass
class Value:
    row: str
    corner: str
    changes: str
    sample: int | None
    value: float
    unit: str


def read_values(path):
    """Every line of a values.csv that signoff wrote; a line that can't be read fails."""
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [word.strip() for word in lines[0]] != HEADER:
        raise DatasheetError(f"{shown(path)} does not begin with the header {','.join(HEADER)}")
    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{shown(path)}:{line_number} has {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, _ = (word.strip() for word in fields)
        match = WHERE.match(where)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{shown(path)}:{line_number} has the value '{text}', which is not a number") from None
        if not name or not match or not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}:{line_number} can't be read: {','.join(fields)}")
        sample = int(match["sample"]) if match["sample"] else None
        values.append(Value(name, match["corner"], match["changes"].strip(), sample, value, unit))
    return values


def figures_in(text):
    figures = {}
    for line in text.splitlines():
        match = record.FIGURE.match(line)
        if match:
            figures[match["name"]] = float(match["value"])
    return figures


def command_of(folder, section, document, target):
    """The command that made a record: its command.txt, else the command above its section of doc/corners.md."""
    kept = folder / "command.txt"
    if kept.is_file() and kept.read_text().strip():
        return kept.read_text().strip().splitlines()[0]
    if document.is_file():
        for part in re.split(r"(?m)^(?=## )", document.read_text()):
            if part.startswith(f"## {section}\n"):
                found = re.search(r"(?m)^`(signoff sim [^`]+)`\s*$", part)
                if found:
                    return found[1]
    raise DatasheetError(f"no command is recorded for {shown(folder)} (no command.txt, no section '{section}' "
                         f"in {shown(document)}): run `{target}`")


def verdicts_of(folder, target):
    """Each row's status from the 'row NAME, STATUS: ...' lines that the record's sign-off run printed."""
    report = folder / "report.txt"
    if not report.is_file():
        raise DatasheetError(f"{shown(report)} is missing, so the rows have no verdict: run `{target}` again")
    verdicts = {}
    for number, line in enumerate(report.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        found = record.parse_rows(line)
        if not found:
            raise DatasheetError(f"{shown(report)}:{number} is not a row line: {line}")
        name, status, _ = found[0]
        verdicts[name] = status
    return verdicts


class Record:
    def __init__(self, records, name, document):
        self.name = name
        self.folder = Path(records) / name
        self.target, section = MADE_BY[name]
        values = self.folder / "spec" / "values.csv"
        if not values.is_file():
            raise DatasheetError(f"the record {shown(self.folder)} is missing: run `{self.target}` first")
        self.values = read_values(values)
        self.command = command_of(self.folder, section, document, self.target)
        self.verdicts = verdicts_of(self.folder, self.target)

    def run_folder(self, bench, point):
        return self.folder / "spec" / bench / point.replace(" ", "_").replace("=", "_")

    def figures(self, bench, point="tt", names=()):
        """The "name = number" lines of one run's logs; each name asked for must be there."""
        folder = self.run_folder(bench, point)
        found = {}
        for log in ("command.log", "run.log", "post.log"):
            if (folder / log).is_file():
                found.update(figures_in((folder / log).read_text(errors="replace")))
        missing = [name for name in names if name not in found]
        if missing:
            raise DatasheetError(f"{shown(folder)} holds no {', '.join(missing)}: run `{self.target}` again")
        return found

    def file(self, *parts):
        path = self.folder.joinpath("spec", *parts)
        if not path.is_file():
            raise DatasheetError(f"{shown(path)} is missing: run `{self.target}` again")
        return path

    def codes(self, *parts):
        path = self.file(*parts)
        words = path.read_text().split()
        if not words or not all(word.isdigit() for word in words):
            raise DatasheetError(f"{shown(path)} is not one integer code a line: run `{self.target}` again")
        return np.array([int(word) for word in words])

    def samples(self, bench, corner="tt"):
        folders = (self.folder / "spec" / bench).glob(f"{corner}_sample_*")
        return sorted(int(folder.name.rsplit("_", 1)[1]) for folder in folders if folder.name.rsplit("_", 1)[1].isdigit())


def load(records, names, document):
    return {name: Record(records, name, document) for name in names}


def run_line(records, *names):
    runs = [records[name] for name in names]
    if len(runs) == 1:
        return f"Run: `{runs[0].command}` (`{runs[0].target}`)."
    return "Runs: " + "; ".join(f"{run.name}, `{run.command}` (`{run.target}`)" for run in runs) + "."


# Rows

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}{unit}")
    return " and ".join(parts)


def worst(row, values):
    """The value furthest towards the row's limit."""
    if not values:
        return None
    if "max" in row:
        return max(values, key=lambda value: value.value)
    if "min" in row:
        return min(values, key=lambda value: value.value)
    raise DatasheetError(f"row {row['name']} has no limit")


def source_of(row):
    bench, figure = row["figure"].split(".", 1)
    if bench == "staircase" and figure.startswith("model_"):
        return "model against extracted"
    return SOURCES.get(bench, "not known")


def record_of(row, records):
    bench = row["figure"].split(".", 1)[0]
    if bench == "model":
        return records["model_mc"] if row.get("samples") else records["model"]
    if bench == "weights":
        return records["weights"]
    return records["corners"]


def row_values(row, records):
    """(record, values) of one row: the model's corner figures from its long records, the rest from values.csv."""
    bench, figure = row["figure"].split(".", 1)
    found = record_of(row, records)
    if bench == "model" and not row.get("samples"):
        values = []
        for corner in CORNERS:
            figures = found.figures("model_long", corner)
            if figure in figures:
                values.append(Value(row["name"], corner, "", None, figures[figure], row.get("unit", "")))
        return found, values
    sampled = bool(row.get("samples"))
    return found, [value for value in found.values if value.row == row["name"] and (value.sample is not None) == sampled]


NO_VERDICT = "no verdict in that run"


def verdict(row, found):
    """The row's status as the sign-off run that made the record printed it, never our own judgement."""
    status = found.verdicts.get(row["name"])
    if status is None:
        return NO_VERDICT
    return status + (" (stretch)" if row.get("stretch") and "stretch" not in status else "")


def corner_cell(row, values, corner):
    here = [value for value in values if value.corner == corner]
    if not here:
        return ""
    if row.get("samples"):
        found = worst(row, here)
        text = f"{number(found.value)}, worst of {len(here)} seeds"
    else:
        text = " / ".join(number(value.value) for value in sorted(here, key=lambda value: value.changes))
    if row.get("corners") and corner not in row["corners"]:
        return f"({text})"
    return text


def about(row):
    text = row.get("about") or row["name"]
    changes = [f"{name} = {' / '.join(number(item) for item in values)}" for name, values in row.get("at", {}).items()]
    text = text.split(";")[0]
    return text + (f", at {', '.join(changes)}" if changes else "")


def rows_table(rows, records):
    lines, labels, statuses = [], [], []
    for row in rows:
        found, values = row_values(row, records)
        status = verdict(row, found)
        statuses.append((row, status))
        labels.append(found.name)
        lines.append([about(row), limit_text(row), *[corner_cell(row, values, corner) for corner in CORNERS],
                      status, source_of(row), found.name])
    header = ["Figure", "Limit", *CORNERS, "Status", "Source", "Run"]
    return table(header, lines), list(dict.fromkeys(labels)), statuses


def spec_rows(path):
    return tomllib.loads(path.read_text()).get("spec", [])


# Plots

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=PLOT_SIZE, dpi=PLOT_DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    # A 64-colour palette keeps each plot well under 60 kB, and no metadata keeps it byte-stable
    figure.tight_layout()
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=PLOT_DPI)
    plt.close(figure)
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(image).convert("RGB").quantize(colors=64).save(path, optimize=True)


def record_cycles(name, points):
    scale = points // 8192
    if scale < 1 or points != 8192 * scale:
        raise DatasheetError(f"a record of {points} codes is not a multiple of 8192")
    return model_bench.RECORDS[name] * scale + scale - 1


def plot_spectrum(codes, name, title, path):
    cycles = record_cycles(name, len(codes))
    power = analysis.spectrum_dbfs(codes)
    frequency = np.arange(len(power)) * SAMPLE_RATE / len(codes) / 1e6
    figure, (axes,) = new_figure()
    axes.plot(frequency[1:], power[1:], linewidth=0.4, color="tab:blue")
    axes.plot(frequency[cycles], power[cycles], "o", color="tab:red", markersize=3)
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    save(figure, path)
    return cycles * SAMPLE_RATE / len(codes)


def plot_linearity(curves, path):
    # An envelope rather than 20 overlaid traces, which would take the PNG past 100 kB
    figure, (top, bottom) = new_figure(2)
    for axes, index, color in ((top, 0, "tab:blue"), (bottom, 1, "tab:green")):
        stack = np.array([curve[index] for curve in curves])
        codes = np.arange(1, stack.shape[1] + 1)
        axes.fill_between(codes, stack.min(axis=0), stack.max(axis=0), color=color, linewidth=0, step="mid")
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("Code")
    bottom.set_xlim(0, 1 << BITS)
    top.set_title(f"Model, tt, {len(curves)} mismatch seeds", fontsize=10)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(figure, path)


def common_mode(waves, vdd, lead=0.2e-9):
    """The top plates' common mode over the conversion with the largest drop, and its decision instants.

    As in adc_measure.cm_drop_mv, each decision is read just before the comparator clock rises.
    """
    time = adc_measure.column(waves, "time")
    clock = adc_measure.crossings(time, adc_measure.column(waves, "cmpclk"), vdd / 2, True)
    chosen = None
    for start, end in adc_measure.conversions(waves, vdd):
        decisions = clock[(clock > start) & (clock < end)]
        mode = (adc_measure.at(waves, "topp", decisions - lead) + adc_measure.at(waves, "topn", decisions - lead)) / 2
        drop = (mode[0] - mode.min()) * 1e3
        if chosen is None or drop > chosen[0]:
            chosen = (drop, start, end, decisions - lead, mode)
    if chosen is None:
        raise DatasheetError("the cmdrop waves hold no complete conversion")
    return chosen


def plot_common_mode(waves, vdd, path):
    drop, start, end, decisions, mode = common_mode(waves, vdd)
    time = adc_measure.column(waves, "time")
    inside = (time > start - 50e-9) & (time < end + 5e-9)
    level = (adc_measure.column(waves, "topp")[inside] + adc_measure.column(waves, "topn")[inside]) / 2
    figure, (axes,) = new_figure()
    axes.plot((time[inside] - start) * 1e9, level, linewidth=0.8, color="tab:blue", label="(TOPP + TOPN) / 2")
    axes.plot((decisions - start) * 1e9, mode, "o", color="tab:red", markersize=4, label="just before each decision")
    axes.set_xlabel("Time from the sampling edge (ns)")
    axes.set_ylabel("Common mode (V)")
    axes.set_title(f"Top plates, extracted CDAC, tt: {drop:.1f} mV over the conversion", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3)
    save(figure, path)
    return drop


def read_staircase(path):
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            rows.append((float(words[0]), int(words[1]), int(words[2])))
        except ValueError:
            raise DatasheetError(f"{shown(path)}:{line_number} is not 'input_v transistors model'") from None
    if len(rows) < 3:
        raise DatasheetError(f"{shown(path)} holds too few levels")
    return np.array(rows)


def plot_staircase(rows, path):
    volts, transistors, model = rows[:, 0], rows[:, 1], rows[:, 2]
    figure, (top, bottom) = new_figure(2)
    top.plot(volts, transistors, "o", markersize=4, color="tab:blue", label="transistors, extracted CDAC")
    top.plot(volts, model, "x", markersize=5, color="tab:red", label="model, noise off")
    top.set_ylabel("Code")
    top.legend(fontsize=8, loc="upper left")
    bottom.plot(volts, model - transistors, "s-", markersize=3, linewidth=0.8, color="tab:purple")
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_ylabel("Model - transistors (LSB)")
    bottom.set_xlabel("Differential input (V)")
    top.set_title(f"{len(rows)}-level staircase, tt", fontsize=10)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(figure, path)


# Sections

def corner_table(names, labels, figures):
    rows = [[labels.get(name, f"`{name}`"), *[number(figures[corner][name]) for corner in CORNERS]] for name in names]
    return table(["Figure", *CORNERS], rows)


def seed_figures(found, bench, names, corner="tt"):
    """{seed: figures} of every seed at corner whose log printed all of names."""
    kept = {}
    for seed in found.samples(bench, corner):
        figures = found.figures(bench, f"{corner} sample {seed}")
        if all(name in figures for name in names):
            kept[seed] = figures
    return kept


class Datasheet:
    def __init__(self, records, document, plots, folder):
        self.records = records
        self.folder = folder
        self.document = Path(document)
        self.plots = Path(plots)
        corners = tomllib.loads((ROOT / "signoff/corners.toml").read_text())["corner"]
        self.corners = {entry["name"]: entry for entry in corners}
        self.vref = float(self.corners["tt"]["params"]["vref"])
        self.rows = spec_rows(ROOT / "signoff/jorsa.limits.toml") + spec_rows(ROOT / "signoff/jorsa.toml")
        self.statuses = []

    def limit(self, name):
        """A row's limit in words, as its row states it."""
        for row in self.rows:
            if row["name"] == name:
                return limit_text(row)
        raise DatasheetError(f"there is no row {name}")

    def plot_path(self, name):
        return self.plots / name

    def figure(self, name, alt, caption):
        link = os.path.relpath(self.plots / name, self.document.parent)
        return f"![{alt}]({link})\n\n*{caption}*"

    def write(self):
        parts = [
            f"Generated by `benches/datasheet.py` (`make datasheet`) from the records in `{shown(self.folder)}`; do not edit.",
            self.introduction(),
            self.key_figures(),
            self.ports(),
            self.timing(),
            self.power(),
            self.changes(),
            self.model(),
            self.cdac(),
            self.open_items(),
        ]
        self.document.parent.mkdir(parents=True, exist_ok=True)
        self.document.write_text("\n\n".join(part.strip() for part in parts) + "\n")

    def introduction(self):
        return f"""# Jorsa

Jorsa is a {BITS}-bit, {SAMPLE_RATE / 1e6:g} MS/s differential SAR ADC hard macro on IHP SG13G2 at 1.2 V. It digitises the laser-bias, photodiode and temperature monitor voltages of an optical-link transceiver, and it powers down between bursts. The input is sampled on the top plates of a capacitor DAC that switches monotonically, with its three largest groups split in halves so that the comparator's common mode barely moves. A StrongARM comparator makes the decisions, and a SystemVerilog SAR register runs one conversion in {CYCLES_PER_CONVERSION} cycles of an {CLOCK / 1e6:g} MHz clock. Full scale is {2 * self.vref:g} V differential peak to peak, set by a {self.vref:g} V reference.

Every figure here is marked with what was simulated. "Model" is the real-number model, characterised at the same corner. "Schematic" is a block's transistor netlist. The whole-converter benches (staircase, sine, cmdrop, wakeup, powerdown and power) simulate the CDAC as its extracted layout and the other blocks as schematics, and are marked "extracted". The routed logic's figures come from its OpenROAD layout, and the logic's checks from RTL and gate-level simulation. Below each table is the command of the run that made it."""

    # Key figures

    def key_figures(self):
        text, labels, statuses = rows_table(spec_rows(ROOT / "signoff/jorsa.limits.toml"), self.records)
        design, design_labels, design_statuses = rows_table(spec_rows(ROOT / "signoff/jorsa.toml"), self.records)
        self.statuses = statuses + design_statuses
        return f"""## Key figures

The rows below are the specification's, with its limits. A binding row holds at tt, ss_cold and ff_hot unless it names its corners, and a figure in parentheses lies outside the row's own corners and is not judged. A sampled row gives the worst of its fixed mismatch seeds. Stretch rows gate nothing. Each status is the one that the sign-off run named in the last column printed for that row, and a row that run did not judge shows its figures and limit only. The model's figures at the three corners come from its long records, and its sampled rows from the sign-off model bench (see the model section).

{text}

{run_line(self.records, *labels)}

The project adds rows of its own for the blocks and the logic:

{design}

{run_line(self.records, *design_labels)}"""

    # Ports and timing

    def ports(self):
        return f"""## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | analog in | 0 to {self.vref:g} V each around a {self.vref / 2:g} V common mode, driven through 200 ohm per side |
| VREF | supply | reference, {self.vref:g} V at every corner, which also supplies the bottom-plate drivers |
| VDD, VSS | supply | analog, 1.08 to 1.32 V, decoupled on chip |
| DVDD, DVSS | supply | the logic and the kit cells that it drives, same range as VDD, on pins of their own so that the logic's clock-edge current does not reach the comparator, bootstraps and level shifters |
| CLK | in | {CLOCK / 1e6:g} MHz |
| EN | in | high to convert, low for power-down; asynchronous |
| DOUT[9:0] | out | offset binary, 0 at negative full scale |
| DONE | out | high for one CLK cycle when DOUT holds a new code |

DOUT clears as soon as EN falls, because every register is held in reset while EN is low. A controller must therefore capture DOUT while DONE is high. A DOUT of 0 read after EN has fallen is the reset value, not a reading of negative full scale.

INP and INN each have an absolute maximum of {ABSOLUTE_MINIMUM:g} to {ABSOLUTE_MAXIMUM:g} V, at any supply from 1.08 to 1.32 V and any temperature from -40 to 85 C. Within it every terminal pair of the bootstrapped switch stays at or below 1.55 V, 50 mV inside the 1.6 V that the kit's sg13_lv devices allow, and the bootstrap rows hold that figure. An input beyond it can overstress the switch's stress-relief device at the hold edge."""

    def timing(self):
        corners = self.records["corners"]
        wake = [value for value in corners.values if value.row == "wake_time"]
        if not wake:
            raise DatasheetError(f"{shown(corners.folder)} holds no wake_time row: run `{corners.target}`")
        log = corners.run_folder("logic", "tt") / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{shown(log)} is missing: run `{corners.target}`")
        clocks = [int(found) for found in re.findall(r"first DONE after (\d+) clocks", log.read_text(errors="replace"))]
        if not clocks:
            raise DatasheetError(f"{shown(log)} holds no wake trial: run `{corners.target}` again")
        slowest = worst({"max": 0}, wake)
        return f"""## Timing

One conversion takes {CYCLES_PER_CONVERSION} cycles of CLK, which gives {SAMPLE_RATE / 1e6:g} MS/s at {CLOCK / 1e6:g} MHz. The comparator evaluates while CLK is low, the decision latch of that bit is open only in that low phase and closes on the rising edge, and the CDAC settles while CLK is high.

| Cycle | Action |
|---|---|
| 0 to 3 | SAMPLE high, the top plates track the input, the bottom plates sit at their start levels |
| 4 | SAMPLE falls on the rising edge, and the MSB is decided while CLK is low |
| 5 to 13 | one group switches after each rising edge, and the next bit is decided |
| 14 | DOUT holds the new code and DONE is high |
| 15 | the bottom plates return to their start levels |

EN is asynchronous. CLK is ANDed with EN at the pin, and a two-flop synchroniser behind that gate, cleared by EN, holds every other register in reset until it releases. The first DONE therefore rises {min(clocks)} to {max(clocks)} CLK edges after EN, depending on where in the cycle EN rises ({len(clocks)} trials of the logic test, RTL). On transistors the first code is out {number(slowest.value)} ns after EN at worst ({slowest.corner}, wakeup bench, extracted), against the specification's {self.limit('wake_time').removeprefix('at most ')}.

{run_line(self.records, "corners")}"""

    # Power

    def power(self):
        corners = self.records["corners"]
        names = ["vdd_mw", "vref_mw", "dvdd_mw", "logic_clock_mw", "logic_sequential_mw", "logic_combinational_mw",
                 "logic_leakage_mw", "logic_conditional_mw", "analog_mw", "logic_mw", "total_mw"]
        figures = corners.figures("power", "tt", names)
        micro = {name: figures[name] * 1e3 for name in names}
        enob = self.records["model"].figures("model_long", "tt", ["enob"])["enob"]
        merit = walden_fj(figures["total_mw"], enob)
        opensta = "routed layout (OpenSTA, gate-level activity)"
        parts = [
            ("VDD: comparator, bootstraps and level-shifter inputs", "vdd_mw", "extracted"),
            ("VREF: CDAC charge, drivers and level-shifter latches", "vref_mw", "extracted"),
            ("DVDD: kit cells between the logic and the analog blocks", "dvdd_mw", "extracted"),
            ("Logic, clock tree and clock gates", "logic_clock_mw", opensta),
            ("Logic, flops and latches", "logic_sequential_mw", opensta),
            ("Logic, gates", "logic_combinational_mw", opensta),
        ]
        split = table(["Part", "Power at tt (uW)", "Source"],
                      [[label, number(micro[name]), source] for label, name, source in parts]
                      + [["Total", number(micro["total_mw"]), ""]])
        analog_budget = sum(value for _, value in ANALOG_BUDGET)
        analog_plan = ", ".join(f"{value} uW for {label}" for label, value in ANALOG_BUDGET[:-1])
        analog_plan += f" and {ANALOG_BUDGET[-1][1]} uW for {ANALOG_BUDGET[-1][0]}"
        budget = table(["Group", "Plan (uW)", "Measured at tt (uW)"], [
            ["Analog: VDD, VREF and the kit cells on DVDD", str(analog_budget), number(micro["analog_mw"])],
            [f"Logic at {CLOCK / 1e6:g} MHz with its clock tree", str(LOGIC_BUDGET), number(micro["logic_mw"])],
            ["Total", str(analog_budget + LOGIC_BUDGET), number(micro["total_mw"])],
        ])
        short = {"vdd_mw": "VDD", "vref_mw": "VREF", "dvdd_mw": "DVDD's kit cells",
                 "logic_clock_mw": "the logic's clock tree", "logic_sequential_mw": "the logic's flops and latches",
                 "logic_combinational_mw": "the logic's other gates"}
        largest = max(short, key=lambda name: micro[name])
        return f"""## Power

The power bench runs the whole converter at tt over six conversions of a -1 dBFS sine near fs/10 and averages each supply, with the CDAC extracted and the logic in d_cosim, where it draws nothing. The logic's figure comes from OpenSTA on the routed layout, with the switching activity of a gate-level simulation of that layout converting the same sine around the ideal model. OpenSTA splits it into its clock tree with the clock gates, its flops and latches with their clock pins, and its other gates. The leakage of the logic, {number(micro['logic_leakage_mw'])} uW, is in those parts.

{split}

{budget}

The plan's analog budget is made of {analog_plan}. The specification's limit on the total is {self.limit('power').removeprefix('at most ')}. The largest part is {short[largest]}, {number(micro[largest])} uW.

OpenSTA adds each input pin's internal-power group without a `when` condition on top of the pin's conditional groups, where the Liberty means it as the default for states that no condition covers. The kit's flops and latches have both for most pins, so OpenSTA counts their clock-pin energy about twice. The figures above keep OpenSTA's own count. With those default groups left out, the logic takes {number(micro['logic_conditional_mw'])} uW, which is the figure to compare with the routed logic on transistors.

The Walden figure of merit, P / (2^ENOB fs), is {number(merit)} fJ per conversion step. It takes the total power above and the model's effective bits at tt ({number(enob)} bits, from the long record near fs/10 in the model section), since no transistor run is long enough to give the effective bits.

{run_line(self.records, "corners", "model")}

With EN low and CLK running the macro draws the currents below (powerdown bench, the routed logic on transistors, clock tree and tie cells included, extracted CDAC). The specification holds their sum to {self.limit('powerdown_current').removeprefix('at most ')}.

{self.powerdown_table()}

{run_line(self.records, "corners")}"""

    def powerdown_table(self):
        corners = self.records["corners"]
        points = [value for value in corners.values if value.row == "powerdown_current"]
        if not points:
            raise DatasheetError(f"{shown(corners.folder)} holds no powerdown_current row: run `{corners.target}`")
        order = lambda value: (CORNERS.index(value.corner) if value.corner in CORNERS else len(CORNERS), value.changes)  # noqa: E731
        rows = []
        for value in sorted(points, key=order):
            where = f"{value.corner} {value.changes}".strip()
            figures = corners.figures("powerdown", where, ["vdd_current_ua", "dvdd_current_ua", "vref_current_ua"])
            rows.append([value.corner, value.changes.replace("vdd=", "") + " V", number(figures["vdd_current_ua"]),
                         number(figures["dvdd_current_ua"]), number(figures["vref_current_ua"]), number(value.value)])
        return table(["Corner", "VDD and DVDD", "VDD (uA)", "DVDD (uA)", "VREF (uA)", "Sum (uA)"], rows)

    # Changes from the published design

    def changes(self):
        corners = self.records["corners"]
        weights = self.records["weights"]
        stairs = {corner: corners.figures("staircase", corner, ["gain_error_pct", "offset_lsb"]) for corner in CORNERS}
        seeds = seed_figures(self.records["mc"], "staircase", ["gain_error_pct", "offset_lsb", "code_error_lsb"])
        if not seeds:
            raise DatasheetError(f"no seed of {shown(self.records['mc'].folder)} printed its figures: run `make mc`")
        array = weights.figures("weights", "tt", ["array_p_ff", "array_n_ff", "parasitic_p_vss_ff", "parasitic_n_vss_ff",
                                                  "c_p1_ff", "c_n1_ff", "worst_error_lsb"])
        cmdrop = sorted((value for value in corners.values if value.row == "cm_drop" and value.corner in CORNERS),
                        key=lambda value: CORNERS.index(value.corner))
        if not cmdrop:
            raise DatasheetError(f"{shown(corners.folder)} holds no cm_drop row: run `{corners.target}`")
        boot = {corner: corners.figures("bootstrap", corner, ["ron_ohm", "relief_vds_v", "max_terminal_v", "waived_gate_bulk_v"])
                for corner in CORNERS}
        model_dnl = [value for value in self.records["model_mc"].values if value.row == "dnl" and value.sample is not None]

        lsb_mv = 2 * self.vref / (1 << BITS) * 1e3
        hot = float(self.corners["ff_hot"]["temp"])
        side = min(array["array_p_ff"], array["array_n_ff"]) + min(array["parasitic_p_vss_ff"], array["parasitic_n_vss_ff"])
        kt_c = math.sqrt(2 * BOLTZMANN * (hot + 273.15) / (side * 1e-15)) * 1e6
        moving = (1 << (BITS - 1)) - 1
        sigma_dnl = math.sqrt(moving) * UNIT_SIGMA
        drop_design = self.vref / 2 * PLAIN_UNITS / (1 << (BITS - 1)) * 1e3

        def span(name):
            found = [figures[name] for figures in seeds.values()]
            return f"{number(min(found))} to {number(max(found))}"

        gains = ", ".join(f"{number(stairs[corner]['gain_error_pct'])} % at {corner}" for corner in CORNERS)
        offsets = " / ".join(number(stairs[corner]["offset_lsb"]) for corner in CORNERS)
        drops = ", ".join(f"{number(value.value)} mV at {value.corner}" for value in cmdrop)
        rons = ", ".join(f"{number(boot[corner]['ron_ohm'])} ohm at {corner}" for corner in CORNERS)
        terminal = max(CORNERS, key=lambda corner: boot[corner]["max_terminal_v"])
        relief = max(CORNERS, key=lambda corner: boot[corner]["relief_vds_v"])
        waived = max(boot[corner]["waived_gate_bulk_v"] for corner in CORNERS)
        dnl_text = ""
        if model_dnl:
            dnl_text = (f" The model's worst DNL over its {len(model_dnl)} mismatch seeds is "
                        f"{number(worst({'max': 0}, model_dnl).value)} LSB (model).")

        return f"""## Changes from the published design

Jorsa follows the monotonic capacitor switching of Liu et al. ("A 10-bit 50-MS/s SAR ADC with a monotonic capacitor switching procedure", IEEE JSSC 45(4), 2010), moved to sg13_lv devices at 1.2 V and {SAMPLE_RATE / 1e6:g} MS/s. What changed, and why, is set out below.

### Full scale and gain

Full scale is {2 * self.vref:g} V differential peak to peak, twice the {self.vref:g} V reference, so one LSB is {lsb_mv:.2f} mV. The top-plate parasitic (switch junction, comparator gate and wiring) shares the sampled charge with the array and shrinks the range by Ct / (Ct + Cp). We neither trim nor calibrate it and report the gain error as it is: {gains}, with offsets of {offsets} LSB at tt / ss_cold / ff_hot (32-level staircase, extracted). Over {len(seeds)} mismatch seeds at tt the gain error spans {span('gain_error_pct')} % and the offset {span('offset_lsb')} LSB (extracted). The extracted array alone adds {number(array['parasitic_p_vss_ff'])} fF from each top plate to VSS.

{run_line(self.records, "corners", "mc", "weights")}

### Split capacitor halves

With plain monotonic switching only the higher side ever falls, so the top plates' common mode drops by about half the reference over a conversion, and the comparator sees a different input common mode at every decision. Jorsa splits its three largest groups (128, 64 and 32 units) into halves a and b, as in the divided-capacitor DAC of the UIS thesis on a 28 nm SAR (Design of an Analog to Digital Converter in a 28 nm CMOS Process, section 3.3.1). While tracking, the a halves, the plain groups and the fixed unit sit at VREF and the b halves at VSS. On a decision the higher side's a half falls while the lower side's b half rises, which keeps the differential step and leaves the common mode in place. Only the six plain groups ({PLAIN_UNITS} units) move it, by VREF / 2 x {PLAIN_UNITS} / 512 = {drop_design:.1f} mV before the parasitic's attenuation. The cmdrop bench measures {drops} (extracted), against the specification's {self.limit('cm_drop').removeprefix('at most ')}.

{run_line(self.records, "corners")}

### Unit capacitor

The unit is a cap_cmim of 2 x 2 um, and every unit is its own instance so that each draws its own mismatch. Matching, not noise, sets its size. With {number(side / 1e3)} pF a side in the extracted array (units and parasitic), kT/C at {hot:g} C is {kt_c:.0f} uV rms differential, far below the LSB. At the {UNIT_SIGMA * 100:g} % per unit assumed for this size, the midscale step, where {moving} units change sides, has a DNL sigma of about sqrt({moving}) x {UNIT_SIGMA * 100:g} % = {sigma_dnl:.2f} LSB per side.{dnl_text} The extracted 1-unit group is {number(array['c_p1_ff'])} fF on side P and {number(array['c_n1_ff'])} fF on side N, and the worst group weight lies {number(array['worst_error_lsb'])} LSB from its unit count (extracted).

{run_line(self.records, "weights", "model_mc")}

### Sampling switch and bootstrap

Each side has one bootstrapped NMOS switch, 20 um wide at minimum length (longer lv devices have a lower threshold and leak more in hold), with a 1.7 pF cap_cmim boot capacitor. The switch sits in an isolated p-well, which a small NMOS on the boosted gate ties to the input in track and another pulls to VSS once the gate has fallen, so the falling gate never stands far above a grounded bulk. The kit's sg13_lv cards allow 1.6 V across every terminal pair, so the gate is pulled down through a 40 um stress-relief NMOS in an isolated p-well tied to its own source, and a small PMOS holds that source at VDD in track. The on-resistance over inputs of 0 to {self.vref:g} V is {rons} (extracted), against the project's {self.limit('bootstrap_ron').removeprefix('at most ')}. The largest voltage across any terminal pair is {number(boot[terminal]['max_terminal_v'])} V at {terminal}, and the relief device's drain-source peak {number(boot[relief]['relief_vds_v'])} V at {relief}. Gate to bulk of the two NMOS whose boosted gates sit over a bulk at VSS is waived while their channels are on, because the inverted channel, not the bulk, then faces the gate. That waived figure reaches {number(waived)} V (extracted).

{run_line(self.records, "corners")}

### Power-down

While EN is low every register is held in reset, both sampling switches are open and the bottom plates are parked at their start levels, so no EN edge moves a top plate. Parked at VSS instead, they would start the first conversion from the wrong levels and pull the floating top plates below ground when EN falls in mid-conversion. The bench clock keeps running, so CLK is gated by a plain AND with EN at the pin, with no latch cell on the running clock. The gate is the only cell on CLK and the clock tree starts at its output, so no buffer toggles ahead of it. VREF and VDD are decoupled only by thick-oxide sg13_hv MOS under cap_cmim, because thin oxide leaks by tunnelling, and the logic has no decap cells. Each driver sits behind a VDD-to-VREF level shifter, so that no driver PMOS is held off by a VDD below VREF. The powerdown bench runs the routed logic on transistors, because a behavioural view draws no current, and its figures are in the power section."""

    # Model

    def model(self):
        found = self.records["model"]
        long_names = ["sndr_db", "sfdr_db", "sndr_nyquist_db", "sfdr_nyquist_db", "enob", "dnl_lsb", "inl_lsb"]
        figures = {corner: found.figures("model_long", corner, long_names + ["fit_offset_mv", "fit_noise_mv"])
                   for corner in CORNERS}
        fits = [name for name in figures["tt"] if name.startswith("fit_") and all(name in figures[corner] for corner in CORNERS)]
        labels = {
            "sndr_db": "SNDR near fs/10 (dB)", "sfdr_db": "SFDR near fs/10 (dB)",
            "sndr_nyquist_db": "SNDR near Nyquist (dB)", "sfdr_nyquist_db": "SFDR near Nyquist (dB)",
            "enob": "ENOB (bits)", "dnl_lsb": "Largest DNL (LSB)", "inl_lsb": "Largest INL (LSB)",
        }

        spectra = []
        for name, title, suffix in (("fs10", "near fs/10", ""), ("nyquist", "near Nyquist", "_nyquist")):
            codes = found.codes("model_long", "tt", "records", f"{name}.codes")
            frequency = plot_spectrum(codes, name, f"Model, tt, {len(codes)} points, input {title}",
                                      self.plot_path(f"model_fft_{name}.png"))
            spectra.append(self.figure(
                f"model_fft_{name}.png", f"Model spectrum {title}",
                f"Model at tt, {len(codes)}-point FFT of a -1 dBFS sine at {frequency / 1e6:.4g} MHz ({title}): "
                f"SNDR {number(figures['tt'][f'sndr{suffix}_db'])} dB, SFDR {number(figures['tt'][f'sfdr{suffix}_db'])} dB. "
                f"Run: `{found.command}`."))
            points = len(codes)
        histogram = len(found.codes("model_long", "tt", "records", "histogram.codes"))

        mismatch = self.records["model_mc"]
        at_corners = {corner: seed_figures(mismatch, "model", ["sndr_db", "sfdr_nyquist_db", "dnl_lsb", "inl_lsb"], corner)
                      for corner in CORNERS}
        seeds = at_corners["tt"]
        if not seeds:
            raise DatasheetError(f"no seed of {shown(mismatch.folder)} printed its figures: run `{mismatch.target}`")
        seed_names = [name for name in long_names if all(name in figures_ for figures_ in seeds.values())]

        def seed_span(corner, name):
            found_ = [figures_[name] for figures_ in at_corners[corner].values() if name in figures_]
            return f"{number(min(found_))} to {number(max(found_))}" if found_ else ""

        seed_table = table(["Figure"] + [f"{corner}, least to greatest" for corner in CORNERS],
                           [[labels[name]] + [seed_span(corner, name) for corner in CORNERS] for name in seed_names])
        seed_counts = ", ".join(f"{len(at_corners[corner])} at {corner}" for corner in CORNERS)
        curves = []
        for seed in seeds:
            codes = mismatch.codes("model", f"tt_sample_{seed}", "histogram.codes")
            try:
                curves.append(analysis.linearity(codes))
            except analysis.AnalysisError as problem:
                raise DatasheetError(f"seed {seed} of {shown(mismatch.folder)}: {problem}") from None
        seed_points = len(mismatch.codes("model", f"tt_sample_{next(iter(seeds))}", "fs10.codes"))
        plot_linearity(curves, self.plot_path("model_linearity.png"))
        overdrive = (model_bench.OVERDRIVE - 1) * 100
        levels = characterise.LEVELS

        return f"""## Model

The model (`model/jorsa_adc_model.sv`) is a timed real-number SystemVerilog model of the converter around the same SAR logic as the macro, and Verilator runs it. While SAMPLE is high each top plate follows its input through the 200 ohm source and the switch, whose on-resistance is a table over the input. At the hold edge the plate takes the switch's pedestal and, with noise on, its kT/C noise, and while held it leaks through the open switch. Every move of the bottom plates shifts the top plate by charge conservation on the measured group weights and a top-plate capacitance that depends on its voltage. The comparator decides on the difference of the top plates, with its offset and, with noise on, its noise.

`model/characterise.py` fits these parameters at each corner and seed on the converter's own top level, with the CDAC and switch extracted and the logic's outputs driven by sources on DVDD, so that a mismatch seed draws the same devices as the staircase deck. With the top plates held by the bench, AC analyses give each plate's capacitance at {len(levels)} levels from {levels[0]:g} to {levels[-1]:g} V, and DC operating points with a plate at {characterise.LEAK_HELD:g} V over a low input give the open switch's leakage. One transient then gives every other level a track that starts with the plate still where the level before left it, and a test current of {characterise.TEST_CURRENT * 1e6:g} uA that lifts the plate above its input gives the on-resistance there. The levels between take the geometric mean of their neighbours. Every level then has a track without the test current, in which an ideal switch holds the plate at its input for {characterise.PRECHARGE_CLOSED:g} ns, and the real switch alone then holds it for {characterise.PRECHARGE_LEAD:g} ns. The plate must be within {characterise.SETTLED_LIMIT * 1e6:g} uV of its input just before the hold edge, and {characterise.PEDESTAL_AT:g} ns after that edge it gives the pedestal. The same run then steps each logic output once at mid-scale and reads the group weights {characterise.SETTLED:g} ns after the step, when a conversion's comparator starts to decide, so they carry whatever settling the drivers and VREF leave. Every reading of a held plate comes at least {characterise.QUIET:g} ns after the last bottom-plate edge. The run ends with a bisection that finds, to {(characterise.SEARCH[1] - characterise.SEARCH[0]) / 2 ** characterise.BISECTIONS * 1e3:g} mV, the difference of the top plates at which the comparator's first decision turns, which is the model's offset as it stands. The noise comes from the comparator's noise bench. The fit at each corner (model):

{corner_table(fits, {}, figures)}

{run_line(self.records, "model")}

### Long records

At each corner the model converts two {points}-point coherent sines at -1 dBFS and a sine of {histogram} samples that overdrives both ends by {overdrive:g} % for the code histogram. These are nominal corners, without mismatch.

{corner_table(long_names, labels, figures)}

{run_line(self.records, "model")}

{chr(10).join([spectra[0], "", spectra[1]])}

### Mismatch

The sign-off model bench runs at every corner on the same fixed mismatch seeds, each characterised on its own draw of the extracted array, the switches and the comparator, with {seed_points}-point FFTs and the DNL and INL from the histogram of a sine. Seeds that printed every figure: {seed_counts} (model).

{seed_table}

{run_line(self.records, "model_mc")}

{self.figure("model_linearity.png", "Model DNL and INL over the mismatch seeds", f"DNL and INL of the model at tt, the band spanning all {len(curves)} tt mismatch seeds at each code. Run: `{mismatch.command}`.")}

{self.agreement()}"""

    def agreement(self):
        corners = self.records["corners"]
        names = ["code_error_lsb", "gain_error_pct", "offset_lsb", "model_difference_lsb", "model_code_error_lsb",
                 "model_gain_error_pct", "model_offset_lsb"]
        figures = {corner: corners.figures("staircase", corner, names) for corner in CORNERS}

        def pair(corner, name):
            return f"{number(figures[corner][name])} / {number(figures[corner]['model_' + name])}"

        rows = [[corner, number(figures[corner]["model_difference_lsb"]), pair(corner, "code_error_lsb"),
                 pair(corner, "gain_error_pct"), pair(corner, "offset_lsb")] for corner in CORNERS]
        compared = table(["Corner", "Largest code difference (LSB)", "Code error, transistors / model (LSB)",
                          "Gain error, transistors / model (%)", "Offset, transistors / model (LSB)"], rows)
        plot_staircase(read_staircase(corners.file("staircase", "tt", "model", "staircase_codes.txt")),
                       self.plot_path("staircase_model.png"))
        seeds = seed_figures(self.records["mc"], "staircase", names)
        seed_rows = [[str(seed), number(found["model_difference_lsb"]), f"{number(found['offset_lsb'])} / {number(found['model_offset_lsb'])}",
                      f"{number(found['gain_error_pct'])} / {number(found['model_gain_error_pct'])}"] for seed, found in seeds.items()]
        ran = len(self.records["mc"].samples("staircase"))
        by_seed = table(["Seed", "Largest code difference (LSB)", "Offset, transistors / model (LSB)",
                         "Gain error, transistors / model (%)"], seed_rows) if seed_rows else "No seed printed the model's figures."
        return f"""### Agreement with the transistors

The staircase bench characterises the model in its own run, then converts exactly the inputs that the transistors sampled with the model's noise off. The specification holds the largest code difference to {self.limit('model_agreement').removeprefix('at most ')}. Transistor figures are extracted, model figures are the model's.

{compared}

{run_line(self.records, "corners")}

{self.figure("staircase_model.png", "Staircase codes, model against transistors", f"Staircase codes at tt, transistors with the extracted CDAC against the model with its noise off, and their difference. Run: `{corners.command}`.")}

The same comparison runs on every mismatch seed of the whole-converter staircase, each seed's model characterised on that seed's netlist, so that the model which the DNL row judges is held against its own transistors. {len(seeds)} of {ran} seeds printed the model's figures (transistors extracted, model figures the model's).

{by_seed}

{run_line(self.records, "mc")}"""

    # CDAC

    def cdac(self):
        corners = self.records["corners"]
        waves = adc_measure.read_table(corners.file("cmdrop", "tt", "waves.txt"))
        drop = plot_common_mode(waves, float(self.corners["tt"]["vdd"]), self.plot_path("cmdrop_common_mode.png"))
        recorded = [value.value for value in corners.values if value.row == "cm_drop" and value.corner == "tt"]
        if not recorded or abs(recorded[0] - drop) > 0.05:
            raise DatasheetError(f"the cmdrop waves at tt give {drop:.2f} mV, not the recorded cm_drop: "
                                 f"run `{corners.target}` again")
        layout = ROOT / "doc/plots/cdac_layout.png"
        if not layout.is_file():
            raise DatasheetError("doc/plots/cdac_layout.png is missing: run `make cdac-plot`")
        link = os.path.relpath(layout, self.document.parent)
        return f"""## CDAC

Only the CDAC is drawn. Both sides' 2 x 512 units sit in common-centroid order for the split halves and the large groups, inside a dummy ring, with bottom plates on Metal5 and top plates on TopMetal1. A Metal4 shield lies under the gaps between columns, where a top plate crosses the bottom-plate lines, and is left open under the gaps between rows to keep the top-plate parasitic down.

![The drawn CDAC]({link})

*The drawn CDAC, both sides (layout, `make cdac-plot`).*

The common mode of the top plates over the conversion with the largest drop shows the split halves at work. It stays flat while the split groups switch after the first three decisions, and the six plain groups step it down after that.

{self.figure("cmdrop_common_mode.png", "Top-plate common mode over a conversion", f"Common mode of the top plates over one conversion at tt, extracted CDAC, with each decision instant marked; the drop is {number(recorded[0])} mV. Run: `{corners.command}`.")}"""

    # Open items

    def open_items(self):
        pending = []
        for line in (ROOT / "signoff/pending").read_text().splitlines():
            if not line.strip() or line.startswith("#"):
                continue
            key, _, reason = line.strip().partition(" ")
            pending.append(f"- `{key}`: {reason.strip()}")
        unmet = [f"- {row['name']}: {status}" for row, status in self.statuses
                 if not status.startswith("met") and status != NO_VERDICT]
        unjudged = [row["name"] for row, status in self.statuses if status == NO_VERDICT]
        listed = "\n".join(pending) if pending else "No item stands in `signoff/pending`."
        rows = ("These rows are not met in the sign-off runs that made this datasheet:\n\n"
                + "\n".join(unmet)) if unmet else "No row is reported unmet by the sign-off runs that made this datasheet."
        if unjudged:
            rows += ("\n\nThese rows are shown with figure and limit only, because the run that made their figures "
                     "printed no verdict on them: " + ", ".join(f"`{name}`" for name in unjudged) + ".")
        return f"""## Known limits and open items

These items stand in `signoff/pending`, which CI prints:

{listed}

{rows}

Offset and gain error are reported untrimmed. The comparator noise is an estimate from `.noise` at the integration-phase bias, because ngspice devices are silent in a transient."""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default=str(ROOT / "build/record"), help="folder of the records")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"), help="the datasheet to write")
    parser.add_argument("--plots", default=str(ROOT / "doc/plots"), help="folder for its plots")
    parser.add_argument("--corners-document", default=str(ROOT / "doc/corners.md"),
                        help="where a record without command.txt finds its command")
    args = parser.parse_args(argv)
    try:
        records = load(args.records, list(MADE_BY), Path(args.corners_document))
        Datasheet(records, args.out, args.plots, args.records).write()
    except (DatasheetError, adc_measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(args.out)} and its plots in {shown(args.plots)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
