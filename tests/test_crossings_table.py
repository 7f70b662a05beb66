"""Tests of the crossings table writer (make crossings)."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def table(folder):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "crossings_table.py"), str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    path = folder / "table.md"
    return result.returncode, path.read_text() if path.exists() else ""


def add_run(folder, bench, corner, log, code=0):
    (folder / f"{bench}__{corner}.log").write_text(log)
    (folder / f"{bench}__{corner}.rc").write_text(f"{code}\n")


def test_table_known_answer(tmp_path):
    add_run(tmp_path, "loop", "xa_ss_n40C_1v62_reslow",
            "loop xa_ss_n40C_1v62_reslow: pm_deg=80.47, gm_db=16.484\nNot a sign-off.\n")
    code, text = table(tmp_path)
    assert code == 0
    assert "| loop | xa_ss_n40C_1v62_reslow | pm_deg = 80.47, gm_db = 16.484 |  |" in text


def test_table_missed_row_keeps_figures(tmp_path):
    add_run(tmp_path, "vref", "xb_ff_125C_1v62_reslow",
            "vref xb_ff_125C_1v62_reslow: margin_min_v=0.0177\n"
            "row reference_headroom, missed on the schematic: 0.0177 V (at least 0.05) at xb_ff_125C_1v62_reslow\n",
            code=1)
    code, text = table(tmp_path)
    assert code == 0
    assert "margin_min_v = 0.0177 | reference_headroom: 0.0177 V (at least 0.05) |" in text


def test_table_failed_run_is_listed_and_fails(tmp_path):
    add_run(tmp_path, "loop", "xa_ss_n40C_1v62_reslow", "loop xa_ss_n40C_1v62_reslow: pm_deg=80.47\n")
    add_run(tmp_path, "vref", "xa_ss_n40C_1v62_reslow", "error: the deck did not converge\n", code=1)
    code, text = table(tmp_path)
    assert code != 0
    assert "| vref | xa_ss_n40C_1v62_reslow | FAILED" in text


def test_table_line_of_another_corner_is_not_taken(tmp_path):
    add_run(tmp_path, "loop", "xa_ss_n40C_1v62_reslow", "loop xb_ff_125C_1v62_reslow: pm_deg=69.1\n")
    code, text = table(tmp_path)
    assert code != 0 and "FAILED" in text


def test_table_garbled_figure_fails(tmp_path):
    add_run(tmp_path, "loop", "xa_ss_n40C_1v62_reslow", "loop xa_ss_n40C_1v62_reslow: pm_deg 80.47\n")
    code, _ = table(tmp_path)
    assert code != 0


def test_table_missing_folder_fails(tmp_path):
    code, _ = table(tmp_path / "none")
    assert code != 0


def test_table_names_the_commit_the_runs_were_made_at(tmp_path):
    add_run(tmp_path, "loop", "xa_ss_n40C_1v62_reslow", "loop xa_ss_n40C_1v62_reslow: pm_deg=80.47\n")
    code, text = table(tmp_path)
    assert code == 0 and "Commit unknown (no commit file in the folder)" in text
    (tmp_path / "commit").write_text("0123456789ab-dirty\n")
    code, text = table(tmp_path)
    assert code == 0 and "Commit 0123456789ab-dirty;" in text
    assert "cs_array, bias_casc, sw_drv, vi_ref, ota_fc, ota_bias extracted from their layouts" in text
