import math

import numpy as np
import pytest

from presla.noise import integrated_noise_uv
from presla.wrdata import DataError


def log_grid(low, high, per_decade):
    points = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), points)


def test_flat_density():
    frequency = log_grid(10.0, 10e3, 50)
    rms = integrated_noise_uv(frequency, np.full(frequency.size, 50e-9))
    assert rms == pytest.approx(50e-3 * math.sqrt(9990.0), rel=1e-12)


def test_flicker_density_on_coarse_grid():
    # Density^2 = K / f integrates to K ln(1000). At five points a decade a trapezoid
    # comes out 4% high, while the power law is exact.
    k = 1e-12
    frequency = log_grid(10.0, 10e3, 5)
    rms = integrated_noise_uv(frequency, np.sqrt(k / frequency))
    assert rms == pytest.approx(1e6 * math.sqrt(k * math.log(1000.0)), rel=1e-12)


def test_rising_density():
    # Density^2 = K f integrates to K (10e3^2 - 10^2) / 2
    k = 1e-20
    frequency = log_grid(10.0, 10e3, 10)
    rms = integrated_noise_uv(frequency, np.sqrt(k * frequency))
    assert rms == pytest.approx(1e6 * math.sqrt(k * (10e3**2 - 10.0**2) / 2), rel=1e-12)


def test_band_edges_between_grid_points():
    # The grid runs 3 Hz to 30 kHz at 7 a decade, so neither band edge is a grid point
    k = 4e-14
    white = 20e-9
    frequency = log_grid(3.0, 30e3, 7)
    assert not np.any(np.isclose(frequency, 10.0)) and not np.any(np.isclose(frequency, 10e3))
    rms = integrated_noise_uv(frequency, np.sqrt(k / frequency + white**2))
    # The sum of two power laws is not one, so we allow the small error of a coarse grid.
    expected = 1e6 * math.sqrt(k * math.log(1000.0) + white**2 * 9990.0)
    assert rms == pytest.approx(expected, rel=1e-3)


def test_data_outside_band_left_out():
    frequency = log_grid(1.0, 100e3, 20)
    rms = integrated_noise_uv(frequency, np.full(frequency.size, 50e-9))
    assert rms == pytest.approx(50e-3 * math.sqrt(9990.0), rel=1e-12)


def test_band_edge_interpolation_is_exact_for_power_law():
    k = 1e-12
    frequency = log_grid(3.0, 30e3, 7)
    rms = integrated_noise_uv(frequency, np.sqrt(k / frequency))
    assert rms == pytest.approx(1e6 * math.sqrt(k * math.log(1000.0)), rel=1e-12)


def test_last_point_rounded_below_band_edge():
    frequency = log_grid(10.0, 10e3, 50)
    frequency[-1] = 9.99999999e3
    rms = integrated_noise_uv(frequency, np.full(frequency.size, 50e-9))
    assert rms == pytest.approx(50e-3 * math.sqrt(9990.0), rel=1e-6)


def test_zero_density_segment():
    frequency = log_grid(10.0, 10e3, 10)
    density = np.full(frequency.size, 10e-9)
    density[:3] = 0.0
    rms = integrated_noise_uv(frequency, density)
    # Flat from the fourth point on, a linear ramp of the PSD over the third segment
    expected = 10e-9**2 * ((10e3 - frequency[3]) + 0.5 * (frequency[3] - frequency[2]))
    assert rms == pytest.approx(1e6 * math.sqrt(expected), rel=1e-12)


@pytest.mark.parametrize(
    "low, high, message",
    [(11.0, 10e3, "do not cover"), (10.0, 9.9e3, "do not cover"), (20.0, 5e3, "do not cover")],
)
def test_band_not_covered(low, high, message):
    frequency = log_grid(low, high, 50)
    with pytest.raises(DataError, match=message):
        integrated_noise_uv(frequency, np.full(frequency.size, 1e-8))


def test_too_few_points_in_band():
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 10e3, 100e3])
    with pytest.raises(DataError, match="4 points in the band"):
        integrated_noise_uv(frequency, np.full(frequency.size, 1e-8))


@pytest.mark.parametrize(
    "frequency, density, message",
    [
        ([10.0, 100.0, 1e3, 10e3], [1e-8] * 4, "at least 5"),
        ([10.0, 100.0, 50.0, 1e3, 10e3], [1e-8] * 5, "not strictly increasing"),
        ([10.0, 100.0, 100.0, 1e3, 10e3], [1e-8] * 5, "not strictly increasing"),
        ([0.0, 10.0, 100.0, 1e3, 10e3], [1e-8] * 5, "positive"),
        ([10.0, 100.0, 1e3, 5e3, 10e3], [1e-8, -1e-8, 1e-8, 1e-8, 1e-8], "negative"),
        ([10.0, 100.0, 1e3, 5e3, 10e3], [1e-8, np.nan, 1e-8, 1e-8, 1e-8], "NaN"),
    ],
)
def test_bad_data(frequency, density, message):
    with pytest.raises(DataError, match=message):
        integrated_noise_uv(frequency, density)
