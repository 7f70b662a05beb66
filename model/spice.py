"""Runs one ngspice deck and reads back the figures it prints, strictly."""
import math
import os
import re
import subprocess

# Written into the run folder beside the decks; ngspice reads .spiceinit from its working directory.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""

# Log lines that void a run, whatever it printed afterwards.
FATAL = re.compile(r"error|aborted|too many iterations|singular matrix|timestep too small|"
                   r"could not find|unknown (model|subckt|parameter)|no such|fatal", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(m_[a-z0-9_]+)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def parse(text, expected):
    """Figures m_NAME = number of a deck's log: each expected name exactly once, finite; no fatal line."""
    for line in text.splitlines():
        if FATAL.search(line):
            raise SimulationError(f"simulation reported: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, number = match.groups()
        if name in values:
            raise SimulationError(f"{name} printed twice")
        try:
            value = float(number)
        except ValueError:
            raise SimulationError(f"{name} is not a number: {number!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite: {number}")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError(f"missing from the log: {', '.join(missing)}")
    return values


def run(deck_text, name, folder, expected):
    """Writes folder/NAME.sp, runs ngspice on it in folder, returns its figures; NAME.log keeps the log."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {name}.sp")
    return parse(log, expected)
