import numpy as np

from post_runner import run_post

FULL_SCALE = 510e-6
LSB = FULL_SCALE / 255


def write_ac(folder, frequency, response, full_scale=FULL_SCALE, header="frequency i_ac_a_per_v i_fs_a"):
    columns = np.column_stack((frequency, response, np.full_like(frequency, full_scale)))
    np.savetxt(folder / "psr_ac.txt", columns, header=header, comments="", fmt="%.12e")


def first_order(frequency, low, corner):
    """A supply path through one zero: the response rises 20 dB a decade above `corner`."""
    return low * np.abs(1 + 1j * frequency / corner)


def test_known_curve(tmp_path):
    # 0.1 LSB per 100 mV at low frequency, zero at 1 MHz: 0.1 * sqrt(2) at 1 MHz, 0.1 * sqrt(101) at 10 MHz
    frequency = np.logspace(4, 8, 81)
    write_ac(tmp_path, frequency, first_order(frequency, 0.1 * LSB / 0.1, 1e6))
    status, figures = run_post("post_psr.py", tmp_path)
    assert status == 0
    assert abs(figures["psr_1mhz_lsb"] - 0.1 * np.sqrt(2)) < 0.002
    assert abs(figures["psr_10mhz_lsb"] - 0.1 * np.sqrt(101)) < 0.01
    assert abs(figures["psr_ifs_ua"] - 510) < 1e-6
    curve = np.loadtxt(tmp_path / "psr_curve.txt", skiprows=1)
    assert curve.shape == (81, 2)
    assert abs(curve[0, 1] - 0.1) < 1e-3


def test_lsb_is_the_corners(tmp_path):
    # the same current response at 400 uA of full scale reads 1.5 times what it reads at 600 uA
    frequency = np.logspace(4, 8, 41)
    write_ac(tmp_path, frequency, first_order(frequency, 1e-6, 1e6), full_scale=400e-6)
    status_small, small = run_post("post_psr.py", tmp_path)
    write_ac(tmp_path, frequency, first_order(frequency, 1e-6, 1e6), full_scale=600e-6)
    status_large, large = run_post("post_psr.py", tmp_path)
    assert status_small == 0 and status_large == 0
    assert abs(small["psr_1mhz_lsb"] / large["psr_1mhz_lsb"] - 1.5) < 1e-6


def test_points_not_swapped(tmp_path):
    # a response falling with frequency must read lower at 10 MHz than at 1 MHz
    frequency = np.logspace(4, 8, 41)
    write_ac(tmp_path, frequency, 1e-6 / first_order(frequency, 1, 1e5))
    status, figures = run_post("post_psr.py", tmp_path)
    assert status == 0
    assert figures["psr_10mhz_lsb"] < figures["psr_1mhz_lsb"] / 5


def test_missing_file_fails(tmp_path):
    status, figures = run_post("post_psr.py", tmp_path)
    assert status != 0 and not figures


def test_garbled_file_fails(tmp_path):
    (tmp_path / "psr_ac.txt").write_text("frequency i_ac_a_per_v i_fs_a\n1e4 2e-6 5.1e-4\n1e5 nonsense 5.1e-4\n")
    status, figures = run_post("post_psr.py", tmp_path)
    assert status != 0 and not figures


def test_missing_column_fails(tmp_path):
    frequency = np.logspace(4, 8, 41)
    write_ac(tmp_path, frequency, np.full_like(frequency, 1e-6), header="frequency i_ac i_fs_a")
    status, figures = run_post("post_psr.py", tmp_path)
    assert status != 0 and not figures


def test_short_span_fails(tmp_path):
    frequency = np.logspace(4, 7, 31)
    write_ac(tmp_path, frequency, np.full_like(frequency, 1e-6))
    status, figures = run_post("post_psr.py", tmp_path)
    assert status != 0 and not figures


def test_dead_operating_point_fails(tmp_path):
    # a reference that stayed off at the operating point gives a tiny full scale: no figure
    frequency = np.logspace(4, 8, 41)
    write_ac(tmp_path, frequency, np.full_like(frequency, 1e-9), full_scale=2e-9)
    status, figures = run_post("post_psr.py", tmp_path)
    assert status != 0 and not figures


def test_zero_response_fails(tmp_path):
    frequency = np.logspace(4, 8, 41)
    response = np.full_like(frequency, 1e-6)
    response[10] = 0
    write_ac(tmp_path, frequency, response)
    status, figures = run_post("post_psr.py", tmp_path)
    assert status != 0 and not figures
