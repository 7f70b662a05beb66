import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 2e-6


def run_post(script, folder, *arguments, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *arguments],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:                      # a figure; other lines (a device's name) are words
            figures[name.strip()] = float(value)
    return result.returncode, figures


def write(path, header, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="", fmt="%.12e")


def held_codes(codes, first, period, time, tau=1e-9):
    """Output current of a code sequence, each code switching at first + k*period."""
    value = np.zeros_like(time)
    previous = codes[0]
    for k, level in enumerate(codes):
        edge = first + k * period
        after = time >= edge
        value[after] = level + (previous - level) * np.exp(-(time[after] - edge) / tau)
        previous = level
    return value


# FUNCTION

FUNCTION_CODES = [0x00, 0xFF, 0x00, 0x0F, 0xF0, 0x55, 0xAA, 0x7F, 0x80, 0x33, 0xCC, 0xFF]
CELLS = range(19)


BIAS_DEVICES = ["replica_casc", "replica", "nic_in", "nic_out", "pic_in", "pic_vbc", "pic_vov", "vov_diode", "follower",
                "nic_sink", "vbc_replica", "nis_in", "nis_shift", "swl_replica", "nis_sink"]


def function_case(folder, code80_error=0.35, unit_drain=0.5, off_gate=0.5, cross_delay=0.8e-9, master_delay=0.6e-9,
                  off_delay=None, bias_low=None, switch_vov=0.1):
    """Synthetic function run: 0.27 V unit overdrive, cells at 0.9 V, VBC 1.2 V, cascode V_th 0.6 V."""
    time = np.arange(0, 1560e-9, 0.1e-9)
    levels = [1e-9 + code * LSB for code in FUNCTION_CODES]
    levels[8] += code80_error * LSB
    positive = held_codes(levels, 350e-9, 100e-9, time)
    clock = np.where((time % 100e-9) < 50e-9, 1.8, 0.0)
    write(folder / "function.txt", ["time", "i(vrp)", "i(vrn)", "v(clk)"], [time, positive, 510e-6 - positive, clock])

    flat = np.ones_like(time)
    stack_names = ["time", "v(xdut.vbn)", "v(xdut.vbc)", "vth_unit", "vth_casc"]
    stack_columns = [time, 0.8 * flat, 1.2 * flat, 0.53 * flat, 0.6 * flat]
    stack_names += [f"v(xdut.xarray.c{k})" for k in CELLS] + [f"v(xdut.xarray.unit_drain{k})" for k in CELLS]
    stack_columns += [0.9 * flat for _ in CELLS] + [unit_drain * flat for _ in CELLS]
    write(folder / "function_stack.txt", stack_names, stack_columns)

    # cell 11 turns on at the 1150 ns edge and off at the 1250 ns edge; complementary gates cross mid-swing
    def ramp(center):
        return np.clip((time - center) / 0.4e-9 + 0.5, 0, 1)

    off_delay = cross_delay if off_delay is None else off_delay
    on_level = ramp(1150e-9 + cross_delay) - ramp(1250e-9 + off_delay)
    early = np.where((time > 450e-9) & (time < 550e-9), 1.0, 0.0)     # code FF: every cell on
    on_level = np.where(time < 1000e-9, early, on_level)
    gate_p = off_gate + (1.8 - off_gate) * on_level
    gate_n = 1.8 + off_gate - gate_p
    gate_p_all = [gate_p for _ in CELLS]
    gate_n_all = [gate_n for _ in CELLS]
    clock_b = 1.8 - clock
    master = np.where(time > 1100e-9 + master_delay, 1.8, 0.0)
    names = ["time", "v(clk)", "v(xdut.vswl)", "v(xdut.xbank.xcell11.clk_b)", "v(xdut.xbank.xcell11.master_q)"]
    names += [f"v(xdut.gp{k})" for k in CELLS] + [f"v(xdut.gn{k})" for k in CELLS]
    write(folder / "function_driver.txt", names,
          [time, clock, off_gate * flat, clock_b, master] + gate_p_all + gate_n_all)

    # every bias device 0.2 V above V_dsat, one lower where asked; on switch 0.1 V above V_th
    bias = {name: 0.2 * flat for name in BIAS_DEVICES}
    for name, level in (bias_low or {}).items():
        bias[name] = level * flat
    write(folder / "function_bias.txt", ["time", "switch_vov"] + [f"bias_{name}" for name in BIAS_DEVICES],
          [time, switch_vov * flat] + [bias[name] for name in BIAS_DEVICES])


