"""Peak full-scale current deviation under supply ripple, the inner nodes' swing, and the clock feedthrough
at the same static code once the ripple has stopped."""

import os
import sys

from measure import MeasureError, lsb_of, peak_deviation, peak_to_peak, read_table, run

# The deck stops the sine at the end of the ripple window; the clock alone is judged from SETTLE after that
# for STATIC seconds, which must lie inside the run.
SETTLE = 0.5e-6
STATIC = 0.45e-6
FLAT = 1e-3          # the supply must be this still in the static window, V p-p
NODES = {"c18_pp_mv": "v(xdut.xarray.c18)", "vbc_pp_mv": "v(xdut.vbc)", "unit_drain_pp_mv": "v(xdut.xarray.unit_drain18)"}


def main(*window):
    if len(window) != 2:
        raise MeasureError("usage: post_ripple.py START_S STOP_S")
    start, stop = (float(value) for value in window)
    columns = ["time", "i(vrp)", "i(vip)", "v(vsup)"] + list(NODES.values())
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "ripple.txt"), columns)
    time = table["time"]
    deviation, mean = peak_deviation(time, table["i(vrp)"], start, stop)
    pin, _ = peak_deviation(time, table["i(vip)"], start, stop)
    supply, _ = peak_deviation(time, table["v(vsup)"], start, stop)
    if supply < 0.05:
        raise MeasureError(f"supply ripple of {supply * 1e3:.1f} mV is missing from the run")
    lsb = lsb_of(mean)
    figures = {
        "ifs_ripple_lsb": deviation / lsb,
        "ifs_mean_ua": mean * 1e6,
        "pin_ripple_lsb": pin / lsb,
    }
    for name, column in NODES.items():
        figures[name] = peak_to_peak(time, table[column], start, stop) * 1e3

    quiet_start, quiet_stop = stop + SETTLE, stop + SETTLE + STATIC
    if time[-1] < quiet_stop:
        raise MeasureError(f"run ends at {time[-1]:.4g} s, before the static window ends at {quiet_stop:.4g} s")
    still = peak_to_peak(time, table["v(vsup)"], quiet_start, quiet_stop)
    if still > FLAT:
        raise MeasureError(f"supply moves {still * 1e3:.2f} mV p-p in the static window")
    glitch, _ = peak_deviation(time, table["i(vrp)"], quiet_start, quiet_stop)
    figures["static_glitch_lsb"] = glitch / lsb
    return figures


if __name__ == "__main__":
    run(main, *sys.argv[1:])
