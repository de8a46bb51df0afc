"""Settling time, time constant and edge crossings of transient waveforms."""

import numpy as np


def _waveform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if np.iscomplexobj(y):
        raise ValueError("waveform is complex, expected a transient vector")
    y = y.astype(float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError(f"time and waveform differ in shape: {t.shape} and {y.shape}")
    if t.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time does not increase")
    return t, y


def _mean_over(t, y, t_from, t_to):
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, y)], y[inside], [np.interp(t_to, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (t_to - t_from))


def final_value(t, y, final_window=0.5e-6):
    """Time-weighted mean of y over the last final_window seconds of the record."""
    t, y = _waveform(t, y)
    if final_window <= 0:
        raise ValueError("final window must be positive")
    if t[-1] - t[0] < final_window:
        raise ValueError(f"record of {t[-1] - t[0]:g} s is shorter than the final window "
                         f"of {final_window:g} s")
    return _mean_over(t, y, t[-1] - final_window, t[-1])


def relative_band(fraction, final):
    band = fraction * abs(final)
    if not fraction > 0 or not band > 0 or not np.isfinite(band):
        raise ValueError(f"relative band {fraction:g} of final value {final:g} is not positive")
    return band


def settle_time(t, y, t_start, band, final=None, final_window=0.5e-6):
    """Time from t_start to the last instant y is outside final +/- band.

    The exit is interpolated linearly between samples. A waveform that is
    inside the band from t_start on gives zero.
    """
    t, y = _waveform(t, y)
    if not band > 0:
        raise ValueError(f"band must be positive, got {band:g}")
    if not t[0] <= t_start <= t[-1]:
        raise ValueError(f"start {t_start:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    if final is None:
        final = final_value(t, y, final_window)
        if t[-1] - final_window < t_start:
            raise ValueError("the final window begins before the start time")

    later = t > t_start
    times = np.concatenate(([t_start], t[later]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[later]))
    deviation = values - final
    outside = np.abs(deviation) > band

    if outside[-1]:
        raise ValueError(f"waveform ends outside final {final:g} +/- {band:g}, it never settles")
    if not np.any(outside):
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    edge = final + np.copysign(band, deviation[last])
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    exit_time = times[last] + fraction * (times[last + 1] - times[last])
    return float(exit_time - t_start)


def fit_time_constant(t, y, t_from, t_to, final=None, final_window=0.5e-6):
    """Tau of y = final + A exp(-(t - t0) / tau), from a straight-line fit of log|y - final|."""
    t, y = _waveform(t, y)
    if final is None:
        final = final_value(t, y, final_window)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"fit window {t_from:g} to {t_to:g} s is not inside the record")

    chosen = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(chosen) < 3:
        raise ValueError("fewer than three points in the fit window")
    deviation = y[chosen] - final
    if np.any(deviation == 0) or np.any(np.sign(deviation) != np.sign(deviation[0])):
        raise ValueError("waveform reaches or crosses its final value inside the fit window")

    slope, _ = np.polyfit(t[chosen], np.log(np.abs(deviation)), 1)
    if not slope < 0:
        raise ValueError("waveform does not decay toward its final value in the fit window")
    return float(-1 / slope)


def crossing_time(t, y, level, rising=True, after=None):
    """First time after `after` that y crosses level in the given direction, interpolated."""
    t, y = _waveform(t, y)
    if after is None:
        after = t[0]
    if rising:
        hits = (y[:-1] < level) & (y[1:] >= level)
    else:
        hits = (y[:-1] > level) & (y[1:] <= level)
    hits &= t[1:] > after
    found = np.flatnonzero(hits)

    for index in found:
        fraction = (level - y[index]) / (y[index + 1] - y[index])
        when = t[index] + fraction * (t[index + 1] - t[index])
        if when >= after:
            return float(when)
    edge = "rising" if rising else "falling"
    raise ValueError(f"no {edge} crossing of {level:g} after {after:g} s")


def enable_edge(time, enable, final_window=0.5e-6):
    """The time EN first rises through half of its final value."""
    enable_final = final_value(time, enable, final_window)
    if not enable_final > 0:
        raise ValueError(f"the enable ends at {enable_final:g}, it never rises")
    start = crossing_time(time, enable, enable_final / 2, rising=True)
    if time[-1] - final_window < start:
        raise ValueError("the final window begins before the enable edge")
    return start


def settle_after(time, signal, start, band_rel, band_abs, final_window=0.5e-6):
    """settle_time about the mean over the final window, with a relative or an absolute band."""
    final = final_value(time, signal, final_window)
    band = relative_band(band_rel, final) if band_rel is not None else band_abs
    return settle_time(time, signal, start, band, final=final)
