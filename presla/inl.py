import numpy as np

from presla.series import pair
from presla.wrdata import DataError

MINIMUM_POINTS = 5


def fit_line(vin, vout):
    vin, vout = pair("input", vin, "output", vout, MINIMUM_POINTS)
    step = np.diff(vin)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise DataError("input: sweep is not strictly monotonic")
    span = float(np.max(vout) - np.min(vout))
    if not span > 0:
        raise DataError("output: span is zero")

    x = vin - np.mean(vin)
    y = vout - np.mean(vout)
    gain = float(np.dot(x, y) / np.dot(x, x))
    residual = y - gain * x
    return gain, residual, span


def residual_pct(vin, vout):
    gain, residual, span = fit_line(vin, vout)
    return gain, residual / span * 100.0


def best_fit(vin, vout):
    gain, residual, span = fit_line(vin, vout)
    inl_pct = float(np.max(np.abs(residual)) / span * 100.0)
    return gain, inl_pct
