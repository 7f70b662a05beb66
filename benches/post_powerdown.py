"""Power-down figures: standby supply current, turn-off and wake-up times, wake-up peak and the code kept.

Arguments: waveform file, PD rising edge, PD falling edge, length of the standby window (s); then, for a
run whose clock runs again for a while inside power-down, the clock's restart and the end of its last
period there (s) and the code it writes. The standby current is the time-weighted mean of the VDDA pin
current over the window that ends at the PD falling edge, which must start after the clock stops again.
With the clock running, its own standby figure is the mean from CLOCK_SETTLE after the restart to the end
of the last period, the output must be off before the restart, and the code that comes back is judged
against CODE/255 of the full scale before PD.
"""

import os
import sys

import numpy as np

from measure import MeasureError, lsb_of, read_table, run, settling_time, window_mean

COLUMNS = ["time", "i(vrp)", "i(vrn)", "i(vmeter)"]
# full scale before PD rises, and after the wake-up, each a mean over this window
LEVEL_WINDOW = 1e-6
# the clocked standby window starts this long after the clock restarts, past the new code's first edges
CLOCK_SETTLE = 0.2e-6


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


def main(name, rise, fall, window, clock_start=None, clock_stop=None, code=None):
    rise, fall, window = float(rise), float(fall), float(window)
    clocked = clock_start is not None
    if clocked:
        clock_start, clock_stop, code = float(clock_start), float(clock_stop), int(code, 0)
        if not rise < clock_start < clock_start + CLOCK_SETTLE < clock_stop <= fall - window:
            raise MeasureError(f"clock in power-down from {clock_start:.4g} to {clock_stop:.4g} s is not inside PD, "
                               f"ahead of the standby window")
        if not 0 < code <= 255:
            raise MeasureError(f"code {code} out of range")
    quiet_end = clock_start if clocked else fall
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
    off = last_above(time, output, rise, quiet_end, lsb)

    # the meter's current flows into the DUT's VDDA pin
    standby = window_mean(time, supply, fall - window, fall)

    final = window_mean(time, full, end - LEVEL_WINDOW, end)
    wake = settling_time(time, full, fall, end - LEVEL_WINDOW, final, lsb)
    peak = full[time >= fall].max()
    expected = before * code / 255 if clocked else before
    figures = {"i_standby_ua": standby * 1e6, "t_off_us": off * 1e6, "t_wake_us": wake * 1e6,
               "wake_peak_ratio": peak / final, "ifs_before_ua": before * 1e6, "ifs_final_ua": final * 1e6,
               "code_return_lsb": abs(final - expected) / lsb}
    if clocked:
        figures["i_standby_clocked_ua"] = window_mean(time, supply, clock_start + CLOCK_SETTLE, clock_stop) * 1e6
    return figures


if __name__ == "__main__":
    if len(sys.argv) not in (5, 8):
        print("usage: post_powerdown.py FILE PD_RISE PD_FALL STANDBY_WINDOW [CLOCK_START CLOCK_STOP CODE]",
              file=sys.stderr)
        sys.exit(1)
    run(main, *sys.argv[1:])
