import subprocess
import sys

import numpy as np

from post_runner import ROOT

SCRIPT = f"{ROOT}/benches/ripple_sweep_table.py"


def write_curve(folder, corner, value_at):
    path = folder / f"psr__{corner}" / "spec" / "psr" / corner
    path.mkdir(parents=True)
    frequency = np.logspace(4, 8, 81)
    np.savetxt(path / "psr_curve.txt", np.column_stack((frequency, value_at(frequency))),
               header="frequency_hz lsb_per_100mv", comments="")


def write_log(folder, frequency, corner, ripple, vbc=5.0):
    (folder / f"ripple_{frequency}__{corner}.log").write_text(
        f"ripple_sweep {corner}: ifs_ripple_lsb={ripple}, vbc_pp_mv={vbc}, fripple_mhz={float(frequency) / 1e6}\n"
        "Not a sign-off.\n")


def run_table(folder):
    result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    return result.returncode, result.stdout


def test_known_rows(tmp_path):
    # curve 0.5 LSB per MHz: 0.5 at 1 MHz and 5 at 10 MHz; transient 0.4 and 5.5
    write_curve(tmp_path, "tt_27C_1v80", lambda frequency: 0.5 * frequency / 1e6)
    write_log(tmp_path, "1e6", "tt_27C_1v80", 0.4)
    write_log(tmp_path, "1e7", "tt_27C_1v80", 5.5)
    status, out = run_table(tmp_path)
    assert status == 0
    assert "| tt_27C_1v80 | 1 | 0.400 | 0.500 | 1.25 | 5.00 |" in out
    assert "| tt_27C_1v80 | 10 | 5.500 | 5.000 | 0.91 | 5.00 |" in out
    assert out.index("| 1 |") < out.index("| 10 |")


def test_failed_run_is_reported(tmp_path):
    write_curve(tmp_path, "tt_27C_1v80", lambda frequency: 0.5 * frequency / 1e6)
    write_log(tmp_path, "1e6", "tt_27C_1v80", 0.4)
    (tmp_path / "ripple_3e6__tt_27C_1v80.log").write_text("post_ripple_sweep.py: missing waveform file\n")
    status, out = run_table(tmp_path)
    assert status == 1
    assert "missing: ripple_3e6__tt_27C_1v80.log" in out


def test_garbled_figure_is_reported(tmp_path):
    write_curve(tmp_path, "tt_27C_1v80", lambda frequency: 0.5 * frequency / 1e6)
    (tmp_path / "ripple_1e6__tt_27C_1v80.log").write_text("ripple_sweep tt_27C_1v80: ifs_ripple_lsb=zero\n")
    status, out = run_table(tmp_path)
    assert status == 1 and "missing" in out


def test_missing_curve_is_reported(tmp_path):
    write_log(tmp_path, "1e6", "ss_n40C_1v62", 0.6)
    status, out = run_table(tmp_path)
    assert status == 1
    assert "| ss_n40C_1v62 | 1 | 0.600 |  |  | 5.00 |" in out
    assert "no .ac curve" in out


def test_empty_folder_fails(tmp_path):
    status, out = run_table(tmp_path)
    assert status == 1 and "no ripple_sweep runs" in out
