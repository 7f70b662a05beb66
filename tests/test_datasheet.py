import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def case(name):
    return os.path.join(CASES, name)


def generate(tmp_path, run=None, top="top.spice", report=None):
    folder = tmp_path / "run"
    shutil.copytree(run or case("run"), folder)
    if report is not None:
        shutil.copy(case(report), folder / "report.json")
    out = tmp_path / "doc" / "datasheet.md"
    os.makedirs(out.parent)
    code = datasheet.main(["--run", str(folder), "--root", case("checkout"), "--top", case(top), "--out", str(out)])
    return code, (out.read_text() if out.exists() else "")


# READERS

def test_values_read_with_their_corner():
    rows = datasheet.read_values(case("run/spec/values.csv"))
    assert [row["row"] for row in rows] == ["settling", "settling", "extra_row", "ripple_10mhz"]
    assert rows[1]["value"] == pytest.approx(13.1)
    assert datasheet.corner_of(rows[2]["where"]) == "tt_27C_1v80"


@pytest.mark.parametrize("name", ["garbled_values.csv", "headless_values.csv", "no_such_values.csv"])
def test_values_garbled_or_missing_fail(name):
    with pytest.raises(DatasheetError):
        datasheet.read_values(case(name))


@pytest.mark.parametrize("name", ["garbled_report.json", "report_without_checks.json", "no_such_report.json"])
def test_report_garbled_or_missing_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.read_report(case(name))


def test_figures_skip_words_and_read_numbers():
    figures = datasheet.read_figures(case("run/spec/vref/tt_27C_1v80/post.log"))
    assert figures == {"vref_min_v": 0.2, "vref_max_v": 0.6, "ifs_vref0_ua": 73.6, "ifs_per_vref_ua_per_v": 1021}


def test_figures_garbled_fail():
    with pytest.raises(DatasheetError):
        datasheet.read_figures(case("garbled_post.log"))


def test_model_mc_read():
    inl, dnl = datasheet.read_model_mc(case("model_mc.txt"))
    assert list(inl) == [0.12, 0.31, 0.27] and list(dnl) == [0.05, 0.08, 0.11]


@pytest.mark.parametrize("name", ["model_mc_bad_header.txt", "model_mc_garbled.txt", "no_such_model_mc.txt"])
def test_model_mc_garbled_or_missing_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.read_model_mc(case(name))


def test_linearity_read_with_the_last_code_without_dnl():
    codes, inl, dnl = datasheet.read_linearity(case("linearity.txt"))
    assert list(codes) == [0, 1, 2, 3] and inl[1] == pytest.approx(0.01) and np.isnan(dnl[-1])


def test_linearity_garbled_fails():
    with pytest.raises(DatasheetError):
        datasheet.read_linearity(case("linearity_garbled.txt"))


def test_pending_without_reason_fails():
    with pytest.raises(DatasheetError):
        datasheet.read_pending(case("garbled_pending"))


def test_config_with_its_include_in_order():
    corners, rows = datasheet.read_config(case("checkout/signoff/idac8.toml"))
    assert [corner["name"] for corner in corners] == ["tt_27C_1v80", "ss_n40C_1v62"]
    assert [row["name"] for row in rows] == ["settling", "inl_yield", "ripple_10mhz", "extra_row"]


def test_layout_size():
    assert datasheet.layout_size(case("layout.log")) == (427.0, 126.9)
    with pytest.raises(DatasheetError):
        datasheet.layout_size(case("garbled_post.log"))


def test_pins_match_the_top_and_a_swap_is_caught():
    datasheet.check_pins(datasheet.subckt_ports(case("top.spice"), "idac8"))
    with pytest.raises(DatasheetError):
        datasheet.check_pins(datasheet.subckt_ports(case("top_swapped.spice"), "idac8"))


def test_pin_bus_expands_msb_first():
    assert datasheet.expand_pin("D[3:0]") == ["D3", "D2", "D1", "D0"]


# WHOLE DATASHEET

