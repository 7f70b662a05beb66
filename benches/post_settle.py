"""Settling time of the mid-scale steps."""

import os

import numpy as np

from measure import MeasureError, edge_times, read_table, run, settling_time, window_mean

FIRST_SWITCH = 350e-9   # falling edge that moves the switches for the first code
HOLD = 300e-9           # each code is held three clocks
WINDOW = 10e-9
GUARD = 2e-9
CODES = [0xFF, 0x00, 0x80, 0x00, 0x7F, 0x80, 0x7F]
STEPS = {"t_00_80_ns": 2, "t_80_00_ns": 3, "t_7f_80_ns": 5, "t_80_7f_ns": 6}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "settle.txt"), ["time", "i(vrp)", "v(clk)"])
    time, current = table["time"], table["i(vrp)"]
    falling = edge_times(time, table["v(clk)"], vdd / 2, falling=True)

    def final(index):
        end = FIRST_SWITCH + (index + 1) * HOLD - GUARD
        return window_mean(time, current, end - WINDOW, end)

    lsb = (final(0) - final(1)) / 255
    if lsb <= 0:
        raise MeasureError("full-scale level is not above the zero-code level")
    results = {}
    for name, index in STEPS.items():
        nominal = FIRST_SWITCH + index * HOLD
        nearest = falling[np.argmin(np.abs(falling - nominal))]
        if abs(nearest - nominal) > 5e-9:
            raise MeasureError(f"no falling clock edge near {nominal * 1e9:.0f} ns")
        stop = FIRST_SWITCH + (index + 1) * HOLD - GUARD
        results[name] = settling_time(time, current, nearest, stop, final(index), 0.5 * lsb)

    figures = {name: value * 1e9 for name, value in results.items()}
    figures["t_settle_ns"] = max(figures.values())
    return figures


if __name__ == "__main__":
    run(main)
