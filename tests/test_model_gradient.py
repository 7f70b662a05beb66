import os

import pytest

from model import gradient, placement

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture(scope="module")
def rows():
    return gradient.table()


def test_layout_placement_is_read_whole():
    tiles = placement.read_layout()
    assert len(tiles) == 256
    assert sum(1 for _, _, entry in tiles if entry == 18) == 16
    assert [entry for row, column, entry in tiles if (row, column) == (8, 9)] == [0]


def test_row_by_row_placement_holds_every_unit():
    placement.check(placement.row_by_row())


def test_short_placement_table_fails():
    with pytest.raises(placement.PlacementError):
        placement.read_layout(os.path.join(CASES, "model_placement_short.tcl"))


@pytest.mark.parametrize("kind", ["linear y", "linear diagonal"])
def test_common_centroid_cancels_a_linear_gradient(rows, kind):
    (inl_drawn, dnl_drawn), (inl_plain, dnl_plain) = rows[kind]
    assert inl_plain > 0.05
    assert inl_drawn < inl_plain / 20
    assert dnl_drawn < dnl_plain / 20


def test_row_by_row_inl_of_a_linear_gradient_known_answer(rows):
    # Row by row, thermometer cell i sits in row 15 - i, so its units are off by a (i - 6.5) with
    # a = g_m/I_D x 1 mV / 15 rows. The endpoint INL after m cells is 8 a m (m - 15): -0.239 LSB at m = 7
    # and 8. The binary cells, all in the top row, add up to about 0.06 LSB within a segment.
    (inl_plain, _) = rows["linear y"][1]
    a = 8.0 * 1e-3 / 15
    assert 8 * a * 7 * 8 <= inl_plain < 8 * a * 7 * 8 + 0.06
    assert inl_plain == pytest.approx(0.2711, abs=0.001)


def test_markdown_table(rows):
    text = gradient.markdown(rows)
    assert text.count("\n| ") == 1 + len(gradient.KINDS)
    assert "layout/cs_array.tcl" in text.splitlines()[0]
