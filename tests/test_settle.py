import math

import numpy as np
import pytest

from presla.series import window_mean
from presla.settle import settling_time
from presla.wrdata import DataError

TAU = 1e-6


def exponential(t0=2e-6, final=1.0, initial=0.0, stop=30e-6, step=TAU / 200):
    time = np.arange(0.0, stop + step / 2, step)
    signal = np.where(time < t0, initial, final + (initial - final) * np.exp(-(time - t0) / TAU))
    return time, signal


# EXPONENTIAL SETTLING
@pytest.mark.parametrize("initial", [0.0, 2.0])
def test_exponential_from_either_side(initial):
    time, signal = exponential(initial=initial)
    assert settling_time(time, signal, 2e-6, 1e-3, final=1.0) == pytest.approx(
        TAU * math.log(1000.0), rel=1e-4
    )


def test_band_width():
    time, signal = exponential()
    assert settling_time(time, signal, 2e-6, 1e-2, final=1.0) == pytest.approx(
        TAU * math.log(100.0), rel=1e-4
    )


def test_final_window():
    time, signal = exponential()
    result = settling_time(time, signal, 2e-6, 1e-3, final_window=(27e-6, 30e-6))
    assert result == pytest.approx(TAU * math.log(1000.0), rel=1e-4)


def test_start_offset():
    time, signal = exponential()
    result = settling_time(time, signal, 1e-6, 1e-3, final=1.0)
    assert result == pytest.approx(1e-6 + TAU * math.log(1000.0), rel=1e-4)


def test_stop_limits_the_record():
    time, signal = exponential(stop=60e-6)
    signal[time > 40e-6] = 5.0
    result = settling_time(time, signal, 2e-6, 1e-3, final=1.0, stop=40e-6)
    assert result == pytest.approx(TAU * math.log(1000.0), rel=1e-4)
    with pytest.raises(DataError, match="never settles"):
        settling_time(time, signal, 2e-6, 1e-3, final=1.0)


# PIECEWISE LINEAR
# The signal enters the band at 0.95, leaves it on a glitch and is back in at
# 2.5 + 0.5 * 0.15 / 0.2 = 2.875, whichever side the glitch goes.
RAMP_TIME = np.array([0.0, 1.0, 2.0, 2.5, 3.0, 5.0])


@pytest.mark.parametrize("peak", [1.2, 0.8])
def test_last_exit_is_taken(peak):
    signal = np.array([0.0, 1.0, 1.0, peak, 1.0, 1.0])
    assert settling_time(RAMP_TIME, signal, 0.0, 0.05, final=1.0) == pytest.approx(2.875, rel=1e-12)
    assert settling_time(RAMP_TIME, signal, 0.5, 0.05, final=1.0) == pytest.approx(2.375, rel=1e-12)


def test_excursion_before_start_is_ignored():
    signal = np.array([0.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settling_time(RAMP_TIME, signal, 1.5, 0.05, final=1.0) == 0.0


def test_uneven_steps():
    time = np.array([0.0, 0.1, 0.15, 1.0, 4.0, 10.0])
    signal = np.array([1.0, 1.0, 1.0, 0.0, 0.0, 0.0])
    # Enters 0 +- 0.1 on the segment 0.15 .. 1.0 at 0.15 + 0.85 * 0.9
    assert settling_time(time, signal, 0.0, 0.1, final=0.0) == pytest.approx(0.915, rel=1e-12)


# FAILURES
def test_never_settles():
    time, signal = exponential(stop=5e-6)
    with pytest.raises(DataError, match="never settles"):
        settling_time(time, signal, 2e-6, 1e-3, final=1.0)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (dict(final=1.0, final_window=(4.0, 5.0)), "either"),
        (dict(), "either"),
        (dict(final=1.0, tolerance=0.0), "positive"),
        (dict(final=1.0, start=-1.0), "outside the record"),
        (dict(final=1.0, stop=6.0), "outside the record"),
        (dict(final=1.0, start=4.0, stop=3.0), "reversed"),
        (dict(final=1.0, start=4.0, stop=4.5), "at least 5"),
    ],
)
def test_bad_arguments(arguments, message):
    signal = np.array([0.0, 1.0, 1.0, 1.2, 1.0, 1.0])
    arguments = {"start": 0.0, "tolerance": 0.05, **arguments}
    with pytest.raises(DataError, match=message):
        settling_time(RAMP_TIME, signal, **arguments)


@pytest.mark.parametrize(
    "time, signal, message",
    [
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], "at least 5"),
        ([0.0, 1.0, 2.0, 2.0, 4.0], [0.0, 1.0, 1.0, 1.0, 1.0], "not strictly increasing"),
        ([0.0, 1.0, 3.0, 2.0, 4.0], [0.0, 1.0, 1.0, 1.0, 1.0], "not strictly increasing"),
        ([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, np.nan, 1.0, 1.0], "NaN"),
    ],
)
def test_bad_series(time, signal, message):
    with pytest.raises(DataError, match=message):
        settling_time(time, signal, 0.0, 0.05, final=1.0)


# WINDOW MEAN
def test_window_mean_is_time_weighted():
    # The ramp is sampled densely at the start of the window. The plain mean of the
    # samples in 2 .. 8 is 9, while the time-weighted mean is the value at 5.
    time = np.array([0.0, 1.0, 2.0, 2.5, 3.0, 3.5, 4.0, 10.0])
    signal = 3.0 * time
    assert window_mean(time, signal, 2.0, 8.0) == pytest.approx(15.0, rel=1e-12)
    assert window_mean(time, signal, 0.0, 10.0) == pytest.approx(15.0, rel=1e-12)


def test_window_mean_too_few_samples():
    time = np.array([0.0, 1.0, 2.0, 10.0])
    with pytest.raises(DataError, match="holds 1 samples"):
        window_mean(time, time, 1.5, 9.0)
    with pytest.raises(DataError, match="holds 0 samples"):
        window_mean(time, time, 3.0, 9.0)
