import math

import numpy as np
import pytest

from measure import MeasureError
from post_loop import margins
from test_post import run_post, write

FREQUENCY = np.logspace(0, 9, 361)


def poles(gain, *pole_hz):
    s = 2j * np.pi * FREQUENCY
    value = gain * np.ones_like(s)
    for pole in pole_hz:
        value = value / (1 + s / (2 * np.pi * pole))
    return value


def exact_margins(gain, *pole_hz):
    """Phase and gain margin of gain / prod(1 + s/p), by bisection on the closed forms."""
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / p) for p in pole_hz)

    def lag(f):
        return sum(math.degrees(math.atan(f / p)) for p in pole_hz)

    def solve(function, low, high):
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if function(middle) > 0 else (low, middle)
        return math.sqrt(low * high)

    ugb = solve(lambda f: magnitude(f) - 1, 1.0, 1e9)
    f180 = solve(lambda f: 180 - lag(f), ugb, 1e9)
    return 180 - lag(ugb), ugb, -20 * math.log10(magnitude(f180)), f180


def test_two_and_three_pole_loops_match_the_closed_form():
    pm, ugb, gm, f180 = exact_margins(1000, 1e3, 1e6, 1e7)
    figures = margins(FREQUENCY, poles(1000, 1e3, 1e6, 1e7))
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert figures["ugb_mhz"] == pytest.approx(ugb / 1e6, rel=0.01)
    assert figures["gm_db"] == pytest.approx(gm, abs=0.1)
    assert figures["gm_mhz"] == pytest.approx(f180 / 1e6, rel=0.01)
    assert figures["a0_db"] == pytest.approx(60, abs=0.01)
    # a factor of 2 in loop gain moves both margins well beyond the tolerance
    doubled = margins(FREQUENCY, poles(2000, 1e3, 1e6, 1e7))
    assert doubled["gm_db"] == pytest.approx(gm - 20 * math.log10(2), abs=0.1)
    assert doubled["pm_deg"] < pm - 5


def test_inverted_loop_reads_a_negative_phase_margin():
    pm, _, _, _ = exact_margins(1000, 1e3, 1e6)
    figures = margins(FREQUENCY, -poles(1000, 1e3, 1e6))
    assert figures["pm_deg"] == pytest.approx(pm - 180, abs=0.3)
    assert figures["pm_deg"] < 0
    assert abs(figures["dc_phase_deg"]) == pytest.approx(180, abs=1)
    assert "gm_db" not in figures


@pytest.mark.parametrize("order", [(8.0, 15.0), (15.0, 8.0)])
def test_worst_of_two_phase_crossings_in_both_orders(order):
    # A synthetic loop gain whose phase crosses -180 deg twice above the unity-gain frequency (a notch
    # lifts it back between), with the two gains given in either order.
    frequency = np.array([1e3, 1e5, 1e6, 2e6, 4e6, 8e6, 16e6, 32e6])
    gain_db = np.array([60.0, 20.0, -2.0, -order[0], -order[0], -20.0, -order[1], -order[1]])
    phase = np.array([0.0, -90.0, -120.0, -170.0, -190.0, -170.0, -170.0, -190.0])
    loop_gain = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    figures = margins(frequency, loop_gain)
    assert figures["gm_db"] == pytest.approx(min(order), abs=1e-6)
    assert figures["gm_mhz"] == pytest.approx(3.0 if order[0] < order[1] else 24.0, rel=0.2)


def test_no_unity_crossing_fails():
    with pytest.raises(MeasureError):
        margins(FREQUENCY, poles(0.5, 1e3))
    with pytest.raises(MeasureError):
        margins(FREQUENCY, 10 * np.ones_like(FREQUENCY, dtype=complex))


def test_post_script_on_a_file_missing_and_garbled(tmp_path):
    loop_gain = poles(1000, 1e3, 1e6, 1e7)
    write(tmp_path / "loop.txt", ["frequency_hz", "loop_re", "loop_im"],
          [FREQUENCY, loop_gain.real, loop_gain.imag])
    code, figures = run_post("post_loop.py", tmp_path)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(exact_margins(1000, 1e3, 1e6, 1e7)[0], abs=0.3)

    (tmp_path / "loop.txt").write_text("frequency_hz loop_re loop_im\n1e3 nonsense 0\n1e4 1 0\n")
    code, figures = run_post("post_loop.py", tmp_path)
    assert code != 0 and not figures

    (tmp_path / "loop.txt").unlink()
    code, figures = run_post("post_loop.py", tmp_path)
    assert code != 0 and not figures
