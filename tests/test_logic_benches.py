import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(target, build, rtl=None):
    for tool in ("iverilog", "vvp", "make"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    command = ["make", "-s", "-C", ROOT, target, f"LOGIC_BUILD={build}"]
    if rtl:
        command.append(f"LOGIC_RTL={os.path.join(CASES, rtl)}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures


# SELF-CHECKING BENCH
def test_bench_on_the_decoder(tmp_path):
    status, figures = run("logic_tb", tmp_path)
    assert status == 0
    assert figures == {"checks": 2925, "mismatches": 0, "vectors": 1444}


def test_bench_counts_every_check_against_unknown_outputs(tmp_path):
    status, figures = run("logic_tb", tmp_path, "logic_outputs_unknown.sv")
    assert status == 0
    assert figures["mismatches"] == figures["checks"] == 2925


@pytest.mark.parametrize("target", ["logic_tb", "logic_reset"])
def test_compile_failure_fails(tmp_path, target):
    status, figures = run(target, tmp_path, "logic_garbled.sv")
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("target", ["logic_tb", "logic_reset"])
def test_run_that_stops_early_fails(tmp_path, target):
    status, figures = run(target, tmp_path, "logic_stops_early.sv")
    assert status != 0
    assert "mismatches" not in figures and "x_outputs" not in figures


# RESET TEST
def test_reset_test_on_the_decoder(tmp_path):
    status, figures = run("logic_reset", tmp_path)
    assert status == 0
    assert figures == {"checks": 63, "x_outputs": 0}


def test_reset_test_counts_each_unknown_bit(tmp_path):
    status, figures = run("logic_reset", tmp_path, "logic_outputs_unknown.sv")
    assert status == 0
    assert figures["x_outputs"] == 19 * figures["checks"] == 19 * 63


def test_reset_test_counts_floating_bits(tmp_path):
    status, figures = run("logic_reset", tmp_path, "logic_binary_floating.sv")
    assert status == 0
    assert figures["x_outputs"] == 4 * 63
