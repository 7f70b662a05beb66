import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import netlist_norm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "netlist_norm")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def pair(tmp_path, ref, work):
    for side, name in (("ref", ref), ("work", work)):
        os.makedirs(tmp_path / side)
        shutil.copy(os.path.join(CASES, name), tmp_path / side / "cell.spice")
    return netlist_norm.compare(tmp_path / "ref", tmp_path / "work", ["cell"])


def test_continuations_joined_and_comments_dropped():
    lines = netlist_norm.normalise(read("ref.spice"))
    assert "XM1 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1" in lines
    assert not any(line.startswith("*") for line in lines)
    assert len(lines) == 4


def test_order_comments_and_spacing_do_not_count(tmp_path):
    assert pair(tmp_path, "ref.spice", "reordered.spice") == 0


def test_moved_terminal_is_a_difference(tmp_path):
    assert pair(tmp_path, "ref.spice", "bulk_moved.spice") == 1


def test_port_order_is_a_difference(tmp_path):
    assert pair(tmp_path, "ref.spice", "ports_swapped.spice") == 1


@pytest.mark.parametrize("name", ["garbled.spice", "no_subckt.spice"])
def test_garbled_netlist_raises(name):
    with pytest.raises(ValueError):
        netlist_norm.normalise(read(name))


def test_missing_netlist_fails(tmp_path):
    os.makedirs(tmp_path / "ref")
    os.makedirs(tmp_path / "work")
    shutil.copy(os.path.join(CASES, "ref.spice"), tmp_path / "ref" / "cell.spice")
    assert netlist_norm.compare(tmp_path / "ref", tmp_path / "work", ["cell"]) == 1
