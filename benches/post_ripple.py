"""Peak full-scale current deviation under supply ripple."""

import os
import sys

from measure import MeasureError, lsb_of, peak_deviation, read_table, run


def main(*window):
    if len(window) != 2:
        raise MeasureError("usage: post_ripple.py START_S STOP_S")
    start, stop = (float(value) for value in window)
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "ripple.txt"), ["time", "i(vrp)", "i(vip)", "v(vsup)"])
    deviation, mean = peak_deviation(table["time"], table["i(vrp)"], start, stop)
    pin, _ = peak_deviation(table["time"], table["i(vip)"], start, stop)
    supply, _ = peak_deviation(table["time"], table["v(vsup)"], start, stop)
    if supply < 0.05:
        raise MeasureError(f"supply ripple of {supply * 1e3:.1f} mV is missing from the run")
    return {
        "ifs_ripple_lsb": deviation / lsb_of(mean),
        "ifs_mean_ua": mean * 1e6,
        "pin_ripple_lsb": pin / lsb_of(mean),
    }


if __name__ == "__main__":
    run(main, *sys.argv[1:])
