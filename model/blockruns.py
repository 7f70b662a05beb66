"""Device figures at the corner from the block runs' raw figures."""
import math

import numpy as np

from model import decks, design


class BlockRunError(ValueError):
    pass


def unit_errors(cells):
    """e_i = (I_cell,i / (n_i I_u) - 1) sqrt(n_i) for one array draw, I_u its own mean unit current."""
    cells = np.asarray(cells, dtype=float)
    units = np.array(design.CELL_UNITS, dtype=float)
    if cells.shape != units.shape or np.any(cells <= 0):
        raise BlockRunError(f"cell currents of one array must be {len(units)} positive values")
    i_unit = cells.sum() / units.sum()
    return (cells / (units * i_unit) - 1) * np.sqrt(units)


def pooled_sigma(draws):
    """Unit sigma from the cells of several array draws.

    Var e_i = sigma^2 (1 - n_i / 255) about the draw's own mean, which sums to 19 - 1 = 18 over a draw's
    cells; the estimate has 18 degrees of freedom a draw and a relative sampling error of 1 / sqrt(2 dof).
    """
    if len(draws) == 0:
        raise BlockRunError("no array draw")
    squares = sum(float(np.sum(unit_errors(cells) ** 2)) for cells in draws)
    freedom = len(draws) * (len(design.CELL_UNITS) - 1)
    return math.sqrt(squares / freedom), 1 / math.sqrt(2 * freedom)


def output_impedance(ifs_hold_low, ifs_hold_high, step=decks.HOLD_STEP_V):
    """Z_u = units x dV / dI_FS, from full scale with the output held step above and below V_0."""
    slope = (ifs_hold_low - ifs_hold_high) / (2 * step)
    if slope <= 0:
        raise BlockRunError(f"full scale does not fall as the output falls ({slope:.3g} A/V)")
    return design.UNITS / slope


def resistor(r_a, r_b, length=design.R_REF_LENGTH_UM, width=design.R_REF_WIDTH_UM):
    """Sheet resistance (per drawn square) and heads of res_high_po from lone resistors of L and 2L."""
    if not 0 < r_a < r_b:
        raise BlockRunError(f"lone resistors read {r_a:.6g} and {r_b:.6g} ohm")
    per_um = (r_b - r_a) / length
    heads = r_a - per_um * length
    return per_um * width, heads


def r_ref(sheet, heads, length=design.R_REF_LENGTH_UM, width=design.R_REF_WIDTH_UM):
    return sheet * length / width + heads


def supply_slope(ifs_low, ifs_high, span=design.VDDA_RANGE_V):
    """dI_FS / dVDDA, the chord over the supply range."""
    return (ifs_high - ifs_low) / (span[1] - span[0])
