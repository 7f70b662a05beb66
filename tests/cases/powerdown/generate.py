"""Writes the known-answer waveforms of tests/test_post_powerdown.py (python3 generate.py, in this folder).

Every case has full scale 510 uA (LSB 2 uA), PD rising at 11 us and falling at 19 us, and ends at 30 us.
The answers are worked out in the test beside each case.
"""

import numpy as np

FULL_SCALE = 510e-6
RISE = 11e-6
FALL = 19e-6
END = 30e-6
OFF_TAU = 0.1e-6
IOUTN = 0.5e-6
SUPPLY_ON = 150e-6
STANDBY = 0.8e-6
HEADER = ["time", "i(vrp)", "i(vrn)", "i(vmeter)"]
# the clocked cases: the clock runs in power-down from 12 to 13 us and writes code 60 (0x3C)
CLOCK_START = 12e-6
CLOCK_STOP = 13e-6
PERIOD = 100e-9
CLOCKED_BASE = 10e-6
SPIKE_PEAK = 500e-6
SPIKE_BASE = 2e-9
GLITCH = 6e-6
CODE = 60


def grid():
    pieces = [np.arange(0, RISE, 250e-9), np.arange(RISE, RISE + 0.8e-6, 5e-9),
              np.arange(RISE + 0.8e-6, FALL, 250e-9), np.arange(FALL, FALL + 8e-6, 20e-9),
              np.arange(FALL + 8e-6, END, 250e-9), [END]]
    return np.unique(np.concatenate(pieces))


def bump(time, centre, height, width=0.3e-6):
    return height * np.exp(-((time - centre) / width) ** 2)


def waveforms(time, wake_delay=1e-6, wake_tau=1e-6, bumps=(), final=FULL_SCALE, off_level=0.0):
    start = FULL_SCALE * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6))
    off = FULL_SCALE * np.exp(-(time - RISE) / OFF_TAU) + off_level
    wake = final * (1 - np.exp(-np.clip(time - FALL - wake_delay, 0, None) / wake_tau))
    for centre, height in bumps:
        wake = wake + bump(time, centre, height)
    full = np.where(time < RISE, start, np.where(time < FALL, off, wake))
    # the supply current comes back 0.5 us after PD falls, with the OTA's bias
    supply = np.where(time < RISE, SUPPLY_ON,
                      np.where(time < FALL + 0.5e-6, STANDBY + 100e-6 * np.exp(-(time - RISE) / 0.3e-6), SUPPLY_ON))
    return full, np.full_like(time, IOUTN), supply


def clocked(time, final=FULL_SCALE * CODE / 255):
    """The nominal case with the clock running in power-down: each period a triangular supply spike of
    SPIKE_PEAK over SPIKE_BASE (0.5 pC, 5 uA on average) above CLOCKED_BASE, and a GLITCH on IOUTP at each
    spike, well above 1 LSB; the wake-up comes back at `final`."""
    full, outn, supply = waveforms(time, final=final)
    inside = (time >= CLOCK_START) & (time < CLOCK_STOP)
    phase = np.mod(time - CLOCK_START, PERIOD)
    triangle = np.clip(1 - np.abs(phase - SPIKE_BASE / 2) / (SPIKE_BASE / 2), 0, None)
    supply = np.where(inside, CLOCKED_BASE + SPIKE_PEAK * triangle, supply)
    full = np.where(inside, full + GLITCH * triangle, full)
    return full, outn, supply


def clocked_grid():
    """The grid, 0.1 ns steps over each spike and 5 ns between them in the clocked window."""
    edges = CLOCK_START + PERIOD * np.arange(10)
    fine = np.concatenate([edge + np.arange(0, SPIKE_BASE + 1e-13, 0.1e-9) for edge in edges])
    coarse = np.arange(CLOCK_START, CLOCK_STOP, 5e-9)
    return np.unique(np.round(np.concatenate([grid(), fine, coarse]), 15))


def write(name, columns, header=HEADER):
    np.savetxt(name, np.column_stack(columns), header=" ".join(header), comments="", fmt="%.6e")


def main():
    time = grid()
    full, outn, supply = waveforms(time)
    write("nominal.txt", [time, full, outn, supply])

    # standby falling linearly from 1.2 to 0.4 uA over the window, sampled ten times as densely in its
    # first half: the time-weighted mean is 0.8 uA, a plain mean of the samples about 0.97 uA
    dense = np.unique(np.concatenate([time, np.arange(15e-6, 17e-6, 25e-9)]))
    full, outn, supply = waveforms(dense)
    window = (dense >= 15e-6) & (dense <= FALL)
    supply[window] = 1.2e-6 - 0.8e-6 * (dense[window] - 15e-6) / 4e-6
    write("standby_slope.txt", [dense, full, outn, supply])

    full, outn, supply = waveforms(time, wake_delay=0.5e-6, wake_tau=0.5e-6, bumps=[(24e-6, 0.04 * FULL_SCALE)])
    write("overshoot.txt", [time, full, outn, supply])
    full, outn, supply = waveforms(time, wake_delay=0.5e-6, wake_tau=0.5e-6,
                                   bumps=[(23.5e-6, 0.10 * FULL_SCALE), (25e-6, 0.03 * FULL_SCALE)])
    write("bumps_high_first.txt", [time, full, outn, supply])
    full, outn, supply = waveforms(time, wake_delay=0.5e-6, wake_tau=0.5e-6,
                                   bumps=[(23.5e-6, 0.03 * FULL_SCALE), (25e-6, 0.10 * FULL_SCALE)])
    write("bumps_high_last.txt", [time, full, outn, supply])

    full, outn, supply = waveforms(time, final=FULL_SCALE / 2)
    write("code_lost.txt", [time, full, outn, supply])
    full, outn, supply = waveforms(time, off_level=0.3 * FULL_SCALE)
    write("never_off.txt", [time, full, outn, supply])
    full, outn, supply = waveforms(time, wake_tau=20e-6)
    write("never_settles.txt", [time, full, outn, supply])

    fine = clocked_grid()
    full, outn, supply = clocked(fine)
    write("clocked.txt", [fine, full, outn, supply])
    full, outn, supply = clocked(fine, final=FULL_SCALE)
    write("clocked_code_lost.txt", [fine, full, outn, supply])


if __name__ == "__main__":
    main()
