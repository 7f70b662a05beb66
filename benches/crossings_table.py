"""Table of the crossing runs (make crossings): one row a run, its figures as the bench printed them.

Usage: crossings_table.py FOLDER; reads FOLDER/BENCH__CORNER.log and .rc, writes FOLDER/table.md.
A run that printed its figures but missed a row (signoff sim exits 1) keeps its figures, and the rows it
missed or could not measure are listed beside them. Exits 1 when a run printed no figure line, after writing
the table with that run marked FAILED.
"""

import os
import re
import sys
import tomllib


def figures_of(log, bench, corner):
    """The figures of the line 'BENCH CORNER: a=1, b=2' (signoff sim's summary), as ordered pairs."""
    pattern = re.compile(r"^%s %s(?: \S+)?: (.*)$" % (re.escape(bench), re.escape(corner)))
    for line in log.splitlines():
        match = pattern.match(line)
        if match:
            pairs = []
            for item in match.group(1).split(", "):
                name, equals, value = item.partition("=")
                if not equals:
                    return None
                pairs.append((name.strip(), value.strip()))
            return pairs
    return None


def drawn_cells(config):
    """Cells that a configuration (and what it includes) simulates from their layout, extracted."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    cells = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    if data.get("include"):
        cells += drawn_cells(data["include"])
    return cells


def main(folder, config="benches/crossings.toml"):
    # The commit the runs were made at, as make crossings recorded it before they started.
    try:
        with open(os.path.join(folder, "commit")) as handle:
            made_at = handle.read().strip()
    except OSError:
        made_at = "unknown (no commit file in the folder)"
    if not os.path.isdir(folder):
        print(f"{folder}: no such folder", file=sys.stderr)
        return 1
    runs = sorted(name[:-4] for name in os.listdir(folder) if name.endswith(".log"))
    if not runs:
        print(f"{folder}: no run logs", file=sys.stderr)
        return 1
    failed = 0
    drawn = drawn_cells(config)
    layouts = "its layout" if len(drawn) == 1 else "their layouts"
    netlists = (f"{', '.join(drawn)} extracted from {layouts}, the other blocks schematic" if drawn
                else "schematic netlists, no extraction")
    lines = ["# Crossings", "",
             f"Commit {made_at}; {netlists} "
             "(signoff sim). Each row is one `signoff sim benches/crossings.toml BENCH --corner NAME` "
             f"run, its log beside this table in {folder}.", "",
             "| bench | corner | figures | rows missed or not measured |", "|---|---|---|---|"]
    for run in runs:
        bench, _, corner = run.partition("__")
        with open(os.path.join(folder, run + ".log")) as handle:
            log = handle.read()
        try:
            with open(os.path.join(folder, run + ".rc")) as handle:
                code = int(handle.read().strip())
        except (OSError, ValueError):
            code = -1
        pairs = figures_of(log, bench, corner)
        missed = [line.split(",")[0].replace("row ", "") + ": " + line.split(": ", 1)[1].split(" at ")[0]
                  for line in log.splitlines()
                  if line.startswith("row ") and (", missed" in line or ", not measured" in line)]
        if not pairs:
            failed += 1
            lines.append(f"| {bench} | {corner} | FAILED (exit {code}, no figure line) | |")
        elif code != 0 and not missed:
            failed += 1
            lines.append(f"| {bench} | {corner} | FAILED (exit {code}) | |")
        else:
            lines.append(f"| {bench} | {corner} | {', '.join(f'{n} = {v}' for n, v in pairs)} | "
                         f"{'; '.join(missed)} |")
    with open(os.path.join(folder, "table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if failed:
        print(f"{failed} crossing run(s) failed; see {folder}/table.md", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: crossings_table.py FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
