"""Phase and gain margin of the reference loop from its loop gain (Middlebrook probe, .ac)."""

import os
import sys

import numpy as np

from measure import MeasureError, read_table, run


def log_interpolate(frequency, index, share):
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


def margins(frequency, loop_gain):
    """Margins of a negative-feedback loop gain T(f), sampled from low to high frequency.

    The phase is unwrapped from the lowest frequency, where a working loop sits near 0 deg. The phase margin
    is 180 deg plus the phase at the first unity-gain crossing, that phase taken into (-360, 0], so a loop
    of inverted sign (180 deg at DC) reads a negative margin. The gain margin is the least of -|T| in dB at
    every crossing of -180 deg (mod 360) above the unity-gain frequency; a notch can bring the gain back
    near a later crossing, so every one is read.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequency axis must rise from above 0 Hz, three points or more")
    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain {gain_db[0]:.1f} dB at {frequency[0]:.3g} Hz: no unity-gain crossing")
    below = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if below.size == 0:
        raise MeasureError("the loop gain stays above 0 dB over the whole sweep")
    index = int(below[0]) + 1
    share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    ugb = log_interpolate(frequency, index, share)
    phase_ugb = phase[index - 1] + share * (phase[index] - phase[index - 1])
    phase_ugb = phase_ugb - 360 * np.ceil(phase_ugb / 360)          # into (-360, 0]
    figures = {"dc_phase_deg": float(phase[0]), "pm_deg": float(180 + phase_ugb),
               "ugb_mhz": ugb / 1e6, "a0_db": float(gain_db[0])}

    # Crossings of an odd multiple of 180 deg: where (phase + 180) / 360 passes a whole number.
    turns = np.floor((phase + 180) / 360)
    worst = None
    for k in range(index, frequency.size):
        if turns[k] == turns[k - 1] or frequency[k] <= ugb:
            continue
        target = 360 * max(turns[k], turns[k - 1]) - 180
        share = (target - phase[k - 1]) / (phase[k] - phase[k - 1])
        margin = -(gain_db[k - 1] + share * (gain_db[k] - gain_db[k - 1]))
        if worst is None or margin < worst[0]:
            worst = (float(margin), log_interpolate(frequency, k, share) / 1e6)
    if worst is not None:
        figures["gm_db"], figures["gm_mhz"] = worst
    return figures


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "loop.txt"),
                       ["frequency_hz", "loop_re", "loop_im"])
    figures = margins(table["frequency_hz"], table["loop_re"] + 1j * table["loop_im"])
    if "gm_db" not in figures:
        print("post_loop.py: the phase never reaches -180 deg above the unity-gain frequency, no gain margin",
              file=sys.stderr)
    return figures


if __name__ == "__main__":
    run(main)