def test_function_known_answer(tmp_path):
    function_case(tmp_path)
    code, figures = run_post("post_function.py", tmp_path)
    assert code == 0
    assert figures["i_fs_ua"] == pytest.approx(510.001, abs=0.01)
    assert figures["code_err_lsb"] == pytest.approx(0.35, abs=0.01)
    assert figures["vov_unit_v"] == pytest.approx(0.27, abs=1e-3)
    assert figures["vds_unit_margin_v"] == pytest.approx(0.5 - 0.27 - 0.1, abs=1e-3)
    assert figures["vds_casc_margin_v"] == pytest.approx(0.9 - (1.2 - 0.6) - 0.1, abs=1e-3)
    assert figures["off_vgs_max_v"] == pytest.approx(0.5 - 0.9, abs=1e-3)
    assert figures["gate_cross_on_v"] == pytest.approx(1.15, abs=0.01)
    assert figures["gate_cross_off_v"] == pytest.approx(1.15, abs=0.01)
    assert figures["driver_delay_ns"] == pytest.approx(0.8, abs=0.05)
    assert figures["hold_margin_ns"] == pytest.approx(0.6, abs=0.15)


def test_function_code_error_sign(tmp_path):
    function_case(tmp_path, code80_error=-0.2)
    code, figures = run_post("post_function.py", tmp_path)
    assert code == 0
    assert figures["code_err_lsb"] == pytest.approx(0.2, abs=0.01)


