"""Tests of the start-up peak figures: post_startup.py's peak_ratio and post_powercycle.py."""


import numpy as np
import pytest

from post_runner import run_post

FULL_SCALE = 510e-6
BROWNOUT = 40e-6
RETURN = 51e-6




def write(path, header, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="", fmt="%.12e")


def bump(time, centre, height, width=0.3e-6):
    return height * np.exp(-((time - centre) / width) ** 2)


def spike(time, centre, height):
    return bump(time, centre, height, width=0.05e-6)


# STARTUP PEAK

def startup_case(folder, bumps):
    time = np.arange(0, 15e-6, 1e-9)
    current = FULL_SCALE * (1 - np.exp(-time / 0.2e-6))
    for centre, height in bumps:
        current = current + bump(time, centre, height)
    write(folder / "startup.txt", ["time", "i(vrp)"], [time, current])
    return run_post("post_startup.py", folder)


def test_startup_peak_ratio_without_overshoot(tmp_path):
    code, figures = startup_case(tmp_path, [])
    assert code == 0
    assert figures["peak_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_startup_peak_ratio_known_answer(tmp_path):
    # 4 % above the final value: under the 1.05 bound; a reading of 1.08 or 1.02 would be a factor-2 slip
    code, figures = startup_case(tmp_path, [(3e-6, 0.04 * FULL_SCALE)])
    assert code == 0
    assert figures["peak_ratio"] == pytest.approx(1.04, abs=0.002)


@pytest.mark.parametrize("order", [[(3e-6, 0.10 * FULL_SCALE), (6e-6, 0.03 * FULL_SCALE)],
                                   [(3e-6, 0.03 * FULL_SCALE), (6e-6, 0.10 * FULL_SCALE)]])
def test_startup_peak_ratio_takes_the_higher_bump_in_either_order(tmp_path, order):
    code, figures = startup_case(tmp_path, order)
    assert code == 0
    assert figures["peak_ratio"] == pytest.approx(1.10, abs=0.002)


def test_startup_peak_ratio_missing_file(tmp_path):
    code, figures = run_post("post_startup.py", tmp_path)
    assert code != 0 and not figures


# POWERCYCLE

def powercycle_waves(ramp_bumps=(), return_bumps=(), end=80e-6, final=FULL_SCALE):
    """Full scale rising after a 10 us supply ramp, falling at the brown-out, rising again after the return."""
    time = np.arange(0, end, 5e-9)
    ramp = np.where(time > 8e-6, final * (1 - np.exp(-(time - 8e-6) / 1e-6)), 0.0)
    back = np.where(time > 53e-6, final * (1 - np.exp(-(time - 53e-6) / 1e-6)), 0.0)
    current = np.where(time < BROWNOUT + 0.5e-6, ramp, back)
    for centre, height in ramp_bumps:
        current = current + bump(time, centre, height)
    for centre, height in return_bumps:
        current = current + bump(time, centre, height)
    return time, current


def powercycle_case(folder, *arguments, sign=1.0, **waves):
    time, current = powercycle_waves(**waves)
    write(folder / "powercycle.txt", ["time", "i(vcell)"], [time, sign * current])
    return run_post("post_powercycle.py", folder, "powercycle.txt", *(arguments or ("40e-6", "51e-6")))


def test_powercycle_without_overshoot(tmp_path):
    code, figures = powercycle_case(tmp_path)
    assert code == 0
    assert figures["ramp_peak_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert figures["brownout_peak_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert figures["ifs_final_ua"] == pytest.approx(510, abs=0.01)
    assert figures["final_step_lsb"] == pytest.approx(0, abs=1e-3)
    # within 1 LSB (1/255) after ln(255) time constants
    assert figures["ramp_settle_us"] == pytest.approx(8 + np.log(255), abs=0.02)
    assert figures["return_settle_us"] == pytest.approx(2 + np.log(255), abs=0.02)


def test_powercycle_known_answer_each_event_its_own(tmp_path):
    code, figures = powercycle_case(tmp_path, ramp_bumps=[(20e-6, 0.2 * FULL_SCALE)],
                                    return_bumps=[(62e-6, 0.04 * FULL_SCALE)])
    assert code == 0
    assert figures["ramp_peak_ratio"] == pytest.approx(1.20, abs=0.002)
    assert figures["brownout_peak_ratio"] == pytest.approx(1.04, abs=0.002)


def test_powercycle_events_swapped(tmp_path):
    code, figures = powercycle_case(tmp_path, ramp_bumps=[(20e-6, 0.04 * FULL_SCALE)],
                                    return_bumps=[(62e-6, 0.2 * FULL_SCALE)])
    assert code == 0
    assert figures["ramp_peak_ratio"] == pytest.approx(1.04, abs=0.002)
    assert figures["brownout_peak_ratio"] == pytest.approx(1.20, abs=0.002)


@pytest.mark.parametrize("heights", [(0.08, 0.03), (0.03, 0.08)])
def test_powercycle_higher_bump_in_either_order(tmp_path, heights):
    first, second = heights
    code, figures = powercycle_case(tmp_path, return_bumps=[(62e-6, first * FULL_SCALE),
                                                            (68e-6, second * FULL_SCALE)])
    assert code == 0
    assert figures["brownout_peak_ratio"] == pytest.approx(1.08, abs=0.002)


def test_powercycle_spike_on_the_falling_edge_counts(tmp_path):
    # a peak while the supply falls belongs to the brown-out, not to the ramp
    time, current = powercycle_waves()
    current = current + spike(time, 40.3e-6, 0.5 * FULL_SCALE)
    write(tmp_path / "powercycle.txt", ["time", "i(vcell)"], [time, current])
    code, figures = run_post("post_powercycle.py", tmp_path, "powercycle.txt", "40e-6", "51e-6")
    assert code == 0
    assert figures["ramp_peak_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["brownout_peak_ratio"] == pytest.approx(1.5, abs=0.01)


def test_powercycle_sign_of_the_simulator_does_not_matter(tmp_path):
    code, figures = powercycle_case(tmp_path, sign=-1.0, ramp_bumps=[(20e-6, 0.1 * FULL_SCALE)])
    assert code == 0
    assert figures["ramp_peak_ratio"] == pytest.approx(1.10, abs=0.002)
    assert figures["ifs_final_ua"] == pytest.approx(510, abs=0.01)


def test_powercycle_unsettled_ramp_fails(tmp_path):
    # the current still rises when the brown-out comes: no level to hold the peak against
    time = np.arange(0, 80e-6, 5e-9)
    current = FULL_SCALE * time / 80e-6
    write(tmp_path / "powercycle.txt", ["time", "i(vcell)"], [time, current])
    code, figures = run_post("post_powercycle.py", tmp_path, "powercycle.txt", "40e-6", "51e-6")
    assert code != 0 and not figures


def test_powercycle_dead_output_fails(tmp_path):
    time = np.arange(0, 80e-6, 5e-9)
    write(tmp_path / "powercycle.txt", ["time", "i(vcell)"], [time, np.zeros_like(time)])
    code, figures = run_post("post_powercycle.py", tmp_path, "powercycle.txt", "40e-6", "51e-6")
    assert code != 0 and not figures


@pytest.mark.parametrize("arguments", [("90e-6", "95e-6"), ("51e-6", "40e-6"), ("40e-6", "79.5e-6")])
def test_powercycle_events_outside_the_run_fail(tmp_path, arguments):
    code, figures = powercycle_case(tmp_path, *arguments)
    assert code != 0 and not figures


def test_powercycle_missing_column_fails(tmp_path):
    time, current = powercycle_waves()
    write(tmp_path / "powercycle.txt", ["time", "i(vrp)"], [time, current])
    code, figures = run_post("post_powercycle.py", tmp_path, "powercycle.txt", "40e-6", "51e-6")
    assert code != 0 and not figures


def test_powercycle_garbled_file_fails(tmp_path):
    (tmp_path / "powercycle.txt").write_text("time i(vcell)\n0 0\n1e-9 x\n2e-9 1e-6\n")
    code, figures = run_post("post_powercycle.py", tmp_path, "powercycle.txt", "40e-6", "51e-6")
    assert code != 0 and not figures


def test_powercycle_missing_file_fails(tmp_path):
    code, figures = run_post("post_powercycle.py", tmp_path, "powercycle.txt", "40e-6", "51e-6")
    assert code != 0 and not figures


def test_powercycle_usage(tmp_path):
    code, figures = run_post("post_powercycle.py", tmp_path, "powercycle.txt")
    assert code == 2 and not figures


# BIAS ORDER

def bias_order_waves(late_bump=0.0, slow_bump=0.0):
    """Full scale after VBC arrives late (first event), then after a brown-out with VBC slow (second)."""
    time = np.arange(0, 110e-6, 10e-9)
    first = np.where(time > 7e-6, FULL_SCALE * (1 - np.exp(-(time - 7e-6) / 1e-6)), 0.0)
    second = np.where(time > 60e-6, FULL_SCALE * (1 - np.exp(-(time - 60e-6) / 3e-6)), 0.0)
    current = np.where(time < 30.5e-6, first, second)
    return time, current + bump(time, 15e-6, late_bump) + bump(time, 95e-6, slow_bump)


def bias_order_case(folder, *arguments, **waves):
    time, current = bias_order_waves(**waves)
    write(folder / "bias_order.txt", ["time", "i(vcell)"], [time, -current])
    return run_post("post_bias_order.py", folder, "bias_order.txt", *(arguments or ("30e-6",)))


@pytest.mark.parametrize("late, slow", [(0.20, 0.03), (0.03, 0.20)])
def test_bias_order_each_event_its_own(tmp_path, late, slow):
    code, figures = bias_order_case(tmp_path, late_bump=late * FULL_SCALE, slow_bump=slow * FULL_SCALE)
    assert code == 0
    assert figures["late_vbc_peak_ratio"] == pytest.approx(1 + late, abs=0.002)
    assert figures["slow_vbc_peak_ratio"] == pytest.approx(1 + slow, abs=0.002)
    assert figures["ifs_final_ua"] == pytest.approx(510, abs=0.01)


def test_bias_order_settle_known_answer(tmp_path):
    code, figures = bias_order_case(tmp_path)
    assert code == 0
    assert figures["late_vbc_settle_us"] == pytest.approx(7 + np.log(255), abs=0.02)


def test_bias_order_event_after_the_run_fails(tmp_path):
    code, figures = bias_order_case(tmp_path, "120e-6")
    assert code != 0 and not figures


def test_bias_order_missing_file_fails(tmp_path):
    code, figures = run_post("post_bias_order.py", tmp_path, "bias_order.txt", "30e-6")
    assert code != 0 and not figures


def test_bias_order_usage(tmp_path):
    code, figures = run_post("post_bias_order.py", tmp_path)
    assert code == 2 and not figures


# SLOW RAMPS: PEAK FROM THE EVENT ON

SLOW_COLUMNS = ["time", "i(vcell)", "v(vdda)", "i(vprobe_msi)"]


@pytest.mark.parametrize("before, after", [(0.3, 0.04), (0.04, 0.3)])
def test_slowramp_peak_counts_from_the_event(tmp_path, before, after):
    # a bump before the supply returns at 32 us is left out; the one after it counts
    time = np.linspace(0, 60e-6, 60001)
    full = np.where((time >= 20e-6) & (time < 34e-6), 0.0, FULL_SCALE)
    full = full + bump(time, 10e-6, before * FULL_SCALE) + bump(time, 40e-6, after * FULL_SCALE)
    supply = np.where((time >= 20e-6) & (time < 32e-6), 0.6, 1.8)
    injector = np.full_like(time, 1e-13)
    write(tmp_path / "brownout.txt", SLOW_COLUMNS, [time, -full, supply, injector])
    code, figures = run_post("post_slowramp.py", tmp_path, "brownout.txt", "32e-6")
    assert code == 0
    assert figures["peak_ratio"] == pytest.approx(1 + after, abs=0.002)
