"""Power-down figures: standby supply current, turn-off and wake-up times, wake-up peak and the code kept.

Arguments: waveform file, PD rising edge, PD falling edge, length of the standby window (s). The standby
current is the time-weighted mean of the VDDA pin current over the window that ends at the PD falling edge.
"""

import os
import sys

import numpy as np

from measure import MeasureError, lsb_of, read_table, run, settling_time, window_mean

COLUMNS = ["time", "i(vrp)", "i(vrn)", "i(vmeter)"]
# full scale before PD rises, and after the wake-up, each a mean over this window
LEVEL_WINDOW = 1e-6


def last_above(time, value, start, stop, limit):
    """Time from `start` until `value` stays at or below `limit` within [start, stop).

    Fails when the waveform is still above the limit at the last sample before `stop`.
    """
    inside = (time >= start) & (time < stop)
    t = time[inside]
    v = value[inside]
    if t.size < 2:
        raise MeasureError("too few samples after the PD edge")
    above = np.nonzero(v > limit)[0]
    if above.size == 0:
        return 0.0
    last = above[-1]
    if last + 1 >= t.size:
        raise MeasureError("output still above 1 LSB when PD falls")
    v0, v1 = v[last], v[last + 1]
    t0, t1 = t[last], t[last + 1]
    crossing = t0 + (v0 - limit) / (v0 - v1) * (t1 - t0)
    return float(crossing - start)


def main(name, rise, fall, window):
    rise, fall, window = float(rise), float(fall), float(window)
    if not 0 < rise < fall or not 0 < window <= fall - rise:
        raise MeasureError(f"PD edges {rise:.4g}, {fall:.4g} s and window {window:.4g} s out of order")
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], name), COLUMNS)
    time = table["time"]
    full = table["i(vrp)"]
    output = table["i(vrp)"] + table["i(vrn)"]
    supply = table["i(vmeter)"]
    end = time[-1]
    if end - LEVEL_WINDOW <= fall:
        raise MeasureError("the run ends before the wake-up can settle")

    before = window_mean(time, full, rise - LEVEL_WINDOW, rise)
    lsb = lsb_of(before)
    off = last_above(time, output, rise, fall, lsb)

    # the meter's current flows into the DUT's VDDA pin
    standby = window_mean(time, supply, fall - window, fall)

    final = window_mean(time, full, end - LEVEL_WINDOW, end)
    wake = settling_time(time, full, fall, end - LEVEL_WINDOW, final, lsb_of(final))
    peak = full[time >= fall].max()
    return {"i_standby_ua": standby * 1e6, "t_off_us": off * 1e6, "t_wake_us": wake * 1e6,
            "wake_peak_ratio": peak / final, "ifs_before_ua": before * 1e6, "ifs_final_ua": final * 1e6,
            "code_return_lsb": abs(final - before) / lsb}


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: post_powerdown.py FILE PD_RISE PD_FALL STANDBY_WINDOW", file=sys.stderr)
        sys.exit(1)
    run(main, *sys.argv[1:])
