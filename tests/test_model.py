import numpy as np
import pytest

from model.lane import ModelError, bandwidth_error_pct, crossing, second_order


def test_bandwidth_error_is_a_magnitude():
    low = bandwidth_error_pct(391e6, 460e6)
    high = bandwidth_error_pct(483e6, 460e6)
    assert low == pytest.approx(15.0)
    assert high == pytest.approx(5.0)
    assert low > high


def test_bandwidth_error_needs_a_bandwidth():
    with pytest.raises(ModelError):
        bandwidth_error_pct(400e6, 0.0)


def test_crossing_of_a_single_pole():
    frequency = np.logspace(6, 10, 2001)
    response = 1 / np.abs(1 + 1j * frequency / 300e6)
    assert crossing(frequency, response, 1 / np.sqrt(2)) == pytest.approx(300e6, rel=1e-3)


def test_crossing_not_found():
    frequency = np.logspace(6, 8, 11)
    with pytest.raises(ModelError):
        crossing(frequency, np.ones(11), 0.5)


@pytest.mark.parametrize("f_n, zeta", [(560e6, 0.69), (700e6, 0.5), (450e6, 0.9)])
def test_second_order_fit_finds_its_section(f_n, zeta):
    frequency = np.logspace(3, 10, 141)
    s = 2j * np.pi * frequency / (2 * np.pi * f_n)
    found_f, found_zeta = second_order(frequency, 1 / (1 + 2 * zeta * s + s ** 2))
    assert found_f == pytest.approx(f_n, rel=5e-3)
    assert found_zeta == pytest.approx(zeta, rel=5e-3)
