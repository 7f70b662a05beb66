"""Settling time of the mid-scale steps, and the glitch impulse at the major carry."""

import os

import numpy as np

from measure import MeasureError, edge_times, read_table, run, settling_time, window_mean

FIRST_SWITCH = 350e-9   # falling edge that moves the switches for the first code
HOLD = 300e-9           # each code is held three clocks
WINDOW = 10e-9
GUARD = 2e-9
CODES = [0xFF, 0x00, 0x80, 0x00, 0x7F, 0x80, 0x7F]
STEPS = {"t_00_80_ns": 2, "t_80_00_ns": 3, "t_7f_80_ns": 5, "t_80_7f_ns": 6}
GLITCHES = {"glitch_7f_80": 5, "glitch_80_7f": 6}
R_LOAD = 1e3            # the load resistor of each output; the glitch is the voltage across it
C_LOAD = 2e-12          # the load capacitor beside it (benches/frontend.inc)
TAU_LOAD = R_LOAD * C_LOAD
START_FRACTION = 0.1    # the step starts where the current has moved this share of it


def lobes(time, value, start, stop, final):
    """Areas of value - final above and below zero over [start, stop], piecewise linear.

    Returns (positive area, negative area); the second is zero or negative.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"glitch window {start:.4g}..{stop:.4g} s outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    e = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)])) - final
    # split each segment that changes sign at its zero crossing
    change = np.nonzero(e[:-1] * e[1:] < 0)[0]
    crossing = t[change] - e[change] * (t[change + 1] - t[change]) / (e[change + 1] - e[change])
    t = np.insert(t, change + 1, crossing)
    e = np.insert(e, change + 1, 0.0)
    positive = float(np.trapezoid(np.maximum(e, 0.0), t))
    negative = float(np.trapezoid(np.minimum(e, 0.0), t))
    return positive, negative


def step_start(time, value, edge, stop, before, final):
    """Start of an ideal load step fitted to the first departure from the level before the edge.

    The current first moves START_FRACTION of the way from `before` towards `final` (or away from it, on a glitch)
    at t1; an ideal step through the load's RC moves that far TAU_LOAD * ln(1 / (1 - START_FRACTION)) after it
    starts, so the step starts that long before t1.
    """
    step = final - before
    if step == 0:
        raise MeasureError("no step: the levels before and after the edge are equal")
    inside = (time >= edge) & (time <= stop)
    moved = np.nonzero(np.abs(value[inside] - before) >= START_FRACTION * abs(step))[0]
    if moved.size == 0:
        raise MeasureError(f"the current never leaves its level after the edge at {edge * 1e9:.1f} ns")
    k = np.nonzero(inside)[0][moved[0]]
    t1 = time[k]
    if k > 0 and time[k - 1] >= edge:
        # interpolate the departure between the last sample inside the band and the first outside it
        d0, d1 = abs(value[k - 1] - before), abs(value[k] - before)
        t1 = time[k - 1] + (START_FRACTION * abs(step) - d0) * (time[k] - time[k - 1]) / (d1 - d0)
    return t1 - TAU_LOAD * np.log(1 / (1 - START_FRACTION))


def ideal_step(time, start, before, final):
    """An ideal current step at `start` from `before` to `final` as the load resistor sees it: the load's RC."""
    after = np.maximum(time - start, 0.0)
    return np.where(time < start, before, final + (before - final) * np.exp(-after / TAU_LOAD))


def switching_glitch(time, current, edge, stop, before, final):
    """Lobes of the load voltage less the ideal 1 LSB step's own response through the load's RC, in V s."""
    start = step_start(time, current, edge, stop, before, final)
    residual = R_LOAD * (current - ideal_step(time, start, before, final))
    return lobes(time, residual, edge, stop, 0.0)


def measure(path, vdd):
    table = read_table(path, ["time", "i(vrp)", "v(clk)"])
    time, current = table["time"], table["i(vrp)"]
    falling = edge_times(time, table["v(clk)"], vdd / 2, falling=True)

    def final(index):
        end = FIRST_SWITCH + (index + 1) * HOLD - GUARD
        return window_mean(time, current, end - WINDOW, end)

    def switching_edge(index):
        nominal = FIRST_SWITCH + index * HOLD
        if falling.size == 0:
            raise MeasureError("no falling clock edge")
        nearest = falling[np.argmin(np.abs(falling - nominal))]
        if abs(nearest - nominal) > 5e-9:
            raise MeasureError(f"no falling clock edge near {nominal * 1e9:.0f} ns")
        return nearest, FIRST_SWITCH + (index + 1) * HOLD - GUARD

    lsb = (final(0) - final(1)) / 255
    if lsb <= 0:
        raise MeasureError("full-scale level is not above the zero-code level")
    figures = {}
    for name, index in STEPS.items():
        edge, stop = switching_edge(index)
        figures[name] = settling_time(time, current, edge, stop, final(index), 0.5 * lsb) * 1e9
    figures["t_settle_ns"] = max(figures.values())

    # glitch impulse: area of the load voltage's deviation from its final value after the edge, in pV s; then the
    # switching glitch itself, the same less an ideal step's own settling through the load's RC
    for name, index in GLITCHES.items():
        edge, stop = switching_edge(index)
        positive, negative = lobes(time, R_LOAD * current, edge, stop, R_LOAD * final(index))
        figures[name + "_pos_pvs"] = positive * 1e12
        figures[name + "_neg_pvs"] = negative * 1e12
        positive, negative = switching_glitch(time, current, edge, stop, final(index - 1), final(index))
        figures[name + "_sw_pos_pvs"] = positive * 1e12
        figures[name + "_sw_neg_pvs"] = negative * 1e12
        figures[name + "_sw_net_pvs"] = (positive + negative) * 1e12
    return figures


def main():
    return measure(os.path.join(os.environ["SIGNOFF_DIR"], "settle.txt"), float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    run(main)
