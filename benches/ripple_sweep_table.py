"""Table of make ripple_sweep: the transient ripple at each frequency beside the .ac curve of the same corner.

Usage: ripple_sweep_table.py FOLDER. Reads FOLDER/ripple_F__CORNER.log (signoff sim of ripple_sweep with
--at fripple=F) and FOLDER/psr__CORNER/spec/psr/CORNER/psr_curve.txt, writes the table to stdout, and exits 1
when a run is missing or failed, after printing what it has."""

import math
import os
import re
import sys

import numpy as np

LOG = re.compile(r"^ripple_(?P<frequency>[0-9.eE+-]+)__(?P<corner>[A-Za-z0-9_]+)\.log$")


def figures_of(text, bench):
    """The figures signoff sim printed for one run of `bench`: {name: value}, or None if there is no line."""
    for line in text.splitlines():
        head, colon, rest = line.partition(": ")
        if colon and head.split()[0] == bench and "=" in rest:
            figures = {}
            for item in rest.split(","):
                name, equals, value = item.strip().partition("=")
                if not equals:
                    return None
                try:
                    figures[name] = float(value)
                except ValueError:
                    return None
            return figures
    return None


def curve_at(path, frequency):
    """The .ac curve (frequency, LSB per 100 mV) at `frequency`, log-log interpolated, or None."""
    if not os.path.isfile(path):
        return None
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError:
        return None
    if data.ndim != 2 or data.shape[1] != 2 or not data[0, 0] <= frequency <= data[-1, 0]:
        return None
    return float(np.exp(np.interp(math.log(frequency), np.log(data[:, 0]), np.log(data[:, 1]))))


def table(folder):
    rows, missing = [], []
    for name in sorted(os.listdir(folder)):
        match = LOG.match(name)
        if not match:
            continue
        frequency, corner = float(match["frequency"]), match["corner"]
        with open(os.path.join(folder, name)) as handle:
            figures = figures_of(handle.read(), "ripple_sweep")
        if figures is None or "ifs_ripple_lsb" not in figures:
            missing.append(f"{name}: no ripple figure")
            continue
        curve = os.path.join(folder, f"psr__{corner}", "spec", "psr", corner, "psr_curve.txt")
        ac = curve_at(curve, frequency)
        if ac is None:
            missing.append(f"{curve}: no .ac curve at {frequency:.3g} Hz")
        rows.append((corner, frequency, figures["ifs_ripple_lsb"], ac, figures.get("vbc_pp_mv")))
    rows.sort()
    lines = ["| corner | MHz | transient, LSB | .ac, LSB | .ac / transient | VBC p-p, mV |", "|---|---|---|---|---|---|"]
    for corner, frequency, transient, ac, vbc in rows:
        ac_text = "" if ac is None else f"{ac:.3f}"
        ratio = "" if ac is None else f"{ac / transient:.2f}"
        vbc_text = "" if vbc is None else f"{vbc:.2f}"
        lines.append(f"| {corner} | {frequency / 1e6:g} | {transient:.3f} | {ac_text} | {ratio} | {vbc_text} |")
    if not rows:
        missing.append("no ripple_sweep runs")
    return lines, missing


def main(folder):
    lines, missing = table(folder)
    print("\n".join(lines))
    for line in missing:
        print(f"missing: {line}")
    return 1 if missing else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: ripple_sweep_table.py FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
