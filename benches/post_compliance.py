"""Output compliance: the lowest IOUTP level at which full scale stays within 0.5 LSB of its value with IOUTP
0.51 V below VDDA (compliance bench, a slow ramp of IOUTP); and the full scale's drift over temperature
(the same bench's DC sweep of the temperature)."""

import os

import numpy as np

from measure import MeasureError, lsb_of, read_table, run

REFERENCE_DROP = 0.51   # IOUTP below VDDA where full scale is defined, as in the whole-circuit benches
BAND_LSB = 0.5
COLUMNS = ["drop", "v(ioutp)", "i(vdrop)"]
DRIFT_COLUMNS = ["temp-sweep", "i(vdrop)"]
# the specification's temperature range, which the sweep must span; drift is referred to full scale at 27 C
TEMP_RANGE = (-40.0, 125.0)
TEMP_REFERENCE = 27.0


def compliance_figures(drop, level, current):
    """drop: IOUTP below VDDA; level: IOUTP; current: full-scale current (either sign), in any sweep order."""
    order = np.argsort(drop)
    drop, level, current = drop[order], level[order], np.abs(current[order])
    if np.any(np.diff(drop) <= 0):
        raise MeasureError("the sweep repeats a point")
    if not drop[0] <= REFERENCE_DROP <= drop[-1]:
        raise MeasureError(f"the sweep {drop[0]:.3g}..{drop[-1]:.3g} V below VDDA misses the reference at "
                           f"{REFERENCE_DROP} V")
    reference = float(np.interp(REFERENCE_DROP, drop, current))
    band = BAND_LSB * lsb_of(reference)
    # walk down from the reference level to the first point outside the band
    below = np.nonzero(drop > REFERENCE_DROP)[0]
    outside = below[np.abs(current[below] - reference) > band]
    if outside.size == 0:
        raise MeasureError(f"full scale stays within {BAND_LSB} LSB down to IOUTP = {level[-1]:.3f} V, the sweep's end")
    last = outside[0]
    inside_drop = REFERENCE_DROP if last == below[0] else drop[last - 1]
    inside_error = 0.0 if last == below[0] else abs(current[last - 1] - reference)
    inside_level = float(np.interp(inside_drop, drop, level))
    outside_error = abs(current[last] - reference)
    fraction = (band - inside_error) / (outside_error - inside_error)
    compliance = inside_level + fraction * (level[last] - inside_level)
    return {
        "compliance_v": compliance,
        "compliance_drop_v": float(np.interp(compliance, level[::-1], drop[::-1])),
        "ifs_ref_ua": reference * 1e6,
    }


def drift_figures(temp, current):
    """Full scale at both ends of the temperature range and its end-to-end slope in ppm/K of full scale at
    27 C; temp in C, current of either sign, in any sweep order."""
    order = np.argsort(temp)
    temp, current = temp[order], np.abs(current[order])
    if temp.size < 3 or np.any(np.diff(temp) <= 0):
        raise MeasureError("the temperature sweep needs three or more distinct points")
    if temp[0] > TEMP_RANGE[0] or temp[-1] < TEMP_RANGE[1]:
        raise MeasureError(f"the sweep {temp[0]:.4g}..{temp[-1]:.4g} C does not span {TEMP_RANGE[0]:g}..{TEMP_RANGE[1]:g} C")
    if np.any(current <= 0):
        raise MeasureError("no full-scale current at some temperature")
    cold, hot, reference = np.interp([TEMP_RANGE[0], TEMP_RANGE[1], TEMP_REFERENCE], temp, current)
    return {
        "fs_drift_ppm_k": (hot - cold) / (reference * (TEMP_RANGE[1] - TEMP_RANGE[0])) * 1e6,
        "fs_cold_ua": cold * 1e6,
        "fs_hot_ua": hot * 1e6,
    }


def main():
    folder = os.environ["SIGNOFF_DIR"]
    table = read_table(os.path.join(folder, "compliance.txt"), COLUMNS)
    figures = compliance_figures(table["drop"], table["v(ioutp)"], table["i(vdrop)"])
    drift = read_table(os.path.join(folder, "drift.txt"), DRIFT_COLUMNS)
    figures.update(drift_figures(drift["temp-sweep"], drift["i(vdrop)"]))
    return figures


if __name__ == "__main__":
    run(main)
