import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import post_settle  # noqa: E402
from measure import MeasureError  # noqa: E402
from post_runner import run_post  # noqa: E402

LSB = 2e-6
CODES = [0xFF, 0x00, 0x80, 0x00, 0x7F, 0x80, 0x7F]


def triangle(time, start, width, height):
    """Current triangle of the given base and height: area width * height / 2."""
    rise = (time - start) / (width / 2)
    shape = np.where(rise < 1, rise, 2 - rise)
    return np.where((time >= start) & (time <= start + width), height * shape, 0.0)


def settle_wave(tau=1e-9, spikes=(), delay=0.0):
    """Settle bench output: every code an exponential of tau from its switching edge plus delay, and spikes."""
    time = np.arange(0, 2455e-9, 0.05e-9)
    current = np.zeros_like(time)
    previous = CODES[0] * LSB
    for k, code in enumerate(CODES):
        edge = 350e-9 + 300e-9 * k + delay
        after = time >= edge
        current[after] = code * LSB + (previous - code * LSB) * np.exp(-(time[after] - edge) / tau)
        previous = code * LSB
    for start, width, height in spikes:
        current += triangle(time, start, width, height)
    clock = np.where((time % 100e-9) < 50e-9, 1.8, 0.0)
    return time, current, clock


def write(path, columns, header=("time", "i(vrp)", "v(clk)")):
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="", fmt="%.12e")




def test_lobes_of_a_known_wave():
    time = np.linspace(0, 10e-9, 1001)
    value = np.sin(2 * np.pi * time / 10e-9)          # one period: +T/pi above, -T/pi below
    positive, negative = post_settle.lobes(time, value, 0.0, 10e-9, 0.0)
    assert positive == pytest.approx(10e-9 / np.pi, rel=1e-3)
    assert negative == pytest.approx(-10e-9 / np.pi, rel=1e-3)


def test_lobes_split_a_segment_at_its_zero_crossing():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([1.0, -1.0, -1.0])                # crosses zero at 0.5
    assert post_settle.lobes(time, value, 0.0, 2.0, 0.0) == pytest.approx((0.25, -1.25))


def test_glitch_known_answer_both_carries(tmp_path):
    # 0x7F->0x80 at 1850 ns: 1 LSB up with tau 1 ns (-2 pV s across 1 kohm), then a 20 uA, 1 ns spike (+10 pV s).
    # 0x80->0x7F at 2150 ns: 1 LSB down (+2 pV s), then a -10 uA, 1 ns dip (-5 pV s).
    spikes = [(1870e-9, 1e-9, 20e-6), (2170e-9, 1e-9, -10e-6)]
    write(tmp_path / "settle.txt", settle_wave(spikes=spikes))
    code, figures = run_post("post_settle.py", tmp_path, environment={"SIGNOFF_VDD": "1.8"})
    assert code == 0
    assert figures["glitch_7f_80_pos_pvs"] == pytest.approx(10.0, abs=0.1)
    assert figures["glitch_7f_80_neg_pvs"] == pytest.approx(-2.0, abs=0.1)
    assert figures["glitch_80_7f_pos_pvs"] == pytest.approx(2.0, abs=0.1)
    assert figures["glitch_80_7f_neg_pvs"] == pytest.approx(-5.0, abs=0.1)
    assert "t_settle_ns" in figures


def test_glitch_scales_with_the_step_time_constant(tmp_path):
    write(tmp_path / "settle.txt", settle_wave(tau=2e-9))
    code, figures = run_post("post_settle.py", tmp_path, environment={"SIGNOFF_VDD": "1.8"})
    assert code == 0
    assert figures["glitch_7f_80_neg_pvs"] == pytest.approx(-4.0, abs=0.1)
    assert figures["glitch_80_7f_pos_pvs"] == pytest.approx(4.0, abs=0.1)
    assert figures["glitch_7f_80_pos_pvs"] == pytest.approx(0.0, abs=0.01)


def test_garbled_waveform_fails(tmp_path):
    time, current, clock = settle_wave()
    write(tmp_path / "settle.txt", (time, current, clock))
    with open(tmp_path / "settle.txt") as handle:
        lines = handle.readlines()
    lines[500] = "0.5e-7 garbled\n"
    with open(tmp_path / "settle.txt", "w") as handle:
        handle.writelines(lines)
    code, figures = run_post("post_settle.py", tmp_path, environment={"SIGNOFF_VDD": "1.8"})
    assert code != 0 and not figures


def test_missing_waveform_fails(tmp_path):
    code, figures = run_post("post_settle.py", tmp_path, environment={"SIGNOFF_VDD": "1.8"})
    assert code != 0 and not figures


def test_window_outside_the_run_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        post_settle.lobes(time, time, 0.0, 2e-9, 0.0)


# SWITCHING GLITCH: THE LOBES LESS AN IDEAL 1 LSB STEP THROUGH THE LOAD'S RC (1 kohm, 2 pF: 2 ns)

