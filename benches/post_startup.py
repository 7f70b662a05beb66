"""Start-up time of the full-scale current after the supply ramp."""

import os
import sys

from measure import MeasureError, lsb_of, read_table, settling_time, window_mean

RAMP_START = 0.0
FINAL_WINDOW = 1e-6


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt"), ["time", "i(vrp)"])
    time, current = table["time"], table["i(vrp)"]
    end = time[-1]
    final = window_mean(time, current, end - FINAL_WINDOW, end)
    band = lsb_of(final)
    started = settling_time(time, current, RAMP_START, end - FINAL_WINDOW, final, band)
    print(f"t_start_us = {started * 1e6:.3f}")
    print(f"ifs_final_ua = {final * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"post_startup: {error}", file=sys.stderr)
        sys.exit(1)
