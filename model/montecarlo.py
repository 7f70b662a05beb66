"""Monte Carlo of model DACs: every unit drawn with eps_j ~ N(0, sigma_u^2), INL and DNL of each DAC."""
from dataclasses import dataclass

import numpy as np

from model import design, transfer


@dataclass
class Population:
    inl: np.ndarray   # (dacs, 256), LSB
    dnl: np.ndarray   # (dacs, 255), LSB

    @property
    def inl_max(self):
        return np.abs(self.inl).max(axis=1)

    @property
    def dnl_max(self):
        return np.abs(self.dnl).max(axis=1)

    def inl_yield(self, limit):
        return float(np.mean(self.inl_max <= limit))

    def dnl_yield(self, limit):
        return float(np.mean(self.dnl_max <= limit))


def cell_sums(eps):
    """Sum of (1 + eps_j) over each cell's units; eps is (dacs, 255) in the order C[0], C[1] x 2, ..."""
    bounds = np.cumsum((0,) + design.CELL_UNITS)
    return np.stack([np.sum(1 + eps[:, lo:hi], axis=1) for lo, hi in zip(bounds[:-1], bounds[1:])], axis=1)


def run(sigma_u, i_unit, z_unit, r_load, v_0, dacs, seed):
    rng = np.random.default_rng(seed)
    eps = rng.normal(0.0, sigma_u, size=(dacs, design.UNITS))
    current = transfer.output_current(cell_sums(eps), i_unit, z_unit, r_load, v_0)
    return Population(inl=transfer.inl(current), dnl=transfer.dnl(current))


def yield_error(fraction, dacs):
    """Binomial sampling error of a yield estimate from the given number of DACs."""
    return float(np.sqrt(max(fraction * (1 - fraction), 1 / dacs) / dacs))
