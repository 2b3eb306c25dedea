import numpy as np
import pytest

from model.lane import ModelError, band_power, bandwidth_error_pct, crossing, record_band_power, second_order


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


def test_band_power_of_power_laws():
    frequency = np.logspace(3, 9, 121)
    white = band_power(frequency, np.full(frequency.size, 4e-24), 1e7, 1e9) / 4e-24
    rising = band_power(frequency, 1e-42 * frequency ** 2, 1e7, 1e9) / 1e-42
    flicker = band_power(frequency, 1e-15 / frequency, 1e7, 1e9) / 1e-15
    assert white == pytest.approx(0.99e9, rel=1e-9)
    assert rising == pytest.approx((1e27 - 1e21) / 3, rel=1e-9)
    assert flicker == pytest.approx(np.log(100), rel=1e-9)


def test_band_power_needs_the_band():
    frequency = np.logspace(3, 8, 101)
    with pytest.raises(ModelError):
        band_power(frequency, np.ones(frequency.size), 1e7, 1e9)


def test_record_band_power_of_white_noise():
    dt = 20e-12
    density = 2.7e-24
    record = np.random.default_rng(1).normal(0.0, np.sqrt(density / (2 * dt)), 1000000)
    power = record_band_power(record, dt, 1e7, 1e9, 10000)
    assert power / (density * 0.99e9) == pytest.approx(1.0, rel=0.02)


def test_record_band_power_takes_only_the_band():
    dt = 20e-12
    time = np.arange(100000) * dt
    inside = record_band_power(0.1 * np.sin(2 * np.pi * 300e6 * time), dt, 1e7, 1e9, 10000)
    outside = record_band_power(0.1 * np.sin(2 * np.pi * 2e9 * time), dt, 1e7, 1e9, 10000)
    assert inside / (0.1 ** 2 / 2) == pytest.approx(1.0, rel=1e-3)
    assert outside < 1e-9 * inside
