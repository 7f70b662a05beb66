"""Stand-in check that every whole-circuit run simulated the drawn array from its extraction.

Usage: check_extracted.py RUNFOLDER CELL [MIN_CAPACITORS]. Reads RUNFOLDER/spec/BENCH/CORNER/cells.spice of
every run, finds the subcircuit CELL and requires the extraction's marks: capacitors from the layout
(MIN_CAPACITORS or more) and devices numbered by the extractor (X0, X1, ...), not the schematic's names.
"""

import os
import re
import sys


def subcircuit(text, cell):
    match = re.search(r"^\.subckt %s\b.*?^\.ends" % re.escape(cell), text, flags=re.M | re.S | re.I)
    return match.group(0) if match else None


def extracted(body, min_capacitors):
    lines = [line for line in body.splitlines()[1:] if line and not line.startswith(("*", "+"))]
    capacitors = sum(1 for line in lines if line[0] in "Cc")
    devices = [line.split()[0] for line in lines if line[0] in "Xx"]
    numbered = devices and all(re.fullmatch(r"[Xx]\d+", name) for name in devices)
    return capacitors >= min_capacitors and bool(numbered), capacitors, len(devices)


def main(folder, cell, min_capacitors=100):
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        print(f"{spec}: no such folder", file=sys.stderr)
        return 1
    runs, bad = 0, []
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for corner in sorted(os.listdir(os.path.join(spec, bench))):
            path = os.path.join(spec, bench, corner, "cells.spice")
            if not os.path.isfile(path):
                continue
            with open(path) as handle:
                body = subcircuit(handle.read(), cell)
            if body is None:
                continue
            runs += 1
            good, capacitors, devices = extracted(body, int(min_capacitors))
            if not good:
                bad.append(f"{bench}/{corner} ({capacitors} capacitors, {devices} devices)")
    if not runs:
        print(f"{spec}: no run simulated {cell}", file=sys.stderr)
        return 1
    if bad:
        print(f"{cell} from its schematic, not its extraction, in: {', '.join(bad)}", file=sys.stderr)
        return 1
    print(f"{cell} extracted in {runs} of {runs} runs")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print("usage: check_extracted.py RUNFOLDER CELL [MIN_CAPACITORS]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
