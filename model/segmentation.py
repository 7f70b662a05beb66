"""Which cells conduct at each code: 4 thermometer MSBs over 15 cells of 16 units, 4 binary LSBs."""
import numpy as np

from model import design


def cells_on(code):
    """0/1 vector over C[0..18] for one code; C[4 + i] is thermometer output T[i] = (code >> 4 > i)."""
    msb, lsb = code >> 4, code & 0xF
    binary = [(lsb >> bit) & 1 for bit in range(4)]
    thermometer = [1 if msb > i else 0 for i in range(design.THERMOMETER_CELLS)]
    return np.array(binary + thermometer, dtype=float)


def on_matrix():
    """(256, 19) matrix: row k holds the cells that conduct at code k."""
    return np.array([cells_on(code) for code in range(design.CODES)])


def units_switched(code):
    """Units that change state between code and code + 1, each adding sigma_u^2 to that step's DNL."""
    units = np.array(design.CELL_UNITS, dtype=float)
    return float(np.abs(cells_on(code + 1) - cells_on(code)) @ units)


def carry_variance():
    """Variance of the mid-scale carry step 127 -> 128, in sigma_u^2 (LSB units): 16 units on, 15 off."""
    return units_switched(design.CODES // 2 - 1)
