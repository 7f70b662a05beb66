"""Capacitance of each cell node and output bus of the core from the AC probes of core_cap.sp."""

import math
import os

import numpy as np

from measure import MeasureError, run

CELLS = range(19)
PROBE_HZ = 1e6          # the figure's frequency
CHECK_HZ = 10e6         # a second point: far below every pole, both must agree
AGREEMENT = 0.05


def admittance(path):
    """Complex V at the node and I into it, at each frequency of one wrdata file of an AC probe.

    The file has the columns frequency, V (real, imaginary), I (real, imaginary), with wr_vecnames.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing AC probe file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) != 5 or header[0] != "frequency" or header[1] != header[2] or header[3] != header[4]:
        raise MeasureError(f"{path}: header {' '.join(header)} is not frequency, V, V, I, I")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 5:
        raise MeasureError(f"{path}: rows are not five numbers each")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    frequency = data[:, 0]
    voltage = data[:, 1] + 1j * data[:, 2]
    current = data[:, 3] + 1j * data[:, 4]
    if np.any(np.abs(voltage) == 0):
        raise MeasureError(f"{path}: no AC voltage at the node")
    return frequency, current / voltage


def capacitance(path):
    """C = Im(I / V) / (2 pi f) at PROBE_HZ, in farad; the point at CHECK_HZ must agree."""
    frequency, admit = admittance(path)
    values = {}
    for wanted in (PROBE_HZ, CHECK_HZ):
        found = np.nonzero(np.isclose(frequency, wanted, rtol=1e-6))[0]
        if found.size != 1:
            raise MeasureError(f"{path}: no single point at {wanted:.3g} Hz")
        values[wanted] = float(admit[found[0]].imag) / (2 * math.pi * wanted)
    probe, check = values[PROBE_HZ], values[CHECK_HZ]
    if probe <= 0:
        raise MeasureError(f"{path}: capacitance {probe:.4g} F is not positive")
    if abs(check - probe) > AGREEMENT * probe:
        raise MeasureError(f"{path}: {probe * 1e15:.2f} fF at {PROBE_HZ:.3g} Hz but {check * 1e15:.2f} fF at "
                           f"{CHECK_HZ:.3g} Hz: a pole near the probe")
    return probe


def main():
    folder = os.environ["SIGNOFF_DIR"]
    figures = {}
    for cell in CELLS:
        figures[f"c_cell{cell}_ff"] = 1e15 * capacitance(os.path.join(folder, f"core_cap_c{cell}.txt"))
    figures["c_cells_sum_ff"] = sum(figures[f"c_cell{cell}_ff"] for cell in CELLS)
    for bus in ("ioutp", "ioutn"):
        figures[f"c_{bus}_ff"] = 1e15 * capacitance(os.path.join(folder, f"core_cap_{bus}.txt"))
    return figures


if __name__ == "__main__":
    run(main)
