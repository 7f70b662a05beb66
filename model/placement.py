"""Unit placement of the array: read from the layout script, and a plain row-by-row one to compare."""
import re

from model import design

GRID = 16


class PlacementError(ValueError):
    pass


def read_layout(path="layout/cs_array.tcl"):
    """(row, column, entry) of every unit tile in the script's placement table, row 1 at the bottom.

    An entry is the cell index N of C[N], or "D" for the schematic's own dummy.
    """
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^set placement \{\n(.*?)\n\}", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise PlacementError(f"{path}: no placement table")
    lines = re.findall(r"\{([^{}]*)\}", match.group(1))
    if len(lines) != GRID:
        raise PlacementError(f"{path}: {len(lines)} placement rows, not {GRID}")
    tiles = []
    for line, entries in enumerate(lines):
        entries = entries.split()
        if len(entries) != GRID:
            raise PlacementError(f"{path}: placement row {line} has {len(entries)} entries")
        for column, entry in enumerate(entries):
            tiles.append((GRID - line, column + 1, entry if entry == "D" else int(entry)))
    check(tiles)
    return tiles


def row_by_row():
    """Cells in index order, C[0] first, the dummy after C[3], filled row by row from the top left."""
    order = []
    for cell, units in enumerate(design.CELL_UNITS):
        order += [cell] * units
        if cell == 3:
            order.append("D")
    return [(GRID - index // GRID, index % GRID + 1, entry) for index, entry in enumerate(order)]


def check(tiles):
    counts = {}
    for _, _, entry in tiles:
        counts[entry] = counts.get(entry, 0) + 1
    expected = {cell: units for cell, units in enumerate(design.CELL_UNITS)}
    expected["D"] = 1
    if counts != expected:
        raise PlacementError(f"placement holds {counts}, not the cells' unit counts")
