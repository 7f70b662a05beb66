"""INL and DNL that a threshold gradient across the array leaves, for a given placement.

A unit whose threshold sits dV above the array's mean conducts (1 - g_m/I_D dV) of the mean unit current.
"""
import sys

import numpy as np

from model import design, placement, transfer

GRADIENT_MV = 1.0     # threshold step across the units (linear), or from the centre to a corner (quadratic)


def positions(tiles):
    """Unit centres in um, relative to the centre of the 16 x 16 units."""
    rows = np.array([row for row, _, _ in tiles], dtype=float)
    columns = np.array([column for _, column, _ in tiles], dtype=float)
    centre = (placement.GRID + 1) / 2
    return (columns - centre) * design.TILE_X_UM, (rows - centre) * design.TILE_Y_UM


def threshold_shift(tiles, kind):
    """dV_th of every tile in V: linear along x or y, or quadratic about the centre."""
    x, y = positions(tiles)
    half_x = (placement.GRID - 1) / 2 * design.TILE_X_UM
    half_y = (placement.GRID - 1) / 2 * design.TILE_Y_UM
    if kind == "linear x":
        shift = x / (2 * half_x)
    elif kind == "linear y":
        shift = y / (2 * half_y)
    elif kind == "linear diagonal":
        shift = (x / half_x + y / half_y) / 4
    elif kind == "quadratic":
        shift = (x ** 2 + y ** 2) / (half_x ** 2 + half_y ** 2)
    else:
        raise ValueError(f"no gradient {kind!r}")
    return 1e-3 * GRADIENT_MV * shift


def linearity(tiles, kind):
    """Worst |INL| and |DNL| in LSB of an otherwise ideal DAC with the gradient applied."""
    shift = threshold_shift(tiles, kind)
    sums = np.zeros(len(design.CELL_UNITS))
    for (_, _, entry), dv in zip(tiles, shift):
        if entry != "D":
            sums[entry] += 1 - design.UNIT_GM_OVER_ID * dv
    current = transfer.output_current(sums, 1.0, np.inf, 0.0, 0.0)
    return float(np.abs(transfer.inl(current)).max()), float(np.abs(transfer.dnl(current)).max())


KINDS = ("linear x", "linear y", "linear diagonal", "quadratic")


def table(layout="layout/cs_array.tcl"):
    """{gradient: (INL, DNL) drawn, (INL, DNL) row by row}."""
    drawn, plain = placement.read_layout(layout), placement.row_by_row()
    return {kind: (linearity(drawn, kind), linearity(plain, kind)) for kind in KINDS}


def markdown(rows):
    lines = [f"Worst |INL| and |DNL| in LSB from a threshold gradient alone: {GRADIENT_MV:g} mV across the "
             f"units (linear) or from the centre to a corner (quadratic), g_m/I_D = {design.UNIT_GM_OVER_ID:g} /V "
             "(model, written by make gradient from the placement in layout/cs_array.tcl).",
             "",
             "| gradient | common centroid (drawn) INL | DNL | row by row INL | DNL |",
             "|---|---|---|---|---|"]
    for kind, ((inl_drawn, dnl_drawn), (inl_plain, dnl_plain)) in rows.items():
        lines.append(f"| {kind} | {inl_drawn:.4f} | {dnl_drawn:.4f} | {inl_plain:.4f} | {dnl_plain:.4f} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    text = markdown(table())
    with open(sys.argv[1], "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