def test_ideal_load_step_leaves_no_switching_glitch(tmp_path):
    # An ideal step through 1 kohm and 2 pF, 0.7 ns after the edge: raw, -4 pV s of settling and -1.4 pV s of
    # delay on the way up (+5.4 on the way down); less the ideal step, nothing is left.
    write(tmp_path / "settle.txt", settle_wave(tau=2e-9, delay=0.7e-9))
    code, figures = run_post("post_settle.py", tmp_path, environment={"SIGNOFF_VDD": "1.8"})
    assert code == 0
    assert figures["glitch_7f_80_neg_pvs"] == pytest.approx(-5.4, abs=0.1)
    assert figures["glitch_80_7f_pos_pvs"] == pytest.approx(5.4, abs=0.1)
    for carry in ("glitch_7f_80", "glitch_80_7f"):
        for part in ("sw_pos", "sw_neg", "sw_net"):
            assert abs(figures[f"{carry}_{part}_pvs"]) < 0.05


def test_switching_glitch_is_the_spike_alone(tmp_path):
    # The same ideal steps with a +20 uA, 1 ns spike after the upward carry (+10 pV s) and a -10 uA, 1 ns dip
    # after the downward one (-5 pV s): the switching glitch is the spike, the step's own -4 and +4 pV s gone.
    spikes = [(1852e-9, 1e-9, 20e-6), (2152e-9, 1e-9, -10e-6)]
    write(tmp_path / "settle.txt", settle_wave(tau=2e-9, delay=0.7e-9, spikes=spikes))
    code, figures = run_post("post_settle.py", tmp_path, environment={"SIGNOFF_VDD": "1.8"})
    assert code == 0
    assert figures["glitch_7f_80_sw_pos_pvs"] == pytest.approx(10.0, abs=0.15)
    assert figures["glitch_7f_80_sw_neg_pvs"] == pytest.approx(0.0, abs=0.15)
    assert figures["glitch_80_7f_sw_pos_pvs"] == pytest.approx(0.0, abs=0.15)
    assert figures["glitch_80_7f_sw_neg_pvs"] == pytest.approx(-5.0, abs=0.15)


# An exponential step of tau_m against the load's tau_L = 2 ns, the ideal step placed where both have moved a
# tenth of the way: the ideal one starts (tau_m - tau_L) ln(10/9) after the measured one, so the net residual is
# 1 LSB x 1 kohm x (tau_m - tau_L) x (1 - ln(10/9)), below the final value on the way up.
SHARE = 1 - np.log(10 / 9)


def test_switching_glitch_catches_a_slower_step(tmp_path):
    # Steps through twice the load's time constant: 2 mV x 2 ns x 0.895 = 3.58 pV s.
    write(tmp_path / "settle.txt", settle_wave(tau=4e-9, delay=0.7e-9))
    code, figures = run_post("post_settle.py", tmp_path, environment={"SIGNOFF_VDD": "1.8"})
    assert code == 0
    assert figures["glitch_7f_80_sw_net_pvs"] == pytest.approx(-4.0 * SHARE, abs=0.05)
    assert figures["glitch_80_7f_sw_net_pvs"] == pytest.approx(4.0 * SHARE, abs=0.05)


def test_switching_glitch_of_a_faster_step(tmp_path):
    # Steps of 1 ns: half the load's own settling is missing, 2 mV x -1 ns x 0.895 = -1.79 pV s on the way up.
    write(tmp_path / "settle.txt", settle_wave(tau=1e-9))
    code, figures = run_post("post_settle.py", tmp_path, environment={"SIGNOFF_VDD": "1.8"})
    assert code == 0
    assert figures["glitch_7f_80_sw_net_pvs"] == pytest.approx(2.0 * SHARE, abs=0.05)
    assert figures["glitch_80_7f_sw_net_pvs"] == pytest.approx(-2.0 * SHARE, abs=0.05)


def test_step_start_needs_a_step():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        post_settle.step_start(time, np.full_like(time, 1e-6), 0.0, 10e-9, 1e-6, 1e-6)
    with pytest.raises(MeasureError):
        post_settle.step_start(time, np.full_like(time, 1e-6), 0.0, 10e-9, 1e-6, 3e-6)


def test_step_start_of_a_known_step():
    time = np.linspace(0, 40e-9, 8001)
    wave = post_settle.ideal_step(time, 5e-9, 0.0, 2e-6)
    assert post_settle.step_start(time, wave, 0.0, 40e-9, 0.0, 2e-6) == pytest.approx(5e-9, abs=0.02e-9)
    down = post_settle.ideal_step(time, 7e-9, 2e-6, 0.0)
    assert post_settle.step_start(time, down, 0.0, 40e-9, 2e-6, 0.0) == pytest.approx(7e-9, abs=0.02e-9)
