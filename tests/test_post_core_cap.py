import math

import pytest

from test_post import run_post

CELLS = range(19)
FREQUENCIES = (1e6, 10e6)


def cell_capacitance(cell):
    return (10 + 2 * cell) * 1e-15       # unequal, so a swapped file shows


def probe_file(path, capacitance, conductance=5e-4, bus=False, drift=0.0, header=None):
    """A node of `capacitance` farad in parallel with `conductance`, as core_cap.sp writes its probe.

    A cell node takes one ampere and shows its voltage; a bus is held at -1 V and shows its current. `drift`
    moves the capacitance at the second frequency by that fraction."""
    lines = [header or "frequency v(node) v(node) i(probe) i(probe)"]
    for index, frequency in enumerate(FREQUENCIES):
        admittance = conductance + 2j * math.pi * frequency * capacitance * (1 + drift * index)
        if bus:
            voltage = -1 + 0j
            current = admittance * voltage
        else:
            current = 1 + 0j
            voltage = current / admittance
        lines.append(f"{frequency:.10e} {voltage.real:.12e} {voltage.imag:.12e} {current.real:.12e} "
                     f"{current.imag:.12e}")
    path.write_text("\n".join(lines) + "\n")


def core_case(folder, ioutp=150e-15, ioutn=170e-15):
    for cell in CELLS:
        probe_file(folder / f"core_cap_c{cell}.txt", cell_capacitance(cell))
    probe_file(folder / "core_cap_ioutp.txt", ioutp, conductance=3e-8, bus=True)
    probe_file(folder / "core_cap_ioutn.txt", ioutn, conductance=3e-8, bus=True)


def test_core_cap_known_answer(tmp_path):
    core_case(tmp_path)
    code, figures = run_post("post_core_cap.py", tmp_path)
    assert code == 0
    for cell in CELLS:
        assert figures[f"c_cell{cell}_ff"] == pytest.approx(cell_capacitance(cell) * 1e15, rel=1e-4)
    assert figures["c_cells_sum_ff"] == pytest.approx(sum(10 + 2 * cell for cell in CELLS), rel=1e-4)
    assert figures["c_ioutp_ff"] == pytest.approx(150, rel=1e-4)
    assert figures["c_ioutn_ff"] == pytest.approx(170, rel=1e-4)


def test_core_cap_buses_not_swapped(tmp_path):
    core_case(tmp_path, ioutp=190e-15, ioutn=120e-15)
    code, figures = run_post("post_core_cap.py", tmp_path)
    assert code == 0
    assert figures["c_ioutp_ff"] == pytest.approx(190, rel=1e-4)
    assert figures["c_ioutn_ff"] == pytest.approx(120, rel=1e-4)


def test_core_cap_inductive_node_fails(tmp_path):
    # the node's current lagging its voltage (a sign slip in the probe) gives no capacitance
    core_case(tmp_path)
    probe_file(tmp_path / "core_cap_c7.txt", -20e-15)
    code, figures = run_post("post_core_cap.py", tmp_path)
    assert code != 0 and not figures


def test_core_cap_pole_near_the_probe_fails(tmp_path):
    core_case(tmp_path)
    probe_file(tmp_path / "core_cap_ioutn.txt", 170e-15, bus=True, drift=-0.1)
    code, figures = run_post("post_core_cap.py", tmp_path)
    assert code != 0 and not figures


def test_core_cap_missing_node_fails(tmp_path):
    core_case(tmp_path)
    (tmp_path / "core_cap_c18.txt").unlink()
    code, figures = run_post("post_core_cap.py", tmp_path)
    assert code != 0 and not figures


def test_core_cap_garbled_file_fails(tmp_path):
    core_case(tmp_path)
    path = tmp_path / "core_cap_c3.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    code, figures = run_post("post_core_cap.py", tmp_path)
    assert code != 0 and not figures


def test_core_cap_file_without_current_fails(tmp_path):
    core_case(tmp_path)
    (tmp_path / "core_cap_ioutp.txt").write_text("frequency v(ioutp) v(ioutp)\n1e6 -1 0\n1e7 -1 0\n")
    code, figures = run_post("post_core_cap.py", tmp_path)
    assert code != 0 and not figures


def test_core_cap_single_frequency_fails(tmp_path):
    core_case(tmp_path)
    path = tmp_path / "core_cap_c0.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    code, figures = run_post("post_core_cap.py", tmp_path)
    assert code != 0 and not figures
