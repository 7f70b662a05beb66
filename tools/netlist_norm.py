#!/usr/bin/env python3
"""Compare the xschem netlists of two sets of leaf sheets, device for device.

Continuation lines are joined, comments and blank lines dropped, white space collapsed and the lines sorted,
so only comments and line order may differ. Usage: netlist_norm.py REF_DIR WORK_DIR CELL...
"""
import difflib
import sys
from pathlib import Path


def normalise(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue: %r" % raw)
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    lines = [" ".join(line.split()) for line in lines]
    if not any(line.lower().startswith(".subckt ") for line in lines):
        raise ValueError("no .subckt line")
    return sorted(lines)


def compare(ref_dir, work_dir, cells):
    failed = 0
    for cell in cells:
        ref_file, work_file = Path(ref_dir, cell + ".spice"), Path(work_dir, cell + ".spice")
        try:
            ref, work = normalise(ref_file.read_text()), normalise(work_file.read_text())
        except (OSError, ValueError) as error:
            print("%s: cannot compare: %s" % (cell, error))
            failed += 1
            continue
        diff = list(difflib.unified_diff(ref, work, str(ref_file), str(work_file), lineterm="", n=0))
        devices = sum(1 for line in ref if line[0] not in ".")
        if diff:
            print("%s: netlists differ" % cell)
            print("\n".join(diff))
            failed += 1
        else:
            print("%s: equal, %d devices, %d lines" % (cell, devices, len(ref)))
    return failed


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__.strip().splitlines()[-1])
    sys.exit(1 if compare(sys.argv[1], sys.argv[2], sys.argv[3:]) else 0)
