import numpy as np

from presla.series import as_series, pair
from presla.wrdata import DataError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

MINIMUM_POINTS = 5
SLOPE_FACTOR_RANGE = (0.5, 5.0)

# The specific current is searched on a log grid and then refined; the grid spans weak
# inversion (large I_S) to strong inversion (small I_S) for any pair current we run.
SPECIFIC_CURRENT_RANGE = (1e-10, 1.0)
GRID_POINTS = 241
REFINE_STEPS = 60


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


# EKV INTERPOLATION
def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 0, x + np.log1p(np.exp(-np.abs(x))), np.log1p(np.exp(np.minimum(x, 0))))


def inverse_softplus(y):
    y = np.asarray(y, dtype=float)
    return y + np.log(-np.expm1(-y))


def ekv_current(vsg, specific_current, threshold, slope_factor, ut):
    x = (np.asarray(vsg, dtype=float) - threshold) / (2 * slope_factor * ut)
    return specific_current * softplus(x) ** 2


def ekv_vsg(current, specific_current, threshold, slope_factor, ut):
    root = np.sqrt(np.asarray(current, dtype=float) / specific_current)
    return threshold + 2 * slope_factor * ut * inverse_softplus(root)


def ekv_line(vsg, current, specific_current):
    # For a fixed I_S the inverse is linear in V_T and 2 n U_T, so those two come from least squares.
    x = inverse_softplus(np.sqrt(current / specific_current))
    design = np.column_stack((np.ones_like(x), x))
    (threshold, slope), *_ = np.linalg.lstsq(design, vsg, rcond=None)
    residual = vsg - (threshold + slope * x)
    return threshold, slope, float(np.sqrt(np.mean(residual**2)))


def fit_ekv(vsg, current, ut):
    vsg, current = pair("vsg", vsg, "current", current, MINIMUM_POINTS)
    if not ut > 0:
        raise DataError(f"thermal voltage {ut!r} is not positive")
    if np.any(current <= 0):
        raise DataError("current: must be positive")
    order = np.argsort(current)
    if np.any(np.diff(current[order]) <= 0):
        raise DataError("current: repeated values")
    if np.any(np.diff(vsg[order]) <= 0):
        raise DataError("vsg: does not rise with the current")

    # GRID
    low, high = np.log(SPECIFIC_CURRENT_RANGE[0]), np.log(SPECIFIC_CURRENT_RANGE[1])
    grid = np.linspace(low, high, GRID_POINTS)
    errors = np.array([ekv_line(vsg, current, np.exp(point))[2] for point in grid])
    best = int(np.argmin(errors))

    # GOLDEN SECTION
    a = grid[max(best - 1, 0)]
    b = grid[min(best + 1, GRID_POINTS - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(REFINE_STEPS):
        c = b - ratio * (b - a)
        d = a + ratio * (b - a)
        if ekv_line(vsg, current, np.exp(c))[2] < ekv_line(vsg, current, np.exp(d))[2]:
            b = d
        else:
            a = c
    specific_current = float(np.exp((a + b) / 2))
    threshold, slope, rms = ekv_line(vsg, current, specific_current)
    slope_factor = slope / (2 * ut)
    if not SLOPE_FACTOR_RANGE[0] <= slope_factor <= SLOPE_FACTOR_RANGE[1]:
        raise DataError(f"EKV fit: slope factor {slope_factor:.3g} outside {SLOPE_FACTOR_RANGE}")
    return {"is": specific_current, "vth": float(threshold), "n": float(slope_factor), "rms": rms}


# LOCAL SLOPES
def slope_at(x, y, at, half_width):
    x, y = pair("x", x, "y", y, 3)
    inside = np.abs(x - at) <= half_width * (1 + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise DataError(f"slope at {at:g}: {np.count_nonzero(inside)} points within {half_width:g}, 3 needed")
    u = x[inside] - at
    degree = 2 if np.count_nonzero(inside) >= 4 else 1
    coefficients = np.polyfit(u, y[inside], degree)
    return float(coefficients[-2])


def output_conductance(source_per_current, source_per_drain, rd):
    # With the tail current fixed, V_S follows V_D by g_ds/(g_m + g_ds); along the tail sweep
    # at fixed gate V_S rises by (1 + g_ds R_D)/(g_m + g_ds) per ampere. Both together give g_ds.
    denominator = source_per_current - source_per_drain * rd
    if not denominator > 0 or not source_per_drain >= 0:
        raise DataError(
            f"g_ds: slopes {source_per_current:g} ohm and {source_per_drain:g} give no positive g_ds"
        )
    return source_per_drain / denominator


def lambda_for(gds, current, vsd):
    # I = F(V_SG)(1 + lambda V_SD), so g_ds = lambda F and F = I - g_ds V_SD at the operating point.
    intrinsic = current - gds * vsd
    if not intrinsic > 0:
        raise DataError(f"g_ds {gds:g} S at V_SD {vsd:g} V exceeds the current {current:g} A")
    return gds / intrinsic


# POLE
def corner_frequency(frequency, magnitude_db, drop_db=3.0103):
    frequency, magnitude_db = pair("frequency", frequency, "magnitude_db", magnitude_db, 3)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DataError("pole: frequencies must be positive and rising")
    target = magnitude_db[0] - drop_db
    below = np.flatnonzero(magnitude_db <= target)
    if below.size == 0:
        raise DataError(f"pole: the response does not fall {drop_db:g} dB by {frequency[-1]:g} Hz")
    k = int(below[0])
    if k == 0:
        raise DataError("pole: the response starts below its own reference")
    # Interpolate in log frequency between the two points that bracket the target.
    share = (magnitude_db[k - 1] - target) / (magnitude_db[k - 1] - magnitude_db[k])
    return float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


# NOISE
def fit_noise(frequency, density, low=10.0, high=10e3):
    frequency, density = pair("frequency", frequency, "inoise_spectrum", density, MINIMUM_POINTS)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise DataError("noise: frequency and density must be positive")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < MINIMUM_POINTS:
        raise DataError(f"noise: {np.count_nonzero(inside)} points in {low:g} .. {high:g} Hz")
    f = frequency[inside]
    psd = density[inside] ** 2
    # Relative least squares in power, so the flicker end and the white end weigh alike.
    design = np.column_stack((1 / psd, 1 / (f * psd)))
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if not (white > 0 and flicker > 0):
        raise DataError(f"noise: fit gives white {white:g} V^2/Hz and flicker {flicker:g} V^2")
    model = white + flicker / f
    worst = float(np.max(np.abs(model / psd - 1)))
    return {"white": float(white), "flicker": float(flicker), "worst": worst}


def common_mode_gain(vicm, vocm, at, half_width):
    return slope_at(as_series("vicm", vicm), as_series("vocm", vocm), at, half_width)
