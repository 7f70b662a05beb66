"""Start after a slow supply ramp, or recovery after a brown-out (make slowramps, outside CI).

Usage: post_slowramp.py FILE EVENT_S, where EVENT_S is the time the figure counts from: the start of the ramp,
or the return of the supply after a brown-out.
"""

import os
import sys

import numpy as np

from measure import MeasureError, lsb_of, read_table, run, settling_time, window_mean

FINAL_WINDOW = 1e-6
COLUMNS = ["time", "i(vcell)", "v(vdda)", "@m.xref.xob.xmsi.msky130_fd_pr__pfet_01v8[id]"]


def recovery_figures(time, full_scale, injector, event):
    """Time from `event` until |full scale| stays within 1 LSB of its final value; injector peak and end."""
    full_scale, injector = np.abs(full_scale), np.abs(injector)
    end = time[-1]
    if not time[0] <= event < end - FINAL_WINDOW:
        raise MeasureError(f"event at {event:.4g} s leaves no settled window before the end {end:.4g} s")
    final = window_mean(time, full_scale, end - FINAL_WINDOW, end)
    settled = settling_time(time, full_scale, event, end - FINAL_WINDOW, final, lsb_of(final))
    return {
        "t_settle_us": settled * 1e6,
        "ifs_final_ua": final * 1e6,
        "i_inject_peak_ua": float(np.max(injector)) * 1e6,
        "i_inject_end_na": window_mean(time, injector, end - FINAL_WINDOW, end) * 1e9,
    }


def main(name, event):
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], name), COLUMNS)
    return recovery_figures(table["time"], table["i(vcell)"], table[COLUMNS[3]], float(event))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: post_slowramp.py FILE EVENT_S", file=sys.stderr)
        sys.exit(2)
    run(main, sys.argv[1], sys.argv[2])
