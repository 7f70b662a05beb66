"""Endpoint INL and DNL of the 256-code staircase."""

import os

import numpy as np

from measure import endpoint_linearity, read_table, run, sample_codes, worst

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
    return {
        "inl_lsb": abs(worst(inl)),
        "dnl_lsb": abs(worst(dnl)),
        "inl_code": int(np.argmax(np.abs(inl))),
        "dnl_code": int(np.argmax(np.abs(dnl))) + 1,
        "lsb_ua": lsb * 1e6,
    }


if __name__ == "__main__":
    run(main)
