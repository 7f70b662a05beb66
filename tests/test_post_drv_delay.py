import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import post_drv_delay  # noqa: E402
from measure import MeasureError  # noqa: E402
from post_runner import run_post  # noqa: E402

VDD = 1.8
VSWL = 0.8
RISING = [10e-9, 110e-9, 210e-9, 310e-9, 2700e-9]
FALLING = [60e-9, 160e-9, 260e-9, 360e-9, 2750e-9]
STATES = [0, 1, 0, 1, 0]        # left by each falling edge, as drv_delay.sp drives D
EDGE = 0.5e-9


def driver_wave(delays=(0.8e-9,) * 4, standby=(2e-9, 3e-9, 1e-9, 4e-9), swing=1.0e-9):
    """drv_delay output: the gates cross `delays` after the CLK pin's falling 50 % points; the supply
    draws `standby` amperes in the four held windows (sourcing, so i(vdda) is negative)."""
    fine = [np.arange(edge - 2e-9, edge + 12e-9, 10e-12) for edge in FALLING]
    time = np.unique(np.concatenate([np.arange(0, 4.5e-6 + 1e-12, 1e-9), *fine]))
    points_t, points_v = [0.0], [0.0]
    for up, down in zip(RISING, FALLING):
        points_t += [up, up + EDGE, down, down + EDGE]
        points_v += [0.0, VDD, VDD, 0.0]
    clock = np.interp(time, points_t + [4.5e-6], points_v + [0.0])

    gp = np.full_like(time, VSWL)
    gn = np.full_like(time, VDD)
    previous = 0
    switching = iter(delays)
    for falling, state in zip(FALLING, STATES):
        if state == previous:
            continue
        cross = falling + EDGE / 2 + next(switching)
        ramp = np.clip((time - cross) / swing + 0.5, 0.0, 1.0)
        rising, falling_gate = (gp, gn) if state else (gn, gp)
        after = time >= cross - swing / 2
        rising[after] = VSWL + (VDD - VSWL) * ramp[after]
        falling_gate[after] = VDD - (VDD - VSWL) * ramp[after]
        previous = state

    supply = np.full_like(time, -50e-6)
    for (start, stop, _), current in zip(post_drv_delay.STANDBY, standby):
        supply[(time >= start - 0.2e-6) & (time <= stop + 0.05e-6)] = -current
    return time, clock, gp, gn, supply


def write(folder, columns, header=("time", "v(clk)", "v(gp)", "v(gn)", "i(vdda)")):
    path = os.path.join(folder, "drv_delay.txt")
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="", fmt="%.12e")
    return path


def post(folder):
    return run_post("post_drv_delay.py", folder, environment={"SIGNOFF_VDD": str(VDD)})


def test_known_delay_level_and_standby(tmp_path):
    write(tmp_path, driver_wave())
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["delay_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["delay_rise_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["delay_fall_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["cross_min_v"] == pytest.approx((VDD + VSWL) / 2, abs=0.01)
    assert figures["standby_na"] == pytest.approx(4.0, rel=1e-3)


def test_delay_is_from_the_falling_edge_not_twice_it(tmp_path):
    write(tmp_path, driver_wave(delays=(2e-9,) * 4))
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["delay_ns"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("delays", [(1.5e-9, 0.6e-9, 0.6e-9, 0.6e-9), (0.6e-9, 0.6e-9, 0.6e-9, 1.5e-9),
                                    (0.6e-9, 1.5e-9, 0.6e-9, 0.6e-9), (0.6e-9, 0.6e-9, 0.6e-9, 0.7e-9)])
def test_worst_delay_in_either_order(tmp_path, delays):
    write(tmp_path, driver_wave(delays=delays))
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["delay_ns"] == pytest.approx(max(delays) * 1e9, abs=0.01)
    assert figures["delay_rise_ns"] == pytest.approx(max(delays[0::2]) * 1e9, abs=0.01)
    assert figures["delay_fall_ns"] == pytest.approx(max(delays[1::2]) * 1e9, abs=0.01)


@pytest.mark.parametrize("standby", [(9e-9, 1e-9, 1e-9, 1e-9), (1e-9, 1e-9, 1e-9, 9e-9)])
def test_worst_standby_in_either_order(tmp_path, standby):
    write(tmp_path, driver_wave(standby=standby))
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["standby_na"] == pytest.approx(9.0, rel=1e-3)


def test_supply_current_of_the_wrong_sign_fails(tmp_path):
    time, clock, gp, gn, supply = driver_wave()
    write(tmp_path, (time, clock, gp, gn, -supply))
    code, figures = post(tmp_path)
    assert code != 0 and figures == {}


def test_swapped_outputs_fail(tmp_path):
    time, clock, gp, gn, supply = driver_wave()
    write(tmp_path, (time, clock, gn, gp, supply))
    code, figures = post(tmp_path)
    assert code != 0 and figures == {}


def test_outputs_that_never_switch_fail(tmp_path):
    time, clock, gp, gn, supply = driver_wave()
    write(tmp_path, (time, clock, np.full_like(time, VDD), np.full_like(time, VSWL), supply))
    code, figures = post(tmp_path)
    assert code != 0 and figures == {}


def test_missing_clock_edge_fails():
    time, clock, gp, gn, supply = driver_wave()
    clock[(time > 2.7e-6) & (time < 2.8e-6)] = 0.0
    with pytest.raises(MeasureError):
        post_drv_delay.measure_arrays(time, clock, gp, gn, supply, VDD)


def test_missing_file_fails(tmp_path):
    code, figures = post(tmp_path)
    assert code != 0 and figures == {}


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, driver_wave())
    with open(path) as handle:
        lines = handle.readlines()
    lines[1000] = "1.0e-06 0.0 garbled 1.8 -1e-9\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    code, figures = post(tmp_path)
    assert code != 0 and figures == {}


def test_missing_column_fails(tmp_path):
    time, clock, gp, gn, supply = driver_wave()
    write(tmp_path, (time, clock, gp, gn), header=("time", "v(clk)", "v(gp)", "v(gn)"))
    code, figures = post(tmp_path)
    assert code != 0 and figures == {}
