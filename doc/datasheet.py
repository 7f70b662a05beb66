#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from a sign-off run folder of idac8.

Usage: datasheet.py [--run build/signoff/idac8] [--out doc/datasheet.md]. Fails only when the run folder or
its report.json is missing or unreadable, or when the pin table disagrees with the top's .subckt line; every
other missing figure or file is written into the datasheet as missing and said on stderr.
"""

import argparse
import csv
import datetime
import json
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import check_extracted  # noqa: E402
import post_settle  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

PLOT_PREFIX = "ds_"
R_LOAD = 1e3
CORNER_ORDER = ["tt_27C_1v80", "ss_n40C_1v62", "ff_125C_1v98"]

# Pins of idac8, as the architecture's ports table gives them; checked against the .subckt line.
PINS = [
    ("VDDA", "supply", "1.62 to 1.98 V", "one supply for analog, drivers and logic"),
    ("VSSA", "supply", "0 V", "ground"),
    ("VREF", "input", "0.5 V", "reference voltage, gate load only"),
    ("CLK", "input", "CMOS, 10 MHz", "register loads on the rising edge, switches move on the falling edge"),
    ("RST_N", "input", "CMOS", "asynchronous assert, synchronous release; the register then holds code 0"),
    ("PD", "input", "CMOS", "power-down, active high: reference, OTA and bias off, outputs off; the decoder and "
     "latches keep the code, which returns when PD falls"),
    ("D[7:0]", "input", "CMOS", "sampled on the rising CLK edge"),
    ("IOUTP", "output", ">= 1.0 V", "sinks code x I_LSB; load 1 kohm || 2 pF to VDDA"),
    ("IOUTN", "output", ">= 1.0 V", "sinks the rest of the full-scale current; load as IOUTP"),
]

OPERATING = [
    ("supply VDDA", "1.62", "1.80", "1.98", "V"),
    ("junction temperature", "-40", "27", "125", "C"),
    ("update rate", "", "10", "10", "MS/s"),
    ("reference voltage VREF", "", "0.5", "", "V"),
    ("full-scale current, typical corner, untrimmed", "504.9", "510", "515.1", "uA"),
    ("load on each output, to VDDA", "", "1 kohm || 2 pF", "", ""),
]


class DatasheetError(Exception):
    """An input that the datasheet cannot be written from."""


def warn(message):
    print(f"datasheet: {message}", file=sys.stderr)


# READERS

def read_report(path, spec=True):
    """report.json of a sign-off run: verdict, figures and checks; a run with rows needs its spec items."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no report")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if not isinstance(report["checks"], dict):
        raise DatasheetError(f"{path}: checks is not a table")
    check = report["checks"].get("spec")
    if spec and (not isinstance(check, dict) or not isinstance(check.get("items"), list)):
        raise DatasheetError(f"{path}: no spec check with items")
    return report


def read_values(path):
    """spec/values.csv: one row per row, corner (and sample statistic) and value."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header lacks {', '.join(sorted(needed))}")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not record["row"] or not record["where"]:
                raise DatasheetError(f"{path}:{number}: row or where is empty")
            rows.append({"row": record["row"], "where": record["where"], "value": value,
                         "unit": record["unit"], "netlist": record.get("netlist", "")})
    return rows


def read_figures(path):
    """A post script's log: "name = number" lines; other lines are words and are left alone."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            name, equals, value = line.partition(" = ")
            if not equals:
                continue
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    return figures


def read_named_figures(path, names):
    """Figures of the given names, and any whose name holds "noise", from a log that has other lines too."""
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
            if not match or not (match.group(1) in names or "noise" in match.group(1)):
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    return figures


def read_pending(path):
    """signoff/pending: KEY, white space, reason."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    pending = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            key, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise DatasheetError(f"{path}:{number}: {key} has no reason")
            pending[key] = reason.strip()
    return pending


def read_config(path):
    """The sign-off configuration with its includes: corners and spec rows, in the order written."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable: {error}") from None
    corners, rows = [], []
    include = config.get("include")
    if include:
        base = os.path.dirname(os.path.dirname(os.path.abspath(path)))
        included = include if os.path.isabs(include) else os.path.join(base, include)
        corners, rows = read_config(included)
    corners += config.get("corner", [])
    rows += config.get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a spec row without name or figure")
    return corners, rows


def read_model_mc(path):
    """model_mc.txt: header inl_max_lsb dnl_max_lsb, one model DAC a line."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["inl_max_lsb", "dnl_max_lsb"]:
            raise DatasheetError(f"{path}: header {' '.join(header)!r}, expected 'inl_max_lsb dnl_max_lsb'")
        values = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                values.append([float(field) for field in fields])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number") from None
            if len(fields) != 2:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
    if not values:
        raise DatasheetError(f"{path}: no model DAC")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: non-finite value")
    return data[:, 0], data[:, 1]


def read_linearity(path):
    """staircase linearity.txt: code, current, INL and DNL; the last code has no DNL."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != 4:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number") from None
    if len(rows) < 3:
        raise DatasheetError(f"{path}: fewer than three codes")
    data = np.array(rows)
    return data[:, 0], data[:, 2], data[:, 3]


def subckt_ports(path, name):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise DatasheetError(f"{path}: no .subckt {name}")


def expand_pin(name):
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
    if not match:
        return [name]
    base, high, low = match.group(1), int(match.group(2)), int(match.group(3))
    step = -1 if high >= low else 1
    return [f"{base}{bit}" for bit in range(high, low + step, step)]


def check_pins(ports):
    typed = [port for name, *_ in PINS for port in expand_pin(name)]
    if typed != ports:
        raise DatasheetError(f"pin table {' '.join(typed)} differs from the .subckt line {' '.join(ports)}")


DRAWN = ["cs_array", "sw_drv", "bias_casc", "vi_ref", "ota_fc", "ota_bias"]
# The least capacitor count that marks each drawn leaf's extraction (as `make signoff` checks it).
EXTRACTION_MARKS = {"cs_array": 100, "sw_drv": 50, "bias_casc": 50, "vi_ref": 100, "ota_fc": 100, "ota_bias": 100}


