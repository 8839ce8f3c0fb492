import numpy as np
import pytest

from presla.inl import best_fit, residual_pct
from presla.wrdata import DataError

# On x = -2..2 the fit has sum(x^2) = 10 and sum(x^4) = 34, and the hat matrix is
# H[i, j] = 1/5 + x[i] x[j] / 10, so every residual below follows by hand.
X = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])


def test_cubic():
    # y = 2x + c x^3: slope 2 + 3.4c, residual c (x^3 - 3.4x), largest 2.4c at x = +-1
    c = 0.01
    gain, inl_pct = best_fit(X, 0.3 + 2.0 * X + c * X**3)
    assert gain == pytest.approx(2.034, rel=1e-12)
    assert inl_pct == pytest.approx(0.024 / 8.16 * 100, rel=1e-12)


def test_scaled_sweep():
    vin = 0.025 * X
    gain, inl_pct = best_fit(vin, 2.0 * vin + 1e-4 * X**3)
    assert gain == pytest.approx(2.0136, rel=1e-12)
    assert inl_pct == pytest.approx(2.4e-4 / 0.2016 * 100, rel=1e-12)


def test_negative_gain():
    gain, inl_pct = best_fit(X, -2.0 * X + 0.01 * X**3)
    assert gain == pytest.approx(-1.966, rel=1e-12)
    assert inl_pct == pytest.approx(0.024 / 7.84 * 100, rel=1e-12)


def test_straight_line():
    gain, inl_pct = best_fit(X, 1.5 * X - 0.2)
    assert gain == pytest.approx(1.5, rel=1e-12)
    assert inl_pct == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("bumps", [(0.01, -0.03), (-0.03, 0.01)])
def test_worst_residual_in_either_order(bumps):
    # Bumps d1 at x = -1 and d3 at x = +1 leave residuals
    # (-0.4 d1, 0.7 d1 - 0.1 d3, -0.2 (d1 + d3), 0.7 d3 - 0.1 d1, -0.4 d3),
    # here (-0.004, 0.010, 0.004, -0.022, 0.012) in the first order: the largest
    # magnitude is 0.022 while the largest signed value is only 0.012.
    y = 2.0 * X
    y[1] += bumps[0]
    y[3] += bumps[1]
    gain, inl_pct = best_fit(X, y)
    assert gain == pytest.approx(2.0 + (bumps[1] - bumps[0]) / 10, rel=1e-12)
    assert inl_pct == pytest.approx(0.022 / 8.0 * 100, rel=1e-12)


def test_span_over_whole_sweep():
    # Peaks inside the sweep: span 4 against 2 end to end, slope 0.4,
    # residuals (-1.6, 1.0, 1.6, 0.2, -1.2)
    gain, inl_pct = best_fit(X, np.array([0.0, 3.0, 4.0, 3.0, 2.0]))
    assert gain == pytest.approx(0.4, rel=1e-12)
    assert inl_pct == pytest.approx(40.0, rel=1e-12)


def test_descending_sweep():
    y = 0.3 + 2.0 * X + 0.01 * X**3
    assert best_fit(X[::-1], y[::-1]) == pytest.approx(best_fit(X, y), rel=1e-12)


@pytest.mark.parametrize(
    "vin, vout, message",
    [
        (X[:4], X[:4], "at least 5"),
        (X, X[:4], "has 5 points"),
        (np.array([-2.0, -1.0, 1.0, 0.0, 2.0]), X, "not strictly monotonic"),
        (np.array([-2.0, -1.0, -1.0, 1.0, 2.0]), X, "not strictly monotonic"),
        (X, np.full(5, 0.9), "span is zero"),
        (X, np.array([0.0, 1.0, np.nan, 3.0, 4.0]), "NaN"),
        (np.array([-2.0, -1.0, np.inf, 1.0, 2.0]), X, "NaN"),
    ],
)
def test_bad_sweep(vin, vout, message):
    with pytest.raises(DataError, match=message):
        best_fit(vin, vout)


def test_residual_curve():
    # Same cubic as test_cubic: residual c (x^3 - 3.4x) over a span of 8.16
    c = 0.01
    gain, residual = residual_pct(X, 0.3 + 2.0 * X + c * X**3)
    assert gain == pytest.approx(2.034, rel=1e-12)
    expected = c * (X**3 - 3.4 * X) / 8.16 * 100
    assert residual == pytest.approx(expected, rel=1e-9, abs=1e-12)
    assert residual[1] > 0 > residual[3]


def test_residual_curve_refuses_bad_sweep():
    with pytest.raises(DataError):
        residual_pct(X, np.zeros_like(X))
