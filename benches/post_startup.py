"""Start-up time of the full-scale current after the supply ramp, and its peak on the way."""

import os

from measure import lsb_of, read_table, run, settling_time, window_mean

RAMP_START = 0.0
FINAL_WINDOW = 1e-6


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt"), ["time", "i(vrp)"])
    time, current = table["time"], table["i(vrp)"]
    end = time[-1]
    final = window_mean(time, current, end - FINAL_WINDOW, end)
    band = lsb_of(final)
    started = settling_time(time, current, RAMP_START, end - FINAL_WINDOW, final, band)
    # the load current's highest value after the ramp starts, held by startup_peak as a ratio
    peak = current[time >= RAMP_START].max()
    return {"t_start_us": started * 1e6, "ifs_final_ua": final * 1e6, "ifs_peak_ua": peak * 1e6,
            "peak_ratio": peak / final, "overshoot_pct": 100 * (peak / final - 1)}


if __name__ == "__main__":
    run(main)
