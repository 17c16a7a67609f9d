#!/usr/bin/env python3
"""Model bench: characterise the blocks at this corner and seed, then measure the model."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import analysis  # noqa: E402
import run  # noqa: E402

FULL_SCALE = 1.2
# Coherent records of 8192 samples: 821 cycles lie near fs/10 and 4093 near Nyquist
RECORDS = {"fs10": 821, "nyquist": 4093}
# The histogram's sine overdrives both ends by 3 %, past the gain error and offset
OVERDRIVE = 1.03


def characterise(folder):
    parameters = Path(folder) / "parameters.txt"
    result = subprocess.run([sys.executable, str(Path(__file__).parent / "characterise.py"), str(parameters),
                             "--folder", str(folder)], capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise run.ModelError(result.stderr.strip() or "characterisation failed")
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=8192, help="samples of each FFT record")
    parser.add_argument("--histogram", type=int, default=65536, help="samples of the histogram record")
    parser.add_argument("--parameters", help="an existing parameter file, in place of a characterisation")
    parser.add_argument("--keep", help="folder for the codes of each record")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    scale = args.points // 8192
    if scale < 1 or args.points != 8192 * scale or scale & (scale - 1):
        print("model bench: --points must be 8192 times a power of two", file=sys.stderr)
        return 2

    try:
        parameters = Path(args.parameters) if args.parameters else characterise(folder)
        binary = run.build(folder)
        amplitude = FULL_SCALE * 10 ** (-1 / 20)
        figures = {}
        for name, cycles in RECORDS.items():
            cycles = cycles * scale + (scale - 1)
            codes = run.sine(binary, parameters, folder, args.points, cycles, amplitude, seed=seed, name=name)
            suffix = "" if name == "fs10" else "_nyquist"
            figures[f"sndr{suffix}_db"] = analysis.sndr_db(codes, cycles)
            figures[f"sfdr{suffix}_db"] = analysis.sfdr_db(codes, cycles)
            if args.keep:
                Path(args.keep).mkdir(parents=True, exist_ok=True)
                (Path(args.keep) / f"{name}.codes").write_text("".join(f"{code}\n" for code in codes))
        figures["enob"] = (figures["sndr_db"] - 1.76 + 1) / 6.02

        codes = run.sine(binary, parameters, folder, args.histogram, args.histogram // 8 - 1,
                         FULL_SCALE * OVERDRIVE, seed=seed, name="histogram")
        dnl, inl = analysis.linearity(codes)
        figures["dnl_lsb"] = float(abs(dnl).max())
        figures["inl_lsb"] = float(abs(inl).max())
        if args.keep:
            (Path(args.keep) / "histogram.codes").write_text("".join(f"{code}\n" for code in codes))
    except (run.ModelError, analysis.AnalysisError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