def test_datasheet_of_a_small_run(tmp_path, capsys):
    code, text = generate(tmp_path)
    assert code == 0
    out = capsys.readouterr()
    assert "1 of 4 rows have no figure in this run (inl_yield)" in out.out
    assert "no figure in this run (the error model is not built yet)" in text
    assert "| 12.70 ns | 13.10 ns | met |" in text
    assert "0.01000 V (sigma of 5 samples)" in text
    assert "stretch, met" in text
    assert "`extra_row`, missed" in text
    assert "`fault_logic`: no planted logic fault yet" in text
    assert "The plot of the staircase's INL and DNL is left out" in text
    assert "| share of model DACs with \\|INL\\| <= 0.5 LSB" not in text   # the row's name comes first
    assert "inl_yield: share of model DACs with \\|INL\\| <= 0.5 LSB" in text
    assert "plot linearity left out" in out.err


def test_missing_run_folder_fails(tmp_path):
    code = datasheet.main(["--run", str(tmp_path / "none"), "--root", case("checkout"), "--top", case("top.spice"),
                           "--out", str(tmp_path / "datasheet.md")])
    assert code == 1 and not (tmp_path / "datasheet.md").exists()


@pytest.mark.parametrize("report", ["garbled_report.json", "report_without_checks.json"])
def test_unreadable_report_fails(tmp_path, report):
    code, text = generate(tmp_path, report=report)
    assert code == 1 and text == ""


def test_missing_report_fails(tmp_path):
    folder = tmp_path / "bare"
    os.makedirs(folder / "spec")
    code, text = generate(tmp_path, run=folder)
    assert code == 1 and text == ""


def test_garbled_values_fail(tmp_path):
    folder = tmp_path / "garbled"
    shutil.copytree(case("run"), folder)
    shutil.copy(case("garbled_values.csv"), folder / "spec" / "values.csv")
    code, text = generate(tmp_path, run=folder)
    assert code == 1 and text == ""


def test_pin_table_against_a_swapped_top_fails(tmp_path):
    code, text = generate(tmp_path, top="top_swapped.spice")
    assert code == 1 and text == ""


def model_run(tmp_path):
    folder = tmp_path / "with_model"
    shutil.copytree(case("run"), folder)
    shutil.copytree(case("model"), folder / "spec" / "model")
    shutil.copy(case("model_values.csv"), folder / "spec" / "values.csv")
    return folder


def test_model_figures_of_each_sample_and_its_noise(tmp_path):
    code, text = generate(tmp_path, run=model_run(tmp_path))
    assert code == 0
    assert "| inl_yield_pct | 99.70 / 99.50 |" in text
    assert "| noise_out_na_rms | 12.50 / 12.90 |" in text
    # dnl_yield_pct reads 100 in both samples: given once
    assert "| dnl_yield_pct | 100.0 |" in text
    assert "99.50 to 99.70 % (2 values)" in text
    assert (tmp_path / "doc" / "ds_model_mc.png").exists()


def test_a_model_run_that_printed_no_figure_is_named(tmp_path):
    folder = model_run(tmp_path)
    shutil.copytree(case("model_stopped"), folder / "spec" / "model" / "tt_27C_1v80_sample_3")
    code, text = generate(tmp_path, run=folder)
    assert code == 0
    assert "printed none of the figures" in text and "`tt_27C_1v80_sample_3`" in text
    assert "`tt_27C_1v80_sample_1`" not in text and "`tt_27C_1v80_sample_2`" not in text
    # the two samples that ran keep their values, in order
    assert "| inl_yield_pct | 99.70 / 99.50 |" in text


def test_every_model_run_with_figures_names_none(tmp_path):
    code, text = generate(tmp_path, run=model_run(tmp_path))
    assert code == 0 and "printed none of the figures" not in text


def test_named_figures_skip_other_lines_and_fail_on_a_garbled_one():
    figures = datasheet.read_named_figures(case("model/tt_27C_1v80_sample_1/command.log"), ["inl_yield_pct"])
    assert figures == {"inl_yield_pct": 99.7, "noise_out_na_rms": 12.5}
    with pytest.raises(DatasheetError):
        datasheet.read_named_figures(case("garbled_model_command.log"), ["inl_yield_pct"])


