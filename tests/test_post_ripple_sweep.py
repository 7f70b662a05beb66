import numpy as np

from post_runner import run_post

COLUMNS = ["time", "i(vrp)", "i(vip)", "v(vsup)", "v(xdut.xarray.c18)", "v(xdut.vbc)", "v(xdut.xarray.unit_drain18)"]
FULL_SCALE = 510e-6
LSB = FULL_SCALE / 255


def write_run(folder, frequency, ripple_lsb, stop):
    """A run as the deck writes it: the sine from 0 until `stop`, then 1 us of a still supply."""
    time = np.arange(0, stop + 1e-6, min(1e-9, 0.01 / frequency))
    on = time < stop
    sine = np.where(on, np.sin(2 * np.pi * frequency * time), 0.0)
    current = FULL_SCALE + ripple_lsb * LSB * sine
    columns = [time, current, current, 1.8 + 0.1 * sine, 1.6 + 0.09 * sine, 1.3 + 0.002 * sine, 0.5 + 0.002 * sine]
    np.savetxt(folder / "ripple.txt", np.column_stack(columns), header=" ".join(COLUMNS), comments="", fmt="%.12e")


def test_known_ripple_at_300khz(tmp_path):
    # 0.3 MHz: the window is the second period, 3.33 to 6.67 us, and the sine stops at 6.67 us
    write_run(tmp_path, 3e5, 0.4, 2 / 3e5)
    status, figures = run_post("post_ripple_sweep.py", tmp_path, environment={"SIGNOFF_FRIPPLE": "3e5"})
    assert status == 0
    assert abs(figures["ifs_ripple_lsb"] - 0.4) < 0.004
    assert abs(figures["vbc_pp_mv"] - 4.0) < 0.05
    assert abs(figures["fripple_mhz"] - 0.3) < 1e-12


def test_known_ripple_at_20mhz(tmp_path):
    write_run(tmp_path, 2e7, 1.5, 4e-6)
    status, figures = run_post("post_ripple_sweep.py", tmp_path, environment={"SIGNOFF_FRIPPLE": "2e7"})
    assert status == 0
    assert abs(figures["ifs_ripple_lsb"] - 1.5) < 0.03


def test_wrong_frequency_fails(tmp_path):
    # a run made at 0.3 MHz, read as 1 MHz: the window ends at 4 us while the sine runs on, so the static
    # window after it is not still
    write_run(tmp_path, 3e5, 0.4, 2 / 3e5)
    status, figures = run_post("post_ripple_sweep.py", tmp_path, environment={"SIGNOFF_FRIPPLE": "1e6"})
    assert status != 0 and not figures


def test_missing_frequency_fails(tmp_path):
    write_run(tmp_path, 1e6, 0.4, 4e-6)
    status, figures = run_post("post_ripple_sweep.py", tmp_path)
    assert status != 0 and not figures


def test_garbled_frequency_fails(tmp_path):
    write_run(tmp_path, 1e6, 0.4, 4e-6)
    for value in ("one MHz", "-1e6", "0"):
        status, figures = run_post("post_ripple_sweep.py", tmp_path, environment={"SIGNOFF_FRIPPLE": value})
        assert status != 0 and not figures


def test_missing_waveform_fails(tmp_path):
    status, figures = run_post("post_ripple_sweep.py", tmp_path, environment={"SIGNOFF_FRIPPLE": "1e6"})
    assert status != 0 and not figures
