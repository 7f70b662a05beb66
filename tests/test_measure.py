import math

import numpy as np
import pytest

from measure import (MeasureError, code_errors, edge_times, endpoint_linearity, lsb_of, peak_deviation, peak_to_peak,
                     read_table, sample_codes, settling_time, window_mean, worst)


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# READING

def test_read_table_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, ["time", "i(vip)", "i(vin)"], [[0, 1, 2], [1e-9, 3, 4]])
    table = read_table(str(path), ["time", "i(vin)"])
    assert table["i(vin)"].tolist() == [2, 4]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "none.txt"), ["time"])


def test_read_table_garbled_line(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time i(vip)\n0 1\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        read_table(str(path), ["time", "i(vip)"])


def test_read_table_short_line(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time i(vip)\n0 1\n1e-9\n")
    with pytest.raises(MeasureError):
        read_table(str(path), ["time", "i(vip)"])


def test_read_table_missing_column(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, ["time", "i(vip)"], [[0, 1], [1, 2]])
    with pytest.raises(MeasureError):
        read_table(str(path), ["time", "i(vin)"])


def test_read_table_empty(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        read_table(str(path), ["time"])


# SAMPLING

def test_window_mean_of_ramp():
    time = np.linspace(0, 1, 11)
    assert window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_window_mean_outside_run():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5, 1.5)


def test_sample_codes_of_staircase():
    time = np.arange(0, 400) * 1e-9
    levels = np.floor(time / 100e-9)
    samples = sample_codes(time, levels, [98e-9, 198e-9, 298e-9], 10e-9)
    assert samples.tolist() == pytest.approx([0, 1, 2])


# LINEARITY

def test_endpoint_inl_of_bow():
    codes = np.arange(256)
    levels = 2e-6 * (codes + 0.3 * np.sin(np.pi * codes / 255))
    inl, dnl, lsb = endpoint_linearity(levels)
    assert lsb == pytest.approx(2e-6)
    assert worst(inl) == pytest.approx(0.3, abs=1e-3)
    assert abs(worst(dnl)) < 0.01


def test_endpoint_dnl_of_wide_step():
    codes = np.arange(256).astype(float)
    levels = codes.copy()
    levels[128:] += 0.6            # one step of 1.6 LSB at the mid-scale carry
    inl, dnl, lsb = endpoint_linearity(levels)
    assert lsb == pytest.approx(255.6 / 255)
    assert np.argmax(np.abs(dnl)) == 127
    assert dnl[127] == pytest.approx(1.6 / lsb - 1)
    assert worst(dnl) == pytest.approx(0.5963, abs=1e-3)


def test_endpoint_sign_of_falling_output():
    levels = -np.arange(256) * 1.0
    levels[100] += 0.4
    inl, _, _ = endpoint_linearity(levels)
    assert inl[100] == pytest.approx(-0.4)


def test_endpoint_needs_span():
    with pytest.raises(MeasureError):
        endpoint_linearity([1.0, 1.0, 1.0])


def test_worst_keeps_sign_both_orders():
    assert worst([0.1, -0.3]) == -0.3
    assert worst([-0.3, 0.1]) == -0.3
    assert worst([0.3, -0.1]) == 0.3
    assert worst([-0.1, 0.3]) == 0.3


def test_worst_of_nothing():
    with pytest.raises(MeasureError):
        worst([])


def test_code_errors_against_endpoint_line():
    codes = [0x00, 0xFF, 0x80, 0x7F]
    levels = [1e-6, 1e-6 + 255 * 2e-6, 1e-6 + 128 * 2e-6 + 0.8e-6, 1e-6 + 127 * 2e-6]
    errors, zero, full, lsb = code_errors(levels, codes)
    assert lsb == pytest.approx(2e-6)
    assert errors.tolist() == pytest.approx([0, 0, 0.4, 0], abs=1e-9)


def test_code_errors_needs_endpoints():
    with pytest.raises(MeasureError):
        code_errors([1.0, 2.0], [0x00, 0x80])


# SETTLING

def exponential_step(start, stop, edge, tau):
    time = np.linspace(0, 200e-9, 20001)
    value = np.where(time < edge, start, stop + (start - stop) * np.exp(-(time - edge) / tau))
    return time, value


def test_settling_of_rising_exponential():
    time, value = exponential_step(0, 256e-6, 50e-9, 2.4e-9)
    result = settling_time(time, value, 50e-9, 200e-9, 256e-6, 1e-6)
    assert result == pytest.approx(2.4e-9 * math.log(256), rel=1e-3)


def test_settling_of_falling_exponential():
    time, value = exponential_step(256e-6, 0, 50e-9, 4.8e-9)
    result = settling_time(time, value, 50e-9, 200e-9, 0, 1e-6)
    assert result == pytest.approx(4.8e-9 * math.log(256), rel=1e-3)


def test_settling_counts_from_the_edge():
    time, value = exponential_step(0, 256e-6, 50e-9, 2.4e-9)
    late = settling_time(time, value, 40e-9, 200e-9, 256e-6, 1e-6)
    assert late == pytest.approx(10e-9 + 2.4e-9 * math.log(256), rel=1e-3)


def test_settling_sees_a_late_glitch():
    time, value = exponential_step(0, 256e-6, 50e-9, 2.4e-9)
    value = value + np.where((time > 120e-9) & (time < 121e-9), 3e-6, 0)
    assert settling_time(time, value, 50e-9, 200e-9, 256e-6, 1e-6) > 70e-9


def test_settling_never_leaving_band():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, np.zeros_like(time), 0.1e-6, 0.9e-6, 0, 1e-6) == 0.0


def test_settling_unsettled_at_end():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settling_time(time, time * 1e3, 0, 1e-6, 0, 1e-6)


def test_edge_times_direction():
    time = np.linspace(0, 90e-9, 9001)
    clock = np.where(time < 50e-9, 1.8, 0.0)
    clock[0] = 0.0
    falling = edge_times(time, clock, 0.9, falling=True)
    rising = edge_times(time, clock, 0.9, falling=False)
    assert falling.tolist() == pytest.approx([50e-9], abs=0.02e-9)
    assert rising.tolist() == pytest.approx([0.005e-9], abs=0.02e-9)


# RIPPLE

def test_peak_deviation_of_sine():
    time = np.linspace(0, 4e-6, 40001)
    value = 510e-6 + 1e-6 * np.sin(2 * np.pi * 1e6 * time)
    deviation, mean = peak_deviation(time, value, 1e-6, 4e-6)
    assert mean == pytest.approx(510e-6, rel=1e-6)
    assert deviation == pytest.approx(1e-6, rel=1e-3)


def test_peak_deviation_sign_both_ways():
    time = np.linspace(0, 1e-6, 1001)
    low_spike = np.where(np.abs(time - 0.5e-6) < 1e-9, -2e-6, 0.0)
    high_spike = -low_spike
    assert peak_deviation(time, low_spike, 0, 1e-6)[0] == pytest.approx(2e-6, rel=0.01)
    assert peak_deviation(time, high_spike, 0, 1e-6)[0] == pytest.approx(2e-6, rel=0.01)


def test_peak_to_peak_of_sine():
    time = np.linspace(0, 4e-6, 40001)
    value = 1.0 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert peak_to_peak(time, value, 1e-6, 4e-6) == pytest.approx(0.2, rel=1e-3)


def test_peak_to_peak_only_inside_window():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time < 0.3e-6, 5.0, 0.0) + 1e-3 * np.sin(2 * np.pi * 1e7 * time)
    assert peak_to_peak(time, value, 0.5e-6, 1e-6) == pytest.approx(2e-3, rel=0.01)


def test_peak_to_peak_outside_run():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        peak_to_peak(time, time, 0.5e-6, 2e-6)


def test_lsb_rejects_nonpositive():
    assert lsb_of(510e-6) == pytest.approx(2e-6)
    with pytest.raises(MeasureError):
        lsb_of(-1e-6)
