import numpy as np
import pytest

from alpd_timing import MeasurementError, integrate_noise, jitter

FREQUENCY = np.logspace(3, 10, 71)


# INTEGRATED NOISE
def test_white_noise_over_points():
    density = np.full_like(FREQUENCY, 10e-9)
    assert integrate_noise(FREQUENCY, density, 1e3, 1e10) == pytest.approx(10e-9 * np.sqrt(1e10 - 1e3), rel=1e-12)


def test_white_noise_with_band_edges_between_points():
    density = np.full_like(FREQUENCY, 10e-9)
    assert integrate_noise(FREQUENCY, density, 2.5e4, 3.3e8) == pytest.approx(10e-9 * np.sqrt(3.3e8 - 2.5e4), rel=1e-12)


def test_rising_noise_power_in_proportion_to_frequency():
    # density squared = k f, which both the trapezoid and the log-log edges follow exactly
    k = 1e-25
    density = np.sqrt(k * FREQUENCY)
    expected = np.sqrt(k * (7e9 ** 2 - 3e5 ** 2) / 2)
    assert integrate_noise(FREQUENCY, density, 3e5, 7e9) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_on_fine_points():
    k = 1e-12
    frequency = np.logspace(3, 10, 701)
    density = np.sqrt(k / frequency)
    expected = np.sqrt(k * np.log(1e9 / 1e4))
    assert integrate_noise(frequency, density, 1e4, 1e9) == pytest.approx(expected, rel=1e-3)


def test_end_of_sweep_within_its_last_digit_counts_as_the_end():
    frequency = np.array([1e3, 1e4, 1e5, 9.99999999e9])
    density = np.full_like(frequency, 1e-9)
    assert integrate_noise(frequency, density, 1e3, 1e10) == pytest.approx(1e-9 * np.sqrt(1e10), rel=1e-6)


@pytest.mark.parametrize("f_low, f_high", [(1e2, 1e6), (1e4, 2e10), (1e6, 1e4), (1e6, 1e6), (np.nan, 1e6)])
def test_band_outside_data_or_empty_raises(f_low, f_high):
    density = np.full_like(FREQUENCY, 1e-9)
    with pytest.raises(MeasurementError):
        integrate_noise(FREQUENCY, density, f_low, f_high)


def test_bad_spectrum_raises():
    density = np.full_like(FREQUENCY, 1e-9)
    with pytest.raises(MeasurementError, match="negative"):
        integrate_noise(FREQUENCY, -density, 1e4, 1e6)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        integrate_noise(FREQUENCY[::-1], density, 1e4, 1e6)
    with pytest.raises(MeasurementError, match="above zero"):
        integrate_noise(np.array([0.0, 1e3, 1e4]), np.ones(3), 1e3, 1e4)


# JITTER
def test_jitter_is_noise_over_slope():
    assert jitter(1e-3, 1e9) == pytest.approx(1e-12, rel=1e-12)
    assert jitter(1.1e-3, -4.4e7) == pytest.approx(25e-12, rel=1e-12)


@pytest.mark.parametrize("rms_noise, slope", [(1e-3, 0.0), (1e-3, np.inf), (1e-3, np.nan), (np.nan, 1e9), (-1e-3, 1e9)])
def test_jitter_rejects_bad_values(rms_noise, slope):
    with pytest.raises(MeasurementError):
        jitter(rms_noise, slope)


def test_band_edge_takes_the_power_law_between_points():
    # density in proportion to f: log-log puts the 1e4 Hz power at 1e-26, a straight line at about 9e-26
    frequency = np.array([1e3, 1e5])
    density = 1e-17 * frequency
    expected = np.sqrt((1e-26 + 1e-24) / 2 * (1e5 - 1e4))
    assert integrate_noise(frequency, density, 1e4, 1e5) == pytest.approx(expected, rel=1e-12)


def test_band_edge_next_to_zero_density_is_interpolated_linearly():
    frequency = np.array([1e3, 2e3])
    density = np.array([0.0, 2e-9])
    expected = np.sqrt((2e-18 + 4e-18) / 2 * 500)
    assert integrate_noise(frequency, density, 1.5e3, 2e3) == pytest.approx(expected, rel=1e-12)
