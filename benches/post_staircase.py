"""Endpoint INL and DNL of the 256-code staircase."""

import os
import sys

import numpy as np

from measure import MeasureError, endpoint_linearity, read_table, sample_codes, worst

FIRST_VALID = 350e-9   # output of code 0, one clock after it is presented
PERIOD = 100e-9
GUARD = 2e-9
WINDOW = 10e-9


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "staircase.txt"), ["time", "i(vrp)", "i(vrn)"])
    ends = FIRST_VALID + (np.arange(256) + 1) * PERIOD - GUARD
    levels = sample_codes(table["time"], table["i(vrp)"], ends, WINDOW)
    inl, dnl, lsb = endpoint_linearity(levels)

    np.savetxt(os.path.join(os.environ["SIGNOFF_DIR"], "linearity.txt"),
               np.column_stack([np.arange(256), levels, inl, np.append(dnl, np.nan)]),
               header="code i_a inl_lsb dnl_lsb", fmt="%.6g")
    print(f"inl_lsb = {abs(worst(inl)):.4f}")
    print(f"dnl_lsb = {abs(worst(dnl)):.4f}")
    print(f"inl_code = {int(np.argmax(np.abs(inl)))}")
    print(f"dnl_code = {int(np.argmax(np.abs(dnl))) + 1}")
    print(f"lsb_ua = {lsb * 1e6:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"post_staircase: {error}", file=sys.stderr)
        sys.exit(1)
