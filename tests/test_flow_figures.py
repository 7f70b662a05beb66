import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_figures as ff  # noqa: E402

MET = os.path.join(CASES, "flow_run_met")
ROUTE_LOG = "logs/sky130hd/idac8_dec/base/5_2_route.log"
ROUTE_REPORT = "reports/sky130hd/idac8_dec/base/5_route_drc.rpt"


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def route_log(*totals):
    passes = "".join(f"[INFO DRT-0199]   Number of violations = {total}.\n" for total in totals)
    return passes + "[INFO DRT-0198] Complete detail routing.\n"


# WHOLE RUN
# flow_run_met holds the reports of a routed run at 20 ns (seed 4711): empty router report, route log excerpt,
# the three timing and power logs (slow, fast and hot, from flow/sta.tcl on that run's routed database) and both
# netlist runs.
def test_run_known_answer():
    assert ff.figures(MET) == {
        "route_violations": 0,
        "setup_slack_ns": 6.4377,
        "hold_slack_ns": 0.3186,
        "period_ns": 20.0,
        "cells": 74,
        "physical_cells": 272,
        "cell_area_um2": 1046.0,
        "utilisation_pct": 43.0,
        "gate_x_outputs": 0,
        "gate_mismatches": 0,
        "gate_vectors": 1444,
        "leakage_fast_ua": pytest.approx(7.526898549e-10 / 1.95 * 1e6),
        "leakage_hot_ua": pytest.approx(1.376134037e-06 / 1.95 * 1e6),
    }


@pytest.mark.parametrize("missing", ["sta_slow.log", "sta_fast.log", "sta_hot.log", "gate_reset.log", "gate_tb.log",
                                     ROUTE_LOG, ROUTE_REPORT])
def test_missing_report_fails(tmp_path, missing):
    run = tmp_path / "run"
    shutil.copytree(MET, run)
    os.remove(run / missing)
    with pytest.raises(ff.ReportError):
        ff.figures(run)


def test_command_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_figures.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing report" in result.stdout
    assert "route_violations" not in result.stdout


# ROUTE
# flow_route_drc_8.rpt and flow_route_8.log come from the detailed router stopped after its first pass on
# this design's global route: eight violations.
def test_route_counts_each_violation():
    assert ff.route_violations(case("flow_route_drc_8.rpt"), case("flow_route_8.log")) == 8


def test_route_takes_the_last_pass_in_both_orders():
    report = case("flow_route_drc_8.rpt")
    three = "".join(report.splitlines(keepends=True)[:9])
    assert ff.route_violations("", route_log(8, 0)) == 0
    assert ff.route_violations(three, route_log(0, 3)) == 3


def test_route_report_and_log_must_agree():
    with pytest.raises(ff.ReportError):
        ff.route_violations(case("flow_route_drc_8.rpt"), route_log(8, 0))
    with pytest.raises(ff.ReportError):
        ff.route_violations("", route_log(0, 8))


def test_route_garbled_report_fails():
    with pytest.raises(ff.ReportError, match="not understood"):
        ff.route_violations(case("flow_route_garbled.rpt"), route_log(2))


def test_route_log_without_total_or_end_fails():
    with pytest.raises(ff.ReportError):
        ff.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ff.ReportError):
        ff.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


# TIMING
def test_negative_slack_keeps_its_sign():
    figures = ff.timing(case("flow_sta_slow_negative.log"), "max", "case")
    assert figures["slack_ns"] == -0.1234
    assert figures["period_ns"] == 20.0


def test_setup_log_read_as_hold_fails():
    with pytest.raises(ff.ReportError):
        ff.timing(case("flow_run_met/sta_slow.log"), "min", "case")
    with pytest.raises(ff.ReportError):
        ff.timing(case("flow_run_met/sta_fast.log"), "max", "case")


@pytest.mark.parametrize("name", ["flow_sta_unconstrained.log", "flow_sta_garbled.log", "flow_sta_two_slacks.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(ff.ReportError):
        ff.timing(case(name), "min", "case")


# flow_sta_no_output_delay.log: flow/sta.tcl on the routed block with the SDC's output delays left out.
def test_unconstrained_outputs_fail():
    with pytest.raises(ff.ReportError, match="unconstrained endpoints"):
        ff.timing(case("flow_sta_no_output_delay.log"), "min", "case")


@pytest.mark.parametrize("line", ["[ERROR STA-0001] cannot read file.", "Warning: constraint.sdc line 12, no port d."])
def test_timing_log_with_an_error_or_warning_fails(line):
    text = line + "\n" + case("flow_run_met/sta_fast.log")
    with pytest.raises(ff.ReportError):
        ff.timing(text, "min", "case")


# NETLIST RUNS
def test_unfinished_netlist_run_fails():
    text = case("flow_run_met/gate_tb.log").replace("logic_tb: done", "logic_tb: stopped")
    with pytest.raises(ff.ReportError):
        ff.bench_figures(text, "logic_tb", ["mismatches", "vectors"], "case")


# LEAKAGE
def power_log(leakage="1.376134037e-06", total="1.038624468e-04", liberty="sky130_fd_sc_hd__ff_100C_1v95.lib"):
    return (f"liberty {liberty}\n== report_power\n"
            "Total                7.892848225e-05 2.355783727e-05 "
            f"{leakage} {total} 100.0%\n"
            "== end report_power\n")


def test_leakage_known_answer():
    # 1.376 uW at 1.95 V: 0.7057 uA
    assert ff.leakage_ua(power_log(), "hot") == pytest.approx(0.70571, rel=1e-4)


def test_leakage_follows_the_liberty_supply():
    # the same power at 1.60 V reads 1.22 times higher
    low = power_log(liberty="sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert ff.leakage_ua(low, "low") == pytest.approx(1.376134037e-06 / 1.60 * 1e6, rel=1e-6)


def test_leakage_doubled_is_read_doubled():
    doubled = power_log(leakage="2.752268074e-06", total="1.052386e-04")
    assert ff.leakage_ua(doubled, "hot") == pytest.approx(2 * 0.70571, rel=1e-4)


@pytest.mark.parametrize("text", [
    power_log().replace("== end report_power\n", ""),                       # section not closed
    power_log().replace("liberty ", "library "),                            # no Liberty name
    power_log(liberty="sky130_fd_sc_hd__ff_100C.lib"),                      # no supply in the name
    power_log(total="2.0e-04"),                                             # row does not add up
    power_log(leakage="-1.0e-09", total="1.024e-04"),                       # negative leakage
    power_log() + "[WARNING STA-0001] something\n",                          # a warning in the log
])
def test_garbled_power_report_fails(text):
    with pytest.raises(ff.ReportError):
        ff.leakage_ua(text, "hot")
