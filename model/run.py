"""Builds the model with Verilator and runs its testbench on a sine or on DC levels."""

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/jorsa_sar.sv", ROOT / "model/jorsa_adc_model.sv", ROOT / "model/jorsa_model_tb.sv"]
SAMPLE_RATE = 5e6


class ModelError(Exception):
    pass


def _run(command, folder, log):
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    (Path(folder) / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {Path(folder) / log}")
    return result.stdout


BUILT = ROOT / "build/model/jorsa_model"


def build(folder):
    """The testbench's executable: the one that make setup Verilated, if no source is newer, else a
    fresh one in folder/model."""
    if BUILT.is_file() and all(BUILT.stat().st_mtime > source.stat().st_mtime for source in SOURCES):
        return BUILT
    return verilate(folder)


def verilate(folder):
    """The testbench's executable, Verilated into folder/model."""
    folder = Path(folder).resolve()
    objects = folder / "model"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "jorsa_model_tb", "-Mdir", objects, "-o", "jorsa_model", "-j", "1",
               "-CFLAGS", "-O1"] + SOURCES
    _run(command, folder, "verilator.log")
    binary = objects / "jorsa_model"
    if not binary.is_file():
        raise ModelError(f"Verilator left no {binary}")
    return binary


def _read_codes(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != columns or not all(word.isdigit() for word in words):
            raise ModelError(f"{path}:{number} is not {columns} integers")
        rows.append([int(word) for word in words])
    return np.array(rows, dtype=int).reshape(-1, columns)


def sine(binary, parameters, folder, points, cycles, amplitude, noise=True, seed=1, name="sine"):
    """Codes of a coherent sine of the given differential peak amplitude."""
    folder = Path(folder)
    output = folder / f"{name}.codes"
    command = [binary, f"+params={parameters}", f"+points={points}", f"+cycles={cycles}",
               f"+amplitude={amplitude:.9g}", f"+codes={output}", f"+seed={seed}"]
    if noise:
        command.append("+noise")
    _run(command, folder, f"{name}.log")
    codes = _read_codes(output, 1)[:, 0]
    if len(codes) != points:
        raise ModelError(f"the model wrote {len(codes)} codes of {points}")
    return codes


def levels(binary, parameters, folder, volts, noise=False, seed=1, repeats=1, name="levels"):
    """Codes for a list of differential DC inputs, repeats codes each."""
    folder = Path(folder)
    level_file = folder / f"{name}.txt"
    level_file.write_text("".join(f"{value:.9g}\n" for value in volts))
    output = folder / f"{name}.codes"
    command = [binary, f"+params={parameters}", f"+levels={level_file}", f"+codes={output}",
               f"+seed={seed}", f"+repeats={repeats}"]
    if noise:
        command.append("+noise")
    _run(command, folder, f"{name}.log")
    table = _read_codes(output, 2)
    if len(table) != len(volts) * repeats:
        raise ModelError(f"the model wrote {len(table)} codes for {len(volts)} levels")
    return table[:, 1].reshape(len(volts), repeats)