def test_function_later_driver(tmp_path):
    function_case(tmp_path, cross_delay=1.6e-9, master_delay=1.2e-9, off_gate=0.6, unit_drain=0.3)
    code, figures = run_post("post_function.py", tmp_path)
    assert code == 0
    assert figures["driver_delay_ns"] == pytest.approx(1.6, abs=0.05)
    assert figures["hold_margin_ns"] == pytest.approx(1.2, abs=0.15)
    assert figures["off_vgs_max_v"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["vds_unit_margin_v"] == pytest.approx(-0.07, abs=1e-3)


@pytest.mark.parametrize("on_delay, off_delay", [(0.8e-9, 1.4e-9), (1.4e-9, 0.8e-9)])
def test_function_driver_delay_worst_of_both_edges(tmp_path, on_delay, off_delay):
    function_case(tmp_path, cross_delay=on_delay, off_delay=off_delay)
    code, figures = run_post("post_function.py", tmp_path)
    assert code == 0
    assert figures["driver_delay_ns"] == pytest.approx(1.4, abs=0.08)


def test_function_missing_file(tmp_path):
    code, figures = run_post("post_function.py", tmp_path)
    assert code != 0 and not figures


def run_post_text(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_function_bias_known_answer(tmp_path):
    function_case(tmp_path, bias_low={"nic_sink": 0.06}, switch_vov=0.13)
    result = run_post_text("post_function.py", tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["bias_vds_margin_v"]) == pytest.approx(0.06, abs=1e-4)
    assert float(figures["switch_vov_v"]) == pytest.approx(0.13, abs=1e-4)
    assert "bias_vds_margin_device: NIC_SINK" in result.stdout


@pytest.mark.parametrize("first, second", [("pic_vbc", "follower"), ("follower", "pic_vbc")])
def test_function_bias_worst_of_two(tmp_path, first, second):
    function_case(tmp_path, bias_low={first: 0.03, second: 0.07})
    result = run_post_text("post_function.py", tmp_path)
    assert result.returncode == 0
    assert "bias_vds_margin_v = 0.03\n" in result.stdout
    assert f"bias_vds_margin_device: {first.upper()}" in result.stdout


def test_function_bias_negative_margin(tmp_path):
    function_case(tmp_path, bias_low={"replica_casc": -0.04})
    code, figures = run_post("post_function.py", tmp_path)
    assert code == 0
    assert figures["bias_vds_margin_v"] == pytest.approx(-0.04, abs=1e-4)


def test_function_missing_bias_file(tmp_path):
    function_case(tmp_path)
    (tmp_path / "function_bias.txt").unlink()
    code, figures = run_post("post_function.py", tmp_path)
    assert code != 0 and not figures


def test_function_bias_file_without_a_device(tmp_path):
    function_case(tmp_path)
    path = tmp_path / "function_bias.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [k for k, name in enumerate(header) if name != "bias_follower"]
    path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    code, figures = run_post("post_function.py", tmp_path)
    assert code != 0 and not figures


def test_function_missing_driver_file(tmp_path):
    function_case(tmp_path)
    (tmp_path / "function_driver.txt").unlink()
    code, figures = run_post("post_function.py", tmp_path)
    assert code != 0 and not figures


# STAIRCASE

def test_staircase_known_answer(tmp_path):
    codes = np.arange(256)
    levels = LSB * (codes + 0.2 * np.sin(np.pi * codes / 255))
    levels[128:] += 0.3 * LSB               # carry step of 1.3 LSB, INL then peaks near 0.35
    time = np.arange(0, 25950e-9, 0.5e-9)
    positive = held_codes(list(levels), 350e-9, 100e-9, time)
    write(tmp_path / "staircase.txt", ["time", "i(vrp)", "i(vrn)"], [time, positive, 510e-6 - positive])
    code, figures = run_post("post_staircase.py", tmp_path)
    assert code == 0
    inl = (levels - levels[0]) / ((levels[-1] - levels[0]) / 255) - codes
    assert figures["inl_lsb"] == pytest.approx(np.max(np.abs(inl)), abs=0.005)
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["dnl_code"] == 128


def test_staircase_short_run_fails(tmp_path):
    time = np.arange(0, 10e-6, 1e-9)
    write(tmp_path / "staircase.txt", ["time", "i(vrp)", "i(vrn)"], [time, time, time])
    code, figures = run_post("post_staircase.py", tmp_path)
    assert code != 0 and "inl_lsb" not in figures


# SETTLING

def settle_case(folder, taus):
    codes = [0xFF, 0x00, 0x80, 0x00, 0x7F, 0x80, 0x7F]
    time = np.arange(0, 2455e-9, 0.05e-9)
    current = np.zeros_like(time)
    previous = codes[0] * LSB
    for k, (code, tau) in enumerate(zip(codes, taus)):
        edge = 350e-9 + 300e-9 * k
        after = time >= edge
        current[after] = code * LSB + (previous - code * LSB) * np.exp(-(time[after] - edge) / tau)
        previous = code * LSB
    clock = np.where((time % 100e-9) < 50e-9, 1.8, 0.0)
    write(folder / "settle.txt", ["time", "i(vrp)", "v(clk)"], [time, current, clock])
    return run_post("post_settle.py", folder)


@pytest.mark.parametrize("slow, fast", [("t_80_00_ns", "t_00_80_ns"), ("t_00_80_ns", "t_80_00_ns")])
def test_settle_known_answer(tmp_path, slow, fast):
    taus = {"t_00_80_ns": 2e-9, "t_80_00_ns": 2e-9}
    taus[slow] = 4e-9
    code, figures = settle_case(tmp_path, [1e-9, 1e-9, taus["t_00_80_ns"], taus["t_80_00_ns"], 1e-9, 3e-9, 1e-9])
    assert code == 0
    assert figures[slow] == pytest.approx(4 * math.log(256), abs=0.1)
    assert figures[fast] == pytest.approx(2 * math.log(256), abs=0.1)
    assert figures["t_80_7f_ns"] == pytest.approx(1 * math.log(2), abs=0.1)
    assert figures["t_settle_ns"] == pytest.approx(4 * math.log(256), abs=0.1)


def test_settle_without_clock_fails(tmp_path):
    time = np.arange(0, 2455e-9, 0.1e-9)
    write(tmp_path / "settle.txt", ["time", "i(vrp)", "v(clk)"], [time, time * 0 + 1e-6, time * 0])
    code, _ = run_post("post_settle.py", tmp_path)
    assert code != 0


# RIPPLE

RIPPLE_COLUMNS = ["time", "i(vrp)", "i(vip)", "v(vsup)", "v(xdut.xarray.c18)", "v(xdut.vbc)", "v(xdut.xarray.unit_drain18)"]


def ripple_case(folder, stop=4e-6, end=5e-6, amplitude=1.5e-6, glitch=0.2e-6, still=0.0, c18=0.1, vbc=0.5e-3,
                drain=0.4e-3, frequency=1e6, glitch_time=None):
    """Sine ripple until `stop`, then a flat supply with one clock glitch of `glitch` at stop + 0.75 us
    (or at `glitch_time`)."""
    glitch_time = stop + 0.75e-6 if glitch_time is None else glitch_time
    time = np.arange(0, end, 0.5e-9)
    on = time < stop
    wave = np.where(on, np.sin(2 * np.pi * frequency * time), 0.0)
    current = 510e-6 + amplitude * wave
    current += np.where(np.abs(time - glitch_time) < 1e-9, glitch, 0.0)
    supply = 1.8 + 0.1 * wave + np.where(time > stop + 0.6e-6, still, 0.0)
    write(folder / "ripple.txt", RIPPLE_COLUMNS,
          [time, current, 2 * current - 510e-6, supply, 1.0 + c18 * wave, 1.2 + vbc * wave, 0.5 + drain * wave])


def test_ripple_known_answer(tmp_path):
    ripple_case(tmp_path)
    code, figures = run_post("post_ripple.py", tmp_path, "1e-6", "4e-6")
    assert code == 0
    assert figures["ifs_ripple_lsb"] == pytest.approx(0.75, abs=0.005)
    assert figures["pin_ripple_lsb"] == pytest.approx(1.5, abs=0.01)
    assert figures["c18_pp_mv"] == pytest.approx(200, abs=0.5)
    assert figures["vbc_pp_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["unit_drain_pp_mv"] == pytest.approx(0.8, abs=0.01)
    assert figures["static_glitch_lsb"] == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("glitch", [0.4e-6, -0.4e-6])
def test_ripple_static_glitch_either_sign(tmp_path, glitch):
    ripple_case(tmp_path, glitch=glitch)
    code, figures = run_post("post_ripple.py", tmp_path, "1e-6", "4e-6")
    assert code == 0
    assert figures["static_glitch_lsb"] == pytest.approx(0.2, abs=0.004)


def test_ripple_glitch_outside_static_window_is_not_counted(tmp_path):
    # a glitch during the ripple belongs to the ripple figure, not to the static one
    ripple_case(tmp_path, glitch=0.4e-6, glitch_time=2.3e-6)
    code, figures = run_post("post_ripple.py", tmp_path, "1e-6", "4e-6")
    assert code == 0
    assert figures["static_glitch_lsb"] < 1e-3


def test_ripple10_window(tmp_path):
    ripple_case(tmp_path, stop=1.5e-6, end=2.5e-6, frequency=1e7, amplitude=3e-6)
    code, figures = run_post("post_ripple.py", tmp_path, "0.5e-6", "1.5e-6")
    assert code == 0
    assert figures["ifs_ripple_lsb"] == pytest.approx(1.5, abs=0.02)
    assert figures["static_glitch_lsb"] == pytest.approx(0.1, abs=0.002)


def test_ripple_without_ripple_fails(tmp_path):
    ripple_case(tmp_path)
    path = tmp_path / "ripple.txt"
    time = np.arange(0, 5e-6, 0.5e-9)
    flat = time * 0
    write(path, RIPPLE_COLUMNS, [time, flat + 510e-6, flat + 510e-6, flat + 1.8, flat + 1, flat + 1.2, flat + 0.5])
    code, _ = run_post("post_ripple.py", tmp_path, "1e-6", "4e-6")
    assert code != 0


def test_ripple_run_too_short_for_static_window(tmp_path):
    ripple_case(tmp_path, end=4.9e-6)
    code, figures = run_post("post_ripple.py", tmp_path, "1e-6", "4e-6")
    assert code != 0 and not figures


def test_ripple_supply_still_moving_fails(tmp_path):
    ripple_case(tmp_path, still=5e-3)
    code, figures = run_post("post_ripple.py", tmp_path, "1e-6", "4e-6")
    assert code != 0 and not figures


def test_ripple_missing_node_column(tmp_path):
    time = np.linspace(0, 5e-6, 10001)
    current = 510e-6 + 1.5e-6 * np.sin(2 * np.pi * 1e6 * time)
    write(tmp_path / "ripple.txt", ["time", "i(vrp)", "i(vip)", "v(vsup)"], [time, current, current, 1.8 + 0 * time])
    code, figures = run_post("post_ripple.py", tmp_path, "1e-6", "4e-6")
    assert code != 0 and not figures


def test_ripple_needs_window(tmp_path):
    code, _ = run_post("post_ripple.py", tmp_path)
    assert code != 0


# STARTUP

def test_startup_known_answer(tmp_path):
    time = np.arange(0, 15e-6, 1e-9)
    current = 510e-6 * (1 - np.exp(-time / 1e-6))
    write(tmp_path / "startup.txt", ["time", "i(vrp)"], [time, current])
    code, figures = run_post("post_startup.py", tmp_path)
    assert code == 0
    assert figures["t_start_us"] == pytest.approx(math.log(255), abs=0.01)
    assert figures["ifs_peak_ua"] == pytest.approx(510, abs=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_startup_overshoot_known_answer(tmp_path):
    # A bump of 255 uA (half the final value) centred at 3 us on the way to 510 uA: the peak is 765 uA.
    time = np.arange(0, 15e-6, 1e-9)
    current = 510e-6 * (1 - np.exp(-time / 0.2e-6)) + 255e-6 * np.exp(-((time - 3e-6) / 0.3e-6) ** 2)
    write(tmp_path / "startup.txt", ["time", "i(vrp)"], [time, current])
    code, figures = run_post("post_startup.py", tmp_path)
    assert code == 0
    assert figures["ifs_peak_ua"] == pytest.approx(765, abs=1)
    assert figures["overshoot_pct"] == pytest.approx(50, abs=0.3)
    assert figures["t_start_us"] > 3


def test_startup_garbled_file(tmp_path):
    (tmp_path / "startup.txt").write_text("time i(vrp)\n0 0\n1e-9 x\n")
    code, _ = run_post("post_startup.py", tmp_path)
    assert code != 0
