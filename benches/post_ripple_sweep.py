"""Ripple figures of the ripple_sweep bench at the frequency the run was given (SIGNOFF_FRIPPLE, Hz).

The window is the deck's: from the first whole period that ends after 1 us, the whole periods that span at
least 3 us. The figures are post_ripple.py's, with the frequency printed beside them."""

import math
import os

import post_ripple
from measure import MeasureError, run

WARM_UP = 1e-6
SPAN = 3e-6


def window(frequency):
    """Start and stop of the judged window, seconds, for a sine of `frequency` Hz that starts at 0."""
    if not math.isfinite(frequency) or frequency <= 0:
        raise MeasureError(f"ripple frequency {frequency} is not positive")
    period = 1 / frequency
    start = math.ceil(WARM_UP * frequency - 1e-9) * period
    return start, start + math.ceil(SPAN * frequency - 1e-9) * period


def main():
    value = os.environ.get("SIGNOFF_FRIPPLE")
    if value is None:
        raise MeasureError("SIGNOFF_FRIPPLE is not set: the run has no ripple frequency")
    frequency = float(value)
    start, stop = window(frequency)
    figures = post_ripple.main(repr(start), repr(stop))
    figures["fripple_mhz"] = frequency / 1e6
    return figures


if __name__ == "__main__":
    run(main)
