"""Delay of one switch driver from its falling clock edge to the gate crossing, and its standby current."""

import os

import numpy as np

from measure import MeasureError, edge_times, read_table, run, window_mean

# falling clock edges that move the outputs, and the state they leave (1: GP high, GN low)
SWITCHING = [(160.25e-9, 1), (260.25e-9, 0), (360.25e-9, 1), (2750.25e-9, 0)]
EDGE_TOLERANCE = 2e-9
CROSS_WITHIN = 10e-9
# clock held low: (start, stop, state), VSWL at its working level or at VDDA - 0.5 V
STANDBY = [(1.3e-6, 1.5e-6, 1), (2.3e-6, 2.5e-6, 1), (3.3e-6, 3.5e-6, 0), (4.3e-6, 4.5e-6, 0)]
LEVEL_MARGIN = 0.05     # an output counts as high within this of VDDA
# Cold, the leakage is tens of pA and the solver's floor shows as a few tens of pA either way; a current
# returned to VDDA beyond this is a fault of the run.
RETURN_FLOOR = 0.1e-9


def gate_crossings(time, gp, gn, start, stop):
    """Times and levels where GP - GN changes sign within [start, stop], interpolated."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    difference = gp[inside] - gn[inside]
    change = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    found = []
    for k in change:
        i0, i1 = inside[k], inside[k + 1]
        fraction = difference[k] / (difference[k] - difference[k + 1])
        found.append((time[i0] + fraction * (time[i1] - time[i0]), gp[i0] + fraction * (gp[i1] - gp[i0])))
    return found


def measure(path, vdd):
    table = read_table(path, ["time", "v(clk)", "v(gp)", "v(gn)", "i(vdda)"])
    return measure_arrays(table["time"], table["v(clk)"], table["v(gp)"], table["v(gn)"], table["i(vdda)"], vdd)


def measure_arrays(time, clock, gp, gn, supply, vdd):
    """Figures from the waveforms; supply is i(vdda), negative while VDDA sources current."""
    falling = edge_times(time, clock, vdd / 2, falling=True)

    delays, levels = [], []
    for nominal, state in SWITCHING:
        near = falling[np.abs(falling - nominal) < EDGE_TOLERANCE]
        if near.size != 1:
            raise MeasureError(f"no single falling clock edge near {nominal * 1e9:.1f} ns")
        edge = float(near[0])
        crossings = gate_crossings(time, gp, gn, edge, edge + CROSS_WITHIN)
        if len(crossings) != 1:
            raise MeasureError(f"{len(crossings)} gate crossings within {CROSS_WITHIN * 1e9:.0f} ns of the "
                               f"edge at {edge * 1e9:.2f} ns, not one")
        crossing, level = crossings[0]
        after = np.interp(edge + CROSS_WITHIN, time, gp) > np.interp(edge + CROSS_WITHIN, time, gn)
        if after != bool(state):
            raise MeasureError(f"outputs after the edge at {edge * 1e9:.2f} ns are not in state {state}")
        delays.append(crossing - edge)
        levels.append(level)

    currents = []
    for start, stop, state in STANDBY:
        high, low = (gp, gn) if state else (gn, gp)
        if (window_mean(time, high, start, stop) < vdd - LEVEL_MARGIN
                or window_mean(time, low, start, stop) > vdd - LEVEL_MARGIN):
            raise MeasureError(f"outputs not held in state {state} over {start * 1e6:.2f}..{stop * 1e6:.2f} us")
        currents.append(-window_mean(time, supply, start, stop))
    if min(currents) < -RETURN_FLOOR:
        raise MeasureError(f"the driver returns {-min(currents) * 1e9:.3g} nA to VDDA with the clock held")

    return {
        "delay_ns": max(delays) * 1e9,
        "delay_rise_ns": max(delays[0::2]) * 1e9,
        "delay_fall_ns": max(delays[1::2]) * 1e9,
        "cross_min_v": min(levels),
        "standby_na": max(currents) * 1e9,
    }


def main():
    return measure(os.path.join(os.environ["SIGNOFF_DIR"], "drv_delay.txt"), float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    run(main)