def layout_size(path, cell="cs_array"):
    """The layout script's log: "CELL: W x H um", perhaps with more after it."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as handle:
        for line in handle:
            match = re.match(rf"{re.escape(cell)}: ([\d.]+) x ([\d.]+) um(\s*$|,)", line)
            if match:
                return float(match.group(1)), float(match.group(2))
    raise DatasheetError(f"{path}: no '{cell}: W x H um' line")


# RUN FOLDER

class Run:
    def __init__(self, folder, root, config):
        self.folder = folder
        self.root = root
        self.report = read_report(os.path.join(folder, "report.json"))
        self.corners, self.rows = read_config(config)
        self.missing = []
        try:
            self.values = read_values(os.path.join(folder, "spec", "values.csv"))
        except DatasheetError as error:
            if os.path.isfile(os.path.join(folder, "spec", "values.csv")):
                raise
            self.note_missing(str(error))
            self.values = []
        try:
            self.pending = read_pending(os.path.join(root, "signoff", "pending"))
        except DatasheetError as error:
            self.note_missing(str(error))
            self.pending = {}
        self.items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        self.notes = self.report["checks"]["spec"].get("notes", [])

    def note_missing(self, message):
        self.missing.append(message)
        warn(message)

    def corner_names(self):
        names = [corner["name"] for corner in self.corners]
        return sorted(names, key=lambda name: CORNER_ORDER.index(name) if name in CORNER_ORDER else 99)

    def vdd(self, corner):
        for entry in self.corners:
            if entry["name"] == corner:
                return float(entry["vdd"])
        raise DatasheetError(f"no corner {corner}")

    def bench_dir(self, bench, corner):
        return os.path.join(self.folder, "spec", bench, corner)

    def post_figures(self, bench, corner):
        path = os.path.join(self.bench_dir(bench, corner), "post.log")
        try:
            return read_figures(path)
        except DatasheetError as error:
            if os.path.isfile(path):
                raise
            self.note_missing(str(error))
            return None

    def command_figures(self, bench):
        """Figures of a command bench with no corners: its command.log, in the one corner folder it has."""
        folder = os.path.join(self.folder, "spec", bench)
        logs = sorted(glob.glob(os.path.join(folder, "*", "command.log")))
        if not logs:
            self.note_missing(f"{folder}: no command.log")
            return None
        return read_figures(logs[0])

    def row_values(self, name):
        """Records of a row by corner column; a record at no corner of the run goes under the first."""
        corners = self.corner_names()
        values = {}
        for record in self.values:
            if record["row"] == name:
                corner = corner_of(record["where"])
                values.setdefault(corner if corner in corners else corners[0], []).append(record)
        return values

    def run_dirs(self, bench, corner):
        """A bench's run folders at a corner: the corner's own, or one for each mismatch sample."""
        folder = os.path.join(self.folder, "spec", bench)
        if not os.path.isdir(folder):
            return []
        return [os.path.join(folder, name) for name in sorted(os.listdir(folder))
                if name == corner or re.fullmatch(re.escape(corner) + r"_sample_\d+", name)]

    def commit(self):
        try:
            head = subprocess.run(["git", "-C", self.root, "rev-parse", "--short=12", "HEAD"],
                                  capture_output=True, text=True, check=True).stdout.strip()
            # The generator's own outputs do not count as local changes: CI writes them after the run.
            dirty = subprocess.run(["git", "-C", self.root, "status", "--porcelain", "--untracked-files=no",
                                    "--", ".", ":(exclude)doc/datasheet.md",
                                    ":(exclude,glob)doc/" + PLOT_PREFIX + "*.png"],
                                   capture_output=True, text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            self.note_missing(f"{self.root}: no git commit")
            return "unknown"
        return head + (" with local changes" if dirty else "")

    def date(self):
        stamp = os.path.getmtime(os.path.join(self.folder, "report.json"))
        return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    def source(self, row):
        """Where a row's figure comes from: the model, the logic's own benches, or transistors."""
        bench = row["figure"].split(".")[0]
        if bench == "model":
            return "model, fed block runs with the drawn leaves extracted"
        if bench in ("logic_tb", "logic_reset"):
            return "logic, the decoder's own bench"
        if bench == "flow":
            return "logic, the decoder's OpenROAD flow"
        folder = os.path.join(self.folder, "spec", bench)
        if not os.path.isdir(folder):
            return "no run"
        kinds = set()
        for corner in sorted(os.listdir(folder)):
            path = os.path.join(folder, corner, "cells.spice")
            if not os.path.isfile(path):
                continue
            with open(path) as handle:
                text = handle.read()
            drawn = []
            for leaf, least in EXTRACTION_MARKS.items():
                body = check_extracted.subcircuit(text, leaf)
                if body is not None:
                    drawn.append(leaf if check_extracted.extracted(body, least)[0] else leaf + " schematic")
            kinds.add("extracted " + ", ".join(drawn) if drawn and not any(" " in d for d in drawn)
                      else (", ".join(drawn) if drawn else "schematic"))
        if not kinds:
            return "no run"
        return "; ".join(sorted(kinds))


# FORMATTING

def number(value, digits=4):
    if value is None or not math.isfinite(value):
        return "n/a"
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:.{decimals}f}" if magnitude >= -4 else f"{value:.{digits - 1}e}"


def cell(text):
    return str(text).replace("|", "\\|")


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "max" in row:
        return f"<= {row['max']:g} {unit}"
    if "min" in row:
        return f">= {row['min']:g} {unit}"
    return "none"


def verdict(run, row):
    name = row["name"]
    if row.get("stretch"):
        for note in run.notes:
            match = re.match(rf"stretch row {re.escape(name)}, ([^:]+):", note)
            if match:
                return f"stretch, {match.group(1).replace(' on the schematic', '')}"
        return "stretch, not in the report"
    item = run.items.get(name)
    if item is None:
        return "not in the report"
    if item["status"] == "pass":
        return "met"
    return "missed" if run.row_values(name) else "not measured"


def value_text(records, corner):
    """One record as value, unit and what else its place says; several as their range and count."""
    if not records:
        return ""
    unit = records[0]["unit"]
    if len(records) == 1:
        where = records[0]["where"]
        rest = where[len(corner):].strip(" ,") if where.startswith(corner) else where
        return f"{number(records[0]['value'])} {unit}" + (f" ({rest})" if rest else "")
    values = [record["value"] for record in records]
    return f"{number(min(values))} to {number(max(values))} {unit} ({len(values)} values)"


def corner_of(where):
    return re.split(r"[ ,]", where)[0]


def bench_of(row):
    return row["figure"].split(".")[0]


# PLOTS

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return os.path.basename(path)


def plot_linearity(run, plt, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 2.8))
    drawn = 0
    for corner in run.corner_names():
        path = os.path.join(run.bench_dir("staircase", corner), "linearity.txt")
        try:
            codes, inl, dnl = read_linearity(path)
        except DatasheetError as error:
            run.note_missing(str(error))
            continue
        axes[0].plot(codes, inl, label=corner)
        axes[1].plot(codes[:-1], dnl[:-1], label=corner)
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    axes[0].set(xlabel="code", ylabel="INL (LSB)", title="endpoint INL, 256-code staircase")
    axes[1].set(xlabel="code", ylabel="DNL (LSB)", title="DNL, same staircase")
    axes[0].legend(fontsize=7)
    return save(plt, figure, os.path.join(out, PLOT_PREFIX + "linearity.png"))


def plot_settle(run, plt, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 2.8))
    drawn = 0
    for corner in run.corner_names():
        path = os.path.join(run.bench_dir("settle", corner), "settle.txt")
        try:
            table = read_table(path, ["time", "i(vrp)", "v(clk)"])
        except MeasureError as error:
            run.note_missing(str(error))
            continue
        time, current = table["time"], table["i(vrp)"]
        step = post_settle.FIRST_SWITCH + 2 * post_settle.HOLD
        inside = (time >= step - 5e-9) & (time <= step + 40e-9)
        axes[0].plot((time[inside] - step) * 1e9, current[inside] * 1e6, label=corner)
        carry = post_settle.FIRST_SWITCH + 5 * post_settle.HOLD
        end = carry + post_settle.HOLD - post_settle.GUARD
        final = np.mean(current[(time > end - post_settle.WINDOW) & (time < end)])
        inside = (time >= carry - 5e-9) & (time <= carry + 30e-9)
        axes[1].plot((time[inside] - carry) * 1e9, (current[inside] - final) * R_LOAD * 1e3, label=corner)
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    axes[0].set(xlabel="ns from the switching clock edge", ylabel="IOUTP load current (uA)", title="step 0x00 to 0x80")
    axes[1].set(xlabel="ns from the switching clock edge", ylabel="load voltage - final (mV)",
                title="major carry 0x7F to 0x80")
    axes[0].legend(fontsize=7)
    return save(plt, figure, os.path.join(out, PLOT_PREFIX + "settle.png"))


def plot_ripple(run, plt, out):
    figure, axis = plt.subplots(figsize=(8, 2.6))
    drawn = 0
    for corner in run.corner_names():
        path = os.path.join(run.bench_dir("ripple", corner), "ripple.txt")
        try:
            table = read_table(path, ["time", "i(vrp)", "v(vsup)"])
        except MeasureError as error:
            run.note_missing(str(error))
            continue
        time, current = table["time"], table["i(vrp)"]
        inside = (time >= 1e-6) & (time <= 4e-6)
        mean = np.mean(current[inside])
        axis.plot(time[inside] * 1e6, (current[inside] - mean) / (mean / 255), label=corner)
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    for level in (-1, 1):
        axis.axhline(level, color="k", linestyle="--", linewidth=0.8)
    axis.set(xlabel="us", ylabel="I_FS - mean (LSB of the corner)",
             title="full scale under 100 mV, 1 MHz on VDDA, clock running (limit dashed)")
    axis.legend(fontsize=7)
    return save(plt, figure, os.path.join(out, PLOT_PREFIX + "ripple.png"))


def plot_psr(run, plt, out):
    """The psr bench's .ac curve at each corner, with the transient ripple rows at 1 and 10 MHz marked."""
    figure, axis = plt.subplots(figsize=(8, 3.0))
    drawn = 0
    for corner in run.corner_names():
        path = os.path.join(run.bench_dir("psr", corner), "psr_curve.txt")
        try:
            table = read_table(path, ["frequency_hz", "lsb_per_100mv"])
        except MeasureError as error:
            run.note_missing(str(error))
            continue
        line, = axis.loglog(table["frequency_hz"], table["lsb_per_100mv"], label=f"{corner}, .ac")
        for bench, frequency in (("ripple", 1e6), ("ripple10", 1e7)):
            figures = run.post_figures(bench, corner)
            if figures and "ifs_ripple_lsb" in figures:
                axis.plot([frequency], [figures["ifs_ripple_lsb"]], marker="o", linestyle="none",
                          color=line.get_color())
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    axis.axhline(1, color="k", linestyle="--", linewidth=0.8)
    axis.axhline(2, color="k", linestyle=":", linewidth=0.8)
    axis.set(xlabel="ripple frequency on VDDA (Hz)", ylabel="full-scale deviation (LSB per 100 mV)",
             title="supply rejection: .ac curve, transient rows at 1 and 10 MHz (dots); limits 1 and 2 LSB")
    axis.legend(fontsize=7)
    return save(plt, figure, os.path.join(out, PLOT_PREFIX + "psr.png"))


