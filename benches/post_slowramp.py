"""Start after a slow supply ramp, or recovery after a brown-out (make slowramps, outside CI).

Usage: post_slowramp.py FILE EVENT_S, where EVENT_S is the time the figure counts from: the start of the ramp,
or the return of the supply after a brown-out.
"""

import os
import sys

import numpy as np

from measure import MeasureError, edge_times, lsb_of, read_table, run, settling_time, window_mean

FINAL_WINDOW = 1e-6
COLUMNS = ["time", "i(vcell)", "v(vdda)", "i(vprobe_msi)"]


def recovery_figures(time, full_scale, injector, event, supply):
    """Time from `event` until |full scale| stays within 1 LSB of its final value; the same time counted from
    the supply's last rise through 99 % of its final value; the highest full scale from `event` on, over the
    final value; injector peak and end."""
    full_scale, injector = np.abs(full_scale), np.abs(injector)
    end = time[-1]
    if not time[0] <= event < end - FINAL_WINDOW:
        raise MeasureError(f"event at {event:.4g} s leaves no settled window before the end {end:.4g} s")
    final = window_mean(time, full_scale, end - FINAL_WINDOW, end)
    settled = settling_time(time, full_scale, event, end - FINAL_WINDOW, final, lsb_of(final))
    supply_final = window_mean(time, supply, end - FINAL_WINDOW, end)
    rises = edge_times(time, supply, 0.99 * supply_final, falling=False)
    if rises.size == 0:
        raise MeasureError("the supply never rises through 99 % of its final value")
    return {
        "t_settle_us": settled * 1e6,
        "t_after_supply_us": (event + settled - rises[-1]) * 1e6,
        "ifs_final_ua": final * 1e6,
        "peak_ratio": float(np.max(full_scale[time >= event])) / final,
        "i_inject_peak_ua": float(np.max(injector)) * 1e6,
        "i_inject_end_na": window_mean(time, injector, end - FINAL_WINDOW, end) * 1e9,
    }


def main(name, event):
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], name), COLUMNS)
    return recovery_figures(table["time"], table["i(vcell)"], table[COLUMNS[3]], float(event), table["v(vdda)"])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: post_slowramp.py FILE EVENT_S", file=sys.stderr)
        sys.exit(2)
    run(main, sys.argv[1], sys.argv[2])
