"""Peak full-scale current of a supply ramp and of a brown-out's return, each against its settled level.

Usage: post_powercycle.py FILE BROWNOUT_S RETURN_S. The ramp counts from 0 to BROWNOUT_S, when the supply
starts to fall; the brown-out from BROWNOUT_S to the end. RETURN_S, when the supply starts to come back, is
where the return's settling time counts from.
"""

import os
import sys

import numpy as np

from measure import MeasureError, lsb_of, read_table, run, settling_time, window_mean

FINAL_WINDOW = 1e-6
COLUMNS = ["time", "i(vcell)"]


def event_figures(time, full_scale, start, stop):
    """Peak of |full scale| over [start, stop] as a ratio to its mean over the last microsecond before stop,
    and the time from start until it stays within 1 LSB of that mean."""
    full_scale = np.abs(full_scale)
    if not time[0] <= start < stop - FINAL_WINDOW or stop > time[-1]:
        raise MeasureError(f"event {start:.4g}..{stop:.4g} s leaves no settled window inside the run "
                           f"{time[0]:.4g}..{time[-1]:.4g} s")
    final = window_mean(time, full_scale, stop - FINAL_WINDOW, stop)
    settled = settling_time(time, full_scale, start, stop - FINAL_WINDOW, final, lsb_of(final))
    inside = (time >= start) & (time <= stop)
    return float(np.max(full_scale[inside])) / final, settled, final


def powercycle_figures(time, full_scale, brownout, supply_return):
    if not brownout < supply_return:
        raise MeasureError(f"the supply returns at {supply_return:.4g} s, not after the brown-out at {brownout:.4g} s")
    ramp_ratio, ramp_settle, ramp_final = event_figures(time, full_scale, time[0], brownout)
    return_ratio, _, final = event_figures(time, full_scale, brownout, time[-1])
    _, return_settle, _ = event_figures(time, full_scale, supply_return, time[-1])
    return {
        "ramp_peak_ratio": ramp_ratio,
        "brownout_peak_ratio": return_ratio,
        "ramp_settle_us": ramp_settle * 1e6,
        "return_settle_us": return_settle * 1e6,
        "ifs_final_ua": final * 1e6,
        "final_step_lsb": (final - ramp_final) / lsb_of(final),
    }


def main(name, brownout, supply_return):
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], name), COLUMNS)
    return powercycle_figures(table["time"], table["i(vcell)"], float(brownout), float(supply_return))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: post_powercycle.py FILE BROWNOUT_S RETURN_S", file=sys.stderr)
        sys.exit(2)
    run(main, *sys.argv[1:])