def section_psr(run, lines):
    corners = run.corner_names()
    psr = {corner: run.post_figures("psr", corner) for corner in corners}
    ripple = {corner: run.post_figures("ripple", corner) for corner in corners}
    ripple10 = {corner: run.post_figures("ripple10", corner) for corner in corners}
    if not any(psr.values()):
        lines += ["No psr run in this run folder.", ""]
        return
    lines += ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    entries = [(".ac at 1 MHz (LSB per 100 mV)", psr, "psr_1mhz_lsb"),
               ("transient at 1 MHz, `ripple` (LSB)", ripple, "ifs_ripple_lsb"),
               (".ac at 10 MHz (LSB per 100 mV)", psr, "psr_10mhz_lsb"),
               ("transient at 10 MHz, `ripple10` (LSB)", ripple10, "ifs_ripple_lsb"),
               ("VBC under 200 mV p-p at 1 MHz, `ripple` (mV p-p)", ripple, "vbc_pp_mv")]
    for label, source, key in entries:
        cells = [number((source[c] or {}).get(key)) if source[c] and key in source[c] else "" for c in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")


def plot_startup(run, plt, out):
    figure, axis = plt.subplots(figsize=(8, 2.6))
    drawn = 0
    for corner in run.corner_names():
        path = os.path.join(run.bench_dir("startup", corner), "startup.txt")
        try:
            table = read_table(path, ["time", "i(vrp)"])
        except MeasureError as error:
            run.note_missing(str(error))
            continue
        stride = max(1, table["time"].size // 4000)
        axis.plot(table["time"][::stride] * 1e6, table["i(vrp)"][::stride] * 1e6, label=corner)
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    axis.set(xlabel="us from the start of the 1 us VDDA ramp", ylabel="IOUTP load current (uA)",
             title="start-up")
    axis.legend(fontsize=7)
    return save(plt, figure, os.path.join(out, PLOT_PREFIX + "startup.png"))


def plot_powerdown(run, plt, out):
    figure, axis = plt.subplots(figsize=(8, 2.6))
    drawn = 0
    for corner in run.corner_names():
        path = os.path.join(run.bench_dir("powerdown", corner), "powerdown.txt")
        try:
            table = read_table(path, ["time", "i(vrp)"])
        except MeasureError as error:
            run.note_missing(str(error))
            continue
        stride = max(1, table["time"].size // 4000)
        axis.plot(table["time"][::stride] * 1e6, table["i(vrp)"][::stride] * 1e6, label=corner)
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    axis.set(xlabel="us from the start of the 1 us VDDA ramp; PD high from 9 to 21 us",
             ylabel="IOUTP load current (uA)",
             title="power-down and wake-up: 0xFF before PD, 0x3C written during PD")
    axis.legend(fontsize=7)
    return save(plt, figure, os.path.join(out, PLOT_PREFIX + "powerdown.png"))


def plot_vref(run, plt, out):
    figure, axis = plt.subplots(figsize=(8, 2.6))
    drawn = 0
    for corner in run.corner_names():
        path = os.path.join(run.bench_dir("vref", corner), "vref.txt")
        try:
            table = read_table(path, ["vref_v", "i(vcell)"])
        except MeasureError as error:
            run.note_missing(str(error))
            continue
        axis.plot(table["vref_v"], -table["i(vcell)"] * 1e6, label=corner)
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    axis.set(xlabel="VREF (V)", ylabel="full-scale current (uA)", title="full scale against VREF")
    axis.legend(fontsize=7)
    return save(plt, figure, os.path.join(out, PLOT_PREFIX + "vref.png"))


def plot_model(run, plt, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 2.6))
    drawn = 0
    for corner in run.corner_names():
        paths = [os.path.join(folder, "model_mc.txt") for folder in run.run_dirs("model", corner)]
        paths = [path for path in paths if os.path.isfile(path)]
        if not paths:
            run.note_missing(f"{os.path.join(run.folder, 'spec', 'model', corner)}*/model_mc.txt: missing")
            continue
        read = [read_model_mc(path) for path in paths]
        inl = np.concatenate([pair[0] for pair in read])
        dnl = np.concatenate([pair[1] for pair in read])
        axes[0].hist(np.abs(inl), bins=60, histtype="step", label=corner)
        axes[1].hist(np.abs(dnl), bins=60, histtype="step", label=corner)
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    for axis, what in zip(axes, ("INL", "DNL")):
        axis.axvline(0.5, color="k", linestyle="--", linewidth=0.8)
        axis.set(xlabel=f"worst |{what}| of a model DAC (LSB)", ylabel="model DACs")
    axes[0].axvline(0.25, color="k", linestyle=":", linewidth=0.8)
    axes[0].set_title("INL: 0.5 LSB row (dashed), 0.25 LSB stretch (dotted)")
    axes[1].set_title("DNL: 0.5 LSB row (dashed)")
    axes[0].legend(fontsize=7)
    return save(plt, figure, os.path.join(out, PLOT_PREFIX + "model_mc.png"))


# SECTIONS

def section_rows(run, lines):
    corners = run.corner_names()
    lines += ["| row | limit | " + " | ".join(corners) + " | verdict | source | run |",
              "|---" * (len(corners) + 5) + "|"]
    empty = []
    for row in run.rows:
        values = run.row_values(row["name"])
        cells = []
        for corner in corners:
            cells.append(value_text(values.get(corner, []), corner))
        if not values:
            reason = (run.items.get(row["name"]) or {}).get("pending") or run.pending.get(f"idac8:spec:{row['name']}")
            cells[0] = "no figure in this run" + (f" ({reason})" if reason else "")
            empty.append(row["name"])
        name = f"{row['name']}" + (" (stretch)" if row.get("stretch") else "")
        if "at" in row:
            name += " at " + ", ".join(f"{key} = {value}" for key, value in row["at"].items())
        lines.append(f"| {cell(name + ': ' + row.get('about', ''))} | {limit_text(row)} | "
                     + " | ".join(cell(text) for text in cells)
                     + f" | {verdict(run, row)} | {run.source(row)} | `spec/{bench_of(row)}/` |")
    return empty


def section_unmet(run, lines):
    unmet = [row for row in run.rows if not row.get("stretch") and verdict(run, row) != "met"]
    stretch = [row for row in run.rows if row.get("stretch")]
    if unmet:
        lines += ["Rows not met in this run:", ""]
        for row in unmet:
            item = run.items.get(row["name"], {})
            text = item.get("text", "not in the report")
            reason = item.get("pending") or run.pending.get(f"idac8:spec:{row['name']}", "no pending entry")
            lines.append(f"- `{row['name']}`, {verdict(run, row)}: {text}. Pending: {reason}.")
        lines.append("")
    if stretch:
        lines += ["Stretch rows, printed and gating nothing:", ""]
        for row in stretch:
            values = run.row_values(row["name"])
            worst = ", ".join(f"{value_text(r, c)} at {c}" for c, r in values.items()) or "no figure"
            lines.append(f"- `{row['name']}` ({limit_text(row)}): {verdict(run, row)}; {worst}.")
        lines.append("")
    others = {key: reason for key, reason in run.pending.items() if not key.startswith("idac8:spec:")}
    if others:
        lines += ["Other entries of `signoff/pending` in the run's checkout (cells, faults, budgets, tools):", ""]
        lines += [f"- `{key}`: {reason}" for key, reason in others.items()]
        lines.append("")


def section_startup(run, lines):
    corners = run.corner_names()
    figures = {corner: run.post_figures("startup", corner) for corner in corners}
    cycle = {corner: run.post_figures("powercycle", corner) for corner in corners}
    if not any(figures.values()) and not any(cycle.values()):
        lines += ["No startup or powercycle run in this run folder.", ""]
        return
    lines += ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    entries = [("1 us ramp, whole circuit: time to full scale within 1 LSB (us)", figures, "t_start_us"),
               ("1 us ramp, whole circuit: final full scale (uA)", figures, "ifs_final_ua"),
               ("1 us ramp, whole circuit: highest load current over the final value", figures, "peak_ratio"),
               ("10 us ramp, clock held: highest full scale over the settled value", cycle, "ramp_peak_ratio"),
               ("brown-out to 0 V for 10 us, clock held: highest full scale over the settled value", cycle,
                "brownout_peak_ratio")]
    for label, source, key in entries:
        cells = [number((source[c] or {}).get(key)) if source[c] and key in source[c] else "" for c in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", "The bias block holds VBN at VSSA until VBC is up, so the unit array cannot run ahead of its "
              "cascodes while the supply rises; the rows `startup_peak`, `powerup_peak` and `brownout_peak` hold "
              "each peak to 1.05 times the final value.", ""]


def section_powerdown(run, lines):
    corners = run.corner_names()
    figures = {corner: run.post_figures("powerdown", corner) for corner in corners}
    if not any(figures.values()):
        lines += ["No powerdown run in this run folder.", ""]
        return
    lines += ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    entries = [("VDDA current with PD high and CLK stopped, transistor-level circuit (uA)", "i_standby_ua"),
               ("VDDA current with PD high and CLK running at 10 MHz, same circuit (uA)", "i_standby_clocked_ua"),
               ("from PD rising until the output stays within 1 LSB of zero (us)", "t_off_us"),
               ("from PD falling until the output stays within 1 LSB of its final value (us)", "t_wake_us"),
               ("highest output current after PD falls, over the final value", "wake_peak_ratio"),
               ("output after wake-up against the code 0x3C written during PD, 60/255 of full scale before PD "
                "(LSB)", "code_return_lsb")]
    for label, key in entries:
        cells = [number(figures[c][key]) if figures[c] and key in figures[c] else "" for c in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")
    flow = run.command_figures("flow")
    leakage = flow.get("leakage_hot_ua") if flow else None
    fast = flow.get("leakage_fast_ua") if flow else None
    if leakage is None:
        run.note_missing("flow: no leakage figure")
        lines += ["The decoder's leakage is not given: the flow bench's figures are not in this run folder.", ""]
    else:
        lines += [f"The decoder runs as RTL in the co-simulation, so its leakage is not in the standby figure. "
                  f"The routed decoder leaks {number(leakage, 3)} uA by OpenSTA's power report with the kit's "
                  f"hottest fast Liberty (ff, 100 C, 1.95 V; `make flow`, `leakage_hot_ua`) and "
                  f"{number(fast, 3)} uA at the flow's fast corner (ff, -40 C, 1.95 V, `leakage_fast_ua`); the kit "
                  "has no Liberty at 125 C. Add it to the standby row for the whole part.", ""]


def section_vref(run, lines):
    corners = run.corner_names()
    figures = {corner: run.post_figures("vref", corner) for corner in corners}
    before = {corner: run.post_figures("startup_vref", corner) for corner in corners}
    if not any(figures.values()):
        lines += ["No vref run in this run folder.", ""]
        return
    lines += ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    entries = [("lowest VREF with I_FS/VREF within 1 % of its value at 0.5 V (V)", figures, "vref_min_v"),
               ("highest VREF of the sweep (V)", figures, "vref_max_v"),
               ("full scale at VREF = 0 V, operating point at the ramp's start (uA)", figures, "ifs_vref0_ua"),
               ("full scale at VREF = 0 V, same point (LSB of the corner)", figures, "ifs_vref0_lsb"),
               ("full scale before VREF arrives, clock held (uA)", before, "ifs_before_vref_ua"),
               ("slope I_FS/VREF (uA/V)", figures, "ifs_per_vref_ua_per_v")]
    for label, source, key in entries:
        cells = [number((source[c] or {}).get(key)) if source[c] and key in source[c] else "" for c in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")


def section_drift(run, lines):
    corners = run.corner_names()
    figures = {corner: run.post_figures("compliance", corner) for corner in corners}
    if not any(figures.values()):
        lines += ["No compliance run in this run folder, so no temperature sweep.", ""]
        return
    lines += ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label, key in (("full scale at -40 C (uA)", "fs_cold_ua"), ("full scale at 125 C (uA)", "fs_hot_ua"),
                       ("drift, -40 to 125 C, of full scale at 27 C (ppm/K)", "fs_drift_ppm_k")):
        cells = [number((figures[c] or {}).get(key)) if figures[c] and key in figures[c] else "" for c in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")


def plot_drift(run, plt, out):
    figure, axis = plt.subplots(figsize=(8, 2.6))
    drawn = 0
    for corner in run.corner_names():
        path = os.path.join(run.bench_dir("compliance", corner), "drift.txt")
        try:
            table = read_table(path, ["temp-sweep", "i(vdrop)"])
        except MeasureError as error:
            run.note_missing(str(error))
            continue
        axis.plot(table["temp-sweep"], np.abs(table["i(vdrop)"]) * 1e6, marker="o", label=corner)
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    axis.set(xlabel="temperature (C), at the corner's process and supply", ylabel="full scale (uA)",
             title="full scale over temperature (DC sweep, no trim)")
    axis.legend(fontsize=7)
    return save(plt, figure, os.path.join(out, PLOT_PREFIX + "drift.png"))


def section_glitch(run, lines):
    corners = run.corner_names()
    results = {}
    for corner in corners:
        path = os.path.join(run.bench_dir("settle", corner), "settle.txt")
        try:
            results[corner] = post_settle.measure(path, run.vdd(corner))
        except MeasureError as error:
            run.note_missing(str(error))
    if not results:
        lines += ["No settle waveform in this run folder.", ""]
        return
    lines += ["| lobe (pV s) | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for carry, label in (("glitch_7f_80", "0x7F to 0x80"), ("glitch_80_7f", "0x80 to 0x7F")):
        for part, word in (("sw_pos", "switching glitch above"), ("sw_neg", "switching glitch below"),
                           ("sw_net", "switching glitch, net"), ("pos", "raw, above the final value"),
                           ("neg", "raw, below the final value")):
            cells = [number(results[c][f"{carry}_{part}_pvs"], 3) if c in results else "" for c in corners]
            lines.append(f"| {label}, {word} | " + " | ".join(cells) + " |")
    lines.append("")


def section_model(run, lines):
    corners = run.corner_names()
    names = ["inl_yield_pct", "dnl_yield_pct", "inl025_yield_pct", "fs_error_pct", "sigma_u_pct", "z_u_gohm",
             "supply_shift_lsb", "inl_sigma_mid_lsb", "dnl_sigma_carry_lsb", "inl_load_lsb", "ifs_sample_ua",
             "fs_error_sample_pct"]
    figures = {}
    silent = []
    for corner in corners:
        for folder in run.run_dirs("model", corner):
            found = {}
            for log in ("post.log", "command.log"):
                path = os.path.join(folder, log)
                if os.path.isfile(path):
                    read = read_named_figures(path, names)
                    found.update(read)
                    for key, value in read.items():
                        figures.setdefault(corner, {}).setdefault(key, []).append(value)
            if not found:
                silent.append(os.path.basename(folder))
    if not figures:
        run.note_missing(f"{os.path.join(run.folder, 'spec', 'model')}: no model run")
        lines += ["The model bench has no run in this run folder, so the model's figures and its output noise "
                  "estimate are not given here.", ""]
        return
    keys = names + sorted({key for f in figures.values() for key in f if key not in names})
    lines += ["| model figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for key in keys:
        cells = []
        for corner in corners:
            values = figures.get(corner, {}).get(key, [])
            # A figure of the corner without mismatch repeats in every sample's folder: give it once.
            if values and all(value == values[0] for value in values):
                values = values[:1]
            cells.append(" / ".join(number(value) for value in values))
        lines.append(f"| {key} | " + " | ".join(cells) + " |")
    lines += ["", "Several values in a cell are the corner's mismatch samples, in the order of their folders; a "
              "value equal in every folder is given once, as is every figure taken without mismatch. Figures "
              "whose name holds `noise` are the output noise estimate from `.noise`. `fs_error_pct`, the row's figure, compares the model with the transistors "
              "without mismatch. `ifs_sample_ua` is the transistors' full scale in one mismatch sample and "
              "`fs_error_sample_pct` the model against it: one draw moves the untrimmed full scale by a few "
              "percent, mostly through the reference's 1:1 IBN mirror, which the model leaves out.", ""]
    if silent:
        run.note_missing(f"model runs with no figure: {', '.join(silent)}")
        lines += [f"These model runs printed none of the figures, so their cells hold fewer values: "
                  f"{', '.join(f'`{name}`' for name in silent)} (their logs are in those folders).", ""]
    if not any("noise" in key for key in keys):
        lines += ["The model's runs print no noise figure.", ""]


# DOCUMENT

def write_datasheet(run, out, plots_dir, config_name):
    plt = plot_setup()
    plots = {}
    for key, function in (("linearity", plot_linearity), ("settle", plot_settle), ("ripple", plot_ripple),
                          ("psr", plot_psr),
                          ("startup", plot_startup), ("powerdown", plot_powerdown), ("vref", plot_vref),
                          ("drift", plot_drift), ("model", plot_model)):
        plots[key] = function(run, plt, plots_dir)

    def image(key, caption):
        if plots[key]:
            return [f"![{caption}]({plots[key]})", ""]
        warn(f"plot {key} left out: no data in this run")
        return [f"The plot of {caption} is left out: its data file is not in this run.", ""]

    relative = os.path.relpath(run.folder, run.root)
    lines = [
        "# idac8 datasheet",
        "",
        f"This file is generated by `make datasheet` (`python3 doc/datasheet.py --run RUN`) from the sign-off run "
        f"folder `{relative}` of commit {run.commit()}, whose report.json was written {run.date()} "
        f"(signoff {run.report.get('version', 'of unknown version')}, verdict {run.report['verdict']}). Edit the generator, "
        "not this file.",
        "",
        "idac8 is an 8-bit current-steering DAC on SKY130 (sky130A) that sets the excitation current of a "
        "resistive sensor bridge: 255 steps of 2 uA, 510 uA full scale at the typical corner, updated at 10 MS/s, "
        "on one 1.62 to 1.98 V supply over -40 to 125 C. Four thermometer-coded MSBs drive 15 cells of 16 units "
        "and four binary LSBs drive cells of 8, 4, 2 and 1 units. A folded-cascode OTA forces VREF across a "
        "res_high_po resistor by driving the gate line of a source-degenerated PMOS reference and its mirrors, "
        "and the cascoded unit array copies the reference current. Every figure is before trim, since the DAC "
        "has no trim.",
        "",
        "## Pins",
        "",
        "| pin | direction | level | function |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {direction} | {cell(level)} | {cell(note)} |" for name, direction, level, note in PINS]
    lines += ["", "The table is checked against the `.subckt idac8` line of `spice/idac8.spice` when this file is "
              "generated.", "", "## Operating range", "",
              "| parameter | min | typ | max | unit |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {low} | {cell(typical)} | {high} | {unit} |" for name, low, typical, high, unit in OPERATING]
    lines += ["", "## Specification rows", "",
              f"Every row of `{config_name}` and its locked limits, at the run's corners. The verdict is the "
              "sign-off's own for the row (its table calls every transistor row \"on the schematic\", since the "
              "configuration is of kind models). The source column names the drawn leaves that a bench's runs "
              "hold from their extracted layouts (capacitance only), read from each run's `cells.spice`; a leaf "
              "named with \"schematic\" was simulated from its sheet. Model rows come from the error model fed the block runs; logic and "
              "flow rows from the decoder's own benches. Each run's deck, log and waveforms are under the run "
              "folder's `spec/BENCH/CORNER/`.", ""]
    empty = section_rows(run, lines)
    lines += ["", f"{len(empty)} of {len(run.rows)} rows have no figure in this run.", ""]
    section_unmet(run, lines)

    lines += ["## Static linearity", "",
              "Endpoint INL and DNL of the 256-code staircase at 10 MS/s, whole circuit with the drawn leaves extracted "
              "(bench `staircase`). These are the systematic errors; mismatch is in `unit_sigma` and the model's "
              "yield rows.", ""]
    lines += image("linearity", "the staircase's INL and DNL")

    lines += ["## Dynamic behaviour", "",
              "A mid-scale step and the major carry, whole circuit with the drawn leaves extracted (bench `settle`), "
              "current in the 1 kohm load of IOUTP.", ""]
    lines += image("settle", "the mid-scale step")
    lines += ["The glitch impulse at the major carry is the area of the load voltage's deviation, across the "
              "1 kohm load of IOUTP, from the clock edge that moves the switches to the end of the code (298 ns "
              "later), each lobe apart. The raw lobes include the 1 LSB step's own settling through the load "
              "(1 kohm and 2 pF: 4 pV s for an ideal step, plus 2 mV times the delay from the clock edge). The "
              "switching glitch is what is left after an ideal 1 LSB step through the load's RC is subtracted, "
              "placed where the measured current has first moved a tenth of the step (`switching_glitch` in "
              "`benches/post_settle.py`, tested on known steps and spikes in "
              "`tests/test_post_settle_glitch.py`). The bench prints `glitch_7f_80_sw_pos_pvs`, `_sw_neg_pvs`, "
              "`_sw_net_pvs` and the raw `_pos_pvs`, `_neg_pvs`, and the same for 0x80 to 0x7F; no row reads "
              "them. The figures below are computed by the generator with the same function from each corner's "
              "`settle.txt`.", ""]
    section_glitch(run, lines)

    lines += ["## Supply rejection", "",
              "Full-scale load current under 100 mV, 1 MHz sine ripple on VDDA, clock running, whole circuit with "
              "the drawn leaves extracted (bench `ripple`); the rows `supply_shift`, `ripple_1mhz`, `ripple_1mhz_ff_1v62` "
              "and the stretch row `ripple_10mhz` are in the table above.", ""]
    lines += image("ripple", "full scale under 1 MHz ripple")
    lines += ["Over frequency, the `psr` bench gives the response of the full-scale load current to VDDA by "
              ".ac from 10 kHz to 100 MHz (extracted reference, bias and core at code 0xFF with the clock held, "
              "the loads as in the other benches), in the corner's LSB for 100 mV of ripple amplitude. It leaves "
              "out the clock feedthrough and any non-linearity, which the transient rows include; the dots are "
              "those rows from the same run. The response rises smoothly with frequency: below about 1 MHz it is "
              "the reference's IBN ripple through the VBN filter, above a few MHz the switch cell nodes and the "
              "output node, which ride VDDA. A sweep of transient points from 0.3 to 20 MHz is recorded in "
              "`doc/ripple_sweep.md` (`make ripple_sweep`, outside CI).", ""]
    lines += image("psr", "supply rejection over frequency")
    section_psr(run, lines)

    lines += ["## Start-up", "",
              "Full-scale load current after a 1 us ramp of VDDA from 0 V, whole circuit with the drawn leaves extracted "
              "(bench `startup`).", ""]
    lines += image("startup", "start-up")
    section_startup(run, lines)

    lines += ["## Power-down", "",
              "PD high turns the OTA's bias and the OTA off with the start-up injector disarmed, pulls the "
              "reference's gate line to VDDA and opens its supply header, and takes VBN and VBC to VSSA; the "
              "decoder, the code buffers and the drivers' latches stay on VDDA and keep working, so a code "
              "written while PD is high is the one applied at wake-up. Bench `powerdown`: whole circuit with the "
              "drawn leaves extracted, code 0xFF loaded, CLK held low from 1.25 us, PD high from 9 to 21 us; "
              "from 14.1 to 14.7 us, with PD still high, the clock runs at 10 MHz and writes code 0x3C, and is "
              "then held low again. The standby row is the VDDA pin current over the last 5 us of PD, clock "
              "stopped; the clocked figure is its mean over the last four clock periods; the wake-up rows read "
              "code 0x3C. Rows `standby_current`, `powerdown_off`, `wakeup`, `wakeup_peak` and `wakeup_code`.",
              ""]
    lines += image("powerdown", "power-down and wake-up")
    section_powerdown(run, lines)

    lines += ["## Reference input", "",
              "Full scale against VREF from the `vref` bench (extracted reference, bias and core, a 60 ms ramp of VREF "
              "from 0 to 0.6 V), and the full scale before a late VREF arrives from `startup_vref`. While VREF is "
              "low a detector in the OTA holds the reference's gate line at VDDA and shunts IBN, so the DAC "
              "sinks no full scale without a reference.", ""]
    section_vref(run, lines)
    lines += image("vref", "full scale against VREF")

    lines += ["## Output compliance", "",
              "Lowest IOUTP level at which full scale stays within 0.5 LSB of its value at VDDA - 0.51 V, from a 20 "
              "ms ramp of IOUTP with the core held at full scale (bench `compliance`, extracted reference, bias and "
              "core; row `output_compliance`).", ""]
    compliance = {corner: run.post_figures("compliance", corner) for corner in run.corner_names()}
    if any(compliance.values()):
        lines += ["| figure | " + " | ".join(run.corner_names()) + " |",
                  "|---" * (len(run.corner_names()) + 1) + "|"]
        for label, key in (("IOUTP compliance (V)", "compliance_v"), ("full scale at VDDA - 0.51 V (uA)", "ifs_ref_ua")):
            cells = [number((compliance[c] or {}).get(key)) if compliance[c] and key in compliance[c] else ""
                     for c in run.corner_names()]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        lines.append("")
    else:
        lines += ["No compliance run in this run folder.", ""]

    lines += ["## Full scale over temperature", "",
              "Full scale from a DC sweep of the temperature from -40 to 125 C in 33 K steps at each corner's "
              "process and supply, in the same static deck as the compliance ramp (extracted reference, bias "
              "and core at full scale, IOUTP 0.5 V below VDDA). Full scale is VREF/R_REF times ratios of like "
              "resistors and like devices, so its drift is nearly all R_REF's: the kit's res_high_po has a "
              "first-order temperature coefficient of about +514 ppm/K, and full scale falls by about as much "
              "as the part warms. The figure is the end-to-end slope over full scale at 27 C; the DAC has no "
              "trim and no temperature compensation.",
              ""]
    section_drift(run, lines)
    lines += image("drift", "full scale over temperature")

    lines += ["## Power and area", ""]
    power = run.row_values("power")
    lines.append("Power at full-scale code and 10 MS/s, loads included: " + (
        ", ".join(f"{value_text(r, c)} at {c}" for c, r in power.items()) or "no figure in this run")
        + " (bench `power`, drawn leaves extracted).")
    sizes = []
    for leaf_name in DRAWN:
        try:
            width, height = layout_size(os.path.join(run.root, "build", "gds", leaf_name + ".log"), leaf_name)
            sizes.append(f"`{leaf_name}` {number(width)} x {number(height)} um ({number(width * height / 1e6, 3)} mm2)")
        except DatasheetError as error:
            run.note_missing(str(error))
            sizes.append(f"`{leaf_name}` not given (no layout log in the run's checkout)")
    lines.append("Drawn leaves, from their layout scripts' logs in the run's checkout (`build/gds/CELL.log`): "
                 + "; ".join(sizes) + ". The 19 drivers abut in a row on the core's 21 um cell pitch. The "
                 "top level is not drawn: the picture below places the six drawn leaves as the floor plan has "
                 "them (core, driver row and bias in a stack, the reference's three leaves beside them) with no "
                 "wire between them (`layout/leaves_png.py`).")
    lines += ["", "![drawn leaves](layout.png)", ""]
    for leaf_name in DRAWN:
        report = os.path.join(os.path.dirname(run.folder), leaf_name, "report.json")
        if os.path.isfile(report):
            leaf = read_report(report, spec=False)
            statuses = ", ".join(f"{name} {check.get('status')}" for name, check in leaf["checks"].items()
                                 if isinstance(check, dict) and check.get("status") not in (None, "n/a"))
            figures = ", ".join(f"{name[5:]} = {number(value)}" for name, value in leaf["figures"].items()
                                if name.startswith("spec.") and isinstance(value, (int, float)))
            lines += [f"`{leaf_name}`'s own sign-off run (`{os.path.relpath(report, run.root)}`, extracted layout "
                      f"alone): verdict {leaf['verdict']}; checks {statuses}"
                      + (f"; worst figures {figures}" if figures else "") + ".", ""]
        else:
            run.note_missing(f"{report}: missing")
            lines += [f"`{leaf_name}`'s own sign-off run (`build/signoff/{leaf_name}`) is not beside this run folder, so "
                      "its DRC, LVS and row figures are not given here.", ""]

    lines += ["## Model", "",
              "The error model runs 10,000 model DACs a corner, fed the unit sigma, output impedance and supply "
              "rejection that the block runs measure, and estimates the output noise from `.noise`. ngspice has no "
              "periodic noise analysis, so the noise of the clocked circuit is an estimate from `.noise` of the "
              "quiescent circuit.", ""]
    section_model(run, lines)
    lines += image("model", "the model's INL and DNL distributions")
    gradient = os.path.join(run.root, "build", "model", "gradient.md")
    if os.path.isfile(gradient):
        with open(gradient) as handle:
            lines += ["INL under linear and quadratic gradients (`make gradient`):", "", handle.read().strip(), ""]
    else:
        run.note_missing(f"{gradient}: missing")
        lines += ["The gradient table (`make gradient`, `build/model/gradient.md`) is not in the run's checkout.",
                  ""]

    with open(out, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    return empty


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("--run", default=os.path.join("build", "signoff", "idac8"), help="sign-off run folder")
    parser.add_argument("--root", help="checkout the run was made from (default: three levels above the run)")
    parser.add_argument("--config", help="sign-off configuration (default: signoff/idac8.toml of the checkout)")
    parser.add_argument("--out", default=os.path.join(HERE, "datasheet.md"))
    parser.add_argument("--top", help="SPICE top for the pins (default: spice/idac8.spice of the checkout)")
    arguments = parser.parse_args(argv)
    folder = os.path.abspath(arguments.run)
    try:
        if not os.path.isdir(folder):
            raise DatasheetError(f"{folder}: no run folder")
        root = os.path.abspath(arguments.root or os.path.join(folder, "..", "..", ".."))
        config = arguments.config or os.path.join(root, "signoff", "idac8.toml")
        check_pins(subckt_ports(arguments.top or os.path.join(root, "spice", "idac8.spice"), "idac8"))
        run = Run(folder, root, config)
        empty = write_datasheet(run, arguments.out, os.path.dirname(os.path.abspath(arguments.out)),
                                os.path.relpath(config, root))
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {arguments.out}; {len(empty)} of {len(run.rows)} rows have no figure in this run"
          + (f" ({', '.join(empty)})" if empty else ""))
    if run.missing:
        print(f"datasheet: {len(run.missing)} inputs missing, each named above and in the file", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
