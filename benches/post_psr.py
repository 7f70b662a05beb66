"""Supply-rejection curve of the full scale (psr bench): the load current's response to VDDA, in the corner's
LSB for 100 mV of ripple amplitude, written to psr_curve.txt and read at 1 and 10 MHz."""

import os

import numpy as np

from measure import MeasureError, lsb_of, read_table, run

AMPLITUDE = 0.1                 # V, the ripple amplitude of the specification's ripple rows
START, STOP = 1e4, 1e8          # Hz, the span the curve must cover
POINTS = {"psr_1mhz_lsb": 1e6, "psr_10mhz_lsb": 1e7}
FULL_SCALE = (350e-6, 700e-6)   # A: outside it the operating point is not the working one


def psr_curve(frequency, response, full_scale):
    """Response (A per V of VDDA) as LSB per AMPLITUDE of ripple, with the figures at POINTS.

    Interpolated in log frequency and log magnitude between the two neighbouring points.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=float)
    full_scale = np.asarray(full_scale, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies are not rising")
    if frequency[0] > START * 1.001 or frequency[-1] < STOP * 0.999:
        raise MeasureError(f"curve spans {frequency[0]:.3g}..{frequency[-1]:.3g} Hz, not {START:.0e}..{STOP:.0e} Hz")
    if np.ptp(full_scale) > 1e-9 * np.max(np.abs(full_scale)):
        raise MeasureError("the full-scale column is not one operating point")
    current = float(abs(full_scale[0]))
    if not FULL_SCALE[0] <= current <= FULL_SCALE[1]:
        raise MeasureError(f"full scale {current * 1e6:.1f} uA at the operating point: not the working one")
    if np.any(response <= 0):
        raise MeasureError("a response point is zero or negative")
    lsb = lsb_of(current)
    curve = response * AMPLITUDE / lsb
    figures = {name: float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(curve))))
               for name, at in POINTS.items()}
    figures["psr_ifs_ua"] = current * 1e6
    return curve, figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    table = read_table(os.path.join(folder, "psr_ac.txt"), ["frequency", "i_ac_a_per_v", "i_fs_a"])
    curve, figures = psr_curve(table["frequency"], table["i_ac_a_per_v"], table["i_fs_a"])
    np.savetxt(os.path.join(folder, "psr_curve.txt"), np.column_stack((table["frequency"], curve)),
               header="frequency_hz lsb_per_100mv", comments="", fmt="%.6e")
    return figures


if __name__ == "__main__":
    run(main)
