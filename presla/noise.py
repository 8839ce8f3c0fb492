import numpy as np

from presla.series import pair, require_increasing
from presla.wrdata import DataError

BAND_LOW = 10.0
BAND_HIGH = 10e3
MINIMUM_POINTS = 5

# A band edge within this relative distance of the first or last frequency counts as
# covered: a log sweep accumulates rounding and ngspice prints nine digits.
EDGE_TOLERANCE = 1e-6


def segment_integrals(f1, f2, s1, s2):
    # Integrate each segment as a power law, which is exact for white and 1/f noise.
    # Segments that touch a zero density fall back to the trapezoid.
    ratio = np.log(f2 / f1)
    positive = (s1 > 0) & (s2 > 0)
    trapezoid = 0.5 * (s1 + s2) * (f2 - f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent_plus_one = np.log(s2 / s1) / ratio + 1.0
        power_law = np.where(
            exponent_plus_one == 0.0,
            s1 * f1 * ratio,
            s1 * f1 * np.expm1(exponent_plus_one * ratio) / exponent_plus_one,
        )
    return np.where(positive, power_law, trapezoid)


def power_law_at(frequency, psd, point):
    index = int(np.searchsorted(frequency, point, side="right")) - 1
    index = min(max(index, 0), frequency.size - 2)
    f1, f2 = frequency[index], frequency[index + 1]
    s1, s2 = psd[index], psd[index + 1]
    if point == f1:
        return float(s1)
    if point == f2:
        return float(s2)
    if s1 > 0 and s2 > 0:
        return float(s1 * np.exp(np.log(s2 / s1) * np.log(point / f1) / np.log(f2 / f1)))
    return float(s1 + (s2 - s1) * (point - f1) / (f2 - f1))


def integrated_noise_uv(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    frequency, density = pair("frequency", frequency, "inoise_spectrum", density, MINIMUM_POINTS)
    require_increasing("frequency", frequency)
    if frequency[0] <= 0:
        raise DataError("frequency: must be positive for a log-grid integral")
    if np.any(density < 0):
        raise DataError("inoise_spectrum: negative density")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise DataError(
            f"frequency: data {frequency[0]:g} .. {frequency[-1]:g} Hz "
            f"do not cover the band {low:g} .. {high:g} Hz"
        )
    low = max(low, frequency[0])
    high = min(high, frequency[-1])

    inside = (frequency > low) & (frequency < high)
    count = int(np.count_nonzero((frequency >= low) & (frequency <= high)))
    if count < MINIMUM_POINTS:
        raise DataError(f"frequency: {count} points in the band, at least {MINIMUM_POINTS} needed")

    psd = density**2
    band_frequency = np.concatenate(([low], frequency[inside], [high]))
    band_psd = np.concatenate(
        ([power_law_at(frequency, psd, low)], psd[inside], [power_law_at(frequency, psd, high)])
    )
    total = np.sum(
        segment_integrals(band_frequency[:-1], band_frequency[1:], band_psd[:-1], band_psd[1:])
    )
    return float(np.sqrt(total) * 1e6)
