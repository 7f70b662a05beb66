"""Closed forms of current-steering DAC yield.

Cong and Geiger, "Formulation of INL and DNL Yield Estimation in Current-Steering D/A Converters",
section 2: with N unit sources of relative sigma sigma_u, the endpoint INL at code k has variance
(N - k) k / N sigma_u^2 (eq. 5a), largest at mid-scale; keeping it within 0.5 LSB at yield Y gives
sigma_u <= 1 / (2 C sqrt(2^n)) with C = inverse-normal((1 + Y) / 2).
"""
import math

from scipy.stats import norm


def inl_variance(code, units, sigma):
    """Var INL(k) = (N - k) k / N sigma^2, in LSB^2 when sigma is the unit's relative sigma."""
    return (units - code) * code / units * sigma ** 2


def max_unit_sigma(bits, yield_fraction):
    """Largest relative unit sigma for |INL| <= 0.5 LSB at the given yield, n bits."""
    c = norm.ppf((1 + yield_fraction) / 2)
    return 1 / (2 * c * math.sqrt(2 ** bits))
