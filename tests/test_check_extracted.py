import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

EXTRACTED = """.subckt cs_array VSSA VBN VBC C[1] C[0]
X0 unit_drain1 VBC C[1] VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 unit_drain1 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=10
C0 VBN VSSA 1.3p
C1 C[1] VSSA 5.8f
C2 unit_drain1 VSSA 47f
.ends
"""

SCHEMATIC = """.subckt cs_array VSSA VBN VBC C[1] C[0]
XCASC1 C[1] VBC unit_drain1 VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XU1 unit_drain1 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1
C0 VBN VSSA 1.3p
C1 C[1] VSSA 5.8f
C2 unit_drain1 VSSA 47f
.ends
"""


def check(folder, *arguments):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "check_extracted.py"), str(folder),
                             "cs_array", *arguments], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def add_run(folder, bench, corner, body):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "cells.spice").write_text("* cells\n" + body + ".subckt other A\nR1 A 0 1k\n.ends\n")


def test_extracted_runs_pass_and_count(tmp_path):
    add_run(tmp_path, "function", "tt_27C_1v80", EXTRACTED)
    add_run(tmp_path, "ripple", "ss_n40C_1v62", EXTRACTED)
    (tmp_path / "spec" / "table.md").write_text("| Row |\n")
    code, text = check(tmp_path, "3")
    assert code == 0 and "2 of 2 runs" in text


def test_one_schematic_run_fails_in_either_order(tmp_path):
    for first, second in ((EXTRACTED, SCHEMATIC), (SCHEMATIC, EXTRACTED)):
        folder = tmp_path / ("a" if first is EXTRACTED else "b")
        add_run(folder, "function", "tt_27C_1v80", first)
        add_run(folder, "settle", "tt_27C_1v80", second)
        code, text = check(folder, "3")
        assert code == 1 and "from its schematic" in text


def test_too_few_capacitors_fail(tmp_path):
    add_run(tmp_path, "function", "tt_27C_1v80", EXTRACTED)
    code, _ = check(tmp_path, "4")
    assert code == 1


def test_missing_folder_or_cell_fails(tmp_path):
    code, _ = check(tmp_path / "absent")
    assert code == 1
    add_run(tmp_path, "loop", "tt_27C_1v80", "")
    code, text = check(tmp_path)
    assert code == 1 and "no run simulated" in text
