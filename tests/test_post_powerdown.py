"""Tests of post_powerdown.py on the known-answer waveforms of tests/cases/powerdown (written by its generate.py)."""

import os
import shutil

import pytest

from post_runner import ROOT, run_post

CASES = os.path.join(ROOT, "tests", "cases", "powerdown")
EDGES = ["11e-6", "19e-6", "4e-6"]


def measure(tmp_path, case, edges=EDGES, text=None):
    if text is None:
        shutil.copy(os.path.join(CASES, case), tmp_path / "powerdown.txt")
    else:
        (tmp_path / "powerdown.txt").write_text(text)
    return run_post("post_powerdown.py", tmp_path, "powerdown.txt", *edges)


def test_nominal_known_answers(tmp_path):
    code, figures = measure(tmp_path, "nominal.txt")
    assert code == 0
    # 510 uA e^(-t/0.1 us) + 0.5 uA on IOUTN down to 2 uA: 0.1 us x ln(510 / 1.5) = 0.583 us; IOUTP
    # alone would give 0.554 us, the fall edge 8.58 us
    assert figures["t_off_us"] == pytest.approx(0.583, abs=0.01)
    # 1 us delay, then tau 1 us to within 1/255 of final (the final window still 7.5e-5 short): 6.52 us
    assert figures["t_wake_us"] == pytest.approx(6.52, abs=0.02)
    assert figures["i_standby_ua"] == pytest.approx(0.8, abs=0.002)
    assert figures["wake_peak_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["code_return_lsb"] == pytest.approx(0.0, abs=0.01)
    assert figures["ifs_before_ua"] == pytest.approx(510.0, abs=0.1)


def test_standby_is_time_weighted(tmp_path):
    # 1.2 to 0.4 uA over the window, sampled densely in its first half: 0.8 uA, not the samples' 0.97 uA
    code, figures = measure(tmp_path, "standby_slope.txt")
    assert code == 0
    assert figures["i_standby_ua"] == pytest.approx(0.8, abs=0.005)


def test_overshoot_known_answer(tmp_path):
    # a 4 % bump at 24 us, 0.3 us wide: peak 1.04; back inside 2 uA 0.3 us x sqrt(ln 10.2) after its centre
    code, figures = measure(tmp_path, "overshoot.txt")
    assert code == 0
    assert figures["wake_peak_ratio"] == pytest.approx(1.04, abs=0.002)
    assert figures["t_wake_us"] == pytest.approx(5.457, abs=0.02)


@pytest.mark.parametrize("case", ["bumps_high_first.txt", "bumps_high_last.txt"])
def test_peak_takes_the_higher_bump_in_either_order(tmp_path, case):
    code, figures = measure(tmp_path, case)
    assert code == 0
    assert figures["wake_peak_ratio"] == pytest.approx(1.10, abs=0.002)


def test_lost_code_shows(tmp_path):
    # full scale comes back at half: 255 uA against 510 uA is 127.5 LSB
    code, figures = measure(tmp_path, "code_lost.txt")
    assert code == 0
    assert figures["code_return_lsb"] == pytest.approx(127.5, abs=0.1)


def test_output_that_never_turns_off_fails(tmp_path):
    code, figures = measure(tmp_path, "never_off.txt")
    assert code != 0
    assert figures == {}


def test_wake_up_that_never_settles_fails(tmp_path):
    code, figures = measure(tmp_path, "never_settles.txt")
    assert code != 0
    assert figures == {}


def test_swapped_pd_edges_fail(tmp_path):
    code, figures = measure(tmp_path, "nominal.txt", edges=["19e-6", "11e-6", "4e-6"])
    assert code != 0
    assert figures == {}


def test_missing_supply_column_fails(tmp_path):
    lines = open(os.path.join(CASES, "nominal.txt")).read().splitlines()
    text = "\n".join(" ".join(line.split()[:3]) for line in lines) + "\n"
    code, figures = measure(tmp_path, None, text=text)
    assert code != 0
    assert figures == {}


def test_garbled_line_fails(tmp_path):
    lines = open(os.path.join(CASES, "nominal.txt")).read().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    code, figures = measure(tmp_path, None, text="\n".join(lines) + "\n")
    assert code != 0
    assert figures == {}


def test_missing_file_fails(tmp_path):
    code, figures = run_post("post_powerdown.py", tmp_path, "powerdown.txt", *EDGES)
    assert code != 0
    assert figures == {}


def test_run_ending_too_soon_fails(tmp_path):
    lines = open(os.path.join(CASES, "nominal.txt")).read().splitlines()
    kept = [line for number, line in enumerate(lines) if number == 0 or float(line.split()[0]) <= 19.5e-6]
    code, figures = measure(tmp_path, None, text="\n".join(kept) + "\n")
    assert code != 0
    assert figures == {}


# THE CLOCK RUNNING IN POWER-DOWN
# clocked.txt: the clock runs from 12 to 13 us and writes code 60; the standby window still ends at PD's fall
CLOCKED = EDGES + ["12e-6", "13e-6", "0x3C"]


def test_clocked_known_answers(tmp_path):
    code, figures = measure(tmp_path, "clocked.txt", edges=CLOCKED)
    assert code == 0
    # 10 uA and a 0.5 pC spike every 100 ns over whole periods from 12.2 to 13 us: 15 uA; the samples' plain
    # mean, crowded on the spikes, is several times that
    assert figures["i_standby_clocked_ua"] == pytest.approx(15.0, abs=0.05)
    # the 6 uA glitches on IOUTP while the clock runs do not make the output late to turn off
    assert figures["t_off_us"] == pytest.approx(0.583, abs=0.01)
    assert figures["i_standby_ua"] == pytest.approx(0.8, abs=0.002)
    # code 60 comes back: 120 uA against 60/255 of 510 uA
    assert figures["code_return_lsb"] == pytest.approx(0.0, abs=0.01)
    assert figures["ifs_final_ua"] == pytest.approx(120.0, abs=0.1)
    # within 1 LSB of full scale (2 uA) of 120 uA: 1 us + 1 us x ln(60) = 5.09 us
    assert figures["t_wake_us"] == pytest.approx(5.09, abs=0.03)


def test_clocked_code_lost_shows(tmp_path):
    # 0xFF comes back in place of the 0x3C written in power-down: (510 - 120) uA is 195 LSB
    code, figures = measure(tmp_path, "clocked_code_lost.txt", edges=CLOCKED)
    assert code == 0
    assert figures["code_return_lsb"] == pytest.approx(195.0, abs=0.1)


def test_clocked_run_read_as_unclocked_shows_the_code(tmp_path):
    # without the clock's arguments the same run reads as a code lost: 120 uA against 510 uA
    code, figures = measure(tmp_path, "clocked.txt")
    assert code == 0
    assert figures["code_return_lsb"] == pytest.approx(195.0, abs=0.1)
    assert "i_standby_clocked_ua" not in figures


@pytest.mark.parametrize("clock", [["16e-6", "17e-6", "0x3C"], ["10e-6", "13e-6", "0x3C"],
                                   ["13e-6", "12e-6", "0x3C"], ["12e-6", "13e-6", "0x00"],
                                   ["12e-6", "13e-6", "0xZZ"]])
def test_clock_window_overlapping_standby_or_outside_pd_or_bad_code_fails(tmp_path, clock):
    code, figures = measure(tmp_path, "clocked.txt", edges=EDGES + clock)
    assert code != 0
    assert figures == {}
