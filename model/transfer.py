"""Output current of the DAC at every code, and its endpoint INL and DNL.

I(k) = sum over units on of I_u (1 + eps_j) (1 - (V_OUT(k) - V_0) / (Z_u I_u))

V_OUT(k) is the output's drop below VDDA across the load, R_L I(k), so a larger current leaves every unit
less V_DS. With S_k = sum over units on of (1 + eps_j), the load line gives I(k) in closed form:
I(k) = I_u S_k (1 + V_0 / (Z_u I_u)) / (1 + S_k R_L / Z_u).
"""
import numpy as np

from model import segmentation


def output_current(cell_sums, i_unit, z_unit, r_load, v_0):
    """I(k) for every code; cell_sums is (..., 19): sum of (1 + eps_j) over each cell's units."""
    s_k = cell_sums @ segmentation.on_matrix().T
    return i_unit * s_k * (1 + v_0 / (z_unit * i_unit)) / (1 + s_k * r_load / z_unit)


def endpoint_lsb(current):
    """The code's own LSB, (I(255) - I(0)) / 255."""
    return (current[..., -1] - current[..., 0]) / (current.shape[-1] - 1)


def inl(current):
    """Endpoint INL in the code's own LSB, every code."""
    lsb = endpoint_lsb(current)[..., None]
    codes = np.arange(current.shape[-1])
    return (current - current[..., :1]) / lsb - codes


def dnl(current):
    """DNL of every step k -> k + 1, in the code's own LSB."""
    lsb = endpoint_lsb(current)[..., None]
    return np.diff(current, axis=-1) / lsb - 1
