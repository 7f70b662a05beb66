"""Tests of post_compliance.py: the lowest IOUTP level at which full scale holds within 0.5 LSB."""


import numpy as np
import pytest

from post_runner import run_post

VDDA = 1.8
FULL_SCALE = 510e-6
HALF_LSB = FULL_SCALE / 255 / 2
# The bench ramps IOUTP down over 20 ms and writes time, the drop below VDDA, IOUTP and both currents.
COLUMNS = ["time", "drop", "v(ioutp)", "i(vdrop)", "i(vdropn)"]




def knee_sweep(knee=1.0, slope=HALF_LSB / 0.05, step=5e-3, end=1.5, sign=1.0, direction=-1.0):
    """Full scale flat above IOUTP = knee, then leaving it linearly: 0.5 LSB is reached 50 mV below the knee."""
    drop = np.arange(0, end + step / 2, step)
    level = VDDA - drop
    current = FULL_SCALE + direction * slope * np.clip(knee - level, 0, None)
    return drop, level, sign * current


DRIFT_COLUMNS = ["temp-sweep", "i(vdrop)"]
TEMPS = np.arange(-40.0, 125.1, 33.0)


def drift_sweep(ppm_k=-500.0, temps=TEMPS, sign=-1.0):
    """Full scale FULL_SCALE at 27 C, linear in temperature at ppm_k of it a kelvin."""
    return temps, sign * FULL_SCALE * (1 + ppm_k * 1e-6 * (temps - 27.0))


def write_drift(folder, temps, current, columns=DRIFT_COLUMNS):
    data = [temps, current][:len(columns)]
    np.savetxt(folder / "drift.txt", np.column_stack(data), header=" ".join(columns), comments="", fmt="%.12e")


def write_sweep(folder, drop, level, current, columns=COLUMNS, drift=True):
    data = [np.linspace(0, 20e-3, len(drop)), drop, level, current, np.zeros_like(drop)][:len(columns)]
    np.savetxt(folder / "compliance.txt", np.column_stack(data), header=" ".join(columns), comments="", fmt="%.12e")
    if drift:
        write_drift(folder, *drift_sweep())


def test_known_answer(tmp_path):
    write_sweep(tmp_path, *knee_sweep())
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code == 0
    # 0.5 LSB at 0.95 V; a 1 LSB band would read 0.90 V, a 0.25 LSB band 0.975 V
    assert figures["compliance_v"] == pytest.approx(0.95, abs=2e-3)
    assert figures["compliance_drop_v"] == pytest.approx(0.85, abs=2e-3)
    assert figures["ifs_ref_ua"] == pytest.approx(510, abs=1e-3)


@pytest.mark.parametrize("direction", [-1.0, 1.0])
def test_full_scale_leaving_upward_or_downward(tmp_path, direction):
    write_sweep(tmp_path, *knee_sweep(knee=0.6, direction=direction))
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code == 0
    assert figures["compliance_v"] == pytest.approx(0.55, abs=2e-3)


def test_sign_of_the_simulator_does_not_matter(tmp_path):
    write_sweep(tmp_path, *knee_sweep(knee=0.6, sign=-1.0))
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code == 0
    assert figures["compliance_v"] == pytest.approx(0.55, abs=2e-3)
    assert figures["ifs_ref_ua"] == pytest.approx(510, abs=1e-3)


def dip(level, centre, depth=3 * HALF_LSB, width=0.02):
    return depth * np.exp(-((level - centre) / width) ** 2)


@pytest.mark.parametrize("knee, dip_at, expected", [(0.5, 0.9, 0.9 + 0.02 * np.sqrt(np.log(3))),
                                                    (0.9, 0.5, 0.85)])
def test_first_exit_below_the_reference_counts(tmp_path, knee, dip_at, expected):
    # a dip of 1.5 LSB that comes back into the band, and the knee: whichever leaves the band higher counts
    drop, level, current = knee_sweep(knee=knee)
    write_sweep(tmp_path, drop, level, current - dip(level, dip_at))
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code == 0
    assert figures["compliance_v"] == pytest.approx(expected, abs=3e-3)


