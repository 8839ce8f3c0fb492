import numpy as np
import pytest

from presla import model
from presla.fit import (
    corner_frequency,
    ekv_current,
    ekv_vsg,
    fit_ekv,
    fit_noise,
    lambda_for,
    output_conductance,
    slope_at,
    thermal_voltage,
)
from presla.wrdata import DataError

UT = thermal_voltage(27.0)
SPECIFIC = 2e-4
THRESHOLD = 0.45
SLOPE_FACTOR = 1.4
CURRENT = np.linspace(47e-6, 110e-6, 33)


def single_pole_db(frequency, pole, gain=2.0):
    return 20 * np.log10(gain / np.sqrt(1 + (frequency / pole) ** 2))


# EKV
def test_thermal_voltage():
    assert UT == pytest.approx(0.025865, rel=1e-4)


def test_ekv_round_trip():
    vsg = ekv_vsg(CURRENT, SPECIFIC, THRESHOLD, SLOPE_FACTOR, UT)
    np.testing.assert_allclose(ekv_current(vsg, SPECIFIC, THRESHOLD, SLOPE_FACTOR, UT), CURRENT, rtol=1e-12)


def test_ekv_weak_inversion_limit():
    # Far below I_S the current is I_S exp((V_SG - V_T)/(n U_T))
    vsg = THRESHOLD - 0.6
    expected = SPECIFIC * np.exp((vsg - THRESHOLD) / (SLOPE_FACTOR * UT))
    assert ekv_current(vsg, SPECIFIC, THRESHOLD, SLOPE_FACTOR, UT) == pytest.approx(expected, rel=1e-3)


def test_ekv_fit_recovers_known_curve():
    vsg = ekv_vsg(CURRENT, SPECIFIC, THRESHOLD, SLOPE_FACTOR, UT)
    fit = fit_ekv(vsg, CURRENT, UT)
    assert fit["is"] == pytest.approx(SPECIFIC, rel=1e-3)
    assert fit["vth"] == pytest.approx(THRESHOLD, abs=1e-5)
    assert fit["n"] == pytest.approx(SLOPE_FACTOR, rel=1e-4)
    assert fit["rms"] < 1e-8


def test_ekv_fit_keeps_the_slope():
    # 1/gm at 78 uA sets about 30% of the gain, so it is checked directly
    vsg = ekv_vsg(CURRENT, SPECIFIC, THRESHOLD, SLOPE_FACTOR, UT)
    fit = fit_ekv(vsg, CURRENT, UT)
    step = 1e-8
    def inverse_gm(params):
        high = ekv_vsg(78e-6 + step, *params, UT)
        low = ekv_vsg(78e-6 - step, *params, UT)
        return (high - low) / (2 * step)
    fitted = inverse_gm((fit["is"], fit["vth"], fit["n"]))
    assert fitted == pytest.approx(inverse_gm((SPECIFIC, THRESHOLD, SLOPE_FACTOR)), rel=1e-4)
    assert 300 < fitted < 900


def test_ekv_fit_order_does_not_matter():
    vsg = ekv_vsg(CURRENT, SPECIFIC, THRESHOLD, SLOPE_FACTOR, UT)
    assert fit_ekv(vsg[::-1], CURRENT[::-1], UT)["n"] == pytest.approx(SLOPE_FACTOR, rel=1e-4)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda vsg, current: (vsg[::-1], current), "does not rise"),
        (lambda vsg, current: (-vsg, current), "does not rise"),
        (lambda vsg, current: (vsg[:4], current[:4]), "at least 5"),
        (lambda vsg, current: (vsg, current[:-1]), "has 33 points"),
        (lambda vsg, current: (np.where(np.arange(vsg.size) == 3, np.nan, vsg), current), "NaN"),
        (lambda vsg, current: (vsg, -current), "positive"),
        (lambda vsg, current: (vsg, np.full_like(current, 1e-4)), "repeated"),
    ],
)
def test_ekv_fit_refuses_bad_curve(change, message):
    vsg = ekv_vsg(CURRENT, SPECIFIC, THRESHOLD, SLOPE_FACTOR, UT)
    with pytest.raises(DataError, match=message):
        fit_ekv(*change(vsg, CURRENT), UT)


def test_ekv_fit_refuses_a_line_that_is_not_a_device():
    # 1 V per 100 uA needs a slope factor far beyond any MOSFET
    with pytest.raises(DataError, match="slope factor"):
        fit_ekv(0.4 + CURRENT * 1e4, CURRENT, UT)


