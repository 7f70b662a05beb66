"""Figures of the decoder's flow run, read from the router's report and log, the timing logs and the netlist runs."""
import re
import sys
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def one(pattern, text, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{source}: expected one line matching {pattern!r}, found {len(found)}")
    return found[0]


def no_errors(text, source):
    for line in text.splitlines():
        if re.match(r"\s*(\[ERROR|Error|\[WARNING|Warning)", line):
            raise ReportError(f"{source}: {line.strip()}")


# ROUTE
# The detailed router's report holds three lines a violation; its log ends each pass with a total. Both
# must be present and agree.
REPORT_LINES = (
    re.compile(r"violation type: \S.*$"),
    re.compile(r"\tsrcs:( \S+)*$"),
    re.compile(rf"\tbbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+$"),
)


def route_violations(report, log):
    kinds = [0, 0, 0]
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        for kind, pattern in enumerate(REPORT_LINES):
            if pattern.match(line):
                kinds[kind] += 1
                break
        else:
            raise ReportError(f"route report, line {number} not understood: {line!r}")
    if kinds[0] != kinds[2]:
        raise ReportError(f"route report: {kinds[0]} violations but {kinds[2]} boxes")

    totals = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not totals:
        raise ReportError("route log: no 'Number of violations' line")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.MULTILINE):
        raise ReportError("route log: detail routing did not complete")
    last = int(totals[-1])
    if last != kinds[0]:
        raise ReportError(f"route log ends with {last} violations, report lists {kinds[0]}")
    return last


# TIMING
# One corner a log: no error or warning, the constraint check empty and the worst slack a number.
def timing(text, check, source):
    no_errors(text, source)
    block = re.search(r"^== check_setup\n(.*?)^== end check_setup$", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise ReportError(f"{source}: no check_setup section")
    if block.group(1).strip():
        raise ReportError(f"{source}: constraint check reports {block.group(1).strip()!r}")
    figures = {
        "period_ns": float(one(rf"^clock clk period ({NUMBER})$", text, source)),
        "slack_ns": float(one(rf"^worst slack {check} ({NUMBER})$", text, source)),
    }
    if check == "max":
        logic, physical = one(r"^cells logic (\d+) physical (\d+)$", text, source)
        figures["cells"] = int(logic)
        figures["physical_cells"] = int(physical)
        area, utilisation = one(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$", text, source)
        figures["cell_area_um2"] = float(area)
        figures["utilisation_pct"] = float(utilisation)
    return figures


# LEAKAGE
# The power report's Total row: internal, switching, leakage and total power in watts. The leakage current is
# the leakage power over the Liberty's own supply, read from its name (..._1v95.lib is 1.95 V).
def leakage_ua(text, source):
    no_errors(text, source)
    block = re.search(r"^== report_power\n(.*?)^== end report_power$", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise ReportError(f"{source}: no report_power section")
    total = one(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$",
                block.group(1), source)
    internal, switching, leakage, power = (float(value) for value in total)
    if leakage < 0 or abs(internal + switching + leakage - power) > 1e-6 * abs(power) + 1e-15:
        raise ReportError(f"{source}: the power report's Total row does not add up")
    volts, hundredths = one(r"^liberty \S+_(\d)v(\d\d)\.lib$", text, source)
    return leakage / (int(volts) + int(hundredths) / 100) * 1e6


# NETLIST RUNS
def bench_figures(text, bench, names, source):
    if not re.search(rf"^{bench}: done at ", text, re.MULTILINE):
        raise ReportError(f"{source}: {bench} did not finish")
    return {name: int(one(rf"^{name} = (\d+)$", text, source)) for name in names}


def figures(run):
    run = Path(run)
    reports = run / "reports/sky130hd/idac8_dec/base"
    logs = run / "logs/sky130hd/idac8_dec/base"
    slow = timing(read(run / "sta_slow.log"), "max", "sta_slow.log")
    fast_log = read(run / "sta_fast.log")
    fast = timing(fast_log, "min", "sta_fast.log")
    if slow["period_ns"] != fast["period_ns"]:
        raise ReportError(f"periods differ: {slow['period_ns']} and {fast['period_ns']}")
    reset = bench_figures(read(run / "gate_reset.log"), "logic_reset", ["x_outputs"], "gate_reset.log")
    bench = bench_figures(read(run / "gate_tb.log"), "logic_tb", ["mismatches", "vectors"], "gate_tb.log")
    return {
        "route_violations": route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log")),
        "setup_slack_ns": slow["slack_ns"],
        "hold_slack_ns": fast["slack_ns"],
        "period_ns": slow["period_ns"],
        "cells": slow["cells"],
        "physical_cells": slow["physical_cells"],
        "cell_area_um2": slow["cell_area_um2"],
        "utilisation_pct": slow["utilisation_pct"],
        "gate_x_outputs": reset["x_outputs"],
        "gate_mismatches": bench["mismatches"],
        "gate_vectors": bench["vectors"],
        "leakage_fast_ua": leakage_ua(fast_log, "sta_fast.log"),
        "leakage_hot_ua": leakage_ua(read(run / "sta_hot.log"), "sta_hot.log"),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py RUN_FOLDER")
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"flow: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
