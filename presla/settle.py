import numpy as np

from presla.series import clip, pair, require_increasing, window_mean
from presla.wrdata import DataError

MINIMUM_POINTS = 5


def settling_time(time, signal, start, tolerance, final=None, final_window=None, stop=None):
    time, signal = pair("time", time, "signal", signal, MINIMUM_POINTS)
    require_increasing("time", time)
    if (final is None) == (final_window is None):
        raise DataError("give either a final value or a final window")
    if not tolerance > 0:
        raise DataError(f"tolerance {tolerance!r} must be positive")
    if stop is None:
        stop = time[-1]
    if final is None:
        final = window_mean(time, signal, *final_window)

    window_time, window_signal = clip(time, signal, start, stop)
    if window_time.size < MINIMUM_POINTS:
        raise DataError(
            f"window {start!r} .. {stop!r} holds {window_time.size} points, "
            f"at least {MINIMUM_POINTS} needed"
        )

    # CROSSING
    error = window_signal - final
    outside = np.abs(error) > tolerance
    if outside[-1]:
        raise DataError(
            f"signal is {error[-1]:+.3e} from its final value {final:.6e} at {window_time[-1]!r}, "
            f"outside the band of {tolerance:.3e}: it never settles"
        )
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    edge = final + np.copysign(tolerance, error[last])
    fraction = (window_signal[last] - edge) / (window_signal[last] - window_signal[last + 1])
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(crossing - start)