def test_reference_level_is_full_scale_at_0v51(tmp_path):
    # full scale drifts above the reference level: the band is about its value 0.51 V below VDDA, not at VDDA
    drop, level, current = knee_sweep(knee=0.7)
    current = current + HALF_LSB * 0.8 * (drop < 0.51) * (0.51 - drop) / 0.51
    write_sweep(tmp_path, drop, level, current)
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code == 0
    assert figures["compliance_v"] == pytest.approx(0.65, abs=2e-3)


def test_never_leaving_the_band_fails(tmp_path):
    write_sweep(tmp_path, *knee_sweep(knee=0.1))
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


def test_sweep_missing_the_reference_fails(tmp_path):
    drop, level, current = knee_sweep()
    keep = drop > 0.6
    write_sweep(tmp_path, drop[keep], level[keep], current[keep])
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


def test_descending_sweep_file_fails(tmp_path):
    drop, level, current = knee_sweep()
    write_sweep(tmp_path, drop[::-1], level[::-1], current[::-1])
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


def test_dead_output_fails(tmp_path):
    drop, level, _ = knee_sweep()
    write_sweep(tmp_path, drop, level, np.zeros_like(drop))
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


def test_missing_column_fails(tmp_path):
    write_sweep(tmp_path, *knee_sweep(), columns=COLUMNS[:2])
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


def test_garbled_file_fails(tmp_path):
    (tmp_path / "compliance.txt").write_text(" ".join(COLUMNS) + "\n0 1.8 5e-4 0\n5e-3 1.795 nan 0\n1e-2 1.79 5e-4 0\n")
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path):
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


# FULL SCALE OVER TEMPERATURE

@pytest.mark.parametrize("ppm_k", [-500.0, 250.0])
def test_drift_known_answer_either_sign(tmp_path, ppm_k):
    write_sweep(tmp_path, *knee_sweep(), drift=False)
    write_drift(tmp_path, *drift_sweep(ppm_k))
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code == 0
    assert figures["fs_drift_ppm_k"] == pytest.approx(ppm_k, rel=1e-3)
    # 510 uA x (1 - 500e-6 x 98 K) = 485.0 uA at 125 C; x (1 + 500e-6 x 67 K) = 527.1 uA at -40 C
    if ppm_k < 0:
        assert figures["fs_hot_ua"] == pytest.approx(485.01, abs=0.01)
        assert figures["fs_cold_ua"] == pytest.approx(527.085, abs=0.01)


def test_drift_sweep_out_of_order_fails(tmp_path):
    # ngspice writes the sweep in ascending order; a file that is not is garbled
    write_sweep(tmp_path, *knee_sweep(), drift=False)
    temps, current = drift_sweep(-500.0)
    write_drift(tmp_path, temps[::-1], current[::-1])
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


def test_drift_is_referred_to_27c_not_to_an_end(tmp_path):
    # a bow: the ends equal, the middle 1 % high: no end-to-end drift whatever the bow
    write_sweep(tmp_path, *knee_sweep(), drift=False)
    temps = TEMPS
    current = FULL_SCALE * (1 + 0.01 * (1 - ((temps - 42.5) / 82.5) ** 2))
    write_drift(tmp_path, temps, current)
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code == 0
    assert figures["fs_drift_ppm_k"] == pytest.approx(0.0, abs=1e-6)


def test_drift_sweep_short_of_the_range_fails(tmp_path):
    write_sweep(tmp_path, *knee_sweep(), drift=False)
    write_drift(tmp_path, *drift_sweep(temps=np.arange(-40.0, 86.0, 25.0)))
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


def test_drift_file_missing_fails(tmp_path):
    write_sweep(tmp_path, *knee_sweep(), drift=False)
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


def test_drift_file_garbled_fails(tmp_path):
    write_sweep(tmp_path, *knee_sweep(), drift=False)
    (tmp_path / "drift.txt").write_text("temp-sweep i(vdrop)\n-40 5e-4\n27 x\n125 4.8e-4\n")
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures


def test_drift_file_missing_column_fails(tmp_path):
    write_sweep(tmp_path, *knee_sweep(), drift=False)
    write_drift(tmp_path, *drift_sweep(), columns=DRIFT_COLUMNS[:1])
    code, figures = run_post("post_compliance.py", tmp_path)
    assert code != 0 and not figures
