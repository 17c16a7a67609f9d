#!/usr/bin/env python3
"""Core-minutes of the benches and planted faults of sign-off runs, from their run folders' file times."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


class CostError(Exception):
    pass


def run_folders(root):
    """Every folder of one bench run: under a spec folder, holding the .log.cmd file of a deck or command."""
    for marker in sorted(Path(root).rglob("*.log.cmd")):
        folder = marker.parent
        if "spec" in folder.relative_to(root).parts and marker.name in ("run.log.cmd", "command.log.cmd"):
            yield folder


def span_seconds(folder):
    """Seconds from the first file that a run wrote to its last."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise CostError(f"{folder} holds too few files to time")
    return max(times) - min(times)


def item(root, folder):
    """(kind, name) of a run folder: a bench of the configuration, or a planted fault, whose runs count together."""
    parts = folder.relative_to(root).parts
    if parts[0] == "faults":
        return "fault", parts[1]
    return "bench", parts[parts.index("spec") + 1]


def costs(roots):
    """{(kind, name): [seconds of each run]} over the sign-off folders given.

    A fault that runs no bench (an LVS fault, say) counts the whole of its own folder once.
    """
    found = defaultdict(list)
    for root in roots:
        root = Path(root)
        if not (root / "report.json").is_file():
            raise CostError(f"{root} holds no report.json, so it is not a finished sign-off run")
        for folder in dict.fromkeys(run_folders(root)):
            found[item(root, folder)].append(span_seconds(folder))
        faults = root / "faults"
        for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
            if ("fault", fault.name) not in found:
                found[("fault", fault.name)].append(span_seconds(fault))
    if not found:
        raise CostError("no bench run was found")
    return found


def table(found):
    lines = ["| Kind | Name | Runs | Core-minutes a run | Core-minutes |", "|---|---|---|---|---|"]
    totals = {"bench": 0.0, "fault": 0.0}
    for (kind, name), spans in sorted(found.items(), key=lambda entry: -sum(entry[1])):
        minutes = sum(spans) / 60
        totals[kind] += minutes
        lines.append(f"| {kind} | {name} | {len(spans)} | {minutes / len(spans):.2f} | {minutes:.1f} |")
    return lines, totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME folders of finished sign-off runs")
    args = parser.parse_args(argv)
    try:
        lines, totals = table(costs(args.folders))
    except (CostError, OSError) as problem:
        print(f"cost: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"benches_core_minutes = {totals['bench']:.1f}")
    print(f"faults_core_minutes = {totals['fault']:.1f}")
    print(f"core_minutes = {totals['bench'] + totals['fault']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
