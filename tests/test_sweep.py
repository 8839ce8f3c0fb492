import numpy as np
import pytest

from presla.model import HIGH, NORMAL, PARAMETER_KEYS, write_params
from presla.sweep import band_rms, noise_densities, noise_record, staircase
from presla.wrdata import DataError, read_params


# NOISE RECORD
def test_record_holds_the_fitted_spectrum():
    white, flicker = (12e-9) ** 2, (1e-6) ** 2
    time, record = noise_record(white, flicker, samples=40_000, rate=40e3, seed=1)
    assert time[1] == pytest.approx(25e-6, rel=1e-12)
    # 1 Hz bins from 10 to 10000 Hz inclusive
    frequency = np.arange(10, 10001)
    expected = np.sqrt(np.sum(white + flicker / frequency))
    assert band_rms(record, 40e3) == pytest.approx(expected, rel=1e-9)


def test_record_is_seeded():
    first = noise_record(1e-16, 1e-12, samples=4000, seed=1)[1]
    np.testing.assert_array_equal(first, noise_record(1e-16, 1e-12, samples=4000, seed=1)[1])
    assert not np.allclose(first, noise_record(1e-16, 1e-12, samples=4000, seed=2)[1])


def test_record_refuses_no_noise():
    with pytest.raises(DataError, match="no noise"):
        noise_record(0.0, 0.0)
    with pytest.raises(DataError, match="no noise"):
        noise_record(-1e-16, 1e-12)


def test_band_rms_of_a_sine():
    rate, samples = 40e3, 40_000
    time = np.arange(samples) / rate
    assert band_rms(2.0 * np.sin(2 * np.pi * 1000 * time), rate) == pytest.approx(np.sqrt(2), rel=1e-9)
    assert band_rms(2.0 * np.sin(2 * np.pi * 5 * time), rate) == pytest.approx(0.0, abs=1e-9)


# RAMP
def test_staircase_levels():
    time, value, samples, levels = staircase()
    assert levels.size == 1001
    assert levels[1] - levels[0] == pytest.approx(1e-4, rel=1e-9)
    assert np.all(np.diff(time) > 0)
    np.testing.assert_allclose(np.interp(samples, time, value), levels, atol=1e-15)


def test_staircase_of_the_high_setting():
    time, value, samples, levels = staircase(HIGH.span)
    assert levels.size == 1001
    assert levels[0] == pytest.approx(-0.025) and levels[-1] == pytest.approx(0.025)
    assert levels[1] - levels[0] == pytest.approx(5e-5, rel=1e-9)
    np.testing.assert_allclose(np.interp(samples, time, value), levels, atol=1e-15)


def test_noise_densities_of_each_setting():
    params = {"white": 1.0, "flicker": 2.0, "white_high": 3.0, "flicker_high": 4.0}
    assert noise_densities(params, NORMAL) == (1.0, 2.0)
    assert noise_densities(params, HIGH) == (3.0, 4.0)


# PARAMETER FILE
def test_parameters_round_trip(tmp_path):
    params = {key: float(index + 1) * 1e-3 for index, key in enumerate(PARAMETER_KEYS)}
    write_params(tmp_path / "model.params", "tt", params)
    assert read_params(tmp_path / "model.params", PARAMETER_KEYS) == pytest.approx(params, rel=1e-11)


def test_parameters_missing_or_garbled(tmp_path):
    params = {key: 1.0 for key in PARAMETER_KEYS}
    path = tmp_path / "model.params"
    write_params(path, "tt", params)
    text = path.read_text()
    path.write_text(text.replace("rd = 1\n", ""))
    with pytest.raises(DataError, match="missing keys: rd"):
        read_params(path, PARAMETER_KEYS)
    path.write_text(text.replace("rd = 1\n", "rd = 4.07k\n"))
    with pytest.raises(DataError, match="not a number"):
        read_params(path, PARAMETER_KEYS)

