import numpy as np
import pytest

from model import closed_form, design, montecarlo, segmentation, transfer

DACS = 10_000
SIGMA = 0.01


@pytest.fixture(scope="module")
def population():
    return montecarlo.run(SIGMA, 2e-6, np.inf, 0.0, 0.0, DACS, 7)


# KNOWN ANSWERS OF THE SPECIFICATION

@pytest.mark.parametrize("code", [16, 64, 127, 128, 200, 250])
def test_inl_variance_is_cong_geiger_5a(population, code):
    expected = closed_form.inl_variance(code, design.UNITS, SIGMA)
    measured = population.inl[:, code].var()
    sampling = np.sqrt(2 / (DACS - 1))          # relative error of a variance from DACS draws
    assert abs(measured / expected - 1) < 4 * sampling


def test_inl_variance_peaks_at_mid_scale():
    variances = [closed_form.inl_variance(code, 255, 1.0) for code in range(256)]
    assert np.argmax(variances) in (127, 128)
    assert closed_form.inl_variance(0, 255, 1.0) == 0 == closed_form.inl_variance(255, 255, 1.0)


def test_closed_form_gives_0p15_pct_at_14_bits():
    assert closed_form.max_unit_sigma(14, 0.99) == pytest.approx(0.00152, rel=0.01)


def test_closed_form_gives_1p2_pct_at_8_bits():
    assert closed_form.max_unit_sigma(8, 0.99) == pytest.approx(0.0121, rel=0.01)


def test_closed_form_tightens_with_yield():
    assert closed_form.max_unit_sigma(8, 0.999) < closed_form.max_unit_sigma(8, 0.99)


def test_carry_variance_is_31_units():
    assert segmentation.carry_variance() == 31


def test_carry_variance_in_the_monte_carlo(population):
    measured = population.dnl[:, 127].var() / SIGMA ** 2
    assert abs(measured / 31 - 1) < 4 * np.sqrt(2 / (DACS - 1))


def test_binary_step_switches_one_unit(population):
    assert segmentation.units_switched(128) == 1
    assert population.dnl[:, 128].var() / SIGMA ** 2 == pytest.approx(1, rel=0.06)


# SEGMENTATION

def test_codes_turn_on_their_own_units():
    units = np.array(design.CELL_UNITS)
    for code in range(256):
        assert segmentation.cells_on(code) @ units == code


def test_thermometer_cells_turn_on_in_order():
    assert segmentation.cells_on(16)[4] == 1 and segmentation.cells_on(16)[5] == 0
    assert segmentation.cells_on(255)[4:].sum() == 15


# TRANSFER, INL AND DNL

def test_load_bows_inl_by_n_squared_r_over_4z():
    z_unit, r_load = 1e9, 1e3
    current = transfer.output_current(np.array(design.CELL_UNITS, float), 2e-6, z_unit, r_load, 0.0)
    expected = design.UNITS ** 2 * r_load / (4 * z_unit)
    inl = transfer.inl(current)
    assert inl[128] == pytest.approx(expected, rel=0.02)
    assert inl[128] > 0                            # full scale sags below the line: mid-scale bows up


def test_unit_current_is_defined_at_v0():
    current = transfer.output_current(np.array(design.CELL_UNITS, float), 2e-6, 1e9, 1e3, 0.51)
    drop = 1e3 * current[-1]
    assert current[-1] == pytest.approx(255 * 2e-6 * (1 - (drop - 0.51) / (1e9 * 2e-6)), rel=1e-9)


def test_dnl_of_a_known_step():
    current = np.arange(256, dtype=float)
    current[128:] += 0.5
    lsb = 255.5 / 255
    assert transfer.dnl(current)[127] == pytest.approx(1.5 / lsb - 1)
    assert transfer.dnl(current)[126] == pytest.approx(1 / lsb - 1)
    assert transfer.inl(current)[128] == pytest.approx(128.5 / lsb - 128)


def test_falling_step_gives_negative_dnl():
    current = np.arange(256, dtype=float)
    current[128:] -= 0.5
    assert transfer.dnl(current)[127] < -0.4


@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.4, 0.3)])
def test_worst_is_the_largest_magnitude_either_order(first, second):
    inl = np.zeros((1, 256))
    inl[0, 50], inl[0, 60] = first, second
    dnl = np.zeros((1, 255))
    dnl[0, 50], dnl[0, 60] = first, second
    population = montecarlo.Population(inl=inl, dnl=dnl)
    assert population.inl_max[0] == pytest.approx(0.4)
    assert population.dnl_max[0] == pytest.approx(0.4)
    assert population.inl_yield(0.35) == 0 and population.inl_yield(0.45) == 1


def test_monte_carlo_repeats_with_its_seed():
    first = montecarlo.run(0.01, 2e-6, 1e10, 1e3, 0.51, 200, [1, 2])
    again = montecarlo.run(0.01, 2e-6, 1e10, 1e3, 0.51, 200, [1, 2])
    other = montecarlo.run(0.01, 2e-6, 1e10, 1e3, 0.51, 200, [1, 3])
    assert np.array_equal(first.inl, again.inl)
    assert not np.array_equal(first.inl, other.inl)


def test_yield_falls_as_sigma_grows():
    small = montecarlo.run(0.01, 2e-6, np.inf, 0.0, 0.0, 2000, 1)
    large = montecarlo.run(0.06, 2e-6, np.inf, 0.0, 0.0, 2000, 1)
    assert small.inl_yield(0.5) > 0.99 > 0.5 > large.inl_yield(0.5)


def test_full_scale_of_the_design_intent():
    assert design.full_scale_a(0.5, 25e3) == pytest.approx(510e-6)
