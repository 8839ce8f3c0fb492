import numpy as np

from presla.wrdata import DataError

# A window edge this close to the end of the record, relative to the record length,
# counts as the end: ngspice prints the stop time to nine digits only.
EDGE_TOLERANCE = 1e-6
MINIMUM_WINDOW_SAMPLES = 2


def as_series(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise DataError(f"{name}: expected a one-dimensional series")
    if not np.all(np.isfinite(array)):
        raise DataError(f"{name}: contains NaN or infinity")
    return array


def pair(x_name, x, y_name, y, minimum):
    x = as_series(x_name, x)
    y = as_series(y_name, y)
    if x.shape != y.shape:
        raise DataError(f"{x_name} has {x.size} points, {y_name} has {y.size}")
    if x.size < minimum:
        raise DataError(f"{x_name}: {x.size} points, at least {minimum} needed")
    return x, y


def require_increasing(name, x):
    step = np.diff(x)
    if not np.all(step > 0):
        index = int(np.argmax(step <= 0))
        raise DataError(
            f"{name}: not strictly increasing at point {index + 1} "
            f"({float(x[index])!r} then {float(x[index + 1])!r})"
        )


def snap_window(time, start, stop):
    if not stop > start:
        raise DataError(f"window {float(start)!r} .. {float(stop)!r} is empty or reversed")
    margin = EDGE_TOLERANCE * (time[-1] - time[0])
    if start < time[0] - margin or stop > time[-1] + margin:
        raise DataError(
            f"window {start!r} .. {stop!r} lies outside the record {time[0]!r} .. {time[-1]!r}"
        )
    return max(start, time[0]), min(stop, time[-1])


def clip(time, signal, start, stop):
    start, stop = snap_window(time, start, stop)
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_signal = np.concatenate(
        ([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)])
    )
    return clipped_time, clipped_signal


def window_mean(time, signal, start, stop):
    time, signal = pair("time", time, "signal", signal, MINIMUM_WINDOW_SAMPLES)
    require_increasing("time", time)
    start, stop = snap_window(time, start, stop)
    count = int(np.count_nonzero((time >= start) & (time <= stop)))
    if count < MINIMUM_WINDOW_SAMPLES:
        raise DataError(
            f"window {start!r} .. {stop!r} holds {count} samples, "
            f"at least {MINIMUM_WINDOW_SAMPLES} needed"
        )
    window_time, window_signal = clip(time, signal, start, stop)
    area = np.sum(0.5 * (window_signal[1:] + window_signal[:-1]) * np.diff(window_time))
    return float(area / (stop - start))