def test_garbled_model_distribution_fails(tmp_path):
    folder = model_run(tmp_path)
    shutil.copy(case("model_mc_garbled.txt"), folder / "spec" / "model" / "tt_27C_1v80_sample_2" / "model_mc.txt")
    code, text = generate(tmp_path, run=folder)
    assert code == 1 and text == ""


def test_the_array_run_beside_is_summed_up(tmp_path):
    os.makedirs(tmp_path / "runs")
    shutil.copytree(case("run"), tmp_path / "runs" / "idac8")
    shutil.copytree(case("cs_array"), tmp_path / "runs" / "cs_array")
    out = tmp_path / "datasheet.md"
    code = datasheet.main(["--run", str(tmp_path / "runs" / "idac8"), "--root", case("checkout"),
                           "--top", case("top.spice"), "--out", str(out)])
    text = out.read_text()
    assert code == 0
    assert "verdict PASS; checks drc pass, lvs pass, spec pass; worst figures unit_sigma = 0.6800" in text


def test_garbled_array_report_fails(tmp_path):
    os.makedirs(tmp_path / "runs" / "cs_array")
    shutil.copytree(case("run"), tmp_path / "runs" / "idac8")
    shutil.copy(case("garbled_report.json"), tmp_path / "runs" / "cs_array" / "report.json")
    code = datasheet.main(["--run", str(tmp_path / "runs" / "idac8"), "--root", case("checkout"),
                           "--top", case("top.spice"), "--out", str(tmp_path / "datasheet.md")])
    assert code == 1


# COMMIT OF THE RUN'S CHECKOUT

def _git(root, *args):
    subprocess.run(["git", "-C", str(root), *args], check=True, capture_output=True,
                   env={**os.environ, "GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t",
                        "GIT_COMMITTER_NAME": "t", "GIT_COMMITTER_EMAIL": "t@t"})


def test_commit_ignores_the_generators_own_outputs_only(tmp_path):
    root = tmp_path / "checkout"
    (root / "doc").mkdir(parents=True)
    for name in ("doc/datasheet.md", "doc/ds_settle.png", "README.md"):
        (root / name).write_text("old\n")
    _git(root, "init", "-q")
    _git(root, "add", ".")
    _git(root, "commit", "-qm", "c")
    run = datasheet.Run.__new__(datasheet.Run)
    run.root, run.missing = str(root), []
    assert "local changes" not in run.commit()
    (root / "doc/datasheet.md").write_text("new\n")
    (root / "doc/ds_settle.png").write_text("new\n")
    assert "local changes" not in run.commit()
    (root / "README.md").write_text("new\n")
    assert run.commit().endswith(" with local changes")


# POWER-DOWN SECTION

def add_powerdown(folder, hot="0.70571", fast="0.000385995"):
    for corner, standby in (("tt_27C_1v80", "0.112"), ("ss_n40C_1v62", "0.0917")):
        path = folder / "spec" / "powerdown" / corner
        os.makedirs(path)
        (path / "post.log").write_text(f"i_standby_ua = {standby}\nt_off_us = 0.11\nt_wake_us = 5.3\n"
                                       "wake_peak_ratio = 1\ncode_return_lsb = 0.01\n")
    path = folder / "spec" / "flow" / "tt_27C_1v80"
    os.makedirs(path)
    (path / "command.log").write_text(f"route_violations = 0\nleakage_fast_ua = {fast}\nleakage_hot_ua = {hot}\n")


def test_powerdown_section_states_the_decoder_leakage(tmp_path):
    run = tmp_path / "with_pd"
    shutil.copytree(case("run"), run)
    add_powerdown(run)
    code, text = generate(tmp_path, run=run)
    assert code == 0
    assert "| VDDA current with PD high and CLK stopped, transistor-level circuit (uA) | 0.1120 | 0.09170 |" in text
    assert "The routed decoder leaks 0.706 uA" in text and "0.000386 uA at the flow's fast corner" in text


def test_powerdown_section_without_the_flow_says_so(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    assert "No powerdown run in this run folder." in text


def test_garbled_flow_figure_fails(tmp_path):
    run = tmp_path / "with_pd"
    shutil.copytree(case("run"), run)
    add_powerdown(run, hot="n/a")
    code, _ = generate(tmp_path, run=run)
    assert code == 1
