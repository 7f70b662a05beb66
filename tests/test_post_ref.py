"""Tests of the reference benches' post scripts: post_vref.py and post_startup_vref.py."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures


def write(path, header, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="", fmt="%.12e")


# VREF RANGE

VREF = np.linspace(0, 0.6, 121)


def fs_current(vref, offset=0.0, droop_above=None, droop=0.0):
    """I_FS = 1 mA/V x VREF + offset, falling by `droop` per volt squared above `droop_above`; sinks (negative)."""
    current = 1e-3 * vref + offset
    if droop_above is not None:
        over = np.clip(vref - droop_above, 0, None)
        current = current - droop * over ** 2
    return -current


def test_vref_known_answer(tmp_path):
    # an offset of 2 uA is 1 % of 1 mA/V x VREF at VREF = 0.2 V, less its share at 0.5 V
    offset = 2e-6
    write(tmp_path / "vref.txt", ["time", "vref_v", "i(vcell)"], [VREF * 0.1, VREF, fs_current(VREF, offset)])
    code, figures = run_post("post_vref.py", tmp_path)
    assert code == 0
    # ratio(v) = 1e-3 + offset/v; reference 1e-3 + 4e-3 = 1.004e-3; edge where offset/v - 4e-6 = 1.004e-5
    expected = offset / (0.01 * 1.004e-3 + 4e-6)
    assert figures["vref_min_v"] == pytest.approx(expected, abs=0.01)
    assert figures["vref_max_v"] == pytest.approx(0.6)
    assert figures["ifs_vref0_ua"] == pytest.approx(2.0, rel=1e-6)
    # LSB at 0.5 V: (1e-3 x 0.5 + 2e-6) / 255 = 1.9686 uA, so 2 uA at 0 V is 1.016 LSB
    assert figures["ifs_vref0_lsb"] == pytest.approx(2e-6 / (502e-6 / 255), rel=1e-5)
    assert figures["ifs_per_vref_ua_per_v"] == pytest.approx(1004, rel=1e-3)


def test_vref_factor_two_of_offset_moves_the_edge(tmp_path):
    write(tmp_path / "vref.txt", ["time", "vref_v", "i(vcell)"], [VREF * 0.1, VREF, fs_current(VREF, 4e-6)])
    _, figures = run_post("post_vref.py", tmp_path)
    assert figures["vref_min_v"] == pytest.approx(4e-6 / (0.01 * 1.008e-3 + 8e-6), abs=0.01)
    assert figures["vref_min_v"] > 0.2
    # twice the offset is about twice the LSBs at 0 V, not the same figure
    assert figures["ifs_vref0_lsb"] == pytest.approx(4e-6 / (504e-6 / 255), rel=1e-5)


def test_vref_upper_edge_and_sign(tmp_path):
    # no offset; droop above 0.52 V: 1 % of 1 mA/V x v lost where 0.5 (v-0.52)^2 = 1e-5 v
    current = fs_current(VREF, droop_above=0.52, droop=0.5)
    write(tmp_path / "vref.txt", ["time", "vref_v", "i(vcell)"], [VREF * 0.1, VREF, -current])   # sign flipped: sourcing
    code, figures = run_post("post_vref.py", tmp_path)
    assert code == 0
    v = np.linspace(0.52, 0.6, 80001)
    edge = v[np.argmax(0.5 * (v - 0.52) ** 2 / (1e-3 * v) > 0.01)]
    assert figures["vref_max_v"] == pytest.approx(edge, abs=0.005)
    assert figures["vref_min_v"] == pytest.approx(0.005, abs=1e-6)   # the first point above 0 V


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_vref_nearest_excursion_wins_in_both_orders(tmp_path, first, second):
    # two 3 % dips below 0.5 V; the edge is the one nearer 0.5 V, whichever is listed first
    current = -fs_current(VREF)
    for dip in (first, second):
        current[np.argmin(np.abs(VREF - dip))] *= 0.97
    write(tmp_path / "vref.txt", ["time", "vref_v", "i(vcell)"], [VREF * 0.1, VREF, -current])
    _, figures = run_post("post_vref.py", tmp_path)
    assert 0.30 < figures["vref_min_v"] < 0.305


def test_vref_missing_file(tmp_path):
    code, figures = run_post("post_vref.py", tmp_path)
    assert code != 0 and not figures


def test_vref_garbled_file(tmp_path):
    (tmp_path / "vref.txt").write_text("time vref_v i(vcell)\n0 0 0\n0.01 0.1 nonsense\n")
    code, figures = run_post("post_vref.py", tmp_path)
    assert code != 0 and not figures


def test_vref_sweep_without_nominal_fails(tmp_path):
    v = np.linspace(0, 0.4, 81)
    write(tmp_path / "vref.txt", ["time", "vref_v", "i(vcell)"], [v * 0.1, v, fs_current(v)])
    code, figures = run_post("post_vref.py", tmp_path)
    assert code != 0 and not figures


# START WITH A LATE VREF

COLUMNS = ["time", "i(vcell)", "v(vref)", "i(vprobe_mp1)",
           "i(vprobe_msi)", "i(vprobe_mp3)"]


def start_waves(bias_start=2e-6, vref_settle=3e-6, inject=10e-6, full=-510e-6, at_zero=-20e-6):
    """A bias that steps on at `bias_start`; an injector pulse before it; full scale that reaches its final
    value in an exponential with tau = vref_settle / ln(255) after VREF arrives at 20 us."""
    time = np.linspace(0, 35e-6, 35001)
    bias = np.where(time >= bias_start, -2.5e-6, 0.0)
    injector = np.where((time > 0.5e-6) & (time < bias_start), -inject, -1e-12)
    arrival = 20e-6
    tau = vref_settle / np.log(255)   # leaves 1 LSB of error at vref_settle
    full_scale = np.where(time < arrival, at_zero,
                          full + (at_zero - full) * np.exp(-np.clip(time - arrival, 0, None) / tau))
    vref = np.where(time < arrival, 0.0, 0.5)
    sense = np.where(time >= bias_start, -0.4e-6, 0.0)
    return [time, full_scale, vref, bias, injector, sense]


def test_startup_vref_known_answer(tmp_path):
    write(tmp_path / "startup_vref.txt", COLUMNS, start_waves())
    code, figures = run_post("post_startup_vref.py", tmp_path)
    assert code == 0
    assert figures["t_bias_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["i_inject_peak_ua"] == pytest.approx(10.0, rel=1e-6)
    assert figures["i_inject_after_na"] == pytest.approx(1e-3, rel=1e-3)
    assert figures["ifs_before_vref_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["i_sense_ua"] == pytest.approx(0.4, rel=1e-6)
    # the band is final/255 and the start sits (510-20) uA away: 1 LSB is reached a little before 3 us
    expected = 3e-6 / np.log(255) * np.log((510 - 20) / 2.0) * 1e6
    assert figures["t_vref_us"] == pytest.approx(expected, abs=0.01)
    assert figures["ifs_final_ua"] == pytest.approx(510, rel=1e-4)


def test_startup_vref_factor_two(tmp_path):
    write(tmp_path / "startup_vref.txt", COLUMNS, start_waves(bias_start=4e-6, vref_settle=6e-6))
    _, figures = run_post("post_startup_vref.py", tmp_path)
    assert figures["t_bias_us"] == pytest.approx(4.0, abs=0.01)
    assert figures["t_vref_us"] == pytest.approx(2 * 3e-6 / np.log(255) * np.log(245) * 1e6, abs=0.02)


def test_startup_vref_injector_that_never_acts_fails(tmp_path):
    write(tmp_path / "startup_vref.txt", COLUMNS, start_waves(inject=1e-9))
    code, figures = run_post("post_startup_vref.py", tmp_path)
    assert code != 0 and not figures


def test_startup_vref_bias_that_never_starts_fails(tmp_path):
    waves = start_waves()
    waves[3] = np.zeros_like(waves[0])
    write(tmp_path / "startup_vref.txt", COLUMNS, waves)
    code, figures = run_post("post_startup_vref.py", tmp_path)
    assert code != 0 and not figures


def test_startup_vref_missing_column_fails(tmp_path):
    waves = start_waves()
    write(tmp_path / "startup_vref.txt", COLUMNS[:5], waves[:5])
    code, figures = run_post("post_startup_vref.py", tmp_path)
    assert code != 0 and not figures


def test_startup_vref_missing_file(tmp_path):
    code, figures = run_post("post_startup_vref.py", tmp_path)
    assert code != 0 and not figures


# SLOW RAMPS AND BROWN-OUT

SLOW_COLUMNS = ["time", "i(vcell)", "v(vdda)", "i(vprobe_msi)"]


def run_slow(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post_slowramp.py"), *arguments],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = dict((name.strip(), float(value)) for name, _, value in
                   (line.partition(" = ") for line in result.stdout.splitlines()))
    return result.returncode, figures


def recovery_waves(event, delay):
    """Full scale that drops to 0 at 20 us and steps back to 510 uA `delay` after `event`."""
    time = np.linspace(0, 60e-6, 60001)
    full = np.where((time >= 20e-6) & (time < event + delay), 0.0, -510e-6)
    injector = np.where((time > 21e-6) & (time < 22e-6), -5e-6, -1e-13)
    supply = np.where((time >= 20e-6) & (time < event), 0.6, 1.8)   # the supply returns at `event`
    return [time, full, supply, injector]


@pytest.mark.parametrize("delay", [2e-6, 4e-6])
def test_slowramp_known_answer_and_factor_two(tmp_path, delay):
    write(tmp_path / "brownout.txt", SLOW_COLUMNS, recovery_waves(32e-6, delay))
    code, figures = run_slow(tmp_path, "brownout.txt", "32e-6")
    assert code == 0
    assert figures["t_settle_us"] == pytest.approx(delay * 1e6, abs=0.01)
    assert figures["t_after_supply_us"] == pytest.approx(delay * 1e6, abs=0.01)
    assert figures["i_inject_peak_ua"] == pytest.approx(5.0)
    assert figures["i_inject_end_na"] == pytest.approx(1e-4, rel=1e-3)


def test_slowramp_event_after_the_run_fails(tmp_path):
    write(tmp_path / "brownout.txt", SLOW_COLUMNS, recovery_waves(32e-6, 2e-6))
    code, figures = run_slow(tmp_path, "brownout.txt", "70e-6")
    assert code != 0 and not figures


def test_slowramp_supply_without_a_rise_fails(tmp_path):
    waves = recovery_waves(32e-6, 2e-6)
    waves[2] = np.full_like(waves[0], 1.8)   # a supply that never moved has no rise to count from
    write(tmp_path / "brownout.txt", SLOW_COLUMNS, waves)
    code, figures = run_slow(tmp_path, "brownout.txt", "32e-6")
    assert code != 0 and not figures


def test_slowramp_missing_file(tmp_path):
    code, figures = run_slow(tmp_path, "slowramp.txt", "0")
    assert code != 0 and not figures
