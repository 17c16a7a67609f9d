#!/usr/bin/env python3
"""Copy a Liberty file without the default internal-power groups of input pins that have conditional ones.

The Liberty means a group without `when` as the default for the states that no
condition covers, but OpenSTA adds it to the conditional groups at a duty of one
(Power::findInputInternalPower), which counts a flop's clock-pin energy twice.
"""

import argparse
import re
import sys
from pathlib import Path

PIN = re.compile(r"\bpin\s*\(\s*\"?\w+\"?\s*\)\s*\{")
GROUP = re.compile(r"\binternal_power\s*\(\s*\)\s*\{")
INPUT = re.compile(r"\bdirection\s*:\s*\"?input\"?\s*;")


class LibertyError(Exception):
    pass


def closing(text, opening):
    """Index just past the brace that closes the one at text[opening]."""
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise LibertyError(f"the group opened at character {opening} is never closed")


def groups(text, pattern, start=0, end=None):
    """(start, end) of each group that the pattern opens, outermost only."""
    end = len(text) if end is None else end
    found = []
    position = start
    while True:
        match = pattern.search(text, position, end)
        if not match:
            return found
        stop = closing(text, match.end() - 1)
        found.append((match.start(), stop))
        position = stop


def strip(text):
    """The Liberty text without the redundant groups, and how many were dropped."""
    drop = []
    for pin_start, pin_end in groups(text, PIN):
        body = text[pin_start:pin_end]
        if not INPUT.search(body):
            continue
        power = groups(text, GROUP, pin_start, pin_end)
        conditional = [group for group in power if re.search(r"\bwhen\s*:", text[group[0]:group[1]])]
        default = [group for group in power if group not in conditional
                   and not re.search(r"\brelated_pin\s*:", text[group[0]:group[1]])]
        if conditional:
            drop += default
    kept = []
    position = 0
    for start, end in sorted(drop):
        # the group's own lines go with it
        start = len(text[:start].rstrip(" \t"))
        end += text[end:end + 1] == "\n"
        kept.append(text[position:start])
        position = end
    kept.append(text[position:])
    return "".join(kept), len(drop)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, dropped = strip(args.liberty.read_text())
        if dropped == 0:
            raise LibertyError(f"{args.liberty} has no input pin with both kinds of group")
        args.output.write_text(text)
    except (OSError, LibertyError) as error:
        print(f"conditional_power: {error}", file=sys.stderr)
        return 1
    print(f"conditional_power: {dropped} default groups left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
