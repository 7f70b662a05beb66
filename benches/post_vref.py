"""VREF range of the full-scale current (vref bench): where I_FS/VREF stays within 1 % of its value at 0.5 V."""

import os

import numpy as np

from measure import MeasureError, read_table, run

NOMINAL = 0.5       # V, the reference the bench's corners use
TOLERANCE = 0.01    # 1 % of the transconductance I_FS/VREF at NOMINAL
CODES = 255         # steps of full scale: the corner's LSB is I_FS(NOMINAL) / 255


def range_edge(vref, ratio, reference, start, step):
    """Walk from index `start` by `step` until |ratio/reference - 1| first exceeds TOLERANCE.

    Returns the interpolated VREF of that crossing, or the sweep's end when it never exceeds.
    """
    index = start
    error = abs(ratio[index] / reference - 1)
    while 0 <= index + step < len(vref):
        following = index + step
        following_error = abs(ratio[following] / reference - 1)
        if following_error > TOLERANCE:
            share = (TOLERANCE - error) / (following_error - error)
            return float(vref[index] + share * (vref[following] - vref[index]))
        index, error = following, following_error
    return float(vref[index])


def vref_figures(vref, current):
    """Range and zero-VREF figures of a swept full-scale current (magnitudes, A) against VREF (V)."""
    current = np.abs(np.asarray(current, dtype=float))
    vref = np.asarray(vref, dtype=float)
    if np.any(np.diff(vref) <= 0):
        raise MeasureError("VREF sweep is not rising")
    if not vref[0] <= 0 < NOMINAL < vref[-1]:
        raise MeasureError(f"sweep {vref[0]:.3g}..{vref[-1]:.3g} V must hold 0 V and pass {NOMINAL} V")
    positive = vref > 0
    v, ratio = vref[positive], current[positive] / vref[positive]
    reference = float(np.interp(NOMINAL, v, ratio))
    if reference <= 0:
        raise MeasureError("no full-scale current at the nominal VREF")
    start = int(np.argmin(np.abs(v - NOMINAL)))
    if abs(ratio[start] / reference - 1) > TOLERANCE:
        raise MeasureError("the sweep point nearest the nominal VREF is itself outside the band")
    at_zero = float(np.interp(0.0, vref, current))
    lsb = float(np.interp(NOMINAL, vref, current)) / CODES
    return {
        "vref_min_v": range_edge(v, ratio, reference, start, -1),
        "vref_max_v": range_edge(v, ratio, reference, start, +1),
        "ifs_vref0_ua": at_zero * 1e6,
        "ifs_vref0_lsb": at_zero / lsb,
        "ifs_per_vref_ua_per_v": reference * 1e6,
    }


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "vref.txt"), ["vref_v", "i(vcell)"])
    return vref_figures(table["vref_v"], table["i(vcell)"])


if __name__ == "__main__":
    run(main)