# SLOPES AND OUTPUT CONDUCTANCE
def test_slope_of_quadratic():
    x = np.linspace(0.0, 2.0, 21)
    assert slope_at(x, 3.0 - 2.0 * x + 0.5 * x**2, 1.0, 0.3) == pytest.approx(-1.0, rel=1e-9)


def test_slope_needs_points():
    with pytest.raises(DataError, match="3 needed"):
        slope_at(np.linspace(0.0, 1.0, 11), np.linspace(0.0, 1.0, 11), 5.0, 0.1)


def test_output_conductance_from_two_slopes():
    gm, gds, rd = 1.8e-3, 11e-6, 4.07e3
    along = (1 + gds * rd) / (gm + gds)
    across = gds / (gm + gds)
    assert output_conductance(along, across, rd) == pytest.approx(gds, rel=1e-12)


def test_output_conductance_refuses_a_wrong_sign():
    with pytest.raises(DataError, match="no positive g_ds"):
        output_conductance(550.0, -0.006, 4.07e3)
    with pytest.raises(DataError, match="no positive g_ds"):
        output_conductance(550.0, 0.2, 4.07e3)


def test_lambda_reproduces_gds():
    gds, current, vsd = 11e-6, 78e-6, 0.9
    lam = lambda_for(gds, current, vsd)
    intrinsic = current / (1 + lam * vsd)
    assert intrinsic * lam == pytest.approx(gds, rel=1e-12)


# NOISE
FREQUENCY = np.logspace(0, np.log10(20e3), 87)


def test_noise_fit_recovers_white_and_flicker():
    white, flicker = (11.7e-9) ** 2, (0.97e-6) ** 2
    fit = fit_noise(FREQUENCY, np.sqrt(white + flicker / FREQUENCY))
    assert fit["white"] == pytest.approx(white, rel=1e-9)
    assert fit["flicker"] == pytest.approx(flicker, rel=1e-9)
    assert fit["worst"] < 1e-9


@pytest.mark.parametrize(
    "density, message",
    [
        (12e-9 * np.sqrt(FREQUENCY / 100), "flicker"),
        (np.sqrt(1e-12 / FREQUENCY - 1e-17), "white"),
        (-np.full(FREQUENCY.size, 12e-9), "positive"),
        (np.full(FREQUENCY.size - 1, 12e-9), "has 87 points"),
    ],
)
def test_noise_fit_refuses_bad_spectrum(density, message):
    with pytest.raises(DataError, match=message):
        fit_noise(FREQUENCY, density)


def test_noise_fit_needs_the_band():
    with pytest.raises(DataError, match="points in 10 .. 10000 Hz"):
        fit_noise(np.logspace(5, 6, 10), np.full(10, 1e-8))


# BENCH ENTRY
def test_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR is not set" in output.err


def test_bench_with_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert model.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "cells.spice: file not found" in output.err


# POLE
def test_corner_frequency_single_pole():
    frequency = np.logspace(3, 9, 241)
    assert corner_frequency(frequency, single_pole_db(frequency, 14.5e6)) == pytest.approx(14.5e6, rel=2e-3)


def test_corner_frequency_tells_two_poles_apart():
    # a pole twice as high must read twice as high, not the same or half
    frequency = np.logspace(3, 9, 241)
    low = corner_frequency(frequency, single_pole_db(frequency, 10e6))
    high = corner_frequency(frequency, single_pole_db(frequency, 20e6))
    assert high / low == pytest.approx(2.0, rel=5e-3)


def test_corner_frequency_ignores_gain():
    frequency = np.logspace(3, 9, 241)
    assert corner_frequency(frequency, single_pole_db(frequency, 5e6, gain=4.0)) == pytest.approx(5e6, rel=2e-3)


def test_corner_frequency_no_roll_off_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(DataError, match="does not fall"):
        corner_frequency(frequency, single_pole_db(frequency, 1e9))


def test_corner_frequency_falling_frequency_fails():
    frequency = np.logspace(9, 3, 61)
    with pytest.raises(DataError, match="rising"):
        corner_frequency(frequency, single_pole_db(frequency, 1e6))


def test_corner_frequency_garbled_input_fails():
    with pytest.raises(DataError):
        corner_frequency([1e3, 1e4, float("nan")], [0.0, -1.0, -5.0])
    with pytest.raises(DataError):
        corner_frequency([1e3, 1e4], [0.0, -5.0, -6.0])
