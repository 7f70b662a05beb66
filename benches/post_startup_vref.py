"""Start of the reference with VDDA, and of full scale after a late VREF (startup_vref bench)."""

import os

import numpy as np

from measure import MeasureError, lsb_of, read_table, run, settling_time, window_mean

RAMP_START = 0.0        # VDDA starts its 1 us ramp
VREF_ARRIVAL = 20e-6    # VREF starts its 100 ns step
FINAL_WINDOW = 1e-6     # full scale is the mean over the last microsecond
BIAS_SETTLE = 0.01      # the OTA bias counts as started within 1 % of its value just before VREF arrives
INJECT_ON = 100e-9      # an injector current above 100 nA counts as the start-up acting

COLUMNS = ["time", "i(vcell)", "v(vref)", "i(vprobe_mp1)",
           "i(vprobe_msi)", "i(vprobe_mp3)"]


def start_figures(time, full_scale, bias, injector, sense):
    """Figures of one start: arrays of time, full-scale current, OTA bias, injector and sense-branch currents.

    Currents are magnitudes in A; the sign convention of the simulator does not matter.
    """
    full_scale, bias, injector, sense = np.abs(full_scale), np.abs(bias), np.abs(injector), np.abs(sense)
    end = time[-1]
    if end < VREF_ARRIVAL + 2 * FINAL_WINDOW:
        raise MeasureError(f"run ends at {end:.4g} s, before VREF has had time to settle")
    # OTA bias: settled value just before VREF arrives, then the last entry into +-1 % of it
    bias_final = window_mean(time, bias, VREF_ARRIVAL - FINAL_WINDOW, VREF_ARRIVAL)
    if bias_final <= 0:
        raise MeasureError("the OTA bias never started")
    t_bias = settling_time(time, bias, RAMP_START, VREF_ARRIVAL, bias_final, BIAS_SETTLE * bias_final)
    # injector: its peak shows that it acted; its mean once the bias has started shows it is off
    before = time <= VREF_ARRIVAL
    injector_peak = float(np.max(injector[before]))
    if injector_peak < INJECT_ON:
        raise MeasureError(f"start-up injector peak {injector_peak:.3g} A: it never acted")
    after_start = RAMP_START + t_bias
    if after_start + FINAL_WINDOW > VREF_ARRIVAL:
        raise MeasureError("the OTA bias settles too late to read the injector after start")
    injector_after = window_mean(time, injector, VREF_ARRIVAL - 2 * FINAL_WINDOW, VREF_ARRIVAL)
    # the sense branch (a bias copy into a weak pull-down) is the start-up's only standing current
    sense_after = window_mean(time, sense, VREF_ARRIVAL - 2 * FINAL_WINDOW, VREF_ARRIVAL)
    # full scale after power-up with VREF at 0, just before it arrives (vref's DC figure is another state),
    # then the time from arrival to within 1 LSB of the final value
    ifs_before_vref = window_mean(time, full_scale, VREF_ARRIVAL - FINAL_WINDOW, VREF_ARRIVAL)
    final = window_mean(time, full_scale, end - FINAL_WINDOW, end)
    band = lsb_of(final)
    t_vref = settling_time(time, full_scale, VREF_ARRIVAL, end - FINAL_WINDOW, final, band)
    return {
        "t_bias_us": t_bias * 1e6,
        "i_inject_peak_ua": injector_peak * 1e6,
        "i_inject_after_na": injector_after * 1e9,
        "i_sense_ua": sense_after * 1e6,
        "i_ota_bias_ua": bias_final * 1e6,
        "ifs_before_vref_ua": ifs_before_vref * 1e6,
        "t_vref_us": t_vref * 1e6,
        "ifs_final_ua": final * 1e6,
    }


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "startup_vref.txt"), COLUMNS)
    return start_figures(table["time"], table["i(vcell)"], table[COLUMNS[3]], table[COLUMNS[4]], table[COLUMNS[5]])


if __name__ == "__main__":
    run(main)
